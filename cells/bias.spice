*******************************************************************************
* bias.spice   mirrors, filtered CSA bias, input-level replicas
*******************************************************************************
.subckt bias IBIAS VBPF VBNF VCN VBL VBLD IBSH IBD VDD VSS

* reference mirrors
XMNB  IBIAS IBIAS VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA PTAT diode, two M4 fingers
XCIB  IBIAS VSS   cap_cmim w=18u  l=18u                         $ 0.5 pF, holds the reference line against kicks
XMNP  VBP   IBIAS VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA into the PMOS diode
XMPB  VBP   VBP   SB    VDD  sg13_lv_pmos w=1.25u l=2u   ng=1  $ one M2 finger on 14 resistor units, so M2 is 14 times
XMNQ  VBQ   IBIAS VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA into the plain PMOS diode
XMPQ  VBQ   VBQ   VDD   VDD  sg13_lv_pmos w=1.25u l=2u   ng=1  $ undegenerated, for the feeds below
XRB1  VDD   NB1   VSS        rhigh w=1u l=10.3u
XRB2  NB1   NB2   VSS        rhigh w=1u l=10.3u
XRB3  NB2   NB3   VSS        rhigh w=1u l=10.3u
XRB4  NB3   NB4   VSS        rhigh w=1u l=10.3u
XRB5  NB4   NB5   VSS        rhigh w=1u l=10.3u
XRB6  NB5   NB6   VSS        rhigh w=1u l=10.3u
XRB7  NB6   NB7   VSS        rhigh w=1u l=10.3u
XRB8  NB7   NB8   VSS        rhigh w=1u l=10.3u
XRB9  NB8   NB9   VSS        rhigh w=1u l=10.3u
XRB10 NB9   NB10  VSS        rhigh w=1u l=10.3u
XRB11 NB10  NB11  VSS        rhigh w=1u l=10.3u
XRB12 NB11  NB12  VSS        rhigh w=1u l=10.3u
XRB13 NB12  NB13  VSS        rhigh w=1u l=10.3u
XRB14 NB13  SB    VSS        rhigh w=1u l=10.3u

* CSA bias filters
* M2 and M4 copy the reference 14 and 2 times over and would carry its noise
* that much larger, so their gate lines are filtered near 5 kHz. The MOS
* capacitors leak about 1.4 pA/um2 through the oxide, which keeps the series
* resistors at a few MOhm.
XRFP1  VBP   VDD   FP1   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1  $ five in series, 3 to 10 MOhm
XRFP2  FP1   VDD   FP2   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XRFP3  FP2   VDD   FP3   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XRFP4  FP3   VDD   FP4   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XRFP5  FP4   VDD   VBPF  VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XCFP1  VDD   VBPF  VDD   VDD  sg13_lv_pmos w=31u   l=10u  ng=1  $ 8 pF of gate oxide in all, inverted
XCFP2  VDD   VBPF  VDD   VDD  sg13_lv_pmos w=31u   l=10u  ng=1
XCFP3  VDD   VBPF  VDD   VDD  sg13_lv_pmos w=31u   l=10u  ng=1
XCFP4  VDD   VBPF  VDD   VDD  sg13_lv_pmos w=31u   l=10u  ng=1
XRFN1  IBIAS VDD   FN1   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1  $ five in series, 2 to 4 MOhm
XRFN2  FN1   VDD   FN2   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XRFN3  FN2   VDD   FN3   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XRFN4  FN3   VDD   FN4   VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XRFN5  FN4   VDD   VBNF  VSS  sg13_lv_nmos w=0.15u l=20u  ng=1
XCFN  VBNF  VSS   cap_cmim w=58u  l=58u                         $ 5 pF, no oxide leakage on the NMOS line

* sink cascode voltage
XMPC  VCN   VBQ   VDD   VDD  sg13_lv_pmos w=1.25u l=2u   ng=1  $ about 1 uA feed
XMNC  VCN   VCN   VSS   VSS  sg13_lv_nmos w=1u    l=8u   ng=1  $ weak W/L lifts VCN so M4 keeps 0.12 V

* block currents
XMSH  IBSH  IBIAS VSS   VSS  sg13_lv_nmos w=1u    l=4u   ng=1  $ 250 nA PTAT sunk from the shaper
XMDI  IBD   IBIAS VSS   VSS  sg13_lv_nmos w=0.8u  l=4u   ng=1  $ 200 nA PTAT sunk from the discriminator

* VBL replica of the CSA input branch, half scale
XM1R  XR    VBL   VSS   VSS  sg13_lv_nmos w=10u   l=2u   ng=4  $ half of M1, 20 um2 for the offset against M1
XRR1  VDD   NR1   VSS        rhigh w=1u l=10.3u                $ two units for half the current
XRR2  NR1   S2R   VSS        rhigh w=1u l=10.3u
XM2R  XR    VBPF  S2R   VDD  sg13_lv_pmos w=8.75u l=2u   ng=7  $ 7 uA, half of M2
XM3R  VBL   VSS   XR    VDD  sg13_lv_pmos w=2u    l=1u   ng=2  $ half of M3, so XR sits at the CSA's X
XM5R  VBL   VCN   S4R   VSS  sg13_lv_nmos w=4u    l=1u   ng=2  $ half of M5
XM4R  S4R   VBNF  VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA, half of M4
XCBL  VBL   VSS   cap_cmim w=18u  l=18u                         $ 0.5 pF dominant pole of the replica loop

* VBLD diode for the discriminator
XMPD  VBLD  VBQ   VDD   VDD  sg13_lv_pmos w=2.5u  l=2u   ng=2  $ about 2 uA feed
XMND  VBLD  VBLD  VSS   VSS  sg13_lv_nmos w=3.3u  l=2u   ng=1  $ M1 density at 2 uA, also sinks ITH and trim
XCBD  VBLD  VSS   cap_cmim w=18u  l=18u                         $ holds VBLD while trim currents switch

* wire loads
XWBP  VBPF  VSS   cparasitic c=10f
XWBN  VBNF  VSS   cparasitic c=10f
.ends bias

*******************************************************************************
* bias.spice   mirrors, filtered CSA bias, replicas and references
*******************************************************************************
.subckt bias IBIAS VBPF VBNF VCN VG3 VBL VBLG VREF VRTH IBSH IBD SU VDD VSS

* reference mirrors
* XMPB's drain is held at a copy of X by a cascode at M3's density, so M2 and
* its diode see one VDS whatever the supply. At fast and hot corners near
* 1.32 V, M2's VDS exceeds the diode's VSG, the cascode leaves saturation and
* the diode falls back to its plain form.
XMNB  IBIAS IBIAS VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA PTAT diode, two M4 fingers
XCIB  IBIAS VSS   cap_cmim w=18u  l=18u                         $ 0.5 pF, holds the reference line against kicks
XMNP  NP    IBIAS VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA into the PMOS diode
XMNPC VBP   VCN   NP    VSS  sg13_lv_nmos w=16u   l=1u   ng=8  $ quarter of M5's density, NP 40 mV above M4's drain
XMPB  XB    VBP   SB    VDD  sg13_lv_pmos w=1.25u l=2u   ng=1  $ one M2 finger on 14 resistor units, so M2 is 14 times
XMPBC VBP   VG3D  XB    VDD  sg13_lv_pmos w=8u    l=1u   ng=8  $ M3's density, so XB copies X and both see one VDS
XMNQ  VBQ   IBIAS VSS   VSS  sg13_lv_nmos w=4u    l=4u   ng=2  $ 1 uA into the plain PMOS diode
XMPQ  VBQ   VBQ   VDD   VDD  sg13_lv_pmos w=1.25u l=2u   ng=1  $ undegenerated, for the feeds below
XRB1  VDD   NB1   VSS        rhigh w=1u l=7.35u
XRB2  NB1   NB2   VSS        rhigh w=1u l=7.35u
XRB3  NB2   NB3   VSS        rhigh w=1u l=7.35u
XRB4  NB3   NB4   VSS        rhigh w=1u l=7.35u
XRB5  NB4   NB5   VSS        rhigh w=1u l=7.35u
XRB6  NB5   NB6   VSS        rhigh w=1u l=7.35u
XRB7  NB6   NB7   VSS        rhigh w=1u l=7.35u
XRB8  NB7   NB8   VSS        rhigh w=1u l=7.35u
XRB9  NB8   NB9   VSS        rhigh w=1u l=7.35u
XRB10 NB9   NB10  VSS        rhigh w=1u l=7.35u
XRB11 NB10  NB11  VSS        rhigh w=1u l=7.35u
XRB12 NB11  NB12  VSS        rhigh w=1u l=7.35u
XRB13 NB12  NB13  VSS        rhigh w=1u l=7.35u
XRB14 NB13  SB    VSS        rhigh w=1u l=7.35u

* CSA bias filters
* M2 and M4 copy the reference 14 and 2 times over and would carry its noise
* that much larger, so their gate lines are filtered near 5 and 10 kHz. The
* series resistors are rhigh rather than MOS channels on VDD, because thin-oxide
* gate current of a few nA a device flowed out through the chain and lifted
* VBNF by 18 to 46 mV at ff_hot, more at the higher supply. The VBPF capacitors
* are thick-oxide PMOS for the same reason.
XRFP1  VBP   FP1   VSS       rhigh w=0.5u l=367.5u               $ five in series, 5 MOhm
XRFP2  FP1   FP2   VSS       rhigh w=0.5u l=367.5u
XRFP3  FP2   FP3   VSS       rhigh w=0.5u l=367.5u
XRFP4  FP3   FP4   VSS       rhigh w=0.5u l=367.5u
XRFP5  FP4   VBPF  VSS       rhigh w=0.5u l=367.5u
XCFP1  VDD   VBPF  VDD   VDD  sg13_hv_pmos w=31u   l=10u  ng=1  $ 6 pF of gate oxide in all, inverted, no leakage
XCFP2  VDD   VBPF  VDD   VDD  sg13_hv_pmos w=31u   l=10u  ng=1
XCFP3  VDD   VBPF  VDD   VDD  sg13_hv_pmos w=31u   l=10u  ng=1
XCFP4  VDD   VBPF  VDD   VDD  sg13_hv_pmos w=31u   l=10u  ng=1
XCFP5  VDD   VBPF  VDD   VDD  sg13_hv_pmos w=31u   l=10u  ng=1
XCFP6  VDD   VBPF  VDD   VDD  sg13_hv_pmos w=31u   l=10u  ng=1
XRFN1  IBIAS FN1   VSS       rhigh w=0.5u l=220.5u               $ five in series, 3 MOhm
XRFN2  FN1   FN2   VSS       rhigh w=0.5u l=220.5u
XRFN3  FN2   FN3   VSS       rhigh w=0.5u l=220.5u
XRFN4  FN3   FN4   VSS       rhigh w=0.5u l=220.5u
XRFN5  FN4   VBNF  VSS       rhigh w=0.5u l=220.5u
XCFN  VBNF  VSS   cap_cmim w=58u  l=58u                         $ 5 pF, no oxide leakage on the NMOS line

* filter bypass at start-up
* The filters settle over some 150 us, longer than the CSA start-up switch is
* closed, so both are shorted while SU is high. VBP sits near 0.3 V at ss_hot,
* so an NMOS switch passes it where a PMOS would be off.
XSBP  VBP   SU    VBPF  VSS  sg13_lv_nmos w=1u    l=0.5u ng=1   $ on while SU is high
XSBN  IBIAS SU    VBNF  VSS  sg13_lv_nmos w=1u    l=0.5u ng=1 

* sink cascode voltage
XMPC  VCN   VBQ   VDD   VDD  sg13_lv_pmos w=1.25u l=2u   ng=1  $ about 1 uA feed
XMNC  VCN   VCN   VSS   VSS  sg13_lv_nmos w=1u    l=8u   ng=1  $ weak W/L lifts VCN so M4 keeps 0.12 V

* block cascode gate
* An uncascoded 4 um copy of XMNB gained 9 to 21 % from its larger VDS, and
* 7 to 11 % more from 1.08 to 1.32 V. Two diodes in series, at the densities of
* XMNB and of the block cascodes, hold the block sinks at XMNB's own VDS.
XMPK  VCB   VBQ   VDD   VDD  sg13_lv_pmos w=0.6u  l=4u   ng=1  $ 240 nA feed
XMNK  VCB   VCB   NK    VSS  sg13_lv_nmos w=1u    l=1u   ng=1  $ the block cascodes' density
XMNKB NK    NK    VSS   VSS  sg13_lv_nmos w=1u    l=4u   ng=1  $ XMNB's density

* fold cascode gate
* A half-density replica of the level-shift follower, so X follows the
* shifted CSA output and M2 keeps its VDS at ss_cold.
XMPG  VG3   VBQ   VDD   VDD  sg13_lv_pmos w=0.6u  l=8u   ng=1  $ 120 nA feed
XMNG  VG3   VG3   VSS   VSS  sg13_lv_nmos w=5u    l=1u   ng=2  $ the follower's device at half its density
XCG3  VG3   VSS   cap_cmim w=13u  l=13u                         $ 0.25 pF

* twin of VG3 for XMPBC
* With XMPBC on VG3 itself, the operating point was not solved at ff_cold with
* the extracted core, so the diode's cascode has a twin of its own.
XMPGD VG3D  VBQ   VDD   VDD  sg13_lv_pmos w=0.6u  l=8u   ng=1  $ 120 nA feed, as XMPG
XMNGD VG3D  VG3D  VSS   VSS  sg13_lv_nmos w=5u    l=1u   ng=2  $ as XMNG

* block currents
XMSH  NSH   IBIAS NSS   VSS  sg13_lv_nmos w=2u    l=4u   ng=1  $ 250 nA PTAT sunk from the shaper, two XMNB fingers in series
XMSS  NSS   IBIAS VSS   VSS  sg13_lv_nmos w=2u    l=4u   ng=1  $ a 1 um finger lost 15 % against XMNB's 2 um at ss_cold
XMSHC IBSH  VCB   NSH   VSS  sg13_lv_nmos w=1u    l=1u   ng=1  $ 0.25 uA/um, as XMNK
XMDI  NDI   IBIAS VSS   VSS  sg13_lv_nmos w=0.8u  l=4u   ng=1  $ 200 nA PTAT sunk from the discriminator
XMDIC IBD   VCB   NDI   VSS  sg13_lv_nmos w=0.8u  l=1u   ng=1  $ 0.25 uA/um, as XMNK

* VBL replica of the CSA input branch, one seventh of the current
* The sink is a single device on VBNF, because VBL sits at M1's VGS and has no
* room for a cascode at ff_hot. It carries a seventh of the fold current, so its
* VDS error moves M1R's current by about 1 %.
XM1R  XR    VBLG  VSS   VSS  sg13_lv_nmos w=2.86u l=2u   ng=1  $ M1's density at 1.71 uA
XRR1  VDD   NR1   VSS        rhigh w=1u l=7.35u                $ seven units for two M2 fingers
XRR2  NR1   NR2   VSS        rhigh w=1u l=7.35u
XRR3  NR2   NR3   VSS        rhigh w=1u l=7.35u
XRR4  NR3   NR4   VSS        rhigh w=1u l=7.35u
XRR5  NR4   NR5   VSS        rhigh w=1u l=7.35u
XRR6  NR5   NR6   VSS        rhigh w=1u l=7.35u
XRR7  NR6   S2R   VSS        rhigh w=1u l=7.35u
XM2R  XR    VBPF  S2R   VDD  sg13_lv_pmos w=2.5u  l=2u   ng=2  $ 2 uA, two M2 fingers
XM3R  VBL   VG3   XR    VDD  sg13_lv_pmos w=2.3u  l=1u   ng=2  $ a seventh of M3, so XR sits at the CSA's X
XM4R  VBL   VBNF  VSS   VSS  sg13_lv_nmos w=1.15u l=4u   ng=1  $ 0.29 uA, a seventh of M4
XCBL  VBL   VSS   cap_cmim w=18u  l=18u                         $ 0.5 pF dominant pole of the replica loop

* threshold reference
* VR copies the shaper's cascode bias diode at 1.33 times its current, so VREF
* sits about 30 mV above VCN, in the middle of the window that the shaper's
* output devices leave at every corner. VIN adds one follower VGS, and two
* matched followers give VREF, which carries no current, and VRTH, which takes
* ITH and every trim unit, on or off. A step of ITH then moves VRTH within a
* microsecond and leaves VREF, and with it the shaper's baseline, where it was.
XMPV  VIN   IBSH  VDD   VDD  sg13_lv_pmos w=12u   l=20u  ng=12 $ 120 nA, twelve shaper tail fingers
XMVS  VIN   VIN   VR    VSS  sg13_lv_nmos w=5u    l=4u   ng=1  $ one follower finger at its current, cancels the follower VGS
XMVR1 VR    VR    VSS   VSS  sg13_lv_nmos w=0.5u  l=40u  ng=1  $ three of the VCN diode, 40 nA each against its 30 nA
XMVR2 VR    VR    VSS   VSS  sg13_lv_nmos w=0.5u  l=40u  ng=1
XMVR3 VR    VR    VSS   VSS  sg13_lv_nmos w=0.5u  l=40u  ng=1
XCVI  VIN   VSS   cap_cmim w=18u  l=18u                         $ 0.5 pF, filters VR's noise
XMFA  VDD   VIN   VREF  VSS  sg13_lv_nmos w=20u   l=4u   ng=4  $ follower to the servo, 80 um2 against XMFB
XMSA  VREF  IBIAS VSS   VSS  sg13_lv_nmos w=2u    l=4u   ng=1  $ 0.5 uA PTAT sink
XCRF  VREF  VSS   cap_cmim w=26u  l=26u                         $ 1 pF
XMFB  VDD   VIN   VRTH  VSS  sg13_lv_nmos w=20u   l=4u   ng=4  $ follower to RTH, matched to XMFA
XMSB  VRTH  IBIAS VSS   VSS  sg13_lv_nmos w=2u    l=4u   ng=1  $ 0.5 uA, three times the DAC's 163 nA at ITH = 60 nA
XCRT  VRTH  VSS   cap_cmim w=26u  l=26u                         $ 1 pF, holds VRTH against the comparator's kicks

* wire loads
XWBP  VBPF  VSS   cparasitic c=10f
XWBN  VBNF  VSS   cparasitic c=10f
.ends bias

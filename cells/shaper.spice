*******************************************************************************
* shaper.spice   Gm-C integrator shaper with multi-tanh triplets
*******************************************************************************
.subckt shaper VCSA VBL VSH VFB VS IBSH VDD VSS

* bias reference and cascode bias
XMREF IBSH  IBSH  VDD   VDD  sg13_lv_pmos w=25u   l=20u  ng=25 $ 250 nA PTAT, 10 nA a finger sets every tail unit
XMPB  VCN   IBSH  VDD   VDD  sg13_lv_pmos w=3u    l=20u  ng=3  $ 30 nA into the cascode bias diode
XMNB  VCN   VCN   VSS   VSS  sg13_lv_nmos w=0.5u  l=40u  ng=1  $ higher density than the cascodes puts Z1, Z2 near 4 UT

* input triplet tails
XMTA  SIA   IBSH  VDD   VDD  sg13_lv_pmos w=33u   l=20u  ng=33 $ 330 nA outer pair
XMTB  SIB   IBSH  VDD   VDD  sg13_lv_pmos w=33u   l=20u  ng=33 $ 330 nA outer pair
XMTC  SIC   IBSH  VDD   VDD  sg13_lv_pmos w=20u   l=20u  ng=20 $ 200 nA centre pair, 0.6 of an outer tail

* input triplet on VBL - VCSA
XMIA1 VSH   VCSA  SIA   VDD  sg13_lv_pmos w=38.5u l=2u   ng=11 $ 1:11 sets the +1.2 offset (2 n UT units)
XMIA2 N2    VBL   SIA   VDD  sg13_lv_pmos w=3.5u  l=2u   ng=1  $ gm/ID near 29, same density in every input device
XMIB1 VSH   VCSA  SIB   VDD  sg13_lv_pmos w=3.5u  l=2u   ng=1
XMIB2 N2    VBL   SIB   VDD  sg13_lv_pmos w=38.5u l=2u   ng=11
XMIC1 VSH   VCSA  SIC   VDD  sg13_lv_pmos w=14u   l=2u   ng=4  $ 28 um2
XMIC2 N2    VBL   SIC   VDD  sg13_lv_pmos w=14u   l=2u   ng=4

* feedback triplet tails
XMTD  SFA   IBSH  VDD   VDD  sg13_lv_pmos w=8u    l=20u  ng=8  $ 80 nA, tails 86:21 set G = 4.1
XMTE  SFB   IBSH  VDD   VDD  sg13_lv_pmos w=8u    l=20u  ng=8
XMTF  SFC   IBSH  VDD   VDD  sg13_lv_pmos w=5u    l=20u  ng=5

* feedback triplet on VFB - VS, VFB tied to VSH one level up, VS from the servo
XMFA1 VSH   VFB   SFA   VDD  sg13_lv_pmos w=8.8u  l=2u   ng=11 $ about a quarter of the input width keeps the density
XMFA2 N2    VS    SFA   VDD  sg13_lv_pmos w=0.8u  l=2u   ng=1
XMFB1 VSH   VFB   SFB   VDD  sg13_lv_pmos w=0.8u  l=2u   ng=1
XMFB2 N2    VS    SFB   VDD  sg13_lv_pmos w=8.8u  l=2u   ng=11
XMFC1 VSH   VFB   SFC   VDD  sg13_lv_pmos w=3.2u  l=2u   ng=4
XMFC2 N2    VS    SFC   VDD  sg13_lv_pmos w=3.2u  l=2u   ng=4

* cascoded NMOS mirror
XMS2  Z2    N2    VSS   VSS  sg13_lv_nmos w=16u   l=20u  ng=4  $ 520 nA in weak inversion, 320 um2 for the mirror offset
XMC2  N2    VCN   Z2    VSS  sg13_lv_nmos w=32u   l=2u   ng=8
XMS1  Z1    N2    VSS   VSS  sg13_lv_nmos w=16u   l=20u  ng=4
XMC1  VSH   VCN   Z1    VSS  sg13_lv_nmos w=32u   l=2u   ng=8  $ keeps Z1 at Z2, VSH must stay above about 0.2 V

* integrating capacitor
XC2   VSH   VSS   cap_cmim w=16.2u l=16.2u                       $ 0.41 pF, tau2 = C / gm_fb near 0.45 us, centres the peaking

* wire loads
XWSH  VSH   VSS   cparasitic c=5f
XWN2  N2    VSS   cparasitic c=3f
XWSIA SIA   VSS   cparasitic c=2f
XWSIB SIB   VSS   cparasitic c=2f
XWSIC SIC   VSS   cparasitic c=2f
.ends shaper

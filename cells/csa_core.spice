*******************************************************************************
* csa_core.spice   charge amplifier with replica-set continuous reset
*******************************************************************************
.subckt csa_core IN FB VCSA IRF HG VBL VBP VBN VCN VG3 SU VDD VSS

* input and fold
XM1   X     IN    VSS   VSS  sg13_lv_nmos w=20u   l=2u   ng=8  $ 12 uA, gm/ID 17, 40 um2 for flicker and offset
XRS2  VDD   S2    VSS        rhigh w=1u l=7.35u                $ 10 kOhm unit, halves the source's noise current
XM2   X     VBP   S2    VDD  sg13_lv_pmos w=17.5u l=2u   ng=14 $ 14 uA, gm/ID 10, 1 uA a finger as in the bias
XM3   HI    VG3   X     VDD  sg13_lv_pmos w=16u   l=1u   ng=16 $ 2 uA cascode, wide so X stays below S2 at ss_cold
XM5   HI    VCN   S4    VSS  sg13_lv_nmos w=8u    l=1u   ng=4  $ 2 uA cascode of the sink, weak inversion
XM4   S4    VBN   VSS   VSS  sg13_lv_nmos w=8u    l=4u   ng=4  $ 2 uA sink, Vdsat near 0.11 V
XCHZ  HI    VSS   cap_cmim w=9u l=9u                           $ 0.12 pF, dominant pole on the high-impedance node

* level shift
* HI sits one follower VGS above VCSA, so the sink keeps its headroom at ff_hot
* where M1's VGS and so VCSA are lowest.
XMLS  VDD   HI    VCSA  VSS  sg13_lv_nmos w=5u    l=1u   ng=2  $ weak inversion, 0.1 to 0.3 V of shift
XMLB  VCSA  VBN   VSS   VSS  sg13_lv_nmos w=1u    l=4u   ng=1  $ 0.25 uA, an eighth of M4

* feedback, broken from IN only by the loop-gain testbench
XCF   FB    VCSA  cap_cmim w=2.53u l=2.53u                     $ 10 fF, Rf noise bounds it near 10 fF
XMF   FB    VGF   VCSA  VSS  sg13_lv_nmos w=0.5u  l=8u   ng=1  $ weak inversion, 4 um2 against the replica
XMR   IRF   VGF   VBL   VSS  sg13_lv_nmos w=3u    l=8u   ng=6  $ six units of MF, Rf = 6 UT / IRF

* start-up switch
* SU is high for the first 120 us of the chip's start-up sequence and ties IN
* to VBL, the replica of M1's VGS, so IN does not wait for Mf's nanoamperes. A short across the
* feedback instead made the loop oscillate. When off, its gate sits 0.2 V below
* both ends and it leaks under 1 pA at ff_hot.
XMSU  IN    SU    VBL   VSS  sg13_lv_nmos w=0.15u l=2u   ng=1  $ about 100 kOhm when on

* replica drain hold
* Mr's drain sits a follower VGS above its gate, so the replica stays saturated
* (VDS above 4 UT) where a diode connection gave 17 mV at ff_hot.
XMH   VDD   HG    VGF   VSS  sg13_lv_nmos w=0.5u  l=4u   ng=1  $ high density, VGS above 0.12 V at ff_hot
XMHB  VGF   VBN   VSS   VSS  sg13_lv_nmos w=0.2u  l=4u   ng=1  $ 50 nA sink
XCND  IRF   VSS   cap_cmim w=8u l=8u                           $ 0.1 pF, dominant pole of the hold loop, charged by IRF
.ends csa_core

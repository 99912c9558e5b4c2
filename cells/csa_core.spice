*******************************************************************************
* csa_core.spice   charge amplifier with replica-set continuous reset
*******************************************************************************
.subckt csa_core IN FB VCSA VGF VBL VBP VBN VCN VDD VSS

* input and fold
XM1   X     IN    VSS   VSS  sg13_lv_nmos w=20u   l=2u   ng=8  $ 12 uA, gm/ID 17, 40 um2 for flicker and offset
XRS2  VDD   S2    VSS        rhigh w=1u l=10.3u                $ 14 kOhm unit, cuts the source's noise to a third
XM2   X     VBP   S2    VDD  sg13_lv_pmos w=17.5u l=2u   ng=14 $ 14 uA, gm/ID 10, 1 uA a finger as in the bias
XM3   VCSA  VSS   X     VDD  sg13_lv_pmos w=4u    l=1u   ng=4  $ 2 uA cascode, gate on VSS puts X near 0.5 V
XM5   VCSA  VCN   S4    VSS  sg13_lv_nmos w=8u    l=1u   ng=4  $ 2 uA cascode of the sink, weak inversion
XM4   S4    VBN   VSS   VSS  sg13_lv_nmos w=8u    l=4u   ng=4  $ 2 uA sink, Vdsat near 0.11 V

* feedback, broken from IN only by the loop-gain testbench
XCF   FB    VCSA  cap_cmim w=2.53u l=2.53u                     $ 10 fF, Rf noise bounds it near 10 fF
XMF   FB    VGF   VCSA  VSS  sg13_lv_nmos w=0.5u  l=8u   ng=1  $ weak inversion, 4 um2 against the replica
XMR   VGF   VGF   VBL   VSS  sg13_lv_nmos w=3u    l=8u   ng=6  $ six units of MF, Rf = 6 UT / IRF

* wire loads
XWIN  FB    VSS   cparasitic c=10f
XWOUT VCSA  VSS   cparasitic c=5f
XWX   X     VSS   cparasitic c=3f
.ends csa_core

* ==============================================================================
* disc.spice  hysteretic threshold discriminator with RTH
* ==============================================================================

.subckt disc VSH THR VRTH OUT IBD VDD VSS

* threshold resistor
XRTH    THR   VRTH  VSS   rhigh         w=1u    l=284u               $ 420 kOhm at res_typ and 27 C, wide for matching

* The input pair kicks THR through its gate-drain capacitance on every edge, so
* THR is bypassed to VRTH. About 0.8 mV of kick remains at 0.1 mV/ns.
XCTH    THR   VRTH  cap_cmim      w=20u   l=20u                      $ 0.6 pF, 0.25 us settling after a trim step

* bias reference
XMB     IBD   IBD   VDD   VDD   sg13_lv_pmos  w=2u    l=4u                 $ 200 nA unit, gm/ID 16, long for mirror match
XMT1    TAIL1 IBD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u    ng=4         $ 4 units, 800 nA, saturated down to 0.1 V
XMT2    TAIL2 IBD   VDD   VDD   sg13_lv_pmos  w=4u    l=4u    ng=2         $ 2 units, 400 nA
XMH     HYST  IBD   VDD   VDD   sg13_lv_pmos  w=1u    l=12u                $ 37 nA, 4 mV of hysteresis at the preamp gm

* preamplifier
XMP1    PRE1  VSH   TAIL1 VDD   sg13_lv_pmos  w=8u    l=2u    ng=4         $ gm/ID 24 at 400 nA, 16 um2 for offset, 65 fF at VSH
XMP2    PRE2  THR   TAIL1 VDD   sg13_lv_pmos  w=8u    l=2u    ng=4         $ matched to XMP1
XRL1    PRE1  VSS   VSS   rhigh         w=0.5u  l=205u               $ 650 kOhm, 0.27 V drop, gain 6.3
XRL2    PRE2  VSS   VSS   rhigh         w=0.5u  l=205u               $ matched to XRL1
XCW1    PRE1  VSS   cparasitic    c=20f
XCW2    PRE2  VSS   cparasitic    c=20f

* The hysteresis current is added to PRE2 only while OUT is high, so the rising
* trip stays at THR and only the falling trip moves down.
XMH1    PRE2  DRVB  HYST  VDD   sg13_lv_pmos  w=0.5u  l=0.5u               $ switch, on while OUT is high
XMH2    VSS   DRV   HYST  VDD   sg13_lv_pmos  w=0.5u  l=0.5u               $ dump, gated a stage earlier so it closes before XMH1 opens

* latch stage
XMP3    LATA  PRE1  TAIL2 VDD   sg13_lv_pmos  w=1u    l=1u                 $ gm/ID 21, small for a fast PRE node
XMP4    LATB  PRE2  TAIL2 VDD   sg13_lv_pmos  w=1u    l=1u                 $ matched to XMP3
XMN1    LATA  LATA  VSS   VSS   sg13_lv_nmos  w=0.3u  l=4u                 $ gm/ID 14 to 19, long for low gm/ID at 0.3 V
XMN2    LATB  LATB  VSS   VSS   sg13_lv_nmos  w=0.3u  l=4u                 $ matched to XMN1
XMN3    LATA  LATB  VSS   VSS   sg13_lv_nmos  w=0.15u l=4u                 $ cross-coupled, alpha 0.5 for gain without latch-up
XMN4    LATB  LATA  VSS   VSS   sg13_lv_nmos  w=0.15u l=4u                 $ matched to XMN3
XCW3    LATA  VSS   cparasitic    c=50f
XCW4    LATB  VSS   cparasitic    c=50f

* rail-to-rail stage
XMN5    MIR   LATA  VSS   VSS   sg13_lv_nmos  w=0.22u l=2u                 $ 1.5 x XMN1 in W/L, short for low gate load
XMN6    DRV   LATB  VSS   VSS   sg13_lv_nmos  w=0.22u l=2u                 $ matched to XMN5
XMP5    MIR   MIR   VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u               $ mirror diode, current only while OUT is high
XMP6    DRV   MIR   VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u               $ pull-up of DRV

* output inverters
XMI1    DRVB  DRV   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.5u               $ long to limit shoot-through
XMI2    DRVB  DRV   VDD   VDD   sg13_lv_pmos  w=0.3u  l=0.5u               $ long to limit shoot-through
XMI3    OUT   DRVB  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u              $ drives 10 fF in under 1 ns
XMI4    OUT   DRVB  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u              $ drives 10 fF in under 1 ns

XCW5    HYST  VSS   cparasitic    c=5f
XCW6    DRV   VSS   cparasitic    c=20f
XCW7    DRVB  VSS   cparasitic    c=20f
XCW8    MIR   VSS   cparasitic    c=20f
XCW9    OUT   VSS   cparasitic    c=2f

* The latch and driver nodes carry a few fF more than their wiring, which keeps
* regeneration near 1 ns. With 1 to 2 fF the 50-pulse run stalled on a time step
* of 1e-19 s at three corners.
XCIBD   IBD   VDD   cap_cmim      w=18u   l=18u                      $ 0.5 pF, holds the bias line through the flip
.ends disc

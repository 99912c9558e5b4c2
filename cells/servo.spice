*******************************************************************************
* servo.spice   asymmetric baseline servo with start-up boost
*******************************************************************************
.subckt servo VSH VREF VS SUL SB IBSH VDD VSS

* tail, ten half-density shaper fingers in series
* At 0.5 nA every device is kept at a high density, because a low-density lv
* device leaks a sizeable part of that at VGS = 0 when hot.
XMT1  T1    IBSH  VDD   VDD  sg13_lv_pmos w=1u    l=40u  ng=1  $ 0.5 nA PTAT, a twentieth of a shaper finger
XMT2  T2    IBSH  T1    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT3  T3    IBSH  T2    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT4  T4    IBSH  T3    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT5  T5    IBSH  T4    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT6  T6    IBSH  T5    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT7  T7    IBSH  T6    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT8  T8    IBSH  T7    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT9  T9    IBSH  T8    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT10 TAIL  IBSH  T9    VDD  sg13_lv_pmos w=1u    l=40u  ng=1

* start-up boost
* While SB is low an 80 nA tail is added, so the servo settles within the
* start-up time. The same pair and mirror carry it, so the balance point does
* not move when the boost ends. While SUL is high the CSA output is not valid
* yet, so VS is held on VREF instead of winding up against a rail.
* The boost source is switched at its gate, because a drain switch left a
* current source on a bare node, which the operating point could not solve.
XMTB  TAIL  BG    VDD   VDD  sg13_lv_pmos w=8u    l=20u  ng=8  $ 80 nA, eight shaper fingers
XBS   BG    SB    IBSH  VDD  sg13_lv_pmos w=0.5u  l=0.5u ng=1  $ gate to IBSH while SB is low
XBU   BG    SBN   BU    VDD  sg13_lv_pmos w=0.5u  l=0.5u ng=1  $ gate pulled to VDD while SB is high
XBUC  BU    IBSH  VDD   VDD  sg13_lv_pmos w=1u    l=20u  ng=1  $ 10 nA, one shaper finger, slews BG

* boost release
* BG is slewed up by 10 nA, so the boost decays by e in about 8 us and VREF is
* not kicked through the pair. As the tail falls, the mirror's gate charge
* leaves through its diode and the 1:3 mirror sinks that much more from VS,
* which pulled VS about 1.5 mV low for milliseconds. BG's own rise returns
* most of that charge to VS through XCCV. BG swings more at ss_cold than at
* ff_hot while the mirror's charge does the reverse, so about 1 mV is left at
* both ends.
XCBG  BG    VDD   cap_cmim w=30u  l=30u                         $ 1.35 pF beside XMTB's gate
XCCV  BG    VS    cap_cmim w=3.95u l=3.95u                       $ 23 fF, 0.3 to 0.45 V on BG gives 7 to 10 fC
XBIN  SBN   SB    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1
XBIP  SBN   SB    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.5u ng=1
XSVP  VS    SUL   VREF  VSS  sg13_lv_nmos w=0.15u l=2u   ng=1  $ VS precharge, off it leaks under 1 pA

* asymmetric pair
* A 1:3 pair into a 3:1 mirror balances at VSH = VREF. A pulse on VSH can pull
* VS down by at most a third of the tail, a baseline below VREF pulls it up by
* the whole tail.
XMA   VS    VSH   TAIL  VDD  sg13_lv_pmos w=2u    l=8u   ng=1  $ 16 um2 for offset, dense so TAIL clears MID
XMB   MID   VREF  TAIL  VDD  sg13_lv_pmos w=6u    l=8u   ng=3  $ three units of XMA

* 3:1 mirror
* Thick-oxide NMOS, because an lv NMOS at 0.3 nA stays below 4 UT of VGS at
* ff_hot and leaks a comparable current at VGS = 0.
XMND  MID   MID   VSS   VSS  sg13_hv_nmos w=6u    l=10u  ng=3  $ three units, VGS 0.25 to 0.5 V, 0.65 V boosted
XMNS  VS    MID   VSS   VSS  sg13_hv_nmos w=2u    l=10u  ng=1  $ one unit, a third of XMB's current

* integrating capacitor
XCS   VS    VSS   cap_cmim w=73u  l=73u                         $ 8 pF, time constant near 2 ms
.ends servo

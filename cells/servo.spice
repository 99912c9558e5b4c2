*******************************************************************************
* servo.spice   asymmetric baseline servo with start-up boost
*******************************************************************************
.subckt servo VSH VREF VS SUL SB IBSH VDD VSS

* tail, five half-density shaper fingers in series
* At 1 nA every device is kept at a high density, because a low-density lv
* device leaks a sizeable part of that at VGS = 0 when hot. Tail and capacitor
* are both twice those of the 0.5 nA servo before, which keeps the time
* constant and the pull per pulse and halves the offset that the shaper's gate
* current on VS (about 7 pA at ff) leaves. The boosted servo does not see that
* offset, so at the ff corners it was left over when the boost ended.
XMT1  T1    IBSH  VDD   VDD  sg13_lv_pmos w=1u    l=40u  ng=1  $ 1 nA PTAT, a tenth of a shaper finger
XMT2  T2    IBSH  T1    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT3  T3    IBSH  T2    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT4  T4    IBSH  T3    VDD  sg13_lv_pmos w=1u    l=40u  ng=1
XMT5  TAIL  IBSH  T4    VDD  sg13_lv_pmos w=1u    l=40u  ng=1

* start-up boost
* While SB is low a 160 nA tail is added, so the servo settles within the
* start-up time. The same pair and mirror carry it, so the balance point moves
* by less than 1 mV when the boost ends. While SUL is high the CSA output is
* not valid yet, so VS is held on VREF instead of winding up against a rail.
* The boost source is switched at its gate, because a drain switch left a
* current source on a bare node, which the operating point could not solve.
XMTB  TAIL  BG    VDD   VDD  sg13_lv_pmos w=16u   l=20u  ng=16 $ 160 nA, sixteen shaper fingers
XBS   BG    SB    IBSH  VDD  sg13_lv_pmos w=0.5u  l=0.5u ng=1  $ gate to IBSH while SB is low
XBU   BG    SBN   BU    VDD  sg13_lv_pmos w=0.5u  l=0.5u ng=1  $ gate pulled to VDD while SB is high
XBUC  BU    IBSH  VDD   VDD  sg13_lv_pmos w=1u    l=20u  ng=1  $ 10 nA, one shaper finger, slews BG

* boost release
* BG is slewed up by 10 nA, so VREF is not kicked through the pair. As the tail
* falls, the mirror's gate charge leaves through its diode and the 1:3 mirror
* sinks a third of it from VS. That pull roughly cancels the boosted balance,
* 0.5 to 1.3 mV high at the slow corners, so no charge is returned to VS.
* XCSB couples SB's edge onto VS and takes another 0.3 mV off at ss_cold, where
* the release leaves the most; it moves the ff corners by under 0.1 mV.
XCBG  BG    VDD   cap_cmim w=30u  l=30u                         $ 1.35 pF beside XMTB's gate
XCSB  SBN   VS    cap_cmim w=1.1u  l=1.1u                        $ 2 fF, about 0.3 mV off the release at ss_cold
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
XMND  MID   MID   VSS   VSS  sg13_hv_nmos w=6u    l=10u  ng=3  $ three units, VGS 0.28 to 0.5 V, 0.68 V boosted
XMNS  VS    MID   VSS   VSS  sg13_hv_nmos w=2u    l=10u  ng=1  $ one unit, a third of XMB's current

* integrating capacitor
XCS   VS    VSS   cap_cmim w=103u l=103u                        $ 16 pF, time constant near 2 ms
.ends servo

*******************************************************************************
* servo.spice   asymmetric baseline servo with pulse hold
*******************************************************************************
.subckt servo VSH VREF VLO VS SUL SB IBSH IBD VDD VSS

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
XBU   BG    SBN   VDD   VDD  sg13_lv_pmos w=0.5u  l=0.5u ng=1  $ gate to VDD while SB is high
XBIN  SBN   SB    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1
XBIP  SBN   SB    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.5u ng=1
XSVP  VS    SUL   VREF  VSS  sg13_lv_nmos w=0.15u l=2u   ng=1  $ VS precharge, off it leaks under 1 pA

* asymmetric pair
* A 1:3 pair into a 3:1 mirror balances at VSH = VREF. A pulse on VSH can pull
* VSI down by at most a third of the tail, a baseline below VREF pulls it up by
* the whole tail.
XMA   VSI   VSH   TAIL  VDD  sg13_lv_pmos w=2u    l=8u   ng=1  $ 16 um2 for offset, dense so TAIL clears MID
XMB   MID   VREF  TAIL  VDD  sg13_lv_pmos w=6u    l=8u   ng=3  $ three units of XMA

* 3:1 mirror
* Thick-oxide NMOS, because an lv NMOS at 0.3 nA stays below 4 UT of VGS at
* ff_hot and leaks a comparable current at VGS = 0.
XMND  MID   MID   VSS   VSS  sg13_hv_nmos w=6u    l=10u  ng=3  $ three units, VGS 0.25 to 0.5 V, 0.65 V boosted
XMNS  VSI   MID   VSS   VSS  sg13_hv_nmos w=2u    l=10u  ng=1  $ one unit, a third of XMB's current

* hold comparator, VSH against VLO
* VLO sits a quarter of the threshold above VREF. While a pulse holds VSH above
* it, the pair's output VSI goes to a copy of VS instead of VS, so a train of
* pulses does not pull the baseline down. The pair and mirror keep running, and
* VSI moves by no more than the follower's offset, so the hold moves almost no
* charge into VS.
XMCT  CT    IBD   VDD   VDD  sg13_lv_pmos w=2u    l=4u   ng=1  $ one disc unit, about 250 nA
XMC1  CD1   VSH   CT    VDD  sg13_lv_pmos w=4u    l=1u   ng=1  $ 4 um2, about 17 fF on VSH
XMC2  CD2   VLO   CT    VDD  sg13_lv_pmos w=4u    l=1u   ng=1
XMCL1 CD1   CD1   VSS   VSS  sg13_lv_nmos w=1u    l=8u   ng=1  $ 8 um2, low gm/ID keeps the load offset under 1 mV
XMCL2 CD2   CD2   VSS   VSS  sg13_lv_nmos w=1u    l=8u   ng=1
XMCM1 CM    CD1   VSS   VSS  sg13_lv_nmos w=1u    l=8u   ng=1
XMCM2 CM    CM    VDD   VDD  sg13_lv_pmos w=0.5u  l=1u   ng=1
XMCM3 CRB   CM    VDD   VDD  sg13_lv_pmos w=0.5u  l=1u   ng=1  $ VSH branch pulls CRB up
XMCS  CRB   CD2   VSS   VSS  sg13_lv_nmos w=1u    l=8u   ng=1  $ VLO branch pulls CRB down

* logic levels, one signal for the steering and the timer
XMIN  CR    CRB   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1
XMIP  CR    CRB   VDD   VDD  sg13_lv_pmos w=0.6u  l=0.5u ng=1
XMJN  HB    CR    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1
XMJP  HB    CR    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.5u ng=1

* hold time-out
* A baseline that stays above VLO would otherwise never be pulled down, so the
* hold ends after 11 to 17 us of VSH above VLO, and stays off until VSH falls
* below VLO. During the start-up boost the timer is held expired.
XMTI  TM    IBD   VDD   VDD  sg13_lv_pmos w=0.3u  l=40u  ng=1  $ about 3 nA
XMTR  TM    HB    TR    VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1  $ reset while VSH is below VLO
XMTQ  TR    SB    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1
XMTS  TM    SB    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.5u ng=1  $ expired while SB is low
XCTM  TM    VSS   cap_cmim w=8u   l=8u                         $ 0.1 pF, three times the hold of a single pulse
XMON  TOB   TM    VSS   VSS  sg13_lv_nmos w=0.15u l=2u   ng=1  $ long, the ramp crosses its trip slowly
XMOP  TOB   TM    VDD   VDD  sg13_lv_pmos w=0.3u  l=2u   ng=1
XMQN  TO    TOB   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.5u ng=1
XMQP  TO    TOB   VDD   VDD  sg13_lv_pmos w=0.6u  l=0.5u ng=1

* output steering
* VSI goes to VS unless VSH is above VLO and the hold has not expired.
XSP1  VSI   HB    VS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSP2  VSI   TO    VS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSD1  VSI   CR    SD    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XSD2  SD    TOB   VD    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XFOL  VS    VD    VD    IBD   VDD  VSS                          servo_follower

* wire loads
* A few fF on every switching node keeps the time step above 1e-15 s at the
* edges, as in the discriminator.
XWCRB CRB   VSS   cparasitic c=2f
XWCR  CR    VSS   cparasitic c=5f
XWHB  HB    VSS   cparasitic c=5f
XWCM  CM    VSS   cparasitic c=3f
XWCD1 CD1   VSS   cparasitic c=3f
XWCD2 CD2   VSS   cparasitic c=3f
XWTOB TOB   VSS   cparasitic c=5f
XWTO  TO    VSS   cparasitic c=5f
XWSD  SD    VSS   cparasitic c=2f
XWVSI VSI   VSS   cparasitic c=2f

* integrating capacitor
XCS   VS    VSS   cap_cmim w=73u  l=73u                         $ 8 pF, time constant near 2 ms
.ends servo

*******************************************************************************
* follower of VS for the held current, FB is its inverting input
*******************************************************************************
.subckt servo_follower IN OUT FB IBD VDD VSS
XMFT  FT    IBD   VDD   VDD  sg13_lv_pmos w=0.5u  l=8u   ng=1  $ about 25 nA
XMF1  FD    IN    FT    VDD  sg13_lv_pmos w=2u    l=2u   ng=1
XMF2  OUT   FB    FT    VDD  sg13_lv_pmos w=2u    l=2u   ng=1
XMFL1 FD    FD    VSS   VSS  sg13_lv_nmos w=0.5u  l=4u   ng=1
XMFL2 OUT   FD    VSS   VSS  sg13_lv_nmos w=0.5u  l=4u   ng=1
XCFO  OUT   VSS   cap_cmim w=6u   l=6u                         $ 54 fF, crossover well below the mirror pole
XWFD  FD    VSS   cparasitic c=3f
.ends servo_follower

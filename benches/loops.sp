* loops: loop gain of the VBL replica, the replica drain hold and the baseline servo
.include benches/supplies.inc

* strip and injection MIM
CDET    in      0       1.2p
DDET    in      vbias   dstrip
VBIAS   vbias   0       1.2
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)
XCINJ   inj     in      cap_cmim w={cinj_side} l={cinj_side}
RINJ    inj     0       50

* the channel's blocks, each loop with a node of its own at its break
XCSA    in      in      vcsa  irf   hg    vbl   vbpf  vbnf  vcn   vg3   su    vdd   vss  csa_core
XSH     vcsa    vbl     vsh   vsh   vsi   ibsh  vdd   vss                          shaper
XSV     vsh     vref    vso   sul   sb    ibsh  vdd   vss                          servo
XDAC    ith     t0      t1    t2    t3    t4    thr   vrth  vdd   vss              trimdac
XDISC   vsh     thr     vrth  out   ibd   vdd   vss                                disc
XBIAS   ibias   vbpf    vbnf  vcn   vg3   vbl   vblg  vref  vrth  ibsh  ibd   su    vdd   vss  bias

* loop breaks: shorted at DC, open at AC
LREP    vbl     vblg    1g
CREP    vblg    drep    1
VREP    drep    0       dc 0 ac 0
LHOLD   irf     hg      1g
CHOLD   hg      dhold   1
VHOLD   dhold   0       dc 0 ac 0
LSERVO  vso     vsi     1g
CSERVO  vsi     dservo  1
VSERVO  dservo  0       dc 0 ac 0

* A true operating point holds MARK at its dc value of 1 V. The transient op
* that ngspice falls back to after a failed one sees the waveform instead, 0 V.
VMARK   mark    0       dc 1 pwl(0 0 1 0)

* With the configuration's noopiter, gmin and source stepping and the transient
* op all failed at ss_cold once the servo's tail was 1 nA. The initial Newton
* iteration solves this deck at every corner.
.option noopiter=0

.control
set num_threads=1

op
if v(mark) lt 0.999
  echo "error: the operating point fell back to a transient op"
  quit 1
end

* VBL replica amplifier, unity feedback on 0.5 pF
alter @vrep[acmag] = 1
ac dec 20 10 1g
let loop = -v(vbl)/v(vblg)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 cross=last
meas ac phase_c find loop_deg at=fc_hz
let pm_deg = 180 + phase_c
let replica_fc_khz = fc_hz/1e3
echo "pm_deg = $&pm_deg"
echo "replica_fc_khz = $&replica_fc_khz"

* replica drain hold, IRF into Mr's drain and the follower to its gate
alter @vrep[acmag] = 0
alter @vhold[acmag] = 1
ac dec 20 1 1g
let loop = -v(irf)/v(hg)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 cross=last
meas ac phase_c find loop_deg at=fc_hz
let pm_deg = 180 + phase_c
let hold_fc_khz = fc_hz/1e3
echo "pm_deg = $&pm_deg"
echo "hold_fc_khz = $&hold_fc_khz"

* baseline servo through the shaper
alter @vhold[acmag] = 0
alter @vservo[acmag] = 1
ac dec 20 0.01 10meg
let loop = -v(vso)/v(vsi)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 cross=last
meas ac phase_c find loop_deg at=fc_hz
let pm_deg = 180 + phase_c
let servo_tau_ms = 1e3/(2*pi*fc_hz)
echo "pm_deg = $&pm_deg"
echo "servo_tau_ms = $&servo_tau_ms"
.endc
.end

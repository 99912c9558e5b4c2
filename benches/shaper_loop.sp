* shaper_loop: integrator loop gain, broken at the feedback triplet gates
.include benches/supplies.inc

* strip and injection MIM
CDET    in      0       1.2p
DDET    in      vbias   dstrip
VBIAS   vbias   0       1.2
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)
XCINJ   inj     in      cap_cmim w={cinj_side} l={cinj_side}
RINJ    inj     0       50

* the channel's blocks, with the feedback gates of the shaper on a node of their own
XCSA    in      in      vcsa  irf   irf   vbl   vbpf  vbnf  vcn   vg3   su    vdd   vss  csa_core
XSH     vcsa    vbl     vsh   vfb   vs    ibsh  vdd   vss                          shaper
XSV     vsh     vref    vs    sul   sb    ibsh  vdd   vss                          servo
XDAC    ith     t0      t1    t2    t3    t4    thr   vrth  vdd   vss              trimdac
XDISC   vsh     thr     vrth  out   ibd   vdd   vss                                disc
XBIAS   ibias   vbpf    vbnf  vcn   vg3   vbl   vbl   vref  vrth  ibsh  ibd   su    vdd   vss  bias

* loop break: shorted at DC, open at AC
LBREAK  vsh     vfb     1g
CBREAK  vfb     drive   1
VDRIVE  drive   0       dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 100 1g
let loop = -v(vsh)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 cross=last
meas ac phase_c find loop_deg at=fc_hz
meas ac gain_1k find loop_db at=1k
let pm_deg = 180 + phase_c
let fc_khz = fc_hz/1e3
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
echo "loop_1k_db = $&gain_1k"
.endc
.end

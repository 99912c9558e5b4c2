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

* A true operating point holds MARK at its dc value of 1 V. The transient op
* that ngspice falls back to after a failed one sees the waveform instead, 0 V.
VMARK   mark    0       dc 1 pwl(0 0 1 0)

.control
set num_threads=1

* The configuration's options skip the initial Newton iteration. Where gmin and
* source stepping then fail (fs, 1.08 V, -20 C), ngspice falls back to a
* transient op, which the loop break's 1 F and 1 GH make meaningless: MARK then
* reads 0 V instead of its dc 1 V. The operating point is solved again with the
* initial iteration, and the ac analysis keeps that setting.
op
if v(mark) lt 0.999
  echo "operating point: transient fallback, solved again with the initial iteration"
  option noopiter=0
  op
  if v(mark) lt 0.999
    echo "error: the operating point fell back to a transient op"
    quit 1
  end
end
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

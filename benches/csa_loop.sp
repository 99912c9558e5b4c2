* csa_loop: CSA loop gain with the strip, broken at the gate of M1
.include benches/supplies.inc

* strip and injection MIM on the feedback node
CDET    fb      0       1.2p
DDET    fb      vbias   dstrip
VBIAS   vbias   0       1.2
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)
XCINJ   inj     fb      cap_cmim w={cinj_side} l={cinj_side}
RINJ    inj     0       50

* the channel's blocks, with the gate of M1 on a node of its own
XCSA    gate    fb      vcsa  irf   irf   vbl   vbpf  vbnf  vcn   vg3   su    vdd   vss  csa_core
XSH     vcsa    vbl     vsh   vsh   vs    ibsh  vdd   vss                          shaper
XSV     vsh     vref    vs    sul   sb    ibsh  vdd   vss                          servo
XDAC    ith     t0      t1    t2    t3    t4    thr   vrth  vdd   vss              trimdac
XDISC   vsh     thr     vrth  out   ibd   vdd   vss                                disc
XBIAS   ibias   vbpf    vbnf  vcn   vg3   vbl   vbl   vref  vrth  ibsh  ibd   su    vdd   vss  bias

* a copy of M1 keeps its gate capacitance on the feedback node
XM1GATE vss     fb      vss   vss   sg13_lv_nmos w=20u l=2u ng=8

* loop break: shorted at DC, open at AC
LBREAK  fb      gate    1g
CBREAK  gate    drive   1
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
let loop = -v(fb)/v(gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 cross=last
meas ac phase_c find loop_deg at=fc_hz
meas ac gain_10k find loop_db at=10k
let pm_deg = 180 + phase_c
let fc_mhz = fc_hz/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "loop_10k_db = $&gain_10k"
.endc
.end

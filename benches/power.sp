* power: idle supply current of each block
.include benches/supplies.inc

* strip and injection MIM
CDET    in      0       1.2p
IDET    vbias   in      60p
VBIAS   vbias   0       1.2
XCINJ   inj     in      cap_cmim w={cinj_side} l={cinj_side}
RINJ    inj     0       50

* the channel's blocks, each on a supply branch of its own
VMCSA   vdd     vdd_csa    0
VMSH    vdd     vdd_sh     0
VMSV    vdd     vdd_sv     0
VMDAC   vdd     vdd_dac    0
VMDISC  vdd     vdd_disc   0
VMBIAS  vdd     vdd_bias   0
XCSA    in      in      vcsa  irf   irf   vbl   vbpf  vbnf  vcn   vg3   su    vdd_csa  vss  csa_core
XSH     vcsa    vbl     vsh   vsh   vs    ibsh  vdd_sh   vss                            shaper
XSV     vsh     vref    vs    sul   sb    ibsh  vdd_sv   vss                            servo
XDAC    ith     t0      t1    t2    t3    t4    thr   vrth  vdd_dac  vss                trimdac
XDISC   vsh     thr     vrth  out   ibd   vdd_disc vss                                  disc
XBIAS   ibias   vbpf    vbnf  vcn   vg3   vbl   vbl   vref  vrth  ibsh  ibd   su    vdd_bias vss  bias

.control
set num_threads=1

* idle, from the powered operating point
let supply_dc = @vdd[dc]
alter @vdd[pwl] = [ 0 $&supply_dc 1 $&supply_dc ]
tran 0.1u 30u
meas tran idd avg i(vdd) from=5u to=30u
meas tran supply avg v(vdd) from=5u to=30u
meas tran csa avg i(vmcsa) from=5u to=30u
meas tran shaper avg i(vmsh) from=5u to=30u
meas tran servo avg i(vmsv) from=5u to=30u
meas tran dac avg i(vmdac) from=5u to=30u
meas tran disc avg i(vmdisc) from=5u to=30u
meas tran bias avg i(vmbias) from=5u to=30u

let total_ua = -idd*1e6
let csa_ua = csa*1e6
let shaper_ua = shaper*1e6
let servo_ua = servo*1e6
let dac_ua = dac*1e6
let disc_ua = disc*1e6
let bias_ua = bias*1e6
let references_ua = total_ua - csa_ua - shaper_ua - servo_ua - dac_ua - disc_ua - bias_ua
let total_uw = total_ua*supply
echo "csa_ua = $&csa_ua"
echo "shaper_ua = $&shaper_ua"
echo "servo_ua = $&servo_ua"
echo "disc_ua = $&disc_ua"
echo "dac_ua = $&dac_ua"
echo "bias_ua = $&bias_ua"
echo "references_ua = $&references_ua"
echo "total_ua = $&total_ua"
echo "total_uw = $&total_uw"
.endc
.end

* startup: settling of the channel baseline from a supply ramp
.include cells/channel.spice
.include benches/frontend.inc

VINJ    injs    0       0

.save v(xdut.vsh) v(irf) v(xdut.vcsa) v(out) v(in)
.control
set num_threads=1

* the chip's start-up sequence runs after the ramp
alterparam startup = 1
reset
tran 0.2u 700u uic
meas tran vsh_final  avg v(xdut.vsh) from=600u to=700u
let band = 1m
let above = v(xdut.vsh) - vsh_final
let outside = abs(above) - band
meas tran settle_s when outside=0 cross=last
let settle_us = settle_s*1e6
meas tran vgf_final find v(irf) at=700u
echo "settle_us = $&settle_us"
wrdata startup.dat v(irf) v(xdut.vsh) v(xdut.vcsa) v(in)
.endc
.end

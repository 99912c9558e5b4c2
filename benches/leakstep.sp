* leakstep: threshold against baseline when the leakage steps from 60 to 120 pA
.include cells/channel.spice
.include benches/frontend.inc

* one photon at 20 us gives the gain per electron
VINJ    injs    0       pwl(0 0 20u 0 20.01u {vstep})

.save v(xdut.vsh) v(xdut.thr) v(vdd) i(vbias) v(inj) v(in)
.control
set num_threads=1
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc

* threshold set at 60 pA
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
tran 0.1u 40u
meas tran base_60 avg v(xdut.vsh) from=10u to=20u
meas tran thr_60 avg v(xdut.thr) from=10u to=20u
meas tran peak max v(xdut.vsh) from=20u to=35u
meas tran leak_60 avg i(vbias) from=10u to=20u
let gain_e = (peak - base_60)/2235
if gain_e le 0
  echo "error: the photon gave no pulse above the baseline"
  quit 1
end
set gain_e = $&gain_e
let above_60 = thr_60 - base_60
set above_60 = $&above_60
set base_60 = $&base_60

* leakage doubled, same ITH and code, after the servo has settled
alterparam leak = 120p
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
tran 0.1u 20u
meas tran base_120 avg v(xdut.vsh) from=5u to=20u
meas tran thr_120 avg v(xdut.thr) from=5u to=20u
meas tran leak_120 avg i(vbias) from=5u to=20u
let above_120 = thr_120 - base_120
let shift_e = abs(above_120 - $above_60)/$gain_e
let base_shift_mv = (base_120 - $base_60)*1e3
let leak_high_pa = -leak_120*1e12
let gain_uv_e = $gain_e*1e6

echo "shift_e = $&shift_e"
echo "base_shift_mv = $&base_shift_mv"
echo "gain_uv_e = $&gain_uv_e"
echo "leak_high_pa = $&leak_high_pa"
.endc
.end

* noisyrate_setup: threshold current and noise spectrum for the noisy train
.include cells/channel.spice
.include benches/frontend.inc

* strip leakage as a diode, at 1e-9 of its area while the transient runs
DDET    in      vbias   dstrip area={max(leak_noise, 1e-9)}
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)

* one isolated 8 keV step, and the reference of the noise analysis
VINJ    injs    0       dc 0 pwl(0 0 20u 0 20.01u {vstep}) ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc

* isolated pulse, then THR at two values of ITH, solved as in the rate bench
alterparam ith_step = 0.5
alterparam ith_time = 40u
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
save v(xdut.vsh) v(xdut.thr) v(xdut.vref) v(in)
tran 0.1u 55u
meas tran base avg v(xdut.vsh) from=10u to=20u
meas tran peak max v(xdut.vsh) from=20u to=35u
meas tran thr_low avg v(xdut.thr) from=32u to=40u
meas tran thr_high avg v(xdut.thr) from=50u to=55u
meas tran ref_low avg v(xdut.vref) from=32u to=40u
meas tran ref_high avg v(xdut.vref) from=50u to=55u
meas tran ref_base avg v(xdut.vref) from=10u to=20u
meas tran in_tran find v(in) at=19.9u
let amp = peak - base
let above_low = thr_low - ref_low
let above_high = thr_high - ref_high
let above_set = amp/2 + base - ref_base
let ith_set = 40n + (above_set - above_low)*20n/(above_high - above_low)
if ith_set le 5n or ith_set ge 200n
  echo "error: solved ITH $&ith_set A lies outside 5 to 200 nA"
  quit 1
end
let ith_na = ith_set*1e9
let amplitude_mv = amp*1e3
set ith_na = $&ith_na
set amplitude_mv = $&amplitude_mv
set base_tran = $&base
set in_tran = $&in_tran

* operating point and noise at the noise deck's settings
* A failed operating point falls back to a transient op at t = 0, where the
* ramped supply is still 0 V, so the supply is held again after the reset and
* the point is checked against the transient.
save all
alterparam ith_step = 0
alterparam ith_time = 1
alterparam leak_noise = 1
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
op
let op_error_mv = abs(v(xdut.vsh) - $base_tran)*1e3
let in_error_mv = abs(v(in) - $in_tran)*1e3
let balance_mv = abs(v(xdut.vsh) - v(xdut.vref))*1e3
if op_error_mv gt 1 or in_error_mv gt 1 or balance_mv gt 5
  echo "error: operating point $&op_error_mv mV from the transient at VSH, $&in_error_mv mV at IN, $&balance_mv mV from VREF"
  quit 1
end
set balance_mv = $&balance_mv

* spectra at VSH, and referred to VINJ, in whose series the train's noise source sits
noise v(xdut.vsh) vinj dec 20 100 100meg
setplot noise1
wrdata noisyrate_spectrum.txt onoise_spectrum inoise_spectrum
setplot noise2
let noise_uv = onoise_total*1e6

echo "ith_na = $ith_na"
echo "amplitude_mv = $amplitude_mv"
echo "balance_mv = $balance_mv"
echo "noise_uv = $&noise_uv"
.endc
.end

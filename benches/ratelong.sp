* ratelong: baseline and threshold under a steady 200 kHz train of 8 keV pulses
.include cells/channel.spice
.include benches/frontend.inc

* one isolated photon for the amplitude, then a steady train from train_start
.param  train_start = 60u
.param  qpulse      = 'qinj_e*echarge'
VINJ    injs    0       pwl(0 0 20u 0 20.01u {vstep})
IPH     vbias   in      pulse(0 {qpulse/10n} {train_start} 1n 1n 9n 5u)

.save v(xdut.vsh) v(xdut.thr) v(xdut.vref) v(out) v(vdd) v(xdut.vs)
.control
set num_threads=1
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc

* isolated pulse and THR at two values of ITH, as in the rate bench
alterparam ith_step = 0.5
alterparam ith_time = 40u
alterparam train_start = 1
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
tran 0.1u 55u
meas tran base avg v(xdut.vsh) from=10u to=20u
meas tran peak max v(xdut.vsh) from=20u to=35u
meas tran thr_low avg v(xdut.thr) from=32u to=40u
meas tran thr_high avg v(xdut.thr) from=50u to=55u
meas tran ref_low avg v(xdut.vref) from=32u to=40u
meas tran ref_high avg v(xdut.vref) from=50u to=55u
meas tran ref_base avg v(xdut.vref) from=10u to=20u
let amp = peak - base
let above_low = thr_low - ref_low
let above_high = thr_high - ref_high
let above_set = amp/2 + base - ref_base
let ith_set = 40n + (above_set - above_low)*20n/(above_high - above_low)
set base = $&base
set amp = $&amp
set ith_set = $&ith_set
set ref_base = $&ref_base
if ith_set le 5n or ith_set ge 200n
  echo "error: solved ITH $&ith_set A lies outside 5 to 200 nA"
  quit 1
end

* steady train
* The operating point is solved at the first run's ITH, and ITH steps to the
* solved value at 1 us. The servo's capacitor is cut twentyfold, so that it
* settles within the run. Its balance point does not depend on its speed, and
* one pulse moves VS by about 1 mV (about 0.8 fC into 0.8 pF).
let ith_ratio = $ith_set/40n - 1
alterparam ith_step = $&ith_ratio
alterparam ith_time = 1u
alterparam train_start = 60u
reset
alter @c.xdut.xsv.xcs.c1[capacitance] = 0.8p
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
tran 0.2u 1260u
meas tran base_start avg v(xdut.vsh) from=40u to=59u
meas tran supply avg v(vdd) from=40u to=59u
let start_error = abs(base_start - $base)
if start_error gt 30m
  echo "error: the train run starts $&start_error V away from the first run's baseline"
  quit 1
end

* last 100 us: valley before each pulse, pulse height and threshold
let valley_sum = 0
let peak_sum = 0
let k = 0
while k < 20
  let t_from = 1160u + k*5u
  let t_to = t_from + 5u
  meas tran vmin min v(xdut.vsh) from=$&t_from to=$&t_to
  meas tran vmax max v(xdut.vsh) from=$&t_from to=$&t_to
  let valley_sum = valley_sum + vmin
  let peak_sum = peak_sum + vmax
  let k = k + 1
end
let valley = valley_sum/20
let top = peak_sum/20
meas tran thr_end avg v(xdut.thr) from=1160u to=1260u
meas tran ref_end avg v(xdut.vref) from=1160u to=1260u

* rising edges of OUT over the last 1000 us, 200 pulses
let window = (time gt 260u) and (time lt 1260u)
let high = (v(out) gt supply/2) and window
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let rises = step gt 0
let counts = mean(rises)*length(rises)

* THR - VREF does not depend on the train, and the quiet baseline sits where
* the first run found it against VREF
let base_quiet = ref_end + $base - $ref_base
let valley_shift_mv = (valley - base_quiet)*1e3
let thr_fraction = (thr_end - valley)/(top - valley)
let thr_fraction_quiet = (thr_end - base_quiet)/$amp
let shift_pct = abs(thr_fraction - thr_fraction_quiet)*100
echo "counts = $&counts"
echo "shift_pct = $&shift_pct"
echo "valley_shift_mv = $&valley_shift_mv"
echo "thr_fraction = $&thr_fraction"
echo "thr_fraction_quiet = $&thr_fraction_quiet"
.endc
.end

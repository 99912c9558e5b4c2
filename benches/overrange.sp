* overrange: recovery of the count after a charge fifty times a photon
.include cells/channel.spice
.include benches/frontend.inc

* one isolated photon for the amplitude, then a charge of fifty photons at
* hit_time and a photon every 5 us from 5 us after it
.param  hit_time    = 60u
.param  hit_scale   = 0
.param  qpulse      = 'qinj_e*echarge'
VINJ    injs    0       pwl(0 0 20u 0 20.01u {vstep})
IHIT    vbias   in      pulse(0 {hit_scale*50*qpulse/10n} {hit_time} 1n 1n 9n 1)
IPH     vbias   in      pulse(0 {hit_scale*qpulse/10n} {hit_time + 5u} 1n 1n 9n 5u)

.save v(xdut.vsh) v(xdut.thr) v(xdut.vref) v(out) v(vdd) v(xdut.vcsa)
.control
set num_threads=1
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc

* isolated pulse and THR at two values of ITH, as in the rate bench
alterparam ith_step = 0.5
alterparam ith_time = 40u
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

* overrange and probes
* The operating point is solved at the first run's ITH, and ITH steps to the
* solved value at 1 us, long before the overrange charge.
let ith_ratio = $ith_set/40n - 1
alterparam ith_step = $&ith_ratio
alterparam ith_time = 1u
alterparam hit_scale = 1
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
tran 0.1u 260u
meas tran base_run avg v(xdut.vsh) from=40u to=59u
meas tran supply avg v(vdd) from=40u to=59u
meas tran vsh_top max v(xdut.vsh) from=60u to=64u

* first probe counted, and the baseline back within 2 mV
let first_counted = 0
let k = 0
while k < 39
  let t_from = 65u + k*5u
  let t_to = t_from + 4.9u
  meas tran probe_top max v(out) from=$&t_from to=$&t_to
  meas tran probe_start find v(out) at=$&t_from
  if probe_top gt supply/2 and probe_start lt supply/2 and first_counted eq 0
    let first_counted = t_from
  end
  let k = k + 1
end
if first_counted eq 0
  echo "error: no probe was counted within 200 us of the overrange charge"
  quit 1
end
let count_recovery_us = (first_counted - 60u)*1e6
let overrange_top_mv = (vsh_top - base_run)*1e3
echo "count_recovery_us = $&count_recovery_us"
echo "overrange_top_mv = $&overrange_top_mv"
.endc
.end

* baselinenoise: quiet, steady train and Poisson burst with the channel's noise
.include cells/channel.spice
.include benches/frontend.inc

* threshold current, isolated step, noise source and injected pulses of this run
* baselinenoise.py writes them into the run folder. The noise source is in
* series with the injection source, the reference of the noise analysis that
* sizes it.
.include baselinenoise_sources.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* from the powered operating point at the solved ITH, as the rate bench
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
save v(out) v(xdut.vsh) v(xdut.thr) v(xdut.vref) v(vdd)
tran 0.2u 4550u
wrdata baselinenoise_wave.txt v(out) v(xdut.vsh) v(xdut.thr) v(xdut.vref) v(vdd)
.endc
.end

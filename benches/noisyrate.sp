* noisyrate: 50 pulses at 200 kHz with the channel's noise at the input
.include cells/channel.spice
.include benches/frontend.inc

* threshold current, staircase and noise source of this run
* noisyrate.py writes them into the run folder. The noise source is in series
* with the injection source, the reference of the noise analysis that sizes it.
.include noisyrate_sources.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* from the powered operating point at the solved ITH, as the rate bench
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
save v(out) v(xdut.vsh) v(xdut.thr) v(vdd)
tran 0.2u 427u
wrdata noisyrate_wave.txt v(out) v(xdut.vsh) v(xdut.thr) v(vdd)
.endc
.end

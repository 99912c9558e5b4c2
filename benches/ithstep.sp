*******************************************************************************
* ithstep.sp   threshold settling after a global ITH step
*******************************************************************************
.include cells/channel.spice
.include benches/frontend.inc

VINJ    injs    0       0

* A true operating point holds MARK at its dc value of 1 V. The transient op
* that ngspice falls back to after a failed one sees the waveform instead, 0 V.
VMARK   mark    0       dc 1 pwl(0 0 1 0)

.save v(xdut.vsh) v(xdut.thr) v(xdut.vref) v(mark)
.control
set num_threads=1
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc

* ======================================================================
* final state at the stepped ITH
* ======================================================================
alterparam ith_step = 0.1
alterparam ith_time = -1
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
op

* A stepped operating point that gmin and source stepping miss is solved again
* with the initial iteration that the configuration's options skip. One that
* only a transient op reaches is replaced by the end of a 2 ms run after the
* step, which must have stopped moving.
if v(mark) lt 0.999
  echo "note: the operating point at the stepped ITH fell back to a transient op, solved again with the initial iteration"
  option noopiter=0
  op
end
if v(mark) lt 0.999
  echo "note: the operating point at the stepped ITH fell back to a transient op, final value from a 2 ms run"
  set tstop = 2m
  set above_final = 0
else
  let above_final = v(xdut.thr) - v(xdut.vsh)
  set above_final = $&above_final
  set tstop = 70u
end

* ======================================================================
* step at 20 us from the operating point
* ======================================================================
alterparam ith_time = 20u
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
op
if v(mark) lt 0.999
  echo "error: the operating point before the step fell back to a transient op"
  quit 1
end
let above_before = v(xdut.thr) - v(xdut.vsh)
let vref_before = v(xdut.vref)
set above_before = $&above_before
set vref_before = $&vref_before

tran 0.2u $tstop
meas tran thr_after find v(xdut.thr) at=70u
meas tran vsh_after find v(xdut.vsh) at=70u
meas tran vref_after find v(xdut.vref) at=70u
if $tstop = 2m
  let above = v(xdut.thr) - v(xdut.vsh)
  meas tran above_end avg above from=1.8m to=2m
  meas tran above_early avg above from=1.3m to=1.5m
  let drift_mv = abs(above_end - above_early)*1e3
  if drift_mv gt 0.05
    echo "error: THR - VSH still moves $&drift_mv mV in the last 0.7 ms of the run"
    quit 1
  end
  set above_final = $&above_end
end

* ======================================================================
* figures
* ======================================================================
let above_after = thr_after - vsh_after
let step_mv = ($above_final - $above_before)*1e3
if abs(step_mv) lt 0.5
  echo "error: the ITH step moved the threshold by only $&step_mv mV"
  quit 1
end
let thr_err_mv = abs(above_after - $above_final)*1e3
let vref_shift_mv = (vref_after - $vref_before)*1e3

echo "thr_err_mv = $&thr_err_mv"
echo "step_mv = $&step_mv"
echo "vref_shift_mv = $&vref_shift_mv"
.endc
.end

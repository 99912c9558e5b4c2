*******************************************************************************
* startup.sp   baseline settling from a supply ramp
*******************************************************************************
.include cells/channel.spice
.include benches/frontend.inc

VINJ    injs    0       0

* A true operating point holds MARK at its dc value of 1 V. The transient op
* that ngspice falls back to after a failed one sees the waveform instead, 0 V.
VMARK   mark    0       dc 1 pwl(0 0 1 0)

* time steps across SB's edge
* Two mismatch samples stopped with "timestep too small" at node ibias as SB
* rose. A bench node with a breakpoint every 0.1 us from 2 us before the edge
* to 3 us after it makes ngspice take short steps there, which passed them at
* no cost in run time.
VBRK    brk     0       pwl(0 0
+ {t_sb-2.0u} 0 {t_sb-1.9u} 1 {t_sb-1.8u} 0 {t_sb-1.7u} 1 {t_sb-1.6u} 0
+ {t_sb-1.5u} 1 {t_sb-1.4u} 0 {t_sb-1.3u} 1 {t_sb-1.2u} 0 {t_sb-1.1u} 1
+ {t_sb-1.0u} 0 {t_sb-0.9u} 1 {t_sb-0.8u} 0 {t_sb-0.7u} 1 {t_sb-0.6u} 0
+ {t_sb-0.5u} 1 {t_sb-0.4u} 0 {t_sb-0.3u} 1 {t_sb-0.2u} 0 {t_sb-0.1u} 1
+ {t_sb} 0 {t_sb+0.1u} 1 {t_sb+0.2u} 0 {t_sb+0.3u} 1 {t_sb+0.4u} 0
+ {t_sb+0.5u} 1 {t_sb+0.6u} 0 {t_sb+0.7u} 1 {t_sb+0.8u} 0 {t_sb+0.9u} 1
+ {t_sb+1.0u} 0 {t_sb+1.1u} 1 {t_sb+1.2u} 0 {t_sb+1.3u} 1 {t_sb+1.4u} 0
+ {t_sb+1.5u} 1 {t_sb+1.6u} 0 {t_sb+1.7u} 1 {t_sb+1.8u} 0 {t_sb+1.9u} 1
+ {t_sb+2.0u} 0 {t_sb+2.1u} 1 {t_sb+2.2u} 0 {t_sb+2.3u} 1 {t_sb+2.4u} 0
+ {t_sb+2.5u} 1 {t_sb+2.6u} 0 {t_sb+2.7u} 1 {t_sb+2.8u} 0 {t_sb+2.9u} 1
+ {t_sb+3.0u} 0)
RBRK    brk     0       1meg

.save v(xdut.vsh) v(xdut.vref) v(irf) v(xdut.vcsa) v(out) v(in) v(mark)
.control
set num_threads=1

* ======================================================================
* final state
* ======================================================================
* The start-up lines sit in their final state at startup = 0, and the
* operating point sees the supply's dc value.
* Where gmin and source stepping fail (one mismatch sample at ss_cold), the
* operating point is solved again with the initial iteration that the
* configuration's noopiter skips.
op
if v(mark) lt 0.999
  echo "note: the operating point fell back to a transient op, solved again with the initial iteration"
  option noopiter=0
  op
  if v(mark) lt 0.999
    echo "error: the operating point fell back to a transient op"
    quit 1
  end
end
let vsh_final = v(xdut.vsh)
let op_balance_mv = (v(xdut.vsh) - v(xdut.vref))*1e3
set vsh_final = $&vsh_final
set op_balance_mv = $&op_balance_mv

* ======================================================================
* start-up transient
* ======================================================================
* The run lasts four times the row's 500 us, because the unboosted servo
* removes what the end of its boost leaves over about 2 ms.
alterparam startup = 1
reset
set run_end = 2e-3
tran 0.2u $run_end uic

* A run that stopped early would measure its settling on part of the run.
let run_stop = time[length(time)-1]
if run_stop lt $run_end*0.9999
  echo "error: the start-up transient stopped at $&run_stop s"
  quit 1
end

* last entry into the 1 mV band
* A run that ends outside the band reports its own length, so that a
* settling too slow for the run still fails the row.
let band = 1m
let outside = abs(v(xdut.vsh) - $vsh_final) - band
let n = length(outside)
let vsh_end = v(xdut.vsh)[n-1]
let end_balance_mv = (vsh_end - v(xdut.vref)[n-1])*1e3
if outside[n-1] ge 0
  let settle_us = $run_end*1e6
else
  meas tran settle_s when outside=0 cross=last
  let settle_us = settle_s*1e6
end
let end_offset_mv = (vsh_end - $vsh_final)*1e3
let vsh_final_mv = $vsh_final*1e3

echo "settle_us = $&settle_us"
echo "end_offset_mv = $&end_offset_mv"
echo "vsh_final_mv = $&vsh_final_mv"
echo "op_balance_mv = $op_balance_mv"
echo "end_balance_mv = $&end_balance_mv"
wrdata startup.dat v(irf) v(xdut.vsh) v(xdut.vcsa) v(in)
.endc
.end

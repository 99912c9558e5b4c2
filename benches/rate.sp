*******************************************************************************
* rate.sp   50 pulses at 200 kHz, threshold at half amplitude
*******************************************************************************
.include cells/channel.spice
.include benches/frontend.inc

* staircase: one isolated step at 20 us, then 50 steps every 5 us from 60 us
VINJ    injs    0       pwl(0 0 20u 0 20.01u {vstep} 60u {vstep} 60.01u {2*vstep} 65u {2*vstep}
+ 65.01u {3*vstep} 70u {3*vstep} 70.01u {4*vstep} 75u {4*vstep} 75.01u {5*vstep} 80u {5*vstep}
+ 80.01u {6*vstep} 85u {6*vstep} 85.01u {7*vstep} 90u {7*vstep} 90.01u {8*vstep} 95u {8*vstep}
+ 95.01u {9*vstep} 100u {9*vstep} 100.01u {10*vstep} 105u {10*vstep} 105.01u {11*vstep} 110u {11*vstep}
+ 110.01u {12*vstep} 115u {12*vstep} 115.01u {13*vstep} 120u {13*vstep} 120.01u {14*vstep} 125u {14*vstep}
+ 125.01u {15*vstep} 130u {15*vstep} 130.01u {16*vstep} 135u {16*vstep} 135.01u {17*vstep} 140u {17*vstep}
+ 140.01u {18*vstep} 145u {18*vstep} 145.01u {19*vstep} 150u {19*vstep} 150.01u {20*vstep} 155u {20*vstep}
+ 155.01u {21*vstep} 160u {21*vstep} 160.01u {22*vstep} 165u {22*vstep} 165.01u {23*vstep} 170u {23*vstep}
+ 170.01u {24*vstep} 175u {24*vstep} 175.01u {25*vstep} 180u {25*vstep} 180.01u {26*vstep} 185u {26*vstep}
+ 185.01u {27*vstep} 190u {27*vstep} 190.01u {28*vstep} 195u {28*vstep} 195.01u {29*vstep} 200u {29*vstep}
+ 200.01u {30*vstep} 205u {30*vstep} 205.01u {31*vstep} 210u {31*vstep} 210.01u {32*vstep} 215u {32*vstep}
+ 215.01u {33*vstep} 220u {33*vstep} 220.01u {34*vstep} 225u {34*vstep} 225.01u {35*vstep} 230u {35*vstep}
+ 230.01u {36*vstep} 235u {36*vstep} 235.01u {37*vstep} 240u {37*vstep} 240.01u {38*vstep} 245u {38*vstep}
+ 245.01u {39*vstep} 250u {39*vstep} 250.01u {40*vstep} 255u {40*vstep} 255.01u {41*vstep} 260u {41*vstep}
+ 260.01u {42*vstep} 265u {42*vstep} 265.01u {43*vstep} 270u {43*vstep} 270.01u {44*vstep} 275u {44*vstep}
+ 275.01u {45*vstep} 280u {45*vstep} 280.01u {46*vstep} 285u {46*vstep} 285.01u {47*vstep} 290u {47*vstep}
+ 290.01u {48*vstep} 295u {48*vstep} 295.01u {49*vstep} 300u {49*vstep} 300.01u {50*vstep} 305u {50*vstep}
+ 305.01u {51*vstep})

.save v(xdut.vsh) v(xdut.thr) v(out) v(vdd) i(vbias) v(inj) v(in)
.control
set num_threads=1

* both runs start from the powered operating point; the startup bench covers the ramp
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc

* ======================================================================
* threshold search
* ======================================================================
* Each step runs the train deck up to its first train pulse and pauses there,
* so THR and the baseline are taken exactly as the train takes them, with the
* tail of the isolated pulse still in the baseline. The step that meets the
* tolerance resumes into the train. Deleting the pause deletes the save list
* too, so the list is given again. ITH moves by secant steps on the error
* until it is within 0.25 mV, leaving room for the train run's own time steps
* inside the 1 mV of the row.
let tolerance = 0.25m
let steps_max = 8
let ith_now = 40n
let ith_last = 0
let err_last = 0
let converged = 0
let k = 0
while k < steps_max
  set ith_now = $&ith_now
  alterparam ith = $ith_now
  reset
  alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
  delete all
  save v(xdut.vsh) v(xdut.thr) v(out) v(vdd) i(vbias) v(inj) v(in)
  stop when time > 59u
  tran 0.2u 312u
  meas tran base_search avg v(xdut.vsh) from=10u to=20u
  meas tran peak_search max v(xdut.vsh) from=20u to=35u
  meas tran thr_search avg v(xdut.thr) from=45u to=59u
  meas tran base_late avg v(xdut.vsh) from=45u to=59u
  let amp_search = peak_search - base_search
  let err_now = thr_search - base_late - amp_search/2
  echo "search step $&k at ITH $&ith_now A, threshold off by $&err_now V"
  let k = k + 1
  if abs(err_now) lt tolerance
    let converged = 1
    break
  end

  * first step as if THR stood above the baseline in proportion to ITH
  if k eq 1
    let ith_next = ith_now*(1 - err_now/(thr_search - base_late))
  else
    let ith_next = ith_now - err_now*(ith_now - ith_last)/(err_now - err_last)
  end
  if ith_next le 5n or ith_next ge 200n
    echo "error: the threshold search left 5 to 200 nA at $&ith_next A"
    quit 1
  end
  let ith_last = ith_now
  let err_last = err_now
  let ith_now = ith_next
end
if converged eq 0
  echo "error: the threshold search did not come within 0.25 mV in $&steps_max steps"
  quit 1
end
set ith_set = $&ith_now

* ======================================================================
* train of 50 pulses
* ======================================================================
delete all
resume
meas tran base avg v(xdut.vsh) from=10u to=20u
meas tran peak max v(xdut.vsh) from=20u to=35u
meas tran thr_run avg v(xdut.thr) from=45u to=59u
meas tran base_run avg v(xdut.vsh) from=45u to=59u
meas tran supply avg v(vdd) from=45u to=59u
meas tran leak_avg avg i(vbias) from=10u to=20u
meas tran inj_before find v(inj) at=19.9u
meas tran inj_after find v(inj) at=35u
meas tran in_before find v(in) at=19.9u
meas tran in_after find v(in) at=35u
let amp = peak - base
let thr_err_mv = (thr_run - base_run - amp/2)*1e3
let thr_err_abs_mv = abs(thr_err_mv)
let det_leak_pa = -leak_avg*1e12
let cinj_sim = @c.xcinj.c1[capacitance]
let q_inj_e = cinj_sim*(inj_after - inj_before - in_after + in_before)/1.602176634e-19

* rising edges of OUT in the train window
let window = (time gt 59u) and (time lt 312u)
let high = (v(out) gt supply/2) and window
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let rises = step gt 0
let counts = mean(rises)*length(rises)

* worst pulse height against the isolated pulse
let worst = 0
let k = 0
while k < 50
  let t_from = 60u + k*5u
  let t_to = t_from + 5u
  meas tran pk max v(xdut.vsh) from=$&t_from to=$&t_to
  let deviation = abs(pk - base_run - amp)/amp*100
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end
let peak_dev_pct = worst
let ith_na = $ith_set*1e9
let amplitude_mv = amp*1e3

echo "counts = $&counts"
echo "peak_dev_pct = $&peak_dev_pct"
echo "ith_na = $&ith_na"
echo "thr_err_mv = $&thr_err_mv"
echo "thr_err_abs_mv = $&thr_err_abs_mv"
echo "amplitude_mv = $&amplitude_mv"
echo "det_leak_pa = $&det_leak_pa"
echo "q_inj_e = $&q_inj_e"
.endc
.end

* pulse: peaking time, gain at 224, 2235 and 6705 e, and idle power
.include cells/channel.spice
.include benches/frontend.inc

* staircase: 224 e at 30 us, 2235 e at 130 us, 6705 e at 230 us
.param v1 = 'vstep*224/2235'
.param v2 = 'v1 + vstep'
.param v3 = 'v2 + 3*vstep'
VINJ    injs    0       pwl(0 0 30u 0 30.01u {v1} 130u {v1} 130.01u {v2} 230u {v2} 230.01u {v3})

.save v(xdut.vsh) v(out) v(vdd) i(vdd) i(vbias) v(inj) v(in)
.control
set num_threads=1

* from the powered operating point; the startup bench covers the ramp
let supply_dc = @vdd[dc]
alter @vdd[pwl] = [ 0 $&supply_dc 1 $&supply_dc ]
tran 0.1u 330u

* shaper output for the datasheet's pulse plot
set wr_singlescale
set wr_vecnames
wrdata pulse_vsh.txt v(xdut.vsh)

* idle power, supply and reference currents
meas tran idd_avg avg i(vdd) from=5u to=28u
meas tran supply avg v(vdd) from=5u to=28u
let power_uw = -idd_avg*supply*1e6
meas tran leak_avg avg i(vbias) from=5u to=28u
let det_leak_pa = -leak_avg*1e12

* 224 e
meas tran base_a avg v(xdut.vsh) from=20u to=30u
meas tran peak_a max v(xdut.vsh) from=30u to=50u
let gain224_uv_e = (peak_a - base_a)/224*1e6

* 2235 e
meas tran base_b avg v(xdut.vsh) from=120u to=130u
meas tran peak_b max v(xdut.vsh) from=130u to=150u
let near_b = base_b + 0.995*(peak_b - base_b)
meas tran rise_b when v(xdut.vsh)=near_b rise=1 from=130u to=150u
meas tran fall_b when v(xdut.vsh)=near_b fall=1 from=130u to=150u
meas tran inj_before find v(inj) at=129.9u
meas tran inj_after find v(inj) at=150u
meas tran in_before find v(in) at=129.9u
meas tran in_after find v(in) at=150u
let gain_uv_e = (peak_b - base_b)/2235*1e6
let tpeak_us = ((rise_b + fall_b)/2 - 130.005u)*1e6
let cinj_sim = @c.xcinj.c1[capacitance]
let q_inj_e = cinj_sim*(inj_after - inj_before - in_after + in_before)/1.602176634e-19
let amplitude_mv = (peak_b - base_b)*1e3
let baseline_mv = base_b*1e3

* 6705 e
meas tran base_c avg v(xdut.vsh) from=220u to=230u
meas tran peak_c max v(xdut.vsh) from=230u to=250u
let gain6705_uv_e = (peak_c - base_c)/6705*1e6

echo "tpeak_us = $&tpeak_us"
echo "gain_uv_e = $&gain_uv_e"
echo "gain224_uv_e = $&gain224_uv_e"
echo "gain6705_uv_e = $&gain6705_uv_e"
echo "power_uw = $&power_uw"
echo "det_leak_pa = $&det_leak_pa"
echo "q_inj_e = $&q_inj_e"
echo "amplitude_mv = $&amplitude_mv"
echo "baseline_mv = $&baseline_mv"
.endc
.end

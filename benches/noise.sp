* noise: equivalent noise charge at the shaper output
.include cells/channel.spice
.include benches/frontend.inc
* KLU breaks .noise, and the sparse solver reaches the operating point at
* ff_cold only with the initial iteration that noopiter skips.
.option sparse noopiter=0

* strip leakage as a diode, at 1e-9 of its area while the gain transient runs
DDET    in      vbias   dstrip area={max(leak_noise, 1e-9)}
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)

* 224 e, a tenth of a photon, sets the small-signal gain per electron
.param vsmall = 'vstep*224/2235'
VINJ    injs    0       dc 0 pwl(0 0 50u 0 50.01u {vsmall}) ac 1

.control
set num_threads=1

* gain from a transient started at the powered operating point
let supply_dc = @vdd[dc]
set supply_dc = $&supply_dc
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
save v(xdut.vsh) v(vdd) i(vbias) v(in)
tran 0.1u 70u
meas tran base avg v(xdut.vsh) from=40u to=50u
meas tran peak max v(xdut.vsh) from=50u to=70u
meas tran leak_avg avg i(vbias) from=40u to=50u
meas tran in_tran find v(in) at=49u
let gain_e = (peak - base)/224
set gain_e = $&gain_e
set base_tran = $&base
set in_tran = $&in_tran
set det_leak_pa = $&leak_avg

* the noise analysis sees this operating point, so check it against the transient
* The supply is held again after the reset, because a failed operating point
* falls back to a transient op at t = 0, where the ramped supply is still 0 V.
* A run whose operating point does not reproduce the transient is void.
save all
alterparam leak_noise = 1
reset
alter @vdd[pwl] = [ 0 $supply_dc 1 $supply_dc ]
op
let op_error_mv = abs(v(xdut.vsh) - $base_tran)*1e3
let in_error_mv = abs(v(in) - $in_tran)*1e3
let balance_mv = abs(v(xdut.vsh) - v(xdut.vref))*1e3
if op_error_mv gt 1 or in_error_mv gt 1
  echo "error: operating point differs from the transient by $&op_error_mv mV at VSH and $&in_error_mv mV at IN"
  quit 1
end
set balance_mv = $&balance_mv
set op_error_mv = $&op_error_mv

* output noise
noise v(xdut.vsh) vinj dec 20 100 100meg
setplot noise2
let enc_e = onoise_total/$gain_e
let gain_uv_e = $gain_e*1e6
let noise_uv = onoise_total*1e6
let det_leak_pa = -$det_leak_pa*1e12
set enc_e = $&enc_e
set noise_uv = $&noise_uv
set gain_uv_e = $&gain_uv_e
set det_leak_pa = $&det_leak_pa

* noise at the comparator's input, VSH - THR, which adds VREF's and RTH's own
noise v(xdut.vsh, xdut.thr) vinj dec 20 100 100meg
let enc_diff_e = onoise_total/$gain_e

echo "enc_e = $enc_e"
echo "enc_diff_e = $&enc_diff_e"
echo "noise_uv = $noise_uv"
echo "gain224_uv_e = $gain_uv_e"
echo "det_leak_pa = $det_leak_pa"
echo "op_error_mv = $op_error_mv"

* the servo holds VSH on VREF, so a point far from it is a false solution
echo "balance_mv = $balance_mv"
.endc
.end

*******************************************************************************
* supplies.inc   supply, reference currents and trim code
*******************************************************************************

* parameters
.param ibias     = 1u                  $ PTAT, at 27 C
.param irf       = 1.2n                $ reset reference at 27 C
.param irf_law   = 2                   $ IRF grows as T^irf_law
.param ith       = 40n                 $ global threshold current
.param ith_step  = 0                   $ relative ITH step at ith_time
.param ith_time  = 1                   $ seconds
.param trim      = 16                  $ offset binary, 16 is mid-scale
.param qinj_e    = 2235                $ 8.047 keV in silicon
.param cinj_side = 2.53e-6             $ injection MIM, 10 fF
.param tramp     = 10u                 $ supply ramp
.param startup   = 0                   $ 1 runs the start-up sequence after the ramp
.param t_su      = 120u                $ CSA start-up switch and bias filter bypass released
.param t_sul     = 240u                $ servo precharge released
.param t_sb      = 390u                $ servo boost ended
.param echarge   = 1.602176634e-19
.param tkelvin   = 'temper + 273.15'

* Cinj as the kit computes it at this corner, so qinj_e enters at every corner
.param cinj      = 'cap_carea*cinj_side*cinj_side*1e12 + 40e-18*4*cinj_side*1e6'
.param vstep     = 'qinj_e*echarge/cinj'

* supply
VDD     vdd     0       dc {vdd} pwl(0 0 {tramp} {vdd})
VSS     vss     0       0

* references, scaled with the supply so that they ramp with it, each with a
* mirror's output impedance
BIBIAS  vdd     ibias   i = 'ibias*(temper+273.15)/300.15*v(vdd)/vdd'
RIBIAS  vdd     ibias   10g
CIBIAS  vdd     ibias   20f
BIRF    vdd     irf     i = 'irf*pwr((temper+273.15)/300.15,irf_law)*v(vdd)/vdd'
RIRF    vdd     irf     100g
CIRF    vdd     irf     20f
BITH    vdd     ith     i = 'ith*(1 + ith_step*u(time - ith_time))*v(vdd)/vdd'
RITH    vdd     ith     10g
CITH    vdd     ith     20f

* trim code, driven at the supply through the pad resistance
BT0     t0s     0       v = 'v(vdd)*(floor(trim/1)  - 2*floor(trim/2))'
BT1     t1s     0       v = 'v(vdd)*(floor(trim/2)  - 2*floor(trim/4))'
BT2     t2s     0       v = 'v(vdd)*(floor(trim/4)  - 2*floor(trim/8))'
BT3     t3s     0       v = 'v(vdd)*(floor(trim/8)  - 2*floor(trim/16))'
BT4     t4s     0       v = 'v(vdd)*(floor(trim/16) - 2*floor(trim/32))'
RT0     t0s     t0      1k
RT1     t1s     t1      1k
RT2     t2s     t2      1k
RT3     t3s     t3      1k
RT4     t4s     t4      1k

* start-up sequence from the chip's sequencer, 0.3 us edges through the pad
* resistance; at startup = 0 every line sits at its state after start-up
BSU     sus     0       v = 'v(vdd)*startup*0.5*(1 - tanh((time - t_su)/0.3u))'
BSUL    suls    0       v = 'v(vdd)*startup*0.5*(1 - tanh((time - t_sul)/0.3u))'
BSB     sbs     0       v = 'v(vdd)*(1 - startup*0.5*(1 - tanh((time - t_sb)/0.3u)))'
RSU     sus     su      1k
RSUL    suls    sul     1k
RSB     sbs     sb      1k

*******************************************************************************
* frontend.inc   strip detector, charge injection and the channel
*******************************************************************************
.include benches/supplies.inc

* strip: 1.2 pF and 60 pA of leakage at every corner
* The leakage is a current source in transient runs, where devices are silent,
* and a diode with its 2qI shot noise for .noise (leak_noise = 1). The diode
* alone stalled the time step at comparator edges.
.param  leak_noise = 0
CDET    in      0       1.2p
IDET    vbias   in      {60p*(1 - leak_noise)}
DDET    in      vbias   dstrip area={max(leak_noise, 1e-9)}
VBIAS   vbias   0       1.2
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)

* injection through a kit MIM
XCINJ   inj     in      cap_cmim w={cinj_side} l={cinj_side}
RINJ    injs    inj     50

* channel and its counter input
XDUT    in      out     ibias irf ith t0 t1 t2 t3 t4 vdd vss  channel
XCNTP   cnt     out     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
XCNTN   cnt     out     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
CCNT    cnt     0       5f

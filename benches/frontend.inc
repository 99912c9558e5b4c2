*******************************************************************************
* frontend.inc   strip detector, charge injection and the channel
*******************************************************************************
.include benches/supplies.inc

* strip: 1.2 pF and 60 pA of leakage at every corner
* The leakage is a current source, because devices are silent in transient
* runs and a bench diode stalled the time step at comparator edges. The noise
* deck replaces it by a diode with its 2qI shot noise (leak_noise = 1).
.param  leak_noise = 0
.param  leak       = 60p
.param  cdet       = 1.2p
CDET    in      0       {cdet}
IDET    vbias   in      {leak*(1 - leak_noise)}
VBIAS   vbias   0       1.2

* injection through a kit MIM
XCINJ   inj     in      cap_cmim w={cinj_side} l={cinj_side}
RINJ    injs    inj     50

* channel and its counter input
XDUT    in      out     ibias irf ith t0 t1 t2 t3 t4 su sul sb vdd vss  channel
XCNTP   cnt     out     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u
XCNTN   cnt     out     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
CCNT    cnt     0       5f

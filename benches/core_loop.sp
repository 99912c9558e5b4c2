* core_loop: CSA core loop gain with the strip, broken at the gate of M1
.include benches/supplies.inc
.include cells/shaper.spice

* strip and injection MIM on the feedback node
CDET    fb      0       1.2p
DDET    fb      vbias   dstrip
VBIAS   vbias   0       1.2
.model  dstrip  d (is=60p n=1 xti=0 eg=1e-4 tnom=27 cjo=10f)
XCINJ   inj     fb      cap_cmim w={cinj_side} l={cinj_side}
RINJ    inj     0       50

* the core alone, with IRF and HG joined as in the channel
XCSA    gate    fb      vcsa  irf   irf   vbl   vbp   ibias vcn   vg3   vss   vdd   vss  csa_core

* a copy of M1 keeps its gate capacitance on the feedback node
XM1GATE vss     fb      vss   vss   sg13_lv_nmos w=20u l=2u ng=8

* loop break: shorted at DC, open at AC
LBREAK  fb      gate    1g
CBREAK  gate    drive   1
VDRIVE  drive   0       dc 0 ac 1

* ---------------------------------------------------------------------------
* bias stand-in
* ---------------------------------------------------------------------------
* IBIAS from the supplies sets VBN in a diode of two M4 fingers. Other feeds
* are PTAT bench sources of the bias block's currents.
.param  tratio = '(temper + 273.15)/300.15'
XMNB    ibias   ibias   vss   vss   sg13_lv_nmos w=4u    l=4u   ng=2

* VBP: one M2 finger on fourteen resistor units
BIBP    vbp     vss     i = 'ibias*tratio*v(vdd)/vdd'
XMPB    vbp     vbp     sref  vdd   sg13_lv_pmos w=1.25u l=2u   ng=1
XRB1    vdd     nb1     vss   rhigh w=1u l=7.35u
XRB2    nb1     nb2     vss   rhigh w=1u l=7.35u
XRB3    nb2     nb3     vss   rhigh w=1u l=7.35u
XRB4    nb3     nb4     vss   rhigh w=1u l=7.35u
XRB5    nb4     nb5     vss   rhigh w=1u l=7.35u
XRB6    nb5     nb6     vss   rhigh w=1u l=7.35u
XRB7    nb6     nb7     vss   rhigh w=1u l=7.35u
XRB8    nb7     nb8     vss   rhigh w=1u l=7.35u
XRB9    nb8     nb9     vss   rhigh w=1u l=7.35u
XRB10   nb9     nb10    vss   rhigh w=1u l=7.35u
XRB11   nb10    nb11    vss   rhigh w=1u l=7.35u
XRB12   nb11    nb12    vss   rhigh w=1u l=7.35u
XRB13   nb12    nb13    vss   rhigh w=1u l=7.35u
XRB14   nb13    sref    vss   rhigh w=1u l=7.35u

* VCN and VG3 diodes
BICN    vdd     vcn     i = 'ibias*tratio*v(vdd)/vdd'
XMNC    vcn     vcn     vss   vss   sg13_lv_nmos w=1u    l=8u   ng=1
BIG3    vdd     vg3     i = '0.12*ibias*tratio*v(vdd)/vdd'
XMNG    vg3     vg3     vss   vss   sg13_lv_nmos w=5u    l=1u   ng=2
XCG3    vg3     vss     cap_cmim w=13u l=13u

* VBL: M1's density at a seventh of its current
BIBL    vdd     vbl     i = '12/7*ibias*tratio*v(vdd)/vdd'
XM1R    vbl     vbl     vss   vss   sg13_lv_nmos w=2.86u l=2u   ng=1
XCBL    vbl     vss     cap_cmim w=18u l=18u

* ---------------------------------------------------------------------------
* next stage
* ---------------------------------------------------------------------------
* The shaper loads VCSA with its input triplet, with its servo input VS held
* by the bench where the channel's servo keeps it.
VSHIN   vcsa    vcsash  0
XSH     vcsash  vbl     vsh   vsh   vs    ibsh  vdd   vss   shaper
BISH    ibsh    vss     i = '0.25*ibias*tratio*v(vdd)/vdd'
VSERVO  vs      0       0.3

.control
set num_threads=1
op
print v(vcsa) v(vbl) v(vsh) v(vs) v(xcsa.hi)
ac dec 40 100 1g
let loop = -v(fb)/v(gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 cross=last
meas ac phase_c find loop_deg at=fc_hz
meas ac gain_10k find loop_db at=10k
let cin = imag(i(vshin)/v(vcsa))/(2*pi*frequency)
meas ac shaper_cin find cin at=100k
let pm_deg = 180 + phase_c
let fc_mhz = fc_hz/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "loop_10k_db = $&gain_10k"
let shaper_cin_ff = shaper_cin*1e15
echo "shaper_cin_ff = $&shaper_cin_ff"
.endc
.end

* ==============================================================================
* trimdac.spice  5-bit threshold trim current DAC
* ==============================================================================

* ------------------------------------------------------------------------------
* unit current source, steered by SEL
* ------------------------------------------------------------------------------
.subckt trimunit GATE SEL SELB THR VRTH VDD VSS
XMS     MID   GATE  VDD   VDD   sg13_lv_pmos  w=1u    l=8u                 $ one unit, 1/18 of XMPM; gm/ID 30, WL 8 for 3 % unit sigma
XMON    MID   SEL   THR   VSS   sg13_lv_nmos  w=0.3u  l=0.5u               $ passes THR up to 0.6 V at VDD 1.08 V
XMOFF   MID   SELB  VRTH  VSS   sg13_lv_nmos  w=0.3u  l=0.5u               $ dump into VRTH, so its load does not move with the code
.ends trimunit

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------
.subckt trimdac ITH T0 T1 T2 T3 T4 THR VRTH VDD VSS

* ITH input and level shift
* The NMOS mirror is a self-cascode because a plain L = 20 um pair gains 13 %
* between the diode (0.25 V) and GATE (0.9 V) in weak inversion. The two
* cascodes still leave NMIR above NIN, so the copies stand above their
* geometric ratios to ITH; the datasheet gives the step in electrons.
XMNIC   ITH   ITH   NIN   VSS   sg13_lv_nmos  w=18u   l=1u    ng=18        $ shields XMNI from the diode's gate voltage
XMNI    NIN   ITH   VSS   VSS   sg13_lv_nmos  w=9u    l=20u   ng=18        $ 18 units, long for mirror match
XMNMC   GATE  ITH   NMIR  VSS   sg13_lv_nmos  w=4u    l=1u    ng=4         $ shields XMNM from the 0.9 V on GATE
XMNM    NMIR  ITH   VSS   VSS   sg13_lv_nmos  w=1u    l=20u   ng=2         $ 2 units, the only overhead current
XMPD    GATE  GATE  VDD   VDD   sg13_lv_pmos  w=2u    l=8u    ng=2         $ 2 units, the diode of the PMOS copies
XCW1    GATE  VSS   cparasitic    c=10f

* main ITH copy
XMPM    THR   GATE  VDD   VDD   sg13_lv_pmos  w=18u   l=8u    ng=18        $ 18 units, ITH's copy into THR
XCW2    THR   VSS   cparasitic    c=10f

* bit inverters
XI0N    T0B   T0    VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u               $ minimum inverters, the bits are static
XI0P    T0B   T0    VDD   VDD   sg13_lv_pmos  w=0.6u  l=0.13u
XI1N    T1B   T1    VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u
XI1P    T1B   T1    VDD   VDD   sg13_lv_pmos  w=0.6u  l=0.13u
XI2N    T2B   T2    VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u
XI2P    T2B   T2    VDD   VDD   sg13_lv_pmos  w=0.6u  l=0.13u
XI3N    T3B   T3    VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u
XI3P    T3B   T3    VDD   VDD   sg13_lv_pmos  w=0.6u  l=0.13u
XI4N    T4B   T4    VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u
XI4P    T4B   T4    VDD   VDD   sg13_lv_pmos  w=0.6u  l=0.13u

* bit 0, weight 1
XU00    GATE  T0    T0B   THR VRTH VDD VSS trimunit

* bit 1, weight 2
XU10    GATE  T1    T1B   THR VRTH VDD VSS trimunit
XU11    GATE  T1    T1B   THR VRTH VDD VSS trimunit

* bit 2, weight 4
XU20    GATE  T2    T2B   THR VRTH VDD VSS trimunit
XU21    GATE  T2    T2B   THR VRTH VDD VSS trimunit
XU22    GATE  T2    T2B   THR VRTH VDD VSS trimunit
XU23    GATE  T2    T2B   THR VRTH VDD VSS trimunit

* bit 3, weight 8
XU30    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU31    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU32    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU33    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU34    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU35    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU36    GATE  T3    T3B   THR VRTH VDD VSS trimunit
XU37    GATE  T3    T3B   THR VRTH VDD VSS trimunit

* bit 4, weight 16
XU40    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU41    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU42    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU43    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU44    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU45    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU46    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU47    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU48    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU49    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU4A    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU4B    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU4C    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU4D    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU4E    GATE  T4    T4B   THR VRTH VDD VSS trimunit
XU4F    GATE  T4    T4B   THR VRTH VDD VSS trimunit

.ends trimdac

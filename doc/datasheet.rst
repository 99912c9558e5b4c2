==========================
Sakstripchannel datasheet
==========================

1. Description
==============

Sakstripchannel is one photon-counting readout channel for a silicon strip
detector, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It counts 8.047 keV
Cu K-alpha photons (2235 electrons) at 200 kHz with an equivalent noise charge
of 116 e rms at the typical corner, and draws 29.7 uW.

The strip collects holes, so a photon makes the CSA output fall. A
folded-cascode charge amplifier with a replica-set continuous reset makes the
CR, and a Gm-C integrator of two multi-tanh triplets makes the RC, for a
peaking time near 1 us. A hysteretic discriminator fires while the shaper
output VSH is above the threshold THR, which ITH and a 5-bit trim DAC set on
RTH above VRTH. A slow baseline servo holds VSH's baseline on the reference
VREF, so leakage, offsets and the corner move nothing between baseline and
threshold. VREF and VRTH are matched followers of one reference that copies
the shaper's cascode bias, so the baseline sits in the middle of the shaper's
output range at every corner, and a change of ITH moves neither VREF nor the
baseline. Under a steady train the servo also sees the pulses, and the
baseline moves down (section 5).

The trim search (``logic/trim_search.sv``, 20 MHz clock) sets each
channel's code by a binary search, with 256 calibration pulses of half a
photon through CAL a decision, one every 500 us, so a search takes 0.64 s.
The servo averages the calibration pulses as it does a train, and at this
rate they sit 3.5 to 4.4 e below an isolated pulse on the model (CI run,
section 3).

The block diagram is shown below.

::

              Cinj (bench)                                              VREF
    CAL ---||---+                                                        |
                |  +-------------+ VCSA +---------+ VSH      +---------+  |
    strip ------+--| csa_core    |------| shaper  |----+-----| disc    |--+-- OUT
    (1.2 pF,   IN  | M1, fold,   |      | Gm-C    |    |     | RTH,    |
     60 pA)        | level shift,| VBL  |         |<-+ |     | hyst.   |
                   | Cf, Mf, Mr  |----->+---------+  | |     +----^----+
                   +------^------+                VS | |          |
                          |                   +------+-+--+   trimdac <- TRIM[4:0]
    IBIAS, IRF, ITH --> bias (VBL, VG3, VREF, | servo      |      ^
    SU, SUL, SB          VRTH)                +------------+     ITH

The pins are listed in the following table.

=========  ===========  ==========================================================
Pin        Kind         Function
=========  ===========  ==========================================================
VDD, VSS   supply       1.08 to 1.32 V
IN         analog in    strip input, the CSA's input
OUT        digital out  high while VSH is above THR
IBIAS      current in   1.0 uA at 27 C, PTAT, sunk by the channel
IRF        current in   1.2 nA at 27 C, rising as T squared, into the reset replica
ITH        current in   global threshold current, 22.6 to 43.8 nA over the corners for half the 8 keV amplitude
T0 to T4   digital in   trim code TRIM[4:0], offset binary, 16 is mid-scale, step 23.9 to 30.0 e over the corners (section 3)
SU         digital in   high for the first 120 us after power-up
SUL        digital in   high for the first 240 us after power-up
SB         digital in   low for the first 390 us after power-up
=========  ===========  ==========================================================

2. Operating conditions
=======================

The channel is specified under the conditions below. The five corners of the
tables combine them: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, slow
passives), ss_hot (ss, 1.08 V, 70 C, slow passives), ff_cold (ff, 1.32 V,
-20 C, fast passives) and ff_hot (ff, 1.08 V, 70 C, fast passives).

=======================  =====================================================
Condition                Value
=======================  =====================================================
supply                   1.08 to 1.32 V
temperature              -20 to 70 C
strip                    1.2 pF, 60 pA of leakage
photon                   8.047 keV, 2235 electrons (holes into IN)
threshold                half the 8 keV amplitude above the baseline
start-up                 SU, SUL and SB from the chip's sequencer, as in section 1
=======================  =====================================================

3. Specification
================

The table gives each row of the specification at the five corners. Every
figure comes from ``make test`` (``signoff run signoff/channel.toml``) in the
CI run named in the README, with the CSA core extracted from its drawn layout
(capacitance only) and the other blocks as schematics. Rows held at one
corner show n/a at the others. A mismatch row gives the sigma over its 20
fixed-seed samples, and the logic and flow rows run once.

The enc rows are the rms output noise at VSH (``.noise``) over the
small-signal gain of a 224 e pulse, a tenth of a photon, which the noise
bench takes from a transient. The gain rows are taken on the 8.047 keV
photon, which the shaper compresses, so the 224 e gain stands 6 to 11 %
above them, and the output noise over the gain row's figure would read that
much above the enc row. The noise bench's gain and output noise in the same
CI run are:

=========================  =========  =========  =========  =========  =========  ===============
Figure (noise bench)       tt         ss_cold    ss_hot     ff_cold    ff_hot     ff_hot, 1.32 V
=========================  =========  =========  =========  =========  =========  ===============
gain of a 224 e pulse      37.3 uV/e  36.0 uV/e  31.1 uV/e  42.7 uV/e  36.2 uV/e  37.7 uV/e
output noise at VSH, rms   4.33 mV    3.64 mV    3.98 mV    4.55 mV    4.83 mV    5.03 mV
=========================  =========  =========  =========  =========  =========  ===============

.. include:: spec_table.rst

Every one of the 100 fixed-seed mismatch samples gives a value. The CI run's
trim logs give the population sigmas below (the table above gives signoff's
sigmas over the same samples).

=========  =======  ===========  =============  ==============  ==============  =================
Corner     Samples  Untrimmed    Untrimmed      After trim      DAC step        Peaking time
=========  =======  ===========  =============  ==============  ==============  =================
tt         20       93.4 e       3.48 LSB       9.2 e           25.5 to 28.5 e  0.957 to 1.029 us
ss_cold    20       98.3 e       3.50 LSB       12.0 e          26.5 to 30.0 e  1.064 to 1.165 us
ss_hot     20       94.2 e       3.44 LSB       9.8 e           26.2 to 28.8 e  1.032 to 1.104 us
ff_cold    20       93.0 e       3.58 LSB       8.7 e           24.5 to 27.9 e  0.915 to 0.997 us
ff_hot     20       91.0 e       3.64 LSB       9.3 e           23.9 to 26.3 e  0.910 to 0.977 us
=========  =======  ===========  =============  ==============  ==============  =================

The peaking time is taken on a pulse of about 1100 e just below the threshold,
half a photon, so it reads 1 to 2 % above the pulse bench's figure for the full
photon at ss_cold; it gates nothing.

The stretch goals (ENC of 90 e at tt, dispersion of 8 e after trim) are not
met. The rows that the project adds are leak_shift (the threshold's distance
from the baseline after the leakage steps from 60 to 120 pA), ith_step (THR -
VSH 50 us after a 10 % step of ITH, against its final value) and
servo_balance (VSH against VREF at the operating point), and search_codes.
search_codes runs the shipped trim search against the Verilog-A model with
the corner's parameters at the search's own strobe times, with 140 e rms of
noise, an assumed DAC step of 23.9 e and 17 untrimmed offsets from -320 to
+320 e. It holds each found code within one of the highest code at which an
isolated calibration pulse fires. The model's servo pulls more than the
transistors' (a steady 200 kHz photon train 25.4 mV down at tt against
19.9 mV, ``make countrate`` and ``make trains``). The row is held at tt,
ss_cold and ff_hot.

4. Main curves
==============

The plots and scans of this section were made on the circuit before the
threshold reference, bias and servo changes of this cut (extracted CSA core),
and were not rerun; the tables of section 3 are from this circuit.

4.1 Pulse shapes
----------------

The shaper output for one 8.047 keV photon at the five corners is shown below
(extracted core, ``make plots``).

.. image:: pulses.png

4.2 ENC against detector capacitance
------------------------------------

The ENC at tt against the strip's capacitance is shown below (``.noise``,
extracted core, ``make plots``).

.. image:: enc_cdet.png

4.3 S-curves
------------

Threshold scans on the model at tt, with seeded noise sized so that VSH
carries the 4.33 mV rms of the noise bench, are shown below (``make
scurves``). The noise of a transient is an estimate from ``.noise``.

.. image:: scurves.png

The scans give the following figures.

=====================  ==================  ===================  ==============
Scan                   50 % point          Width (erfc sigma)   Against ENC
=====================  ==================  ===================  ==============
8.047 keV photons      68.4 mV (1848 e)    4.43 mV (120 e)      1.03
no charge              2.1 mV (56 e)       4.40 mV (119 e)      1.03
=====================  ==================  ===================  ==============

The noise scan's width matches the ENC. The photon scan sends one photon
every 8 us, and the model's baseline servo pulls the baseline down over its
300 photons, so its 50 % point stands 68.4 mV above the quiet baseline rather
than at the pulse height, and the drift widens it. Before the model had the
servo, the same scan gave 73.6 mV (2015 e) and 3.47 mV (95 e).

4.4 Count rate
--------------

The count rate of the model under Poisson arrivals from 10 kHz to 3 MHz, with
a fixed seed, is shown below with its fit to the paralyzable law
m = n exp(-n tau) (``make countrate``). The model includes the baseline
servo's pull, so at high rates the baseline falls and fewer pulses reach the
threshold. The fit gives a dead time of 2.14 us with a residual of 1.9 % of
the photon rate.

.. image:: countrate.png

4.5 Drawn CSA core
------------------

The CSA core (M1 with its fold, cascodes and level shift, Mf with the replica
Mr interdigitated under dummies, and Cf) measures 46.7 um by 59.9 um and
passes DRC and LVS (``signoff run signoff/csa_core.toml``).

.. image:: csa_core_layout.png

5. Leakage, overrange and rate
==============================

The 50-pulse train at 200 kHz was run over the strip's leakage by ``make
leakage`` (extracted core, ITH set for half the amplitude at each leakage) on
the circuit before the threshold reference and bias changes of this cut; it
was not rerun. The counts are given below.

=========  =======  =======  =======  =======  =======  =======  =======
Corner     0 pA     30 pA    60 pA    120 pA   250 pA   350 pA   420 pA
=========  =======  =======  =======  =======  =======  =======  =======
tt         50       not run  50       50       50       50       1
ss_cold    50       50       50       50       1        not run  not run
ff_hot     50       not run  50       50       50       not run  not run
=========  =======  =======  =======  =======  =======  =======  =======

The 60 pA column is the CI run's count row. The channel counts every pulse
from 0 to 350 pA at tt and at ff_hot up to 250 pA, the highest point run, and
from 0 to 120 pA at ss_cold. At 250 pA at ss_cold and at 420 pA at tt the
pulses grow to 100 to 103 mV and pile up. At ss_cold with no leakage the
pulses in the train stand 15.7 % above the isolated pulse, beyond the 10 % of
the rate_peak row, which holds at 60 pA.

After a charge of fifty photons (111750 e) at tt the shaper output rises
335 mV above its baseline, and the first photon counted after it is the one
20 us later (``make trains``, overrange deck, photons every 5 us from 5 us
after the charge, on the circuit before this cut; not rerun).

Under a steady 200 kHz train the servo sees the unipolar pulses and pulls the
valley before each pulse 18.9 to 21.4 mV below the quiet baseline, so the
threshold moves by 23.6 to 32.4 % of the amplitude towards the pulse height at
the five corners (``make trains``, schematic cells with the extracted CSA
core; design notes, section 6). The model puts the valley 25.4 mV below at tt,
against 19.9 mV for the transistors. The 50-pulse rows do not see it. This is
an open fault. Holds of the servo during pulses were tried and none is built
(design notes, sections 4.11 and 11).

With the channel's noise added at the input (``make baseline_noise``, tt,
ss_hot and ff_hot, schematic cells with the extracted CSA core, seed 1 and a
noise-free run each), the table below gives the baseline in 2 ms of quiet, at
the end of a 1 ms steady 200 kHz train that follows it, and after a 500 us
Poisson burst at 2 MHz.

=========  =========  ============  ==========  ============  =====================
Corner     Run        Quiet mean    False       Train shift   Baseline 1 ms after
                      VSH - VREF    counts      (unsettled)   the burst
=========  =========  ============  ==========  ============  =====================
tt         seed 1     0.18 mV       0           5.95 %        9.7 mV low
tt         no noise   0.24 mV       0           6.42 %        10.0 mV low
ss_hot     seed 1     -0.09 mV      0           5.60 %        10.3 mV low
ss_hot     no noise   -0.03 mV      0           5.99 %        10.8 mV low
ff_hot     seed 1     0.57 mV       0           8.46 %        10.8 mV low
ff_hot     no noise   0.61 mV       0           8.87 %        10.8 mV low
=========  =========  ============  ==========  ============  =====================

No pulse of the train was missed or counted twice. The servo needs 1.5 to 2 ms,
so after 1 ms the train has not settled (its valley still moved 3.6 to 3.9 mV
over the last 500 us, noise-free), and the shift is not the settled 23.6 to
32.4 % above. The baseline had not come back within 1 mV of its quiet value
by the end of the run, 1 ms after the burst.

6. Power
========

The supply current at tt splits between the blocks as in the table below
(``make power``, which runs ``power/power.toml``, extracted core, idle), on
the servo's earlier 0.5 nA tail; the servo now draws about twice that, and
the breakdown was not rerun. The CI run's power row gives 29.7 uW. The
references count their own currents, drawn from VDD.

=========================  ===========
Block                      Current
=========================  ===========
CSA core                   13.96 uA
shaper                     1.32 uA
servo                      0.59 nA
discriminator              1.37 uA
trim DAC                   0.14 uA
bias                       6.93 uA
IBIAS, IRF and ITH         1.04 uA
total                      24.75 uA, 29.7 uW
=========================  ===========

7. What was not run
===================

The following was not run, or was run only in part.

- The start-up row runs without mismatch in CI. Under mismatch it was run
  by ``make startup_samples`` outside CI, 20 fixed-seed samples at ss_cold and
  at ff_hot, and every sample settled in 253.6 to 391.1 us (design notes,
  section 10.2).
- Noise enters transients only as an estimate from ``.noise``; devices are
  silent in a transient. The noisy 200 kHz train on transistors (``make
  noisyrate``) is the only run with noise on the transistors. With noise from
  ``.noise`` added at the input, three seeds at tt and at ss_hot counted 50
  of 50 with no double or false count (schematic cells with the extracted
  CSA core); 150 pulses bound the chance of a double count only below about
  2 % a pulse (design notes, section 7).
- The crossings of the ranges (``make crossings``) and the steady trains
  (``make trains``) run outside CI, and the S-curves and count-rate curve run
  on the model only.
- The layout covers the CSA core alone. The other blocks are schematics with
  estimated wire loads.
- The trim-search logic's flow stops after detailed routing; its LVS is not
  run, because the flow's own LVS target fails as installed.

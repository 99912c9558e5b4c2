=============================
Sakstripchannel design review
=============================

The plan was reviewed by reading it against the requirements before any circuit
was drawn, and a second set of cases was worked through later. The first
transistor cut was then reviewed against the specification (R3 findings), the
plan's changes were reviewed once more before they were built (S findings), and
the circuit built from them was given to one more reviewer with only the
specification, the plan and the netlists (N findings). Each finding below names
the case that failed, its severity, the change made and the run that now covers
it. Results of section 1 are from the first cut's ``make test``; results of
sections 2 to 6 are from ``make test`` (``signoff run``) with the extracted CSA
core, as this cut stands, unless a row names another run.

1. Findings
===========

The table lists every finding, its fix and the present state of the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - DR1
     - serious
     - Weak-inversion MOS resistors in the shaper have no DC solution with 60 pA
       of leakage, so VSH rails and OUT sticks high.
     - Gm-C integrator of two PMOS multi-tanh triplets on PTAT tails, G set by a
       tail ratio (4.1), tau2 by C2 over gm_fb.
     - rate (count_tt, count_all); pulse (gain at 224, 2235 and 6705 e)
     - counts met at the four corners; 6705 e gain about 17 % below the 2235 e
       gain at tt (pulse, printed)
   * - DR2
     - serious
     - ITH returned through VBL moves the shaper reference, the LSB and Rf.
     - RTH returns to VBLD, a diode that serves only the discriminator.
     - rate; trim (step_e printed, trim_range)
     - ITH moves VBLD only; see trim rows
   * - DR3
     - serious
     - Holes make VCSA the source of Mf, which conducts as exp(V/UT), so the
       tail shortens and 60 pA lowers Rf.
     - Mf and the replica ratio (six units) sized from the 8 keV transient with
       60 pA present; IRF PTAT.
     - pulse (gain, peaking) at every corner
     - peaking 0.91 to 1.13 us, gain 28.7 to 37.7 uV/e
   * - DR4
     - serious
     - A PTAT trim unit on a fixed RTH lets the LSB swing with the corner, and
       the untrimmed sigma exceeds the DAC range.
     - Unit current a mirror of ITH, so the LSB is a fixed fraction of the
       threshold; unit ITH/9 after the first runs (design notes 2.3).
     - trim (dispersion, trim_range) at every corner
     - dispersion 13.6 to 19.9 e, untrimmed sigma 3.2 to 4.5 LSB
   * - DR5
     - serious
     - A bench diode with the default temperature law gives 19 nA at 70 C and
       almost nothing at -20 C.
     - IS = 60 pA with XTI = 0 and EG = 1e-4; a 60 pA source in transient runs.
     - every bench prints det_leak_pa
     - 60.8 to 60.9 pA at every corner
   * - DR6
     - minor
     - Cinj follows the MIM corner, so a fixed staircase step injects 2020 to
       2450 e.
     - Step computed from cap_carea at each corner.
     - benches print q_inj_e
     - 2234.6 to 2235 e
   * - DR7
     - minor
     - Dividing .noise by the 8 keV gain raises ENC by the compression of Mf.
     - ENC divides by the gain of a 224 e pulse.
     - noise (enc)
     - 116 e at tt
   * - DR8
     - minor
     - The fold source and sink already fill the noise budget.
     - Degenerated M2, cascoded sink and filtered bias lines (design notes 1.3).
     - noise (enc) at every corner
     - enc met; stretch goal of 90 e not met
   * - DR9
     - minor
     - Mr's source is VBL but Mf's is IN, so Rf moves about 4 % per mV of
       M1-to-VBL offset.
     - VBL is a half-scale replica of the whole input branch, at M1's L and
       drain voltage.
     - pulse across the trim samples
     - not run per sample yet; the untrimmed spread is printed by trim
   * - DR10
     - minor
     - One calibration pulse per search decision is wrong 42 % of the time at
       one LSB from the target.
     - N pulses a decision, counted against N/2.
     - logic (codes_found with a noisy channel)
     - not built yet (signoff/pending)
   * - DR11
     - minor
     - The linear budget puts both slow corners at 1.155 us; kit resistors
       cannot set tau2.
     - Both time constants set by reference currents over MIM; nominal peaking
       near 1.0 us.
     - pulse (peaking) at every corner
     - 0.91 to 1.13 us
   * - DR12
     - serious
     - A sample that sets the global ITH from its own baseline hides its own
       offset, and a fixed ITH leaves the corner-dependent leakage shift out of
       range.
     - The trim bench sets ITH from the nominal channel of the same corner, with
       a secant refinement, and never from the sample.
     - trim (dispersion) at every corner
     - met at the four corners
   * - R2-1
     - serious
     - No configuration runs DRC and LVS on the drawn CSA core, so a core with an
       open finger or a spacing error would pass every row.
     - signoff/csa_core.toml of kind analog with the layout script, DRC, LVS
       and the layout fault, and the channel benches on its extracted netlist.
     - csa_core configuration (drc, lvs, faults)
     - built; the planted open replica finger is caught by LVS
   * - T1
     - serious
     - Calibration pulses every 5 us: the servo averaged them, and searches
       ended up to 15 codes low.
     - One pulse every 500 us.
     - calsearch (search_codes), three corners
     - within 1 code
   * - T2
     - minor
     - Documents gave the trim step as ITH/18, which the mirror exceeds, and
       did not name the gain that divides the ENC.
     - Step given in electrons; ENC defined on the 224 e gain.
     - trim (DAC step), noise
     - documents only

2. Review of the first transistor cut
=====================================

The first cut was read against the specification and its cases were rerun at
the crossing corners and with other leakage values. The table gives each
finding and its state in this cut.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R3-1
     - serious
     - CI took 314 core-minutes, 306 of them in the trim bench, and would not
       finish within 120 minutes on a 2-core machine.
     - The trim bench runs two ngspice processes a sample, solves ITH from
       operating points, predicts each threshold, takes the DAC step from the
       THR of two codes and confirms the chosen code with a short staircase.
     - ``time bash .ci/run`` on a clean clone (README)
     - 52 to 72 core-s a sample on average; 127.4 core-minutes for the whole
       CI run, 17.7 minutes on 8 cores
   * - R3-2
     - serious
     - At ff, 1.08 V, 70 C the gain was 17.5 uV/e, VCSA sat at M1's VGS with
       the sink in triode and Mr unsaturated.
     - Level-shift follower between HI and VCSA, M3's gate from a follower
       replica (VG3), Mr's drain held by a follower, the fifth corner ff_hot,
       and the rate deck fails on a solved ITH outside 5 to 200 nA.
     - every row at ff_hot; rate
     - gain 33.0 uV/e and 50 counts at ff_hot (make test)
   * - R3-3
     - serious
     - THR rode on VBLD, which sees neither leakage nor the shaper offset, so
       the threshold moved by 13 e per pA and the DAC step grew to 70 e.
     - Baseline servo into the shaper's feedback reference, RTH and the DAC's
       off units return to VREF, VBLD removed.
     - trim (dispersion, trim_range); leakstep (leak_shift); rate
     - leak_shift 2.9 to 10.0 e; step 33 to 34 e; trimmed spread 9.6 to
       11.3 e and untrimmed 2.0 to 2.5 LSB over the samples that ran, 4 of
       100 samples unsolved (signoff/pending); 50 counts at every corner
       (CI run)
   * - R3-4
     - serious
     - The noise deck's operating point could fall back to a transient op
       at 0 V and still pass the ENC row.
     - The supply is held again after the reset, the run is void when VSH or
       IN at the operating point differ from the transient by more than 1 mV,
       and the distance of VSH from VREF at the operating point is the
       project's own row servo_balance (5 mV at most), which the servo keeps
       near zero on every true solution.
     - noise at every corner; the planted fault servo_inputs_swapped
     - servo_balance 0.13 to 1.5 mV (CI run); the fault's false operating
       point (VSH 245 mV from VREF at tt) fails it
   * - R3-5
     - minor
     - Peaking 1.127 us at ss_hot left 2 % of margin.
     - IRF rises as T squared and C2 was set with the extracted core in place.
     - pulse (peaking), extracted core
     - 0.868 to 1.148 us; under 1 % of margin at ss_cold (make test)
   * - R3-6
     - minor
     - 29.4 uA at tt against about 25 uA.
     - VBL replica at a seventh, VBLD removed.
     - pulse (power)
     - 26.9 uA, 32.3 uW at tt
   * - R3-7
     - minor
     - sizing/gmid.py named the kit's path, and ``make test`` needed pytest
       that only .ci/run installed.
     - The kit is found under $PDK_ROOT, and ``make test`` installs the
       requirements and builds the layout first.
     - a fresh clone and ``make test``
     - in place

3. Review of the planned changes
================================

One reviewer read the planned changes before they were built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - S1
     - serious
     - A baseline holder as RTH's return is charged by RTH's current and
       misses the photon.
     - Servo into the shaper, RTH returns to VREF.
     - rate at five corners
     - 50 counts at every corner
   * - S2
     - serious
     - A holder settles about 2 sigma of noise below the baseline and climbs
       during a train, which noise-free runs do not show.
     - A servo that is linear within the noise, whose asymmetry only limits
       large excursions.
     - rate (peak deviation)
     - 2.2 to 5.3 % over 50 pulses (make test); the steady-rate shift is N1
   * - S3
     - serious
     - A 0.1 uA follower on the CSA output puts a pole under the crossover.
     - 0.12 pF MIM on HI and a 0.25 uA follower.
     - csa_loop, core_loop
     - 79.0 to 92.4 deg (channel), 76.2 to 86.3 deg (core alone, make test)
   * - S4
     - serious
     - M3's gate on VSS puts X too low for the shifted node.
     - M3's gate from VG3, a half-density replica of the follower.
     - pulse (gain) at ss_cold and ff_hot
     - gain 31.5 and 33.0 uV/e (make test)
   * - S5
     - serious
     - Five corners of 20 samples at 230 core-s exceed the CI budget.
     - See R3-1.
     - ``time bash .ci/run``
     - 127.4 core-minutes (CI run)

4. Review of the circuit as built
=================================

A fresh reviewer got the specification, the plan and the netlists only, and ran
its own decks. Its findings and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - N1
     - serious
     - A steady 200 kHz train pulls the baseline 17 mV below VREF after 2 ms
       at tt and 24 to 28 mV in steady state, so the threshold sits at 70 to
       87 % of the amplitude.
     - Three holds of the servo during pulses were drafted (design notes,
       section 4.11). The third met the steady-train row but left operating
       points unreached and CI over its budget, so none is built.
     - ratelong at five corners (``make trains``), a steady train with the
       servo capacitor cut twentyfold
     - open (signoff/pending, rate_baseline); 23.4 to 34.0 % of the
       amplitude on the built circuit, 1.7 to 11.4 % with the third attempt,
       against the row's 15 %
   * - N2
     - serious
     - With an on-chip timer, VSH crossed THR slowly at ss_cold when the
       servo was released and the run stalled.
     - The start-up lines come from the chip's sequencer and VS is held on
       VREF until SUL falls; the benches run with trtol = 1.
     - startup at five corners
     - settles in 272 to 277 us (make test); not rerun with the threshold at
       half the amplitude
   * - N3
     - serious
     - The trim current returned through VREF's resistor, so a code change
       stepped VREF by up to 27.6 mV and the servo followed over 1 ms.
     - Off DAC units return to VREF, so VREF's current does not depend on the
       code.
     - trim
     - in place; the code step in time is not simulated
   * - N4
     - minor
     - A leakage step at ss_cold lifts the baseline 28.6 mV within 7 us, and
       the slow direction of the servo takes 0.7 ms to remove it.
     - None in this cut; the DC shift is held by leak_shift.
     - leakstep (DC only)
     - documented
   * - N5
     - minor
     - Off trim switches leaked 1.9 nA each from THR at ff_hot.
     - Fixed with N3, the off switches now sit 0.3 V below their source.
     - trim at ff_hot
     - step 33 to 35 e at ff_hot
   * - N6
     - minor
     - The rate deck takes about 80 s a corner.
     - Recorded in the CI budget.
     - ``time bash .ci/run``
     - 127.4 core-minutes in all (CI run)

5. Review of a drafted hold-off gate
====================================

To remove N1, the servo's 0.5 nA tail was to be cut while OUT is high and for
about 2 us after it falls (node HB emptied by OUT and refilled by 10 nA into
38 fF, an inverter, and a PMOS tail switch). The draft was given to one more
fresh reviewer with the specification, the plan and the netlists, and its
findings below kept it out of this cut.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - G1
     - serious
     - At 200 kHz and tt the tail is on for only 1.3 us of every 5 us, while
       VSH is still about 9 mV above the baseline on the pulse's tail, so the
       baseline still settles about 9 mV below VREF (24 to 28 mV without the
       gate).
     - End the hold-off when VSH is back near the baseline, or subtract the
       known mean charge per count from the integrator.
     - a train of 10 ms or more at 200 kHz at five corners (not built)
     - gate not built
   * - G2
     - serious
     - Above about 250 to 300 kHz periodic, or under Poisson trains towards
       2 MHz, the tail never reopens. VS then integrates its leakage upwards
       (4.4 pA at tt, 39 pA at ff_hot), and at ff_hot the baseline would pass
       THR within about 10 ms and hold OUT high for good.
     - Keep an ungated part of the tail, or give the gate a minimum duty.
     - a 20 ms burst at ff_hot followed by quiet (not built)
     - gate not built
   * - G3
     - minor
     - The hold-off spreads from 1.58 us (ff_hot) to 2.74 us (ss_cold).
     - Derive it from the shaper's time constant, or end it on VSH.
     - a hold-off deck at five corners (not built)
     - gate not built
   * - G4
     - minor
     - HB ramps slowly into a plain inverter, which draws 2 to 6 pC a count,
       0.4 to 1.2 uA at 200 kHz.
     - A current-starved or Schmitt inverter.
     - supply current during the train (not built)
     - gate not built

The draft also stalled the time step at the first falling edge of OUT until its
switch node carried 54 fF, as SU and SUL do.

6. Review of the pulse hold
===========================

The hold of the baseline servo was drafted, simulated at five corners on a
steady 200 kHz train, and given to one more fresh reviewer with the
specification, the plan and the netlists. In that draft an analog comparator
output steered the servo's output node VSI to VREF, and a starved inverter
ended the hold. The reviewer ran its own decks (12 ngspice runs, schematic
cells with the extracted core, no noise, no mismatch and no start-up run), and
its findings below were fixed in a third attempt, which steered VSI to a
follower of VS with one logic-level signal for the steering and the time-out.
That attempt was simulated in full and then taken out again, because the
operating point was no longer reached in the loops deck and the trim bench at
ss_cold (design notes, section 4.11). The results below are from that
attempt's circuit, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - H1
     - serious
     - The comparator's output had about 60 mV of swing per mV of input, and
       the steering and the timer reset switched at different levels. At
       ff_hot a baseline 14 to 23 mV above VLO held the servo off without
       starting the timer, so a leakage step left THR 7 to 8 mV above the
       baseline for 300 us.
     - Two inverters make CR and HB at logic levels, and HB both ends the
       hold and resets the timer.
     - a servo-only deck with VSH held 20 mV above VLO, five corners
     - the hold ends after 11 to 17 us at every corner (deck run by hand,
       schematic)
   * - H2
     - serious
     - The time-out was 2.6 to 3.9 us, because the starved timer inverter
       tripped at 0.13 to 0.2 V, while one isolated pulse holds for 3.2 to
       3.6 us.
     - A plain inverter with 2 um devices, 3 nA into 0.1 pF.
     - as H1
     - 11 to 17 us; an isolated pulse takes the timer to 0.07 to 0.16 V
   * - H3
     - serious
     - At ss_cold and ITH = 24.6 nA the operating point failed with the hold
       and converged without it.
     - Nodesets on the hold's logic nodes at the quiet state, and a train
       deck that solves its operating point at the first run's ITH and steps
       ITH during the run.
     - rate, loops and trim at five corners (CI run with the third attempt)
     - not mended: the loops deck failed at ss_cold and every trim sample at
       ss_cold stopped, so the hold was taken out (design notes, 4.11)
   * - H4
     - serious
     - Each hold moved about C(VSI) x (VS - VREF) into VS, 0.02 to 0.08 fC a
       pulse of either sign, and the comparator's offset was about 5.2 mV
       sigma against a trip 7.8 to 11.4 mV above VREF.
     - VSI goes to a follower of VS (pm in loops). The comparator's loads
       are 8 um2 NMOS at low gm/ID.
     - ratelong at five corners; a 12-pulse deck run by hand at tt, ss_cold
       and ff_hot
     - an isolated pulse moves -0.067 to -0.078 fC into VS against -0.41 to
       -0.44 fC without the hold, and a pulse in the train about +0.01 fC
   * - H5
     - minor
     - The hold started 0.33 us after VSH crossed VLO, after THR.
     - The comparator's tail is now one disc unit (about 250 nA).
     - the 12-pulse deck
     - 0.19 to 0.20 us, about when VSH crosses THR; the servo's charge before
       the hold is counted in H4's figure
   * - H6
     - minor
     - Two instances were named XMTB.
     - Renamed.
     - reading
     - done
   * - H7
     - minor
     - The comments gave other currents than the devices carry.
     - Comments now give the measured figures.
     - pulse (power) at tt
     - 32.9 uW at tt, 0.65 uW more than without the hold (signoff sim, pulse)
   * - H8
     - minor
     - Noise near VLO toggles a comparator without hysteresis.
     - No hysteresis. A toggle now moves no more than C(VSI) times the
       follower's offset into VS, and holds the servo for a moment.
     - noisyrate at tt and ss_hot, three seeds (make noisyrate)
     - toggles on noise alone twice in 450 us at ss_hot and never at tt, and
       rises again on a pulse's tail 9 times (tt) and 6 times (ss_hot) in
       150 pulses, with no miss or double count. The effect on the baseline
       over the servo's 2 ms is not measured


7. Review of the drawn-core channel
===================================

A fresh reviewer read the landed netlists, benches and layout against the
specification and ran its own decks, and a second one read the planned
changes of the threshold reference, supply rejection and start-up against the
specification and the circuit. Their findings and what was done with each are
listed below. The results name their run (design notes, section 9).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - V1
     - serious
     - The start-up bench took its final value over 600 to 700 us while VSH
       still drifted after a 0.5 to 2 mV kick at SB's release; against the
       operating point VSH settled at 874 us (ff_cold) and 1512 us (ff_hot).
     - The bench judges against the operating point over a 2 ms run. The
       boost is released on a slewed gate, and 23 fF returns the mirror's
       gate charge to VS (design notes, 9.7).
     - startup at five corners
     - 300 to 391 us at five corners (CI run) after the servo and sequencer changes of design notes, section 10.2, which replaced the 23 fF return
   * - V2
     - serious
     - At ff, 1.32 V, 70 C the peaking time was 0.833 us and the ENC
       140.7 e; the shaper's tails rose 7.6 % and the CSA's current 11 %
       over the supply.
     - Resistor filters, cascoded copies of IBIAS, and M2's diode at a copy
       of X (design notes, 9.5).
     - peaking_high_supply, enc_high_supply, gain_high_supply
     - 0.893 us, 133.3 e and 34.0 uV/e at ff_hot and 1.32 V (CI run)
   * - V3
     - serious
     - A 10 % ITH step moved VREF by 3 mV, and THR - VSH was 2.4 to 3.5 mV
       from its final value long after.
     - VREF and RTH's return VRTH come from matched followers; VREF carries
       no current (design notes, 9.1).
     - ithstep at tt and ss_cold (row ith_step), planted fault ith_into_vref
     - 0.006 mV at tt and 0.003 mV at ss_cold (CI run); the planted fault gives 1.13 mV at ss_cold and fails the row
   * - R4-1
     - serious
     - At ff, 1.08 V, 70 C with slow passives rate_peak was 11.55 %, because
       VREF followed the resistor corner into the shaper's compressed range.
     - VREF follows the shaper's cascode bias and sits mid-window (design
       notes, 9.2).
     - corner ff_hot_wcs of ``make crossings``
     - rate_peak 2.84 %, gain 29.0 uV/e and 50 counts at ff_hot_wcs; every row met at the seven crossings, csa_pm and shaper_pm at fs_low_cold through a second operating-point solve (design notes, 10.1)
   * - R4-2
     - serious
     - The rate bench's threshold missed half the amplitude by -4.0 to
       +2.9 mV.
     - Secant steps on ITH until THR is within 0.25 mV (design notes, 9.8).
     - rate at five corners (row count_threshold)
     - 0.08 mV worst (ff_hot, CI run)
   * - R4-3
     - serious
     - Four trim samples reached no operating point, so dispersion and
       trim_range were not judged at ss_cold and ff_cold.
     - A nodeset of the corner's nominal operating point on a second deck,
       used only when the plain deck fails (design notes, 9.9).
     - trim at five corners
     - every one of the 100 samples gives a value; dispersion and trim_range met at five corners (CI run)
   * - R4-4
     - serious
     - Under mismatch at ss_cold two start-up samples stalled at SB's edge
       and two settled in 546 and 589 us.
     - Servo tail and capacitor doubled, charge return dropped, SUL and SB
       later, and short steps across SB's edge in the bench (design notes,
       10.2).
     - 20 samples at ss_cold and ff_hot, outside CI
     - 20 of 20 samples within 500 us at ss_cold (390.6 to 391.1 us) and at ff_hot (253.6 to 390.7 us), no run stalled (design notes, 10.2)
   * - R4-5
     - minor
     - The peaking row was not run under mismatch.
     - The trim bench prints each sample's peaking time on a pulse just
       below the threshold; the sigma is a stretch row that gates nothing.
     - trim at five corners (row peaking_samples)
     - sigma 0.018 to 0.025 us, samples from 0.910 to 1.165 us over the five corners (CI run); printed only
   * - W2
     - serious
     - Centring alone left about 1.6 % of margin at each end of the peaking
       window.
     - C2 cut to 0.41 pF; the supply rejection removed the spread over VDD.
       Tails with IRF's law made the temperature spread worse and were not
       built (design notes, 9.6).
     - pulse at five corners and at 1.32 V
     - 0.908 to 1.094 us at five corners and 0.891 us at 1.32 V, 4.8 % inside both ends (CI run)
   * - W4
     - minor
     - No cascode fits M2 at ss_cold.
     - M2's diode takes the cascode instead, at a copy of X; the fold pole
       costs at most 4 deg at ff_cold and 7.6 deg at ff_hot with 1.32 V.
     - csa_loop and noise at five corners and at 1.32 V
     - csa_pm 78.3 deg worst, ENC 133.4 e worst (CI run)


8. Review of the gated servo
============================

The gated servo of the design notes, section 11.2, was given to one fresh
reviewer with the specification, the plan and the netlists before it was
built. The reviewer ran its own decks (the channel's operating point at the
five corners and at ff_hot with 1.32 V, the impedance of IBSH at tt, a
servo-only deck at the same six corners, and one isolated pulse through the
channel at tt, all with the schematic CSA core), about 5 core-minutes in all,
and estimated the other cases by hand from the netlists. The servo was not
built (design notes, section 11.2), so every finding below is carried to the
next attempt, and no result stands for the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 14 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - Z1
     - serious
     - The time-out's 2 nA source puts about 400 um2 of gate on IBSH and
       dumps 15 to 18 fC onto it at every close. On a pulse at tt IBSH fell
       by 1.16 mV, VREF rose by 2.4 mV and VRTH by 2.55 mV, and the peak rose
       by 4.2 %, against 22 uV on IBSH with the built servo. IBSH settles
       with about 3.8 us.
     - Not built. The next attempt feeds the gate from a bias of its own and
       keeps its current sources saturated.
     - the pulse bench printing IBSH, VREF and THR - VRTH, five corners
     - reviewer's deck at tt only
   * - Z2
     - serious
     - The time-out is 4.7 (ff_hot) to 13.1 us (ff_cold), not 25 us, because
       HP is kicked only to about 0.28 V and the collapsed stack first charges
       it faster than 2 nA. At ff_hot it can time out in a pulse's tail.
     - Not built. The next attempt sets the time-out from a checked current
       with margin over the longest hold at every corner.
     - hold and time-out of the 8 keV pulse, five corners
     - servo-only deck, six corners
   * - Z3
     - serious
     - The trip is 5.1 to 9.7 mV above VREF over the corners, with an
       estimated 2.1 mV of offset, only 1.3 to 2.4 sigma of noise above the
       baseline. Noise would close the hold at 10 to 250 kHz in quiet
       (estimate), each closing a kick on IBSH.
     - Not built. The next attempt keeps the trip 3 sigma of noise above the
       baseline after 3 sigma of offset, at every corner.
     - a trip sweep over 20 mismatch samples, then 2 ms of noisy quiet on the
       worst sample
     - servo-only deck, six corners; offset estimated
   * - Z4
     - serious
     - The 28-pulse valley is not a settled figure. The held servo restores
       only in about 1.5 us of each period, so it settles with about 7 ms, to
       an estimated 3 to 5 % of the amplitude below the quiet baseline.
     - Not built. The train bench of the next attempt starts from a periodic
       steady state of VS found by a search.
     - rate and trains benches from the searched state
     - estimate
   * - Z5
     - serious
     - The failed fine staircase at tt fits Z1. VRTH had risen 0.2 to 0.5 mV
       when VSH crossed half the amplitude, several times the 0.13 mV step,
       and the rest of the previous pulse's kick varies the threshold.
     - Not built; fixed by Z1's fix, then the staircase is run again.
     - the failed sample logging THR - VRTH, with and without the hold
     - reviewer's pulse at tt
   * - Z6
     - serious
     - At 100 core-seconds a trim sample the trim bench alone would take
       about 167 core-minutes, above the 150 of the whole CI run.
     - Not built. The trim bench must become cheaper before the servo gains
       switching on every pulse.
     - a timed CI run
     - trim at tt, 2 samples (design notes, section 11.2)
   * - Z7
     - minor
     - XMA's 26 fF, about 5 % of VSH's load, leaves VSH at each close and
       takes about 0.35 mV off VSH at the release. A pulse below the trip
       never closes the hold, so the gain at 224 e and at 2235 e differ.
     - Not built. The next attempt keeps the load on VSH fixed.
     - pulse gains at 224, 2235 and 6705 e
     - estimate from the operating point
   * - Z8
     - minor
     - After a timed-out hold the release drives HP 0.22 V above VDD, which
       forward-biases two junctions and fits the stop at ``reltol=1e-3``.
     - Not built.
     - rate and trim decks at two tolerances
     - servo-only deck
   * - Z9
     - minor
     - The operating point converged at the six corners with the hold off
       (0.0006 to 0.87 mV), and HP has no DC state that holds. Without the
       node shunt the transient fallback stopped with the hold on, as the
       built servo's fallback also fails.
     - Not built. A bench should fail where its operating point shows the
       hold on.
     - the operating point of the 20 mismatch samples
     - reviewer's operating points, six corners
   * - Z10
     - minor
     - In a 500 us burst at 2 MHz the hold times out within 5 to 13 us, and
       the servo then pulls the baseline about 10 mV down, as the built one
       does, with about 5 ms to return within 1 mV (estimate).
     - Not built. Recorded as a figure outside CI.
     - burst deck with noise
     - estimate
   * - Z11
     - minor
     - A 10x charge saturates the CSA; at ff_hot the 4.7 us time-out can
       hand the saturated tail to the servo.
     - Not built.
     - overrange bench printing VS, five corners
     - estimate
   * - Z12
     - minor
     - After the leakage step the threshold sits about 10 mV above the raised
       baseline for milliseconds, and after the step back at about 87 % of
       the amplitude, as with the built servo.
     - Not built.
     - leakage step with noise, counting false counts
     - estimate
   * - Z13
     - minor
     - A release from 20 mV below VREF never reaches the trip, so it tests
       neither the hold nor the time-out.
     - Not built. The next attempt adds a release from 20 mV above VREF.
     - release decks from both sides, five corners
     - none

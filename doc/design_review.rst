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
sections 2 to 4 are from ``make test`` (``signoff run``) with the extracted CSA
core, as this cut stands.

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

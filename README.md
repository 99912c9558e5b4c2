# Sakstripchannel

Sakstripchannel is one photon-counting readout channel for a silicon strip detector on an X-ray imaging
chip, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It counts 8.047 keV Cu K-alpha photons (2235 electrons)
at 200 kHz. The strip collects holes, so a photon makes the CSA output fall. A folded-cascode charge
amplifier with a replica-set continuous reset supplies the CR, a Gm-C integrator the RC, and a
hysteretic discriminator fires while the shaper output is above a threshold that a 5-bit current DAC
trims. A slow baseline servo holds the shaper's baseline on the threshold's own reference VREF, so
leakage, offsets and the corner move nothing between baseline and threshold. A steady 200 kHz train still
pulls the baseline below VREF, which is open (see below).

```
            Cinj (bench)                                                        VREF
  CAL ---||---+                                                                   |
              |   +-------------------+ VCSA  +---------+ VSH     +---------+     |
  strip ------+---| csa_core          |-------| shaper  |----+----| disc    |-----+--- OUT
  (1.2 pF,   IN   | NMOS-input folded |       | Gm-C    |    |    | RTH,    |
   60 pA)         | cascode, level    |  VBL  | triplets|<-+ |    | hyst.   |
                  | shift, Cf, Mf, Mr |------>+---------+  | |    +----^----+
                  +--------^----------+                VS  | |         | ITH + code ITH/18
                           |                     +---------+-+-+       |
  IBIAS, IRF ---> bias (filtered mirrors, VBL,   | servo (VSH - VREF) |  trimdac <--- TRIM[4:0]
  SU, SUL, SB     VG3, VREF) ------------------> +--------------------+
```

The channel's ports are listed below. IBIAS, IRF and ITH stand for the chip's bias generator and global
threshold DAC, and SU, SUL and SB for its start-up sequencer.

| Port      | Kind        | Value                                                                 |
|-----------|-------------|-----------------------------------------------------------------------|
| VDD, VSS  | supply      | 1.08 to 1.32 V                                                        |
| IN        | analog in   | strip input                                                           |
| OUT       | digital out | high while the shaper output is above threshold                       |
| IBIAS     | current in  | 1.0 uA at 27 C, PTAT, sunk by the channel                              |
| IRF       | current in  | 1.2 nA at 27 C, rising as T squared, into the reset replica's drain   |
| ITH       | current in  | global threshold current, 20 to 60 nA over the corners                 |
| TRIM[4:0] | digital in  | trim code, offset binary, 16 is mid-scale, step ITH/18                |
| SU        | digital in  | high for the first 120 us: IN tied to VBL, bias filters bypassed       |
| SUL       | digital in  | high for the first 170 us: servo output held on VREF                   |
| SB        | digital in  | low for the first 270 us: servo boosted to settle within start-up      |

## Results

The table gives each row of the specification at the five locked corners (tt at 1.2 V and 27 C;
ss_cold and ss_hot at 1.08 V, -20 C and 70 C; ff_cold at 1.32 V and -20 C; ff_hot at 1.08 V and 70 C).
The column "extracted core" is `make test` (`signoff run signoff/channel.toml`, CI run), in which the CSA
core is the netlist extracted from its drawn layout and the other blocks are schematics. The column
"schematic" is `signoff sim ... --schematic` on every block, for comparison. It has no wire loads on the
core, so its peaking is 4 % short and misses the row at ff_cold and ff_hot; the rows hold with the
extracted core, as the specification asks.
Power is held at tt only.

| Row                          | Limit            | Extracted core                    | Schematic                 |
|------------------------------|------------------|-----------------------------------|---------------------------|
| 50 pulses at 200 kHz         | 50 counts        | 50 at all five corners            | 50 at all five corners    |
| ENC at 1 us peaking          | 140 e- rms       | 115 at tt, 135 worst (ff_hot)     | 113 at tt, 134 worst      |
| peaking time                 | 0.85 to 1.15 us  | 0.868 to 1.148 us (ss_cold)       | 0.826 to 1.097 us (missed) |
| gain at the shaper output    | 20 to 45 uV/e-   | 28.2 to 40.4 uV/e-                | 30.2 to 43.9 uV/e-        |
| peak at 200 kHz              | within 10 %      | 5.3 % worst (ss_cold)             | 4.1 % worst               |
| CSA phase margin             | 55 deg or more   | 79.0 deg worst (ss_cold)          | 78.5 deg worst            |
| shaper loop phase margin     | 55 deg or more   | 72.6 deg worst (ff_cold)          | 72.5 deg worst            |
| other loops (replica, hold, servo) | 55 deg or more | 85.1 deg worst               | 85.0 deg worst            |
| start-up                     | 500 us or less   | 277 us worst (ff_cold)            | 277 us worst              |
| dispersion after trim        | 20 e- rms        | 9.4 to 11.0 e-, 4 samples unsolved | not run                  |
| untrimmed sigma / DAC step   | 5 LSB or less    | 1.9 to 2.5 LSB, 4 samples unsolved | not run                  |
| power at tt                  | 60 uW            | 32.2 uW (26.9 uA)                 | 32.2 uW                   |
| core phase margin (core alone) | 55 deg or more | 76.2 to 86.3 deg                  | 75.7 to 86.6 deg          |
| leakage 60 to 120 pA (own row) | 150 e- or less | 10.0 e- worst (ff_hot)            | 9.1 e- worst              |
| VSH against VREF at the operating point (own row) | 5 mV or less | 1.5 mV worst (ff_cold) | 1.5 mV worst |
| steady 200 kHz train, last 200 pulses (own row, `make trains`) | 200 counts | 200 at all five corners | not run |
| threshold over pulse height, train against quiet (own row, `make trains`) | 15 % or less | 23.4 to 34.0 % (ss_hot), from a valley 19 to 22 mV below the quiet baseline (design review, N1), not met | not run |
| model peak at 8.047 keV against the transistors | within 5 % | 0.01 to 1.85 % (ff_hot) | not run |
| trim search, 32 targets, and its reset test | 32 codes, 0 failures, 0 unknown outputs | 32, 0, 0 (no corner) | not run |
| trim search through the flow, slow and fast with 5 % derate | slack 0 ns or more, 0 violations | setup 37.52 ns, hold 0.097 ns, 0 violations | not run |
| 50 pulses at 200 kHz with the channel's noise (own rows, `make noisyrate`) | no miss, double or false count | none at tt and ss_hot, 3 seeds each | not run |

The untrimmed threshold spread is 74 to 89 e rms over the fixed-seed mismatch samples of each corner, and
the DAC step is 31 to 37 e; these and the dispersion figures are population sigmas over the samples that
ran, taken from the CI run's trim logs, because the rows themselves are not judged with samples missing. Four of the 100 samples (three at ss_cold, one at ff_cold) stop at an
operating point that no solver path reaches, so the dispersion and trim-range rows are not measured at
those two corners and stand in `signoff/pending`; the figures above are over the samples that ran. The
stretch goals (ENC of 90 e at tt, dispersion of 8 e) are not met. The peaking time has under 1 % of
margin at ss_cold (design notes, section 4.7).

The datasheet (`doc/datasheet.rst`) gives every row per corner, the main curves, the leakage range, the
recovery after an overrange charge and the power of each block.

Five planted faults are caught: an unconnected replica finger in the layout script (LVS), the shaper's
feedback referred to VBL instead of the servo (leak_shift), the servo's inputs swapped (servo_balance),
the shaper's integrating capacitor drawn at twice its length, which moves the model's tau2 from 0.54 to
0.87 us at tt and fails the peaking row, and the trim search walking its bits LSB first (logic_bench).

## Model

`model/sakstrip.va` is an event-free Verilog-A model of the channel for OpenVAF. Its input charge reaches
the CSA through a rise pole, the CSA's reset is exponential in its swing (Mf in weak inversion) and its
effective feedback capacitance falls slightly with the swing, the shaper is one pole whose feedback
transconductor saturates as a tanh, and the discriminator is a tanh with its hysteresis fed back through
a small pole. The model bench (`model/model_bench.py`) takes every parameter at each corner from
transistor runs that are not the 8 keV pulse. These are a tenth of a photon on the channel (gain,
both time constants, peaking time and baseline), half a photon (the CSA's peak alone, for the
capacitance term), and a DC sweep of the CSA and shaper with the servo's output held (reset I-V and
shaper transfer). It then compares the model's 8.047 keV peak with the transistors' and uses about 30
core-seconds a corner.

The model's curves at tt are made by `make scurves` and `make countrate` and are listed below.

| Curve                          | Result                                                                  |
|--------------------------------|-------------------------------------------------------------------------|
| S-curve, 8.047 keV photons     | 50 % at 73.6 mV (2015 e), width 3.47 mV (95 e), 0.82 of the ENC of 115 e |
| S-curve, no charge             | 50 % at 1.9 mV (52 e), width 4.29 mV (117 e)                            |
| count rate, 10 kHz to 3 MHz    | paralyzable dead time 2.46 us, residual 1.3 % of the photon rate        |

The noise is a seeded trrandom current into the input, scaled so that VSH carries the 4.26 mV rms of the
noise bench's `.noise`. The photon S-curve's width is 0.82 of the ENC; its cause was not examined
separately.

## Trim search

`logic/trim_search.sv` finds each channel's trim code by a binary search, MSB first. Each decision fires
256 calibration pulses and compares the count of hits with 128, because one code moves the threshold by
only 0.3 of the 115 e rms noise. It runs at 20 MHz with a calibration pulse every 5 us, synchronises the
discriminator's output, and resets asynchronously to code 16. `logic/run_logic.py` runs its
self-checking bench around a behavioural channel (step 34 e, ENC 115 e, fixed seed) and an Icarus reset
test, and `logic/run_flow.py` takes it through the kit's stock OpenROAD flow to detailed routing, timed
one corner at a time at the slow and fast corners with a 5 % derate.

## Outside CI

The crossings of the ranges (slow devices with fast passives and the reverse, sf and fs at both ends of
supply and temperature) are run by `make crossings`, outside CI. Their results are in the design notes,
section 5. `make trains` runs a steady 200 kHz train of 1.2 ms at the five corners, also outside CI,
because it takes about 12 core-minutes a corner. `make noisyrate` runs the 50 pulses at 200 kHz at tt
and ss_hot with the channel's noise, sized from .noise, added at the input (about 18 minutes on two
cores).

A steady train pulls the valley before each pulse 19 to 22 mV below the quiet baseline, so the
threshold moves by 23 to 34 % of the amplitude at the five corners (design review, N1; `make trains` on
this circuit, schematic cells with the extracted core). Three holds of the servo during pulses were tried (design notes,
section 4.11). The third, which steered the servo's output to a follower of VS while a pulse held the
shaper output above a quarter of the threshold, met the steady-train row at the five corners, but the
operating point was then no longer reached in the loops deck and in every trim sample at ss_cold, and
CI took 172 core-minutes. The circuit was therefore returned to its form without the hold, and the
fault stands in `signoff/pending`. The train and noisy-train results in the design notes, sections 6
and 7, are from `make trains` and `make noisyrate` on this circuit.

## CI cost

A clean clone's `time bash .ci/run` with an empty HOME on the 8-core development machine took
13.6 minutes of wall time and 95.3 core-minutes (94.4 user, 1.0 sys) in the CI run of this cut, with the
model, logic and flow benches and five planted faults. A run with the servo's hold of section 4.11 of
the design notes took 172 core-minutes, which is one reason the hold is not built. The trim bench takes
most of the time. On a 2-core machine 95.3 core-minutes is about 48 minutes, within the 120-minute
limit.

## Use

| Command     | What it does                                                                      |
|-------------|-----------------------------------------------------------------------------------|
| `make sim`  | the main job: the rate bench at tt, printing the count of 50 pulses                |
| `make test` | installs the Python packages, draws the CSA core, runs pytest on the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make scurves` | threshold scans on the model at tt, writes `doc/scurves.png`                  |
| `make trains` | steady 200 kHz trains and the overrange recovery at the five corners          |
| `make leakage` | the 50-pulse train over the strip leakage at tt, ss_cold and ff_hot           |
| `make countrate` | count-rate curve of the model under Poisson arrivals at tt, writes `doc/countrate.png` |

`make tables` writes the gm/ID tables of `sizing/` into `build/gmid/`, `make layout` writes the CSA
core's GDS into `build/layout/`, `make crossings` runs the crossing corners, `make trains` the
steady trains, and `make noisyrate` the noisy 50-pulse train. `make plots` draws the datasheet plots
`doc/pulses.png` (VSH for one 8.047 keV photon at the five corners, from the pulse bench) and
`doc/enc_cdet.png` (ENC at tt against the detector capacitance, from the noise bench with CDET swept
from 0.6 to 3.6 pF), both from `signoff sim` runs with the extracted CSA core and the other blocks as
schematics. `.ci/run` installs
make and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason,
which is the state of the channel in this cut; the CSA core's own configuration ends `SIGNOFF PASS`.

The channel's simulations run with ngspice's options `noopiter` and `rshunt=1e12` (1 TOhm from every
node). Without them the operating point failed at ss_cold and ff_cold with the extracted core, although
the start-up transient reaches the same state. The shunt draws 0.3 pA from IN against the strip's
60 pA; its effect on the other figures was not measured separately.

## Layout of the tree

| Folder   | Contents                                                         |
|----------|------------------------------------------------------------------|
| cells     | the six leaf blocks and `channel.spice`                                     |
| layout    | the gdstk script of the CSA core and its picture                           |
| sizing    | gm/ID sweeps and the table lookup                                          |
| benches   | ngspice decks, the trim command bench and their fixtures                   |
| signoff   | `channel.toml`, `csa_core.toml`, the locked limits files, `pending`        |
| crossings | the configuration of the crossing corners, run outside CI                  |
| trains    | the configuration of the steady trains and overrange run, outside CI       |
| model     | the Verilog-A model, its bench, and the S-curve and count-rate scripts     |
| logic     | the trim search, its bench, reset test and flow script                     |
| noisy     | the configuration of the noisy 50-pulse train, run outside CI              |
| tests     | pytest tests of the measurement code, their cases, and the planted faults  |
| doc       | datasheet, design review, design notes, plots and their generators         |

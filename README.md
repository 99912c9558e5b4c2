# Sakstripchannel

Sakstripchannel is one photon-counting readout channel for a silicon strip detector on an X-ray imaging
chip, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It counts 8.047 keV Cu K-alpha photons (2235 electrons)
at 200 kHz. The strip collects holes, so a photon makes the CSA output fall. A folded-cascode charge
amplifier with a replica-set continuous reset supplies the CR, a Gm-C integrator the RC, and a
hysteretic discriminator fires while the shaper output is above a threshold that a 5-bit current DAC
trims. A slow baseline servo holds the shaper's baseline on a reference VREF, so leakage, offsets and
the corner move nothing between baseline and threshold. VREF follows the shaper's own cascode bias, so
the baseline sits in the middle of the shaper's output range at every corner, and it carries no
current: ITH and the trim units return through a matched follower of their own (VRTH). A steady
200 kHz train still pulls the baseline below VREF, which is open (see below).

```
            Cinj (bench)                                                        VREF
  CAL ---||---+                                                                   |
              |   +-------------------+ VCSA  +---------+ VSH     +---------+     |
  strip ------+---| csa_core          |-------| shaper  |----+----| disc    |-----+--- OUT
  (1.2 pF,   IN   | NMOS-input folded |       | Gm-C    |    |    | RTH,    |
   60 pA)         | cascode, level    |  VBL  | triplets|<-+ |    | hyst.   |
                  | shift, Cf, Mf, Mr |------>+---------+  | |    +----^----+
                  +--------^----------+                VS  | |         | ITH + trim units
                           |                     +---------+-+-+       |
  IBIAS, IRF ---> bias (filtered mirrors, VBL,   | servo (VSH - VREF) |  trimdac <--- TRIM[4:0]
  SU, SUL, SB     VG3, VREF, VRTH) ------------> +--------------------+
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
| ITH       | current in  | global threshold current, 22.6 to 43.8 nA over the corners             |
| TRIM[4:0] | digital in  | trim code, offset binary, 16 is mid-scale, step 23.9 to 30.0 e-       |
| SU        | digital in  | high for the first 120 us: IN tied to VBL, bias filters bypassed       |
| SUL       | digital in  | high for the first 240 us: servo output held on VREF                   |
| SB        | digital in  | low for the first 390 us: servo boosted to settle within start-up      |

## Results

The table gives each row of the specification at the five locked corners (tt at 1.2 V and 27 C;
ss_cold and ss_hot at 1.08 V, -20 C and 70 C; ff_cold at 1.32 V and -20 C; ff_hot at 1.08 V and 70 C),
and at ff_hot with VDD at 1.32 V where a row names it. Every figure is from `make test` (`signoff run
signoff/channel.toml`) in the CI run recorded under "CI cost", in which the CSA core is the netlist
extracted from its drawn layout and the other blocks are schematics. Power is held at tt only.

| Row                          | Limit            | Result (CI run, extracted core)                        |
|------------------------------|------------------|--------------------------------------------------------|
| 50 pulses at 200 kHz         | 50 counts        | 50 at all five corners                                 |
| threshold of the counting rows | within 1 mV of half the amplitude | 0.08 mV worst (ff_hot)             |
| ENC at 1 us peaking, output noise over the gain of a 224 e- pulse | 140 e- rms | 115.9 at tt, 133.4 worst (ff_hot), 133.3 at ff_hot and 1.32 V |
| peaking time                 | 0.85 to 1.15 us  | 0.907 (ff_hot) to 1.094 us (ss_cold), 0.893 us at ff_hot and 1.32 V |
| gain at the shaper output, 8.047 keV photon | 20 to 45 uV/e- | 29.5 to 38.7 uV/e-, 34.0 at ff_hot and 1.32 V |
| gain of a 224 e- pulse, which divides the ENC (noise bench, no row) | none | 31.1 to 42.7 uV/e-, 37.7 at ff_hot and 1.32 V |
| peak at 200 kHz              | within 10 %      | 4.9 % worst (ss_cold)                                  |
| CSA phase margin             | 55 deg or more   | 78.3 deg worst (ss_cold)                               |
| shaper loop phase margin     | 55 deg or more   | 72.0 deg worst (ff_hot)                                |
| other loops (replica, hold, servo) | 55 deg or more | 85.0 deg worst (ff_cold)                          |
| start-up, against the operating point | 500 us or less | 300 to 391 us (ss_cold)                       |
| dispersion after trim        | 20 e- rms        | 8.9 (ff_cold) to 12.3 e- (ss_cold), 20 samples a corner |
| untrimmed sigma / DAC step   | 5 LSB or less    | 2.82 to 3.25 LSB                                       |
| power at tt                  | 60 uW            | 29.7 uW                                                |
| model peak against the transistors | within 5 % | 0.11 to 1.78 % (ff_hot)                               |
| trim search bench, reset test, codes | 0 failures, 0 unknown outputs, 32 codes | 0, 0, 32            |
| trim search through the flow | slack 0 ns or more, 0 violations | setup 37.88 ns, hold 0.092 ns, 0 violations |
| trim search at its own calibration timing, on the model (own row) | within 1 code | 1 code at tt, ss_cold and ff_hot, 14 of 17 searches on the right code |
| core phase margin (core alone, `signoff/csa_core.toml`) | 55 deg or more | 76.3 to 86.3 deg     |
| leakage 60 to 120 pA (own row) | 150 e- or less | 7.2 e- worst (ff_hot)                                 |
| ITH step of 10 %, THR - VSH 50 us later (own row) | 1 mV or less | 0.006 mV at tt, 0.003 mV at ss_cold  |
| VSH against VREF at the operating point (own row) | 5 mV or less | 0.86 mV worst (ff_cold)      |
| steady 200 kHz train, threshold over pulse height (own row, `make trains`) | 15 % or less | 23.6 to 32.4 %, not met (design review, N1) |

The ENC is the rms output noise at VSH (`.noise`, 4.33 mV at tt) over the small-signal gain of a
224 e pulse, a tenth of a photon, which the noise bench takes from a transient. The shaper compresses
the full photon, so that gain is 6 to 11 % above the gain row's, and the output noise over the gain
row's figure would read that much above the ENC.

Every one of the 100 fixed-seed mismatch samples gives a value. The untrimmed threshold spread is 93.4
to 100.9 e rms over the samples of each corner and the DAC step 23.9 to 30.0 e. Some operating points
are reached only on a second deck that starts from a nodeset of a reached point (design notes, sections
9.9 and 10.3).

The peaking time under mismatch is printed by the trim bench on a pulse of about 1100 e just below the
threshold (stretch row peaking_samples, which gates nothing). Its sigma over the 20 samples is 0.018 to
0.025 us, and the samples span 0.910 to 1.165 us over the five corners. The stretch goals are not met:
the ENC is 115.9 e at tt against 90 e, and the dispersion after trim is 8.9 to 12.3 e against 8 e.

Outside CI, `make startup_samples` gives 20 of 20 mismatch samples within 500 us at ss_cold (390.6 to
391.1 us) and at ff_hot (253.6 to 390.7 us), and `make crossings` meets every row at seven crossings of
the ranges (design notes, section 10).

The datasheet (`doc/datasheet.rst`) gives every row per corner, the main curves, the leakage range, the
recovery after an overrange charge and the power of each block.

Six planted faults are caught: an unconnected replica finger in the layout script (LVS), the shaper's
feedback referred to VBL instead of the servo (leak_shift), the servo's inputs swapped (servo_balance),
the shaper's integrating capacitor drawn at twice its length (peaking, 1.317 us at ss_cold in a
`signoff sim` run of the patched copy), ITH and the trim units returned into VREF (ith_step, 1.13 mV at
ss_cold), and the trim search walking its bits LSB first (logic_bench).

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

The model's curves at tt are made by `make scurves` and `make countrate` on this circuit, with the
model's baseline servo, and are listed below.

| Curve                          | Result                                                                  |
|--------------------------------|-------------------------------------------------------------------------|
| S-curve, 8.047 keV photons     | 50 % at 68.4 mV (1848 e), width 4.43 mV (120 e), 1.03 of the ENC of 116 e |
| S-curve, no charge             | 50 % at 2.1 mV (56 e), width 4.40 mV (119 e)                            |
| count rate, 10 kHz to 3 MHz    | paralyzable dead time 2.14 us, residual 1.9 % of the photon rate        |
| steady 200 kHz train           | valley 25.4 mV below the quiet baseline, against 19.9 mV for the transistors (`make trains`) |

The noise is a seeded trrandom current into the input, scaled so that VSH carries the 4.33 mV rms of the
noise bench's `.noise`. The photon scan sends a photon every 8 us, and the servo pulls the baseline down
over its 300 photons, which lowers its 50 % point and widens it.

## Trim search

`logic/trim_search.sv` finds each channel's trim code by a binary search, MSB first. Each decision fires
256 calibration pulses and compares the count of hits with 128, because one code moves the threshold by
only 0.3 of the 115 e rms noise. It runs at 20 MHz with a calibration pulse every 500 us (SPACING of
10000 clocks), so a search takes 0.64 s. It synchronises the discriminator's output and resets
asynchronously to code 16.

The spacing is set by the baseline servo, which averages the unipolar calibration pulses and pulls the
baseline down in proportion to their rate. The calsearch bench (`logic/calsearch.py`, row search_codes)
runs the shipped search against the Verilog-A model with the corner's parameters. It records the search's
strobe times in Verilator, runs the model through that calibration train and replays each pulse's height,
with 140 e rms of noise, to 17 searches at untrimmed offsets from -320 to +320 e. A DAC step of 23.9 e
is assumed, the smallest of the trim samples. In the CI run (model, with parameters from the schematic
cells and the extracted core) the pulses sit 3.5 to 4.4 e below an isolated one at 500 us at tt, ss_cold
and ff_hot, and every search ends within one code of the highest code at which an
isolated pulse fires. The model's servo pulls a 200 kHz photon train about 28 % more than the
transistors do, so these figures are on the high side.

`logic/run_logic.py` runs a self-checking bench around a behavioural channel and an Icarus reset test.
The behavioural channel has a step of 34 e, an ENC of 115 e, a fixed seed and no baseline, and runs at a
5 us spacing to keep its 33 searches short. The reset test runs the shipped spacing. `logic/run_flow.py`
takes the search through the kit's stock OpenROAD flow to detailed routing, timed one corner at a time at
the slow and fast corners with a 5 % derate.

## Outside CI

The crossings of the ranges (slow devices with fast passives and the reverse, fast devices with slow
passives at 1.08 V and 70 C, sf and fs at both ends of supply and temperature) are run by `make
crossings`, and the start-up bench with 20 mismatch samples at ss_cold and ff_hot by `make
startup_samples`. Their results are in the design notes, sections 5 and 10. `make trains` runs a steady
200 kHz train of 1.2 ms at the five corners, because it takes about 12 core-minutes a corner, and `make
noisyrate` the 50 pulses at 200 kHz at tt and ss_hot with the channel's noise, sized from .noise, added
at the input (about 18 minutes on two cores). `make baseline_noise` holds the channel in 2 ms of quiet,
then a steady 200 kHz train of 1 ms and a 2 MHz Poisson burst of 500 us, at tt, ss_hot and ff_hot with
noise seed 1 and without noise (about 45 minutes on three cores). `make power` splits the idle supply
current between the blocks at tt.

A steady train pulls the valley before each pulse 18.9 to 21.4 mV below the quiet baseline, so the
threshold moves by 23.6 to 32.4 % of the amplitude at the five corners (design review, N1; `make
trains`, schematic cells with the extracted core, SIGNOFF FAIL on its train_threshold row). Three holds
of the servo during pulses were tried before (design notes, section 4.11), and a gated servo after a
comparison of servo laws (`python3 sizing/baseline_study.py`, design notes, section 11). The gated servo
cut the pull of each pulse from 46.7 to 7.7 uV at tt, but its review found it kicking the shared bias
(design review, section 8), and its trim samples took 60 % longer, beyond the CI budget. None is
built. The fault stands in `signoff/pending`.

`make baseline_noise` on this circuit, with the servo's own capacitor, ends SIGNOFF FAIL with 6 of its
7 rows met at tt, ss_hot and ff_hot, with and without noise. The quiet baseline sits within 0.61 mV of
VREF, and no false count arises in the 2 ms of quiet or after the burst. Because the servo's time
constant of 1.5 to 2 ms is longer than the 1 ms train, the valley is still falling at its end (2.3 to
5.8 mV below the quiet baseline, a threshold shift of 5.6 to 8.9 %, met only because the train is
short), and the row that checks for a settled train fails: the noise-free valley moved by 3.6 to
3.9 mV over the last 500 us. After the burst the baseline is still 9.7 to 10.8 mV low 1 ms later, so it
had not returned within 1 mV by the end of the run (design notes, section 7.3).

## CI cost

A clean clone's `time bash .ci/run` with an empty HOME on the 8-core development machine took
21.8 minutes of wall time and 146.4 core-minutes (144.7 user, 1.7 sys) in the CI run of commit 7af63eb,
with the model, calsearch, logic and flow benches and six planted faults. That is within the project's
budget of 150 core-minutes. On a 2-core machine it is about 74 minutes, within the 120-minute limit of
CI. The trim bench takes most of it, 109 core-minutes: 55 (ff_hot) to 78 (ff_cold) core-seconds a
sample on average over the five corners, of which the nominal channel's own photon and ITH search take
12.5 to 16 (design notes, section 10.4). The calsearch bench takes 91 to 93
core-seconds a corner at three corners, and the reset test at the shipped calibration spacing about 27
core-seconds, run twice with the trim-search fault.

The same work does not always take the same core time, so the calsearch bench, whose work does not
change between these runs, serves as a measure of the machine's speed. It took 274 core-seconds in all
in this run, 204 in the run of commit d3286f6 (144.9 core-minutes, trim bench 110) and 259 in the run
of commit cba8d88, which took 158.0 core-minutes (trim bench 118), over the budget, with the same
transients and resets in every trim sample as d3286f6. The cause of the machine's slower runs was not
traced. Commit 7af63eb cut the nominal channel's share of a trim sample from 27 core-seconds at tt and
36 to 40 at ss_cold to 12.5 to 16 at the five corners (design notes, section 10.4). On the machine of
this run the margin under 150 is 3.6 core-minutes. The CI run of commit f3cdf5f, which changes only
documents, gave the same value in every row and took 20.2 minutes and 132.8 core-minutes (131.3 user,
1.5 sys), trim bench 97, with the calsearch bench at 198 core-seconds.

## Use

| Command     | What it does                                                                      |
|-------------|-----------------------------------------------------------------------------------|
| `make sim`  | the main job: draws the CSA core if needed, then the rate bench at tt, printing the count of 50 pulses |
| `make test` | installs the Python packages, draws the CSA core, runs pytest on the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make scurves` | threshold scans on the model at tt, writes `doc/scurves.png`                  |
| `make trains` | steady 200 kHz trains and the overrange recovery at the five corners          |
| `make leakage` | the 50-pulse train over the strip leakage at tt, ss_cold and ff_hot           |
| `make countrate` | count-rate curve of the model under Poisson arrivals at tt, writes `doc/countrate.png` |
| `make crossings` | each block's bench at the crossings of the ranges                            |
| `make startup_samples` | the start-up bench with 20 mismatch samples at ss_cold and ff_hot    |
| `make power` | the idle supply current of each block at tt (`power/power.toml`)              |
| `make baseline_noise` | quiet, a steady train and a Poisson burst with the channel's noise at tt, ss_hot and ff_hot (`noisy/baseline.toml`) |

`make tables` writes the gm/ID tables of `sizing/` into `build/gmid/`, and `make layout` draws the CSA
core's GDS into `build/layout/` again. `make plots` draws the datasheet plots `doc/pulses.png` (VSH for
one 8.047 keV photon at the five corners, from the pulse bench) and `doc/enc_cdet.png` (ENC at tt
against the detector capacitance, from the noise bench with CDET swept from 0.6 to 3.6 pF), both from
`signoff sim` runs with the extracted CSA core and the other blocks as schematics. `.ci/run` installs
make, runs `make test` on its clean clone, and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice 45, OpenVAF, KLayout, Icarus Verilog 13, Verilator 5, the kit's OpenROAD flow and the IHP SG13G2
kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.
In the CI run of this cut both the channel's and the CSA core's configurations end `SIGNOFF PASS`;
`signoff/pending` holds the stretch goals and the project's own open items, which the command does not
judge.

The channel's simulations run with ngspice's options `noopiter` and `rshunt=1e12` (1 TOhm from every
node). Without them the operating point failed at ss_cold and ff_cold with the extracted core, although
the start-up transient reaches the same state. The shunt draws 0.3 pA from IN against the strip's
60 pA. A shunt of 100 GOhm moved the peaking time at ss_cold by 2.3 %, so the 1 TOhm shunt is estimated
to move it by about 0.2 %; this was not measured separately. Where an operating point is still not
reached, a bench measures its row by another route: the noise deck solves its operating point without
`noopiter`, the ITH-step deck takes the final value from a settled 4 ms run, and the trim bench starts
a sample or the nominal search from a nodeset of an operating point that was reached (design notes,
sections 9.4 and 9.9). The trim bench's nominal ITH search solves no operating point at a new ITH: it
steps ITH in the paused photon run (design notes, section 10.4).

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
| power     | the configuration of the per-block power run, outside CI                   |
| tests     | pytest tests of the measurement code, their cases, and the planted faults  |
| doc       | datasheet, design review, design notes, plots and their generators         |

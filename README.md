# Sakstripchannel

Sakstripchannel is one photon-counting readout channel for a silicon strip detector on an X-ray imaging
chip, in IHP SG13G2 with sg13_lv MOS at 1.2 V. It counts 8.047 keV Cu K-alpha photons (2235 electrons)
at 200 kHz. The strip collects holes, so a photon makes the CSA output fall. A folded-cascode charge
amplifier with a replica-set continuous reset supplies the CR, a Gm-C integrator the RC, and a
hysteretic discriminator fires while the shaper output is above a threshold that a 5-bit current DAC
trims.

```
            Cinj (bench)                      VBL ------------+
  CAL ---||---+                                |               |                 VBLD
              |   +-------------------+        |  +---------+  |  +---------+     |
  strip ------+---| csa_core          |--------+--| shaper  |--+--| disc    |-----+--- OUT
  (1.2 pF,   IN   | NMOS-input folded | VCSA      | Gm-C    | VSH | RTH,    |
   60 pA)         | cascode, Cf, Mf,  |           | triplets|     | hyst.   |
                  | replica Mr        |           +---------+     +----^----+
                  +--------^----------+                                | ITH + code ITH/9
  IBIAS, IRF ---> bias (filtered mirrors, VBL replica, VBLD) ------> trimdac <--- TRIM[4:0]
```

## Results

The table gives the first transistor cut as simulated by `make test` (`signoff run
signoff/channel.toml`), on the schematic with estimated wire loads. Nothing is extracted yet. The
figures cover the four corners (tt at 1.2 V and 27 C, ss at 1.08 V and -20 C or 70 C, ff at 1.32 V and
-20 C), and power is held at tt only. Every row below is met on the schematic.

| Row                        | Limit           | Schematic result                  |
|----------------------------|-----------------|-----------------------------------|
| 50 pulses at 200 kHz       | 50 counts       | 50 at all four corners            |
| ENC at 1 us peaking        | 140 e- rms      | 116 at tt, 127 worst (ss_hot)     |
| peaking time               | 0.85 to 1.15 us | 0.91 to 1.13 us                   |
| gain at the shaper output  | 20 to 45 uV/e-  | 28.7 to 37.7 uV/e-                |
| peak at 200 kHz            | within 10 %     | 0.85 % worst                      |
| CSA phase margin           | 55 deg or more  | 90 deg worst (ss_cold)            |
| shaper loop phase margin   | 55 deg or more  | 78 deg worst (ss_cold)            |
| start-up                   | 500 us or less  | 412 us worst (ss_hot)             |
| dispersion after trim      | 20 e- rms       | 13.6 to 19.9 e- (19.9 at ss_cold) |
| untrimmed sigma / DAC step | 5 LSB or less   | 3.2 to 4.5 LSB                    |
| power at tt                | 60 uW           | 35.3 uW                           |

The untrimmed threshold spread is 185 to 232 e- rms over the 20 fixed-seed mismatch samples of each
corner, and the DAC step is about 50 e- at tt. The dispersion after trim meets its row with almost no
margin at ss_cold, where the step is larger (design notes, section 2.3). The stretch goals (ENC of
90 e- at tt, dispersion of 8 e-) are not met.

Not built yet, and listed in `signoff/pending`: the drawn and extracted CSA core with its
configuration of kind analog, the Verilog-A model and its agreement row, the threshold-scan S-curves
and count-rate curve, the trim-search logic with its bench, reset test and flow, the planted faults,
the datasheet, and the runs at the crossings of the specification's ranges.

## Use

| Command     | What it does                                                             |
|-------------|--------------------------------------------------------------------------|
| `make sim`  | the main job: the rate bench at tt, printing the count of 50 pulses       |
| `make test` | pytest on the measurement code, then `signoff run` on each configuration |

`make tables` writes the gm/ID tables of `sizing/` into `build/gmid/`. `.ci/run` installs what the
tests use and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, which is the
state of this cut.

## Layout of the tree

| Folder   | Contents                                                         |
|----------|------------------------------------------------------------------|
| cells    | the five leaf blocks and `channel.spice`                          |
| sizing   | gm/ID sweeps and the table lookup                                |
| benches  | ngspice decks, the trim command bench and their fixtures         |
| signoff  | `channel.toml`, the locked `channel.limits.toml`, `pending`       |
| tests    | pytest tests of the measurement code                             |
| doc      | design review and design notes                                   |

#!/usr/bin/env python3
# ==============================================================================
#  noisyrate.py   50 pulses at 200 kHz with the channel's noise
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noisyratelib as noisy
import trimlib as lib
from trimlib import MeasureError

# ==============================================================================
#  Bench settings
# ==============================================================================

SEEDS        = (1, 2, 3)
PHOTON_E     = 2235          # 8.047 keV in silicon
PULSES       = 50
FIRST_PULSE  = 175e-6
SPACING      = 5e-6          # 200 kHz
RISE         = 10e-9
QUIET        = (20e-6, 170e-6)
STOP         = 427e-6        # tran stop of the train deck
NOISE_STEP   = 50e-9         # PWL step of the noise source
NOISE_LIMIT  = 0.01          # spectrum read back against onoise_total

SETUP_DECK   = "noisyrate_setup.sp"
TRAIN_DECK   = "noisyrate.sp"
SOURCES      = "noisyrate_sources.inc"
SPECTRUM     = "noisyrate_spectrum.txt"
WAVE         = "noisyrate_wave.txt"
VECTORS      = ["v(out)", "v(xdut.vsh)", "v(xdut.thr)", "v(vdd)"]

# ==============================================================================
#  Simulation
# ==============================================================================

class Bench(lib.SignoffRun):
    def __init__(self):
        super().__init__("SIGNOFF_CORNER")
        self.corner = self.environment["SIGNOFF_CORNER"]
        self.benches = Path(__file__).resolve().parent
        lib.require_files(self.header, self.netlist, self.benches / SETUP_DECK, self.benches / TRAIN_DECK)
        (self.folder / ".spiceinit").write_text(
            lib.spiceinit(self.benches.parent, ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]))

    def run(self, deck, label):
        # the deck's title line, then the corner's header and cells, then the deck
        lines = (self.benches / deck).read_text().splitlines()
        text = "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}", *lines[1:]])
        path = self.folder / f"{label}.sp"
        path.write_text(text + "\n")
        log = self.folder / f"{label}.log"
        with log.open("w") as stream:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT).returncode
        output = log.read_text()
        try:
            lib.check_log(output)
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
        if status != 0:
            raise MeasureError(f"{label}: ngspice exit status {status}")
        return output


def pulse_times():
    return [FIRST_PULSE + index * SPACING for index in range(PULSES)]


def sources(ith, noise):
    # threshold current, staircase and the noise source in series with VINJ
    lines = [f".param ith = {ith:.6e}"]
    lines += [f".param q{index} = {index * PHOTON_E}" for index in range(1, PULSES + 1)]
    text = "\n".join(lines) + "\n"
    text += lib.staircase_source("VINJ", "injs", "nz", FIRST_PULSE, SPACING, RISE, PULSES)
    if noise is None:
        text += "VNOISE  nz      0       0\n"
    else:
        text += noisy.pwl_source("VNOISE", "nz", "0", NOISE_STEP, noise)
    return text


def noise_count():
    return int(math.ceil(STOP / NOISE_STEP)) + 1


# ==============================================================================
#  Measurements
# ==============================================================================

def measure(wave):
    time_axis = wave["time"]
    if time_axis[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"transient ended at {time_axis[-1]:.4g} s")
    supply = lib.mean_over(time_axis, wave["v(vdd)"], *QUIET)
    level = supply / 2
    times = pulse_times()

    # counts
    edges = lib.rising_edges(time_axis, wave["v(out)"], level)
    counts, outside = noisy.count_per_pulse(edges, times, SPACING)

    # OUT's trip against THR, where OUT switched at all
    rise, fall = None, None
    if edges:
        rises, falls = noisy.crossing_levels(time_axis, wave["v(out)"], level,
                                             wave["v(xdut.vsh)"] - wave["v(xdut.thr)"])
        rise, fall = sum(rises) / len(rises) * 1e3, sum(falls) / len(falls) * 1e3
    return {
        "counted": sum(counts),
        "misses": noisy.misses(counts),
        "double_counts": noisy.double_counts(counts),
        "false_counts": outside,
        "noise_tran_uv": noisy.rms_deviation(time_axis, wave["v(xdut.vsh)"], *QUIET) * 1e6,
        "rise_overdrive_mv": rise,
        "fall_overdrive_mv": fall,
    }


def train(bench, label, ith, noise):
    (bench.folder / SOURCES).write_text(sources(ith, noise))
    wave_path = bench.folder / WAVE
    wave_path.unlink(missing_ok=True)
    bench.run(TRAIN_DECK, f"noisyrate_{label}")
    wave = lib.read_waveform(wave_path, VECTORS)
    wave_path.rename(bench.folder / f"noisyrate_{label}_wave.txt")
    try:
        return measure(wave)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def setup(bench):
    log = bench.run(SETUP_DECK, "noisyrate_setup")
    figures = {name: lib.log_value(log, name) for name in ("ith_na", "amplitude_mv", "balance_mv", "noise_uv")}
    spectrum = noisy.read_spectrum(bench.folder / SPECTRUM)

    # the spectrum read back must give the analysis' own total
    total = math.sqrt(noisy.power_law_integral(spectrum["frequency"], spectrum["output"] ** 2))
    if abs(total * 1e6 / figures["noise_uv"] - 1) > NOISE_LIMIT:
        raise MeasureError(f"spectrum integrates to {total * 1e6:.1f} uV, onoise_total is "
                           f"{figures['noise_uv']:.1f} uV")
    return figures, spectrum


# ==============================================================================
#  Report
# ==============================================================================

def setup_lines(figures, sizing):
    # figures of the set-up run and of the noise source's sizing
    return {
        "ith_na": figures["ith_na"],
        "amplitude_mv": figures["amplitude_mv"],
        "noise_uv": figures["noise_uv"],
        "white_nv_rthz": math.sqrt(sizing["white"]) * 1e9,
        "flicker_corner_khz": corner_khz(sizing),
        "white_share_pct": sizing["white_share"] * 100,
        "sizing_scale": sizing["scale"],
    }


def report(corner, figures, sizing, quiet, runs):
    print(f"noisyrate {corner}: ITH {figures['ith_na']:.3f} nA, amplitude {figures['amplitude_mv']:.2f} mV, "
          f"VSH noise {figures['noise_uv'] / 1e3:.3f} mV rms (.noise)")
    print(f"noise source: white {math.sqrt(sizing['white']) * 1e9:.0f} nV/rtHz and 1/f meeting it at "
          f"{corner_khz(sizing):.0f} kHz at VINJ, fit scaled by {sizing['scale']:.3f} in power")
    print(f"{'run':<12}{'counted':>9}{'misses':>8}{'double':>8}{'outside':>9}{'VSH rms mV':>12}"
          f"{'expected':>10}{'rise mV':>9}{'fall mV':>9}")
    for label, values in [("noise-free", quiet)] + runs:
        print(f"{label:<12}{values['counted']:>9}{values['misses']:>8}{values['double_counts']:>8}"
              f"{values['false_counts']:>9}{values['noise_tran_uv'] / 1e3:>12.3f}"
              f"{values.get('noise_expected_uv', 0) / 1e3:>10.3f}"
              f"{millivolts(values['rise_overdrive_mv'])}{millivolts(values['fall_overdrive_mv'])}")

    lines = setup_lines(figures, sizing)
    lines.update({
        "misses_noise_free": quiet["misses"],
        "double_counts_noise_free": quiet["double_counts"],
        "rise_overdrive_mv": quiet["rise_overdrive_mv"],
        "fall_overdrive_mv": quiet["fall_overdrive_mv"],
    })
    for name, value in lines.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    for label, values in runs:
        print(f"# {label}")
        for name in ("misses", "double_counts", "false_counts", "noise_tran_uv", "noise_expected_uv",
                     "noise_dev_pct"):
            print(f"{name} = {values[name]:.6g}")


def millivolts(value):
    return f"{'-':>9}" if value is None else f"{value:>9.2f}"


def corner_khz(sizing):
    return sizing["flicker"] / sizing["white"] / 1e3 if sizing["white"] > 0 else math.inf


# ==============================================================================
#  Main
# ==============================================================================

def main():
    bench = Bench()
    figures, spectrum = setup(bench)
    count = noise_count()
    lowest = 1 / (count * NOISE_STEP)
    sizing = noisy.size_parts(spectrum, NOISE_STEP, lowest, figures["noise_uv"] * 1e-6)
    expected = noisy.expected_window_rms(spectrum, NOISE_STEP, lowest, sizing["white"], sizing["flicker"],
                                         QUIET[1] - QUIET[0]) * 1e6
    ith = figures["ith_na"] * 1e-9

    quiet = train(bench, "noise_free", ith, None)
    runs = []
    for seed in SEEDS:
        noise = noisy.noise_sequence(sizing["white"], sizing["flicker"], NOISE_STEP, count, seed)
        values = train(bench, f"seed{seed}", ith, noise)
        values["noise_expected_uv"] = expected
        values["noise_dev_pct"] = abs(values["noise_tran_uv"] / figures["noise_uv"] - 1) * 100
        runs.append((f"seed {seed}", values))
    report(bench.corner, figures, sizing, quiet, runs)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"noisyrate: {error}", file=sys.stderr)
        sys.exit(1)

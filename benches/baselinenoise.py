#!/usr/bin/env python3
# ==============================================================================
#  baselinenoise.py   baseline in quiet, train and burst with noise
# ==============================================================================

import math
import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import baselinelib as base
import noisyrate
import noisyratelib as noisy
import trimlib as lib
from trimlib import MeasureError

# ==============================================================================
#  Bench settings
# ==============================================================================

RUNS         = (("seed1", 1), ("noise_free", None))
PHOTON_E     = 2235          # 8.047 keV in silicon
ISOLATED     = 20e-6         # VINJ step, as in the set-up deck
BASE         = (10e-6, 20e-6)
PEAK         = (20e-6, 35e-6)
QUIET        = (50e-6, 2050e-6)
TRAIN_FIRST  = 2050e-6
TRAIN_PULSES = 200           # 1 ms at 200 kHz
SPACING      = 5e-6
LAST_PULSES  = 20            # the train's last 100 us
EARLIER      = 100           # pulses between the settling check's two windows, 500 us
BURST        = (3050e-6, 3550e-6)
BURST_RATE   = 2e6
BURST_SEED   = 11
GUARD        = 10e-6         # last burst pulse still above threshold
WINDOW       = 5e-6
SETTLED      = 1e-3          # baseline back within this of its quiet value
STOP         = 4550e-6       # tran stop of the deck
NOISE_STEP   = noisyrate.NOISE_STEP
RISE         = 1e-9          # injected current pulse, as in the ratelong deck
WIDTH        = 9e-9

DECK         = "baselinenoise.sp"
SOURCES      = "baselinenoise_sources.inc"
WAVE         = "baselinenoise_wave.txt"
VECTORS      = ["v(out)", "v(xdut.vsh)", "v(xdut.thr)", "v(xdut.vref)", "v(vdd)"]

# ==============================================================================
#  Stimulus
# ==============================================================================

def train_times():
    return base.train_times(TRAIN_FIRST, SPACING, TRAIN_PULSES)


def burst_times():
    return base.poisson_times(BURST_RATE, BURST[0], BURST[1] - BURST[0], BURST_SEED)


def noise_count():
    return int(math.ceil(STOP / NOISE_STEP)) + 1


def sources(ith, noise):
    # threshold current, the isolated step on VINJ with the noise source in
    # series, and the train and burst as charge into IN
    text = f".param ith = {ith:.6e}\n"
    text += f"VINJ    injs    nz      pwl(0 0 {ISOLATED * 1e6:g}u 0 {(ISOLATED + 10e-9) * 1e6:g}u {{vstep}})\n"
    if noise is None:
        text += "VNOISE  nz      0       0\n"
    else:
        text += noisy.pwl_source("VNOISE", "nz", "0", NOISE_STEP, noise)
    text += base.current_source("IPH", "vbias", "in", train_times() + burst_times(),
                                PHOTON_E * lib.ELECTRON, RISE, WIDTH)
    return text


def deck_stop(text):
    match = re.search(r"^\s*tran\s+\S+\s+(\S+?)u\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{DECK} holds no tran line in microseconds")
    return float(match.group(1)) * 1e-6


# ==============================================================================
#  Measurements
# ==============================================================================

def measure(wave, amplitude):
    time_axis = wave["time"]
    if time_axis[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"transient ended at {time_axis[-1]:.4g} s")
    vsh, thr, vref = wave["v(xdut.vsh)"], wave["v(xdut.thr)"], wave["v(xdut.vref)"]
    offset = vsh - vref
    supply = lib.mean_over(time_axis, wave["v(vdd)"], *QUIET)
    edges = lib.rising_edges(time_axis, wave["v(out)"], supply / 2)

    # quiet
    quiet = lib.mean_over(time_axis, offset, *QUIET)
    _, quiet_means = base.window_means(time_axis, offset, *QUIET, WINDOW)
    values = {
        "pulse_mv": base.pulse_amplitude(time_axis, vsh, BASE, PEAK) * 1e3,
        "quiet_mean_mv": quiet * 1e3,
        "quiet_offset_mv": abs(quiet) * 1e3,
        "quiet_window_rms_mv": math.sqrt(sum((mean - quiet) ** 2 for mean in quiet_means) / len(quiet_means)) * 1e3,
        "quiet_false_counts": base.edges_between(edges, *QUIET),
    }

    # steady train, against the quiet channel
    times = train_times()
    train_end = times[-1] + SPACING
    counts, _ = noisy.count_per_pulse(edges, times, SPACING)
    last = times[-LAST_PULSES:]
    valley, top = base.train_levels(time_axis, vsh, last, SPACING)
    earlier, _ = base.train_levels(time_axis, vsh, times[-LAST_PULSES - EARLIER:-EARLIER], SPACING)
    threshold = lib.mean_over(time_axis, thr, last[0], train_end)
    quiet_base = lib.mean_over(time_axis, vref, last[0], train_end) + quiet
    shift = base.threshold_shift(threshold, valley, top, quiet_base, amplitude)
    values.update({
        "train_counted": sum(counts),
        "train_misses": noisy.misses(counts),
        "train_double_counts": noisy.double_counts(counts),
        "shift_pct": shift["shift_pct"],
        "thr_fraction": shift["fraction"],
        "thr_fraction_quiet": shift["fraction_quiet"],
        "valley_shift_mv": (valley - quiet_base) * 1e3,
        "train_height_mv": (top - valley) * 1e3,
        "train_drift_mv": (valley - earlier) * 1e3,
    })

    # burst, then quiet
    starts, means = base.window_means(time_axis, offset, BURST[1], STOP, WINDOW)
    back = base.recovery(starts, means, quiet, SETTLED)
    values.update({
        "burst_photons": len(burst_times()),
        "burst_counts": base.edges_between(edges, BURST[0], BURST[1] + GUARD),
        "burst_false_counts": base.edges_between(edges, BURST[1] + GUARD, STOP),
        "recovered": int(back["returned"]),
        "recovery_us": None if back["time"] is None else back["time"] * 1e6,
        "recovery_left_mv": back["left"] * 1e3,
        "after_burst_us": (STOP - BURST[1]) * 1e6,
    })
    return values


def run(bench, label, ith, noise, amplitude):
    (bench.folder / SOURCES).write_text(sources(ith, noise))
    wave_path = bench.folder / WAVE
    wave_path.unlink(missing_ok=True)
    started = clock.monotonic()
    bench.run(DECK, f"baselinenoise_{label}")
    lib.require_files(wave_path)
    wave = lib.read_waveform(wave_path, VECTORS)
    wave_path.rename(bench.folder / f"baselinenoise_{label}_wave.txt")
    try:
        values = measure(wave, amplitude)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None
    values["run_minutes"] = (clock.monotonic() - started) / 60
    # The noise moves a valley of 20 periods by about 1 mV, so only the noise-free
    # run shows whether the train has settled.
    values["train_drift_abs_mv"] = None if noise is not None else abs(values["train_drift_mv"])
    return values


# ==============================================================================
#  Report
# ==============================================================================

FIGURES = ("pulse_mv", "quiet_mean_mv", "quiet_offset_mv", "quiet_window_rms_mv", "quiet_false_counts",
           "train_counted", "train_misses", "train_double_counts", "shift_pct", "thr_fraction",
           "thr_fraction_quiet", "valley_shift_mv", "train_height_mv", "train_drift_mv", "train_drift_abs_mv",
           "burst_photons", "burst_counts",
           "burst_false_counts", "recovered", "recovery_us", "recovery_left_mv", "after_burst_us", "run_minutes")


def report_setup(corner, figures, sizing):
    print(f"baselinenoise {corner}: ITH {figures['ith_na']:.3f} nA, amplitude {figures['amplitude_mv']:.2f} mV, "
          f"VSH noise {figures['noise_uv'] / 1e3:.3f} mV rms (.noise)")
    for name, value in noisyrate.setup_lines(figures, sizing).items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def report_run(label, values):
    print(f"# {label}")
    for name in FIGURES:
        if values[name] is not None:
            print(f"{name} = {values[name]:.6g}")
    sys.stdout.flush()


def report_table(runs):
    print(f"{'run':<12}{'quiet mV':>9}{'false':>6}{'shift %':>8}{'valley mV':>10}{'miss':>5}{'double':>7}"
          f"{'after':>6}{'back us':>9}{'left mV':>8}")
    for label, values in runs:
        back = "-" if values["recovery_us"] is None else f"{values['recovery_us']:.0f}"
        print(f"{label:<12}{values['quiet_mean_mv']:>9.3f}{values['quiet_false_counts']:>6}"
              f"{values['shift_pct']:>8.2f}{values['valley_shift_mv']:>10.2f}{values['train_misses']:>5}"
              f"{values['train_double_counts']:>7}{values['burst_false_counts']:>6}{back:>9}"
              f"{values['recovery_left_mv']:>8.3f}")


# ==============================================================================
#  Main
# ==============================================================================

def main():
    bench = noisyrate.Bench()
    lib.require_files(bench.benches / DECK)
    stop = deck_stop((bench.benches / DECK).read_text())
    if abs(stop / STOP - 1) > 1e-9:
        raise MeasureError(f"{DECK} stops at {stop:.4g} s, the bench measures to {STOP:.4g} s")

    # threshold current and noise sizing from the noise-free set-up run
    figures, spectrum = noisyrate.setup(bench)
    count = noise_count()
    sizing = noisy.size_parts(spectrum, NOISE_STEP, 1 / (count * NOISE_STEP), figures["noise_uv"] * 1e-6)
    report_setup(bench.corner, figures, sizing)

    # A run that fails is reported and the next one still runs, because each takes
    # tens of minutes and its waveform stays in the run folder.
    runs, failed = [], []
    for label, seed in RUNS:
        noise = None if seed is None else noisy.noise_sequence(sizing["white"], sizing["flicker"], NOISE_STEP,
                                                               count, seed)
        try:
            values = run(bench, label, figures["ith_na"] * 1e-9, noise, figures["amplitude_mv"] * 1e-3)
        except MeasureError as error:
            print(f"baselinenoise: {error}", file=sys.stderr)
            sys.stderr.flush()
            failed.append(label)
            continue
        report_run(label, values)
        runs.append((label, values))
    if runs:
        report_table(runs)
    if failed:
        raise MeasureError(f"{', '.join(failed)} gave no figures")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"baselinenoise: {error}", file=sys.stderr)
        sys.exit(1)

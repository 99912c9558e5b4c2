#!/usr/bin/env python3
# ==============================================================================
#  countrate.py   Poisson count-rate curve of the model
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import modellib as lib
import modelrun
from modellib import MeasureError

# ==============================================================================
#  Run settings
# ==============================================================================

RATES    = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 3e6)   # photons per second
PHOTONS  = 1000
SEED     = 21                # the rate's index is added
FIRST    = 10e-6             # first arrival after this
TAIL     = 20e-6             # run continues after the last arrival
MAX_STEP = 1e-6
VDD      = 1.2

TRAIN_RATE   = 200e3         # steady train for the servo's valley
TRAIN_TIME   = 30e-3         # the servo settles with a few milliseconds
TRAIN_STEP   = 0.1e-6
TRAIN_JUDGED = 20            # last periods averaged
TRAIN_EARLIER = 1e-3         # the same periods this much earlier, for the settling check
TRAIN_SETTLED = 0.2e-3       # valley movement allowed over that time, V


# ==============================================================================
#  Runs
# ==============================================================================

def count(folder, index, rate, parameters, threshold):
    arrivals = lib.poisson_arrivals(rate, PHOTONS, SEED + index, FIRST)
    points = lib.charge_pwl(arrivals, lib.PHOTON_E * lib.ELECTRON)
    stop = arrivals[-1] + TAIL
    name = f"rate_{index:02d}"
    lines = [f"* countrate: {rate:.0f} per second",
             f"VDD vdd 0 {VDD}",
             f"VTH thr 0 {threshold:.6f}",
             "IQ 0 in pwl(", *[f"+ {when:.9e} {value:.6e}" for when, value in points], "+ )",
             "N0 in thr vsh out vdd 0 channel_model",
             modelrun.model_card(parameters), ".control", "set num_threads=1",
             f"tran 10n {stop:.6e} 0 {MAX_STEP:.1e}",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(out)",
             ".endc", ".end"]
    modelrun.run_deck(folder, name, lines)
    data = lib.read_waveform(folder / f"{name}.txt", ["v(out)"])
    edges = lib.rising_edges(data["time"], data["v(out)"], VDD / 2)
    span = arrivals[-1] - FIRST
    return PHOTONS / span, len(edges) / span


def steady_valley(folder, parameters, threshold):
    # valley before each pulse of a steady train once the servo has settled, against the
    # quiet baseline, which the model holds at voffset
    period = 1 / TRAIN_RATE
    arrivals = FIRST + period * np.arange(int(TRAIN_TIME / period))
    points = lib.charge_pwl(arrivals, lib.PHOTON_E * lib.ELECTRON)
    stop = arrivals[-1] + period
    name = "train"
    lines = ["* countrate: steady train",
             f"VDD vdd 0 {VDD}",
             f"VTH thr 0 {threshold:.6f}",
             "IQ 0 in pwl(", *[f"+ {when:.9e} {value:.6e}" for when, value in points], "+ )",
             "N0 in thr vsh out vdd 0 channel_model",
             modelrun.model_card(parameters), ".control", "set num_threads=1",
             f"tran 10n {stop:.6e} {stop - 2 * TRAIN_EARLIER:.6e} {TRAIN_STEP:.1e}",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(vsh)",
             ".endc", ".end"]
    modelrun.run_deck(folder, name, lines)
    data = lib.read_waveform(folder / f"{name}.txt", ["v(vsh)"])
    shift = round(TRAIN_EARLIER / period)
    starts = arrivals[-2 * shift:]
    lows = lib.valleys(data["time"], data["v(vsh)"], starts[1:]) - parameters["voffset"]
    late = lows[-TRAIN_JUDGED - 1:-1].mean()
    early = lows[-TRAIN_JUDGED - 1 - shift:-1 - shift].mean()
    if abs(late - early) > TRAIN_SETTLED:
        raise MeasureError(f"the train's valley still moved by {(late - early) * 1e3:.3f} mV over the last "
                           f"{TRAIN_EARLIER * 1e3:.0f} ms")
    return late


# ==============================================================================
#  Plot
# ==============================================================================

def plot(path, true_rates, counted_rates, tau):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=120)
    fine = np.logspace(np.log10(true_rates.min()), np.log10(true_rates.max()), 200)
    axis.loglog(fine, fine, ":", color="grey", linewidth=1, label="every photon counted")
    axis.loglog(fine, fine * np.exp(-fine * tau), "-", color="tab:blue", linewidth=1,
                label=f"m = n exp(-n tau), tau = {tau * 1e6:.2f} us")
    axis.loglog(true_rates, counted_rates, "o", color="tab:blue", markersize=4, label="model, Poisson arrivals")
    axis.set_xlabel("photon rate n (1/s)")
    axis.set_ylabel("count rate m (1/s)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper left", fontsize=8)
    figure.text(0.99, 0.01, "generated by model/countrate.py", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/countrate.py"})
    plt.close(figure)


# ==============================================================================
#  Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="count-rate curve of the model under Poisson arrivals")
    parser.add_argument("model_run", type=Path, help="signoff sim folder of the model bench at tt")
    parser.add_argument("--out", type=Path, default=Path("build/model/countrate"))
    parser.add_argument("--plot", type=Path, default=Path("doc/countrate.png"))
    options = parser.parse_args()

    model_log = modelrun.bench_log(options.model_run, "model", "tt")
    parameters = modelrun.parameters_from_log(model_log)
    amplitude = lib.bench_figures(model_log, ["model_amplitude_mv"])["model_amplitude_mv"] * 1e-3
    threshold = parameters["voffset"] + amplitude / 2

    options.out.mkdir(parents=True, exist_ok=True)
    modelrun.compile_model(options.out)
    true_rates, counted_rates = [], []
    for index, rate in enumerate(RATES):
        true_rate, counted_rate = count(options.out, index, rate, parameters, threshold)
        true_rates.append(true_rate)
        counted_rates.append(counted_rate)
        print(f"rate {rate:9.0f}/s: {true_rate:11.1f} photons/s, {counted_rate:11.1f} counts/s")

    true_rates, counted_rates = np.array(true_rates), np.array(counted_rates)
    tau, residual = lib.paralyzable_fit(true_rates, counted_rates)
    valley = steady_valley(options.out, parameters, threshold)
    print(lib.format_figures({"tau_us": tau * 1e6, "residual_pct": residual * 100,
                              "threshold_mv": (threshold - parameters["voffset"]) * 1e3,
                              "train_valley_mv": valley * 1e3, "train_valley_pct": valley / amplitude * 100}))
    plot(options.plot, true_rates, counted_rates, tau)
    print(f"countrate.py: wrote {options.plot}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"countrate: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
#  scurves.py   threshold scans on the model with the channel's noise
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import modellib as lib
import modelrun
from modellib import MeasureError

# ==============================================================================
#  Scan settings
# ==============================================================================

PULSES        = 300
SPACING       = 8e-6          # one photon, or none, in each slot
FIRST_SLOT    = 10e-6         # the noise settles before it
THRESHOLDS    = 17
PHOTON_SPAN   = 4.0           # noise sigmas either side of the photon's amplitude
QUIET_SPAN    = (0.0, 4.0)    # noise sigmas above the baseline
NOISE_STEP    = 20e-9         # trrandom's step, well below the shaper's time constants
UNIT_NOISE    = 1e-9          # A for one volt of the trrandom source
CALIBRATION   = 2e-3          # noise-only run that sizes the source
SEED_SIZE     = 11
SEED_PHOTON   = 12
SEED_QUIET    = 13
VDD           = 1.2


# ==============================================================================
#  Decks
# ==============================================================================

def noise_lines(seed):
    # trrandom repeats with the seed, where trnoise cannot be seeded
    return [f".options seed={seed}",
            f"VNZ nz 0 dc 0 trrandom(2 {NOISE_STEP:.3e} 0 1 0)",
            f"VDD vdd 0 {VDD}"]


def scan_deck(name, parameters, thresholds, sigma, seed, charge):
    stop = FIRST_SLOT + PULSES * SPACING
    lines = [f"* scurves: {name}", *noise_lines(seed)]
    if charge:
        arrivals = FIRST_SLOT + SPACING / 4 + SPACING * np.arange(PULSES)
        points = lib.charge_pwl(arrivals, charge * lib.ELECTRON)
        lines += ["IQ 0 inq pwl(", *[f"+ {when:.9e} {value:.6e}" for when, value in points], "+ )",
                  "VQ inq 0 0"]
    vectors = []
    for index, threshold in enumerate(thresholds):
        lines += [f"GNZ{index} 0 in{index} nz 0 {sigma:.6e}",
                  f"VTH{index} thr{index} 0 {threshold:.6f}",
                  f"N{index} in{index} thr{index} vsh{index} out{index} vdd 0 channel_model"]
        if charge:
            lines.append(f"FQ{index} 0 in{index} VQ 1")
        vectors.append(f"v(out{index})")
    lines += [modelrun.model_card(parameters), ".control", "set num_threads=1",
              f"tran {NOISE_STEP:.3e} {stop:.6e} 0 {NOISE_STEP:.3e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(vsh0) " + " ".join(vectors),
              ".endc", ".end"]
    return lines, vectors


# ==============================================================================
#  Runs
# ==============================================================================

def noise_sigma(folder, parameters, target):
    # white current noise into the input, scaled so the model's VSH carries the .noise total
    lines = [f"* scurves: sizing", *noise_lines(SEED_SIZE),
             f"GNZ 0 in nz 0 {UNIT_NOISE:.3e}",
             f"VTH thr 0 {parameters['voffset'] + 1.0:.6f}",
             "N0 in thr vsh out vdd 0 channel_model",
             modelrun.model_card(parameters), ".control", "set num_threads=1",
             f"tran {NOISE_STEP:.3e} {CALIBRATION:.6e} 0 {NOISE_STEP:.3e}",
             "set wr_singlescale", "set wr_vecnames", "wrdata sizing.txt v(vsh)",
             ".endc", ".end"]
    modelrun.run_deck(folder, "sizing", lines)
    data = lib.read_waveform(folder / "sizing.txt", ["v(vsh)"])
    time, vsh = lib.window(data["time"], data["v(vsh)"], FIRST_SLOT, CALIBRATION)
    mean = np.trapezoid(vsh, time) / (time[-1] - time[0])
    rms = math.sqrt(np.trapezoid((vsh - mean) ** 2, time) / (time[-1] - time[0]))
    if rms <= 0:
        raise MeasureError("the noise source gave no noise at VSH")
    return UNIT_NOISE * target / rms


def scan(folder, name, parameters, thresholds, sigma, seed, charge):
    lines, vectors = scan_deck(name, parameters, thresholds, sigma, seed, charge)
    modelrun.run_deck(folder, name, lines)
    data = lib.read_waveform(folder / f"{name}.txt", ["v(vsh0)", *vectors])
    starts = FIRST_SLOT + SPACING * np.arange(PULSES)
    fractions = []
    for vector in vectors:
        edges = lib.rising_edges(data["time"], data[vector], VDD / 2)
        edges = edges[edges >= FIRST_SLOT]
        fractions.append(float(np.mean(lib.fired(edges, starts, SPACING))))
    return np.array(fractions)


# ==============================================================================
#  Plot
# ==============================================================================

def plot(path, curves, gain):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy.special import erfc

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=120)
    for label, (above, fractions, mu, sigma), colour in zip(curves, curves.values(), ("tab:blue", "tab:red")):
        electrons = above / gain
        axis.plot(electrons, fractions, "o", color=colour, markersize=4, label=label)
        fine = np.linspace(electrons[0], electrons[-1], 400)
        axis.plot(fine, 0.5 * erfc((fine - mu / gain) / (math.sqrt(2) * sigma / gain)), "-", color=colour,
                  linewidth=1)
    axis.set_xlabel("threshold above the baseline (e-, small-signal gain)")
    axis.set_ylabel("fraction of slots counted")
    axis.set_ylim(-0.03, 1.03)
    axis.grid(alpha=0.3)
    axis.legend(loc="center", fontsize=8)
    figure.text(0.99, 0.01, "generated by model/scurves.py", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/scurves.py"})
    plt.close(figure)


# ==============================================================================
#  Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="threshold scans on the model")
    parser.add_argument("model_run", type=Path, help="signoff sim folder of the model bench at tt")
    parser.add_argument("noise_run", type=Path, help="signoff sim folder of the noise bench at tt")
    parser.add_argument("--out", type=Path, default=Path("build/model/scurves"))
    parser.add_argument("--plot", type=Path, default=Path("doc/scurves.png"))
    options = parser.parse_args()

    model_log = modelrun.bench_log(options.model_run, "model", "tt")
    parameters = modelrun.parameters_from_log(model_log)
    bench = lib.bench_figures(model_log, ["gain224_uv_e", "model_amplitude_mv"])
    noise = lib.bench_figures(modelrun.bench_log(options.noise_run, "noise", "tt"), ["enc_e", "noise_uv"])
    gain = bench["gain224_uv_e"] * 1e-6
    target = noise["noise_uv"] * 1e-6

    options.out.mkdir(parents=True, exist_ok=True)
    modelrun.compile_model(options.out)
    sigma = noise_sigma(options.out, parameters, target)

    # photons around their amplitude, and no charge above the baseline
    # One noise source drives every threshold's copy of the model, so a scan is one run.
    amplitude = bench["model_amplitude_mv"] * 1e-3
    photon_above = amplitude + target * np.linspace(-PHOTON_SPAN, PHOTON_SPAN, THRESHOLDS)
    quiet_above = target * np.linspace(*QUIET_SPAN, THRESHOLDS)
    curves = {}
    for label, name, above, seed, charge in (
            ("8.047 keV photons", "photon", photon_above, SEED_PHOTON, lib.PHOTON_E),
            ("no charge", "quiet", quiet_above, SEED_QUIET, 0)):
        fractions = scan(options.out, name, parameters, parameters["voffset"] + above, sigma, seed, charge)
        mu, width = lib.scurve_fit(above, fractions)
        curves[label] = (above, fractions, mu, width)
        print(f"{name}_fractions = " + " ".join(f"{fraction:.3f}" for fraction in fractions))

    photon, quiet = curves["8.047 keV photons"], curves["no charge"]
    figures = {
        "photon_mid_mv":    photon[2] * 1e3,
        "photon_mid_e":     photon[2] / gain,
        "photon_width_mv":  photon[3] * 1e3,
        "photon_width_e":   photon[3] / gain,
        "quiet_mid_mv":     quiet[2] * 1e3,
        "quiet_mid_e":      quiet[2] / gain,
        "quiet_width_mv":   quiet[3] * 1e3,
        "quiet_width_e":    quiet[3] / gain,
        "enc_e":            noise["enc_e"],
        "noise_mv":         target * 1e3,
        "width_over_enc":   photon[3] / gain / noise["enc_e"],
        "noise_current_na": sigma * 1e9,
    }
    print(lib.format_figures(figures))
    plot(options.plot, curves, gain)
    print(f"scurves.py: wrote {options.plot}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"scurves: {error}", file=sys.stderr)
        sys.exit(1)

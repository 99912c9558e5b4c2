#!/usr/bin/env python3
# ==============================================================================
#  pulses.py   generates pulses.png, one photon at five corners
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))

import plotdata
from plotdata import MeasureError

EDGE     = 130.005e-6    # 2235 e step of the pulse bench
BASELINE = 10e-6
SHOWN    = 12e-6
STYLES   = {"tt": "k-", "ss_cold": "b--", "ss_hot": "r--", "ff_cold": "b-", "ff_hot": "r-"}


def main(runs, output):
    waves = plotdata.pulse_waves(runs, "pulse_vsh.txt")
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner, wave in waves.items():
        time, pulse = plotdata.pulse_shape(wave["time"], wave["v(xdut.vsh)"], EDGE, BASELINE, SHOWN)
        axes.plot(time * 1e6, pulse * 1e3, STYLES[corner], linewidth=1.2, label=corner)
    axes.set_xlim(0, SHOWN * 1e6)
    axes.set_xlabel("time after the charge step (us)")
    axes.set_ylabel("VSH above its baseline (mV)")
    axes.set_title("Shaper output for one 8.047 keV photon (2235 e)", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, frameon=False)
    figure.text(0.01, 0.01, "signoff sim, pulse bench, extracted CSA core, other blocks schematic",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100, metadata={"Software": None})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pulses.py RUNS OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"pulses.py: {error}")

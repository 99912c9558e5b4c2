#!/usr/bin/env python3
# ==============================================================================
#  enc_cdet.py   generates enc_cdet.png, ENC against detector capacitance
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))

import plotdata
from plotdata import MeasureError

ENC_LIMIT  = 140                                # e rms, the specification's row
BENCH_CDET = 1.2e-12
SETTINGS   = (0.6e-12, 1.2e-12, 2.4e-12, 3.6e-12)  # as make plots sweeps them


def main(runs, output):
    values = plotdata.read_values(Path(runs) / "spec" / "values.csv", "enc")
    cdet, enc = plotdata.sweep(values, "cdet", "tt", SETTINGS)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(cdet * 1e12, enc, "ko-", linewidth=1.2, markersize=4, label="ENC at tt")
    axes.axhline(ENC_LIMIT, color="r", linestyle="--", linewidth=1.0, label=f"limit, {ENC_LIMIT} e")
    axes.axvline(BENCH_CDET * 1e12, color="0.5", linestyle=":", linewidth=1.0, label="bench strip, 1.2 pF")
    for x, y in zip(cdet, enc):
        axes.annotate(f"{y:.0f}", (x * 1e12, y), textcoords="offset points", xytext=(4, -11), fontsize=7)
    axes.set_xlim(0, cdet.max() * 1.1e12)
    axes.set_ylim(0, max(enc.max(), ENC_LIMIT) * 1.1)
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title("Equivalent noise charge at 1 us peaking, tt", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, frameon=False, loc="upper left")
    figure.text(0.01, 0.01, "signoff sim, noise bench with CDET swept, extracted CSA core, other blocks schematic",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100, metadata={"Software": None})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: enc_cdet.py RUNS OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"enc_cdet.py: {error}")

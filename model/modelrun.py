# ==============================================================================
#  modelrun.py   compile the model and run ngspice decks
# ==============================================================================

import subprocess
from pathlib import Path

import modellib as lib
from modellib import MeasureError

ROOT   = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "sakstrip.va"

# model parameter, figure printed by the model bench, and the figure's scale
FIGURES = (
    ("cf",        "cf_ff",        1e-15),
    ("trise",     "trise_us",     1e-6),
    ("tau1",      "tau1_us",      1e-6),
    ("vreset",    "vreset_mv",    1e-3),
    ("vexpand",   "vexpand_mv",   1e-3),
    ("gain",      "gain",         1.0),
    ("tau2",      "tau2_us",      1e-6),
    ("vfeedback", "vfeedback_mv", 1e-3),
    ("vswing",    "vswing_mv",    1e-3),
    ("voffset",   "voffset_mv",   1e-3),
)


# ==============================================================================
#  Runs
# ==============================================================================

def compile_model(folder, spiceinit=""):
    # compiled into the run's own folder, never shared with another run
    folder = Path(folder).resolve()
    osdi = folder / "sakstrip.osdi"
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name} (openvaf.log)")
    (folder / ".spiceinit").write_text(spiceinit + f"osdi '{osdi}'\n")
    return osdi


def run_deck(folder, name, lines):
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exit status {result.returncode}")
    try:
        lib.check_log(text)
    except MeasureError as error:
        raise MeasureError(f"{deck.name}: {error}") from None
    return text


def run_charges(folder, name, title, points, parameters, threshold, tran, vector, vdd):
    # the model with a fixed threshold, fed by a charge source, one vector written
    lines = [f"* {title}",
             f"VDD vdd 0 {vdd}",
             f"VTH thr 0 {threshold:.6f}",
             "IQ 0 in pwl(", *[f"+ {when:.9e} {value:.6e}" for when, value in points], "+ )",
             "N0 in thr vsh out vdd 0 channel_model",
             model_card(parameters), ".control", "set num_threads=1", tran,
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {vector}",
             ".endc", ".end"]
    run_deck(folder, name, lines)
    return lib.read_waveform(Path(folder) / f"{name}.txt", [vector])


# ==============================================================================
#  Figures of the model bench
# ==============================================================================

def model_card(parameters):
    return ".model channel_model sakstrip " + " ".join(f"{key}={value:.6e}" for key, value in parameters.items())


def parameters_from_log(text):
    figures = lib.bench_figures(text, [figure for _, figure, _ in FIGURES])
    return {name: figures[figure] * scale for name, figure, scale in FIGURES}


def bench_log(folder, bench, corner):
    # what a bench printed in a signoff sim run folder
    folder = Path(folder) / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return (folder / name).read_text()
    raise MeasureError(f"{folder} holds no log of bench {bench}")

#!/usr/bin/env python3
# ==============================================================================
#  calsearch.py   the trim search at its own calibration timing, on the model
# ==============================================================================
#
# The trim search fires its calibration pulses at the rate that its SPACING
# sets, and the channel's baseline servo sees them as a train: each pulse pulls
# the baseline a little and rides on the tail of the one before. This bench
# runs the shipped search against that channel at one corner:
#
#   1. the Verilog-A model takes every parameter from this corner's transistors
#      (model/model_bench.py);
#   2. the search runs once in Verilator with HIT low and records its strobe
#      times, which the search alone sets;
#   3. the model is run through the calibration train at those times, and each
#      pulse's height over the quiet baseline is read, the first, isolated one
#      being half a photon;
#   4. the search runs again in 17 lanes, one for each untrimmed offset, each
#      lane's channel firing when its pulse with noise clears the threshold of
#      the code that the search holds; the strobes must repeat the first run;
#   5. each found code is held against the highest code at which an isolated,
#      noise-free calibration pulse fires.
#
# The model's servo is its design law (1 nA into 16 pF, model/sakstrip.va),
# which pulls a steady 200 kHz photon train 25.4 mV down at tt against the
# transistors' 19.9 mV (make countrate, make trains), so the pull it gives a
# calibration train is on the high side.

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import modellib as lib           # noqa: E402
import modelrun                  # noqa: E402
from modellib import MeasureError   # noqa: E402

# ==============================================================================
#  Bench settings
# ==============================================================================

HALF_E      = 1117.5                        # the calibration charge, half the 2235 e photon
STEP_E      = 23.9                          # the smallest DAC step of the trim bench's samples;
                                            # a given pull spans the most codes there
ENC_E       = 140.0                         # the specification's limit, the most noise a channel has
OFFSETS_E   = tuple(range(-320, 321, 40))   # untrimmed offsets, over 3 sigma of 100.8 e either way
SEED        = 20
PEAK_WINDOW = 3e-6                          # a pulse's peak is searched this long after its strobe
PEAK_STEP   = 2e-6                          # longest transient step of the model's train
TAIL        = 10e-6                         # run continues after the last strobe
LANES       = len(OFFSETS_E)
MAX_STROBES = 4096                          # calsearch_tb.sv holds this many strobes a lane
CODE_MIN, CODE_MID, CODE_MAX = 0, 16, 31

LOGIC   = ROOT / "logic"
SOURCES = (LOGIC / "trim_search.sv", LOGIC / "calsearch_tb.sv")
VERILATOR_MAJOR = 5

LANE_LINE = re.compile(r"^lane\s+(\d+)\s+code\s*=\s*(\d+)\s+strobes\s*=\s*(\d+)\s*$")
COUNT_LINE = re.compile(r"^(lanes|failures)\s*=\s*(\d+)\s*$")


# ==============================================================================
#  Measurement
# ==============================================================================

def read_strobes(path):
    """Strobe times in seconds from the bench's record, one integer of ns a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    times = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.fullmatch(r"\s*\d+\s*", line):
            raise MeasureError(f"{path.name} line {number} is not a time in ns: {line!r}")
        times.append(int(line) * 1e-9)
    if not times:
        raise MeasureError(f"{path.name} records no strobe")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path.name}: strobe times do not rise")
    return times


def pulse_heights(time, signal, strobes, window=PEAK_WINDOW):
    """Each pulse's peak over the last sample before the first strobe, the quiet baseline.
    A pulse that does not rise above it, or peaks at its window's edge, fails.

    The peak is searched after the strobe and before the next strobe or the window's end,
    and refined by a parabola through three samples (modellib.pulse_peak).
    """
    time, signal = lib.checked_waveform(time, signal, "VSH")
    strobes = np.asarray(strobes, dtype=float)
    if strobes[0] <= time[0] or strobes[-1] + window > time[-1]:
        raise MeasureError("the waveform does not span every strobe and its window")
    quiet = signal[np.flatnonzero(time <= strobes[0])[-1]]
    ends = np.minimum(strobes + window, np.append(strobes[1:], np.inf))
    heights = np.array([lib.pulse_peak(time, signal, quiet, begin, end)[0] for begin, end in zip(strobes, ends)])
    return heights


def pulse_charges(heights, charge=HALF_E):
    """Charges in electrons that the pulses stand for, the first pulse being the calibration charge."""
    return charge * np.asarray(heights) / heights[0]


def margins_me(charges, offsets, enc, seed, charge=HALF_E):
    """Per lane and strobe, the pulse with noise over the lane's threshold at code 16, milli-electrons.

    A lane's threshold at code 16 is the calibration charge plus its untrimmed offset.
    """
    charges = np.asarray(charges, dtype=float)
    generator = np.random.default_rng(seed)
    noise = generator.normal(0.0, enc, size=(len(offsets), len(charges)))
    excess = charges[np.newaxis, :] + noise - charge - np.asarray(offsets, dtype=float)[:, np.newaxis]
    values = np.rint(excess * 1000).astype(np.int64)
    if np.any(np.abs(values) >= 2 ** 31 - 1):
        raise MeasureError("a margin does not fit 32 bits")
    return values


def hex_lines(values):
    """32-bit two's complement hex, one value a line, for $readmemh."""
    return [f"{int(value) & 0xFFFFFFFF:08x}" for value in np.ravel(values)]


def right_code(offset, step=STEP_E):
    """Highest code at which an isolated, noise-free calibration pulse clears the threshold."""
    if step <= 0:
        raise MeasureError(f"trim step {step} e is not positive")
    firing = [code for code in range(CODE_MIN, CODE_MAX + 1) if -offset > (code - CODE_MID) * step]
    if not firing:
        raise MeasureError(f"an offset of {offset:+.1f} e is beyond the DAC: no code fires")
    return max(firing)


def parse_lanes(text, lanes):
    """{lane: (code, strobes)} and the bench's failure count from the Verilator log."""
    found, counts = {}, {}
    for line in text.splitlines():
        match = LANE_LINE.match(line.strip())
        if match:
            lane, code, strobes = (int(group) for group in match.groups())
            if lane in found:
                raise MeasureError(f"lane {lane} printed twice")
            if not CODE_MIN <= code <= CODE_MAX:
                raise MeasureError(f"lane {lane} ended on code {code}")
            found[lane] = (code, strobes)
            continue
        match = COUNT_LINE.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise MeasureError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"lanes", "failures"}:
        raise MeasureError("the bench did not print its lane and failure counts")
    if counts["lanes"] != lanes or sorted(found) != list(range(lanes)):
        raise MeasureError(f"{len(found)} of {lanes} lanes printed")
    return found, counts["failures"]


def code_errors(found, offsets, step=STEP_E):
    """Found code minus the right code, lane by lane."""
    return [found[lane][0] - right_code(offset, step) for lane, offset in enumerate(offsets)]


def worst(errors):
    """The largest distance from the right code, and how many searches ended more than one code away."""
    if not errors:
        raise MeasureError("no search ended")
    return max(abs(error) for error in errors), sum(abs(error) > 1 for error in errors)


# ==============================================================================
#  Verilator
# ==============================================================================

def verilator_major(text):
    match = re.search(r"Verilator (\d+)\.\d+", text)
    if not match:
        raise MeasureError("unrecognised verilator version: " + text.strip()[:80])
    return int(match.group(1))


def build(folder):
    tool = shutil.which("verilator")
    if tool is None:
        raise MeasureError("missing tool: verilator")
    version = subprocess.run([tool, "--version"], capture_output=True, text=True)
    if verilator_major(version.stdout + version.stderr) < VERILATOR_MAJOR:
        raise MeasureError(f"verilator {VERILATOR_MAJOR} or later is needed")
    objects = folder / "obj_dir"
    shutil.rmtree(objects, ignore_errors=True)
    command = [tool, "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "--Mdir", str(objects),
               "--top-module", "calsearch_tb", "-o", "simv", *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    binary = objects / "simv"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError("verilator failed (verilator.log)")
    return binary


def simulate(binary, folder, name, arguments):
    result = subprocess.run([str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{name}: the bench exited with {result.returncode}")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}", file=sys.stderr)
    return text


# ==============================================================================
#  Model
# ==============================================================================

def model_train(folder, parameters, vdd, strobes):
    # the model through the calibration train, its threshold out of reach
    points = lib.charge_pwl(strobes, HALF_E * lib.ELECTRON)
    data = modelrun.run_charges(folder, "train", "calsearch: the calibration train on the model", points,
                                parameters, parameters["voffset"] + 1.0,
                                f"tran 10n {strobes[-1] + TAIL:.6e} 0 {PEAK_STEP:.1e}", "v(vsh)", vdd)
    return data["time"], data["v(vsh)"]


# ==============================================================================
#  Main
# ==============================================================================

def main():
    import model_bench

    bench = model_bench.Bench()
    folder = bench.folder
    parameters, _, _, _, _ = model_bench.fitted_model(bench)

    binary = build(folder)
    first = simulate(binary, folder, "strobes", [f"+strobes={MAX_STROBES}", "+record=strobes.txt"])
    parse_lanes(first, LANES)
    strobes = read_strobes(folder / "strobes.txt")

    heights = pulse_heights(*model_train(folder, parameters, bench.vdd, strobes), strobes)
    charges = pulse_charges(heights)
    margins = margins_me(charges, OFFSETS_E, ENC_E, SEED)
    (folder / "margins.hex").write_text("\n".join(hex_lines(margins)) + "\n")

    second = simulate(binary, folder, "search",
                      [f"+strobes={len(strobes)}", "+margins=margins.hex",
                       f"+step={round(STEP_E * 1000)}", "+record=replayed.txt"])
    found, failures = parse_lanes(second, LANES)
    if failures:
        raise MeasureError(f"the bench printed {failures} failures (search.log)")
    replayed = read_strobes(folder / "replayed.txt")
    if len(replayed) != len(strobes) or np.any(np.abs(replayed - strobes) > 0.5e-9):
        raise MeasureError("the strobes of the search with hits differ from those without")
    short = [lane for lane, (_, count) in found.items() if count != len(strobes)]
    if short:
        raise MeasureError(f"lanes {short} saw a strobe count other than {len(strobes)}")

    errors = code_errors(found, OFFSETS_E)
    with open(folder / "lanes.txt", "w") as table:
        table.write("offset_e right found\n")
        for lane, offset in enumerate(OFFSETS_E):
            table.write(f"{offset:+5d} {right_code(offset):5d} {found[lane][0]:5d}\n")
    spacing = np.median(np.diff(strobes))
    largest, off = worst(errors)
    figures = {
        "code_err_max":  largest,
        "codes_off":     off,
        "pull_max_e":    float(np.max(np.abs(charges - HALF_E))),
        # mean over the last of the five decisions
        "pull_last_e":   float(HALF_E - charges[-len(strobes) // 5:].mean()),
        "spacing_us":    spacing * 1e6,
        "strobes":       len(strobes),
        "searches":      LANES,
    }
    print(lib.format_figures(figures))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"calsearch: {usage.ru_utime + usage.ru_stime:.1f} core-s in openvaf, ngspice and verilator",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"calsearch: {error}", file=sys.stderr)
        sys.exit(1)

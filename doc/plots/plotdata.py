# ==============================================================================
#  plotdata.py   run results read for the datasheet plots
# ==============================================================================

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import trimlib as lib
from trimlib import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# ==============================================================================
#  Pulse waveforms
# ==============================================================================


def pulse_waves(runs, name):
    # one waveform file a corner, from the run folders of signoff sim
    waves = {}
    for corner in CORNERS:
        path = Path(runs) / "spec" / "pulse" / corner / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        waves[corner] = lib.read_waveform(path, ["v(xdut.vsh)"])
    return waves


def pulse_shape(time, signal, edge, before, after):
    # signal against its mean over the time before the edge, from the edge on
    baseline = lib.mean_over(time, signal, edge - before, edge)
    part_time, part = lib.window(time, signal, edge, edge + after)
    return part_time - edge, part - baseline


# ==============================================================================
#  Values table
# ==============================================================================

def sweep_value(where, name):
    # "tt cdet=0.6p" gives 0.6e-12 for cdet
    match = re.search(r"(?:^|\s)" + re.escape(name) + r"=([-+0-9.eE]+)([a-zA-Z]*)(?:\s|$)", where)
    if not match:
        raise MeasureError(f"{where!r} sets no {name}")
    suffix = match.group(2).lower()
    if suffix and suffix not in SUFFIXES:
        raise MeasureError(f"{where!r} gives {name} an unknown suffix {match.group(2)!r}")
    try:
        number = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{where!r} gives {name} as {match.group(1)!r}") from None
    return number * SUFFIXES.get(suffix, 1.0)


def read_values(path, row):
    # (where, value) of one row in the values.csv that signoff sim writes
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise MeasureError(f"{path}: header is {header}, not {VALUE_COLUMNS}")
        found = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(VALUE_COLUMNS)} expected")
            if fields[0] != row:
                continue
            try:
                value = float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: value {fields[2]!r} is not finite")
            found.append((fields[1], value))
    if not found:
        raise MeasureError(f"{path} holds no row {row}")
    return found


def sweep(values, name, corner, settings):
    # points of one corner at exactly these settings, sorted, each once
    points = {}
    for where, value in values:
        if where.split()[0] != corner:
            raise MeasureError(f"{where!r} is not at {corner}")
        setting = float(f"{sweep_value(where, name):.9g}")
        if setting in points:
            raise MeasureError(f"{name} = {setting:g} appears twice")
        points[setting] = value
    wanted = sorted(float(f"{setting:.9g}") for setting in settings)
    if sorted(points) != wanted:
        raise MeasureError(f"{name} ran at {sorted(points)}, {wanted} expected")
    return np.array(wanted), np.array([points[setting] for setting in wanted])

#!/usr/bin/env python3
# ==============================================================================
#  lookup.py   device size and figures from gm/ID tables
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

TABLE_DIRECTORY = Path(__file__).resolve().parents[1] / "build" / "gmid"

COLUMNS = (
    "l_um", "w_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz", "cgg_per_w",
    "gamma", "vn_white", "vn_100k", "vn_flicker_1k_area",
)

# Positive quantities that span decades are interpolated on a log scale
LOGARITHMIC = ("id_per_w", "gm_gds", "ft_hz", "cgg_per_w", "gamma",
               "vn_white", "vn_100k", "vn_flicker_1k_area")
LINEAR = ("vgs", "w_um")


class TableError(RuntimeError):
    pass


# ==============================================================================
#  Table
# ==============================================================================

def table_path(device, corner, directory=None):
    return Path(directory or TABLE_DIRECTORY) / f"{device}_{corner}.csv"


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}, run sizing/gmid.py first")

    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    header = lines[0].split(",")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in COLUMNS}


def inversion_branch(table, l_um, vds):
    select = np.isclose(table["l_um"], l_um, rtol=1e-6) & np.isclose(table["vds"], vds, atol=1e-6)
    if not np.any(select):
        raise TableError(f"no rows for L = {l_um:g} um at VDS = {vds:g} V")
    order = np.argsort(table["vgs"][select])
    rows = {name: values[select][order] for name, values in table.items()}

    # Leakage bends gm/ID down at the lowest VGS, so the branch starts at the peak
    gm_id = rows["gm_id"]
    start = int(np.argmax(gm_id))
    stop = start + 1
    while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    if stop - start < 2:
        raise TableError(f"gm/ID does not fall with VGS at L = {l_um:g} um")
    return {name: values[start:stop] for name, values in rows.items()}


def at_gm_id(branch, gm_id, l_um):
    axis = branch["gm_id"][::-1]
    if not axis[0] <= gm_id <= axis[-1]:
        raise ValueError(
            f"gm/ID = {gm_id:g} 1/V outside {axis[0]:.3g} to {axis[-1]:.3g} at L = {l_um:g} um")
    point = {}
    for name in LINEAR:
        point[name] = float(np.interp(gm_id, axis, branch[name][::-1]))
    for name in LOGARITHMIC:
        values = branch[name][::-1]
        if np.any(values <= 0):
            raise TableError(f"non-positive {name} at L = {l_um:g} um")
        point[name] = float(np.exp(np.interp(gm_id, axis, np.log(values))))
    return point


# ==============================================================================
#  Lookup
# ==============================================================================

def lookup(device, corner, l_um, gm_id, current, vds=0.3, directory=None):
    if gm_id <= 0 or current <= 0 or l_um <= 0:
        raise ValueError("L, gm/ID and current must be positive")
    table = read_table(table_path(device, corner, directory))

    voltages = np.unique(np.round(table["vds"], 6))
    if not np.any(np.isclose(voltages, vds, atol=1e-6)):
        raise ValueError(f"VDS = {vds:g} V not tabulated, choose from {', '.join(f'{v:g}' for v in voltages)}")
    lengths = np.unique(table["l_um"])
    if not lengths[0] * (1 - 1e-6) <= l_um <= lengths[-1] * (1 + 1e-6):
        raise ValueError(f"L = {l_um:g} um outside {lengths[0]:g} to {lengths[-1]:g} um")

    # Between tabulated lengths both neighbours are read at the same gm/ID and blended in log L
    exact = np.isclose(lengths, l_um, rtol=1e-6)
    if np.any(exact):
        length = float(lengths[exact][0])
        point = at_gm_id(inversion_branch(table, length, vds), gm_id, length)
    else:
        upper = int(np.searchsorted(lengths, l_um))
        short, long = float(lengths[upper - 1]), float(lengths[upper])
        lower_point = at_gm_id(inversion_branch(table, short, vds), gm_id, short)
        upper_point = at_gm_id(inversion_branch(table, long, vds), gm_id, long)
        weight = math.log(l_um / short) / math.log(long / short)
        point = {name: lower_point[name] + weight * (upper_point[name] - lower_point[name])
                 for name in LINEAR}
        for name in LOGARITHMIC:
            point[name] = math.exp(math.log(lower_point[name])
                                   + weight * (math.log(upper_point[name]) - math.log(lower_point[name])))

    # White and 100 kHz densities belong to the table device and scale as 1/sqrt(W) at fixed ID/W
    width = current / point["id_per_w"]
    gm = gm_id * current
    scale = math.sqrt(point["w_um"] / width)
    return {
        "device":             device,
        "corner":             corner,
        "l_um":               l_um,
        "vds":                vds,
        "gm_id":              gm_id,
        "id":                 current,
        "w_um":               width,
        "vgs":                point["vgs"],
        "gm":                 gm,
        "gds":                gm / point["gm_gds"],
        "gm_gds":             point["gm_gds"],
        "ft_hz":              point["ft_hz"],
        "cgg":                point["cgg_per_w"] * width,
        "id_per_w":           point["id_per_w"],
        "gamma":              point["gamma"],
        "vn_white":           point["vn_white"] * scale,
        "vn_100k":            point["vn_100k"] * scale,
        "vn_flicker_1k":      point["vn_flicker_1k_area"] / math.sqrt(width * l_um),
        "vn_flicker_1k_area": point["vn_flicker_1k_area"],
    }


# ==============================================================================
#  Command line
# ==============================================================================

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
            (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))

REPORT = (
    ("W",              "w_um",               "um",     False),
    ("VGS",            "vgs",                "V",      False),
    ("gm",             "gm",                 "S",      True),
    ("gds",            "gds",                "S",      True),
    ("gm/gds",         "gm_gds",             "",       False),
    ("fT",             "ft_hz",              "Hz",     True),
    ("Cgg",            "cgg",                "F",      True),
    ("ID/W",           "id_per_w",           "A/um",   True),
    ("gamma",          "gamma",              "",       False),
    ("vn white",       "vn_white",           "V/rtHz", True),
    ("vn 100 kHz",     "vn_100k",            "V/rtHz", True),
    ("vn 1 kHz",       "vn_flicker_1k",      "V/rtHz", True),
    ("vn 1 kHz * rWL", "vn_flicker_1k_area", "V*um/rtHz", True),
)


def engineering(value, unit):
    for scale, prefix in PREFIXES:
        if abs(value) >= scale:
            return f"{value / scale:9.4g} {prefix}{unit}"
    return f"{value:9.4g} {unit}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="size a MOS from gm/ID tables")
    parser.add_argument("device", choices=("nmos", "pmos"))
    parser.add_argument("corner")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    parser.add_argument("--id", type=float, required=True, help="drain current in A")
    parser.add_argument("--vds", type=float, default=0.3, help="|VDS| of the table in V")
    parser.add_argument("--tables", default=None, help="table directory")
    options = parser.parse_args(arguments)

    try:
        result = lookup(options.device, options.corner, options.l, options.gm_id,
                        options.id, options.vds, options.tables)
    except (TableError, ValueError) as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1

    print(f"{options.device} {options.corner}  L = {options.l:g} um  |VDS| = {options.vds:g} V  "
          f"gm/ID = {options.gm_id:g} 1/V  ID = {engineering(options.id, 'A').strip()}")
    for label, key, unit, scaled in REPORT:
        value = result[key]
        text = engineering(value, unit) if scaled else f"{value:9.4g} {unit}"
        print(f"  {label:<15} {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

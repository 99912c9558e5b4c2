#!/usr/bin/env python3
# ============================================================================
# csa_core.py   CSA core layout from the kit's device PCells
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

os.chdir(Path(__file__).resolve().parent.parent)

SCHEMATIC = Path("cells/csa_core.spice")
BUILD     = Path("build/layout")
PCELLS    = BUILD / "pcells"
GDS       = BUILD / "csa_core.gds"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# MOS sizes come from the schematic. Each MOS below lists its drain, gate and
# source nets with the x offsets (um, from the device origin) where each
# terminal is taken up to Metal3. The row of MF, MR and dummies is drawn apart.
#
#   name    x       y       drain          gate            source
MOS = [
    ("M2",   8.0,  54.5,  "X",    [10.0],  "VBP", [3.0],   "S2",   [6.0]),
    ("M3",  10.0,  50.0,  "HI",   [6.5],   "VG3", [21.0],  "X",    [8.0]),
    ("M1",   4.0,  41.5,  "X",    [14.0],  "IN",  [2.0],   "VSS",  []),
    ("M5",  26.0,  42.0,  "HI",   [0.6],   "VCN", [4.0],   "S4",   [3.2]),
    ("MLS", 34.0,  41.5,  "VDD",  [1.5],   "HI",  [0.3],   "VCSA", [2.7]),
    ("M4",   1.5,  19.0,  "S4",   [1.2],   "VBN", [5.0],   "VSS",  []),
    ("MLB", 21.0,  19.5,  "VCSA", [0.0],   "VBN", [3.6],   "VSS",  []),
    ("MHB", 27.5,  19.9,  "VGF",  [3.2],   "VBN", [2.0],   "VSS",  []),
    ("MH",  34.0,  19.5,  "VDD",  [3.8],   "HG",  [0.4],   "VGF",  [1.6]),
    ("MSU", 40.0,  19.9,  "IN",   [2.2],   "SU",  [0.6],   "VBL",  [1.4]),
]

# MF and its replica units, one row under dummies: D dummy, R replica, F
ARRAY_ORDER = "DRRRFRRRD"
ARRAY_X, ARRAY_Y, ARRAY_PITCH = 3.0, 3.4, 2.0

# MIM capacitors with the x offsets of their plate taps
#   name    top     bottom  x      y      top tap  bottom tap
MIM = [
    ("CHZ", "HI",  "VSS",  25.5,  2.2,   3.0,     7.0),
    ("CND", "IRF", "VSS",  36.2,  2.2,   2.5,     7.2),
    ("CF",  "FB",  "VCSA", 21.0,  3.0,   1.6,     0.0),
]

RS2 = ("RS2", 1.0, 45.5)

# M4 tracks, top to bottom; tracks next to IN and FB carry quiet nets
TRACKS = ["VDD", "VBP", "VG3", "S2", "X", "HI", "VCN", "S4", "VSS", "IN", "FB",
          "VBN", "VCSA", "VGF", "HG", "IRF", "VBL", "SU"]
TRACK_TOP, TRACK_PITCH = 37.5, 0.8
PORTS = ["IN", "FB", "VCSA", "IRF", "HG", "VBL", "VBP", "VBN", "VCN", "VG3", "SU", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIA   = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
VIA_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42]
PAD      = [0.32, 0.40, 0.40, 0.40, 0.40, 1.64]
M5_TOPVIA_PAD = 0.62
LABEL = 25
WIRE  = 0.30                      # Metal3 columns and Metal4 tracks
GRID  = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------
# one KLayout run for each device, cached under build/layout/pcells
KLAYOUT_SCRIPT = """
import os
import pya
params = dict(item.split("=", 1) for item in os.environ["PCELL_PARAMS"].split(";"))
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
variant = layout.create_cell(os.environ["PCELL_NAME"], "SG13_dev", params)
static = layout.create_cell(os.environ["PCELL_CELL"])
static.copy_tree(variant)
static.flatten(True)
options = pya.SaveLayoutOptions()
options.select_cell(static.cell_index())
layout.write(os.environ["PCELL_OUT"], options)
"""


def pcell(kind, **params):
    text = ";".join(f"{key}={value}" for key, value in sorted(params.items()))
    name = re.sub(r"[^A-Za-z0-9]+", "_", f"{kind}_{text}").strip("_")
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        script = PCELLS / "make_pcell.py"
        script.write_text(KLAYOUT_SCRIPT)
        env = dict(os.environ, PCELL_NAME=kind, PCELL_CELL=name, PCELL_PARAMS=text, PCELL_OUT=str(path),
                   KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, check=True, capture_output=True)
        if not path.exists():
            sys.exit(f"klayout made no {path}")
    cell = gdstk.read_gds(str(path)).cells[0]
    cell.name = name
    return cell


def shapes(cell, layer):
    """The distinct rectangles of one layer, left to right, as (x0, y0, x1, y1)."""
    found = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


def schematic_sizes():
    sizes = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[words[0][1:].upper()] = params
    return sizes


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
class Block:
    def __init__(self):
        self.lib = gdstk.Library("csa_core", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("csa_core")
        self.lib.add(self.top)
        self.cells = {}
        self.columns = []             # (net, x, y0, y1) on Metal3
        self.pads = []                # (net, x, y) of every Metal3 pad

    def place(self, cell, x, y, rotation=0):
        if cell.name not in self.cells:
            self.cells[cell.name] = cell
            self.lib.add(cell)
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def stack(self, x, y, low, high, net=None):
        """Vias from metal index low up to high (0 is Metal1), with a pad on each metal."""
        for level in range(low, high + 1):
            size = M5_TOPVIA_PAD if level == 4 and high == 5 else PAD[level]
            square(self.top, METAL[level], x, y, size)
            if level < high:
                square(self.top, VIA[level], x, y, VIA_SIZE[level])
        if low <= 2 <= high and net:
            self.pads.append((net, snap(x), snap(y)))

    def column(self, net, x, y, low):
        """A terminal at metal index low taken to its net's Metal4 track."""
        track = track_y(net)
        self.stack(x, y, low, 2, net)
        self.stack(x, track, 2, 3, net)
        box(self.top, METAL[2], x - WIRE / 2, y, x + WIRE / 2, track)
        self.columns.append((net, snap(x), min(y, track), max(y, track)))

    def tracks(self):
        for net in TRACKS:
            xs = [x for name, x, _, _ in self.columns if name == net]
            if not xs:
                continue
            y = track_y(net)
            box(self.top, METAL[3], min(xs) - PAD[3] / 2, y - WIRE / 2, max(xs) + PAD[3] / 2, y + WIRE / 2)
            if net in PORTS or net == "HI":
                self.top.add(gdstk.Label(net, (snap(min(xs)), snap(y)), layer=METAL[3][0], texttype=LABEL))

    def check(self):
        """Refuse Metal3 of two nets closer than the spacing rule."""
        spans = [(net, x - WIRE / 2, y0, x + WIRE / 2, y1) for net, x, y0, y1 in self.columns]
        spans += [(net, x - PAD[2] / 2, y - PAD[2] / 2, x + PAD[2] / 2, y + PAD[2] / 2) for net, x, y in self.pads]
        clashes = []
        for i, (net, ax0, ay0, ax1, ay1) in enumerate(spans):
            for other, bx0, by0, bx1, by1 in spans[i + 1:]:
                gap = max(bx0 - ax1, ax0 - bx1, by0 - ay1, ay0 - by1)
                if net != other and gap < 0.25:
                    clashes.append(f"{net} at x {(ax0 + ax1) / 2:.2f} and {other} at x {(bx0 + bx1) / 2:.2f}")
        if clashes:
            sys.exit("Metal3 clashes:\n  " + "\n  ".join(sorted(set(clashes))))


def track_y(net):
    return TRACK_TOP - TRACK_PITCH * TRACKS.index(net)


# ----------------------------------------------------------------------------
# MOS with gate bar, source bus and drain bus
# ----------------------------------------------------------------------------
def mos(block, kind, params, x, y, drain, gate, source):
    cell = pcell(kind, **params)
    block.place(cell, x, y)
    strips = shapes(cell, METAL[0])
    fingers = shapes(cell, POLY)
    active = shapes(cell, ACTIV) + strips
    top = max(s[3] for s in active)
    bottom = min(s[1] for s in active)

    left = x + min(s[0] for s in active)
    right = x + max(s[2] for s in active)

    # gate bar over the fingers
    bar = y + top + 0.45
    for fx0, _, fx1, fy1 in fingers:
        box(block.top, POLY, x + fx0, y + fy1 - 0.01, x + fx1, y + top + 0.70)
        square(block.top, CONT, x + (fx0 + fx1) / 2, bar, 0.16)
    box(block.top, POLY, x + fingers[0][0], y + top + 0.18, x + fingers[-1][2], y + top + 0.70)
    box(block.top, METAL[0], x + fingers[0][0], bar - 0.12, x + fingers[-1][2], bar + 0.12)

    # sources down to a Metal1 bus, drains up to a Metal2 bus
    sources, drains = strips[0::2], strips[1::2]
    bus = y + bottom - 0.64
    for sx0, sy0, sx1, _ in sources:
        box(block.top, METAL[0], x + sx0, bus - 0.16, x + sx1, y + sy0)
    box(block.top, METAL[0], left, bus - 0.16, right, bus + 0.16)
    middle = y + (drains[0][1] + drains[0][3]) / 2
    for dx0, _, dx1, _ in drains:
        centre = x + (dx0 + dx1) / 2
        box(block.top, METAL[0], centre - 0.105, middle - 0.23, centre + 0.105, middle + 0.23)
        square(block.top, VIA[0], centre, middle, VIA_SIZE[0])
    box(block.top, METAL[1], left - 0.05, middle - 0.15, right + 0.05, middle + 0.15)

    # terminals up to Metal3
    for offset in drain[1]:
        block.column(drain[0], x + offset, middle, 1)
    for offset in gate[1]:
        block.column(gate[0], x + offset, bar, 0)
    for offset in source[1]:
        block.column(source[0], x + offset, bus, 0)
    return dict(left=left, right=right, bus=bus)


# ----------------------------------------------------------------------------
# Body ties
# ----------------------------------------------------------------------------
def ptap(block, x0, x1, y):
    cell = pcell("ptap1", w=f"{snap(x1 - x0)}u", l="1u")
    block.place(cell, x0, y)


def ntap(block, x0, x1, y):
    # An ntap1 narrower or wider than 1 um fails NBL.a, so it is turned instead.
    cell = pcell("ntap1", w="1u", l=f"{snap(x1 - x0)}u")
    block.place(cell, x0, y, rotation=-math.pi / 2)


# ----------------------------------------------------------------------------
# MF and MR row
# ----------------------------------------------------------------------------
def replica_row(block, unit_params):
    cell = pcell("nmos", **unit_params)
    strips = shapes(cell, METAL[0])
    gate = shapes(cell, POLY)[0]

    # Units are turned a quarter, so the row is short: source strip low, drain
    # strip high, gate contact on the left.
    length = max(s[2] for s in shapes(cell, ACTIV))
    width = max(s[3] for s in shapes(cell, ACTIV))
    source_y = (strips[0][0] + strips[0][2]) / 2
    drain_y = (strips[1][0] + strips[1][2]) / 2
    pad_x, pad_y = -(gate[3] + 0.15), (gate[0] + gate[2]) / 2
    y = ARRAY_Y
    units = [ARRAY_X + ARRAY_PITCH * k for k in range(len(ARRAY_ORDER))]
    active = [u for u, kind in zip(units, ARRAY_ORDER) if kind != "D"]
    replicas = [u for u, kind in zip(units, ARRAY_ORDER) if kind == "R"]
    main = units[ARRAY_ORDER.index("F")]

    vbl_y, irf_y = y - 0.75, y + length + 1.0
    tie_low, tie_high = y - 3.2, y + length + 2.9
    for u, kind in zip(units, ARRAY_ORDER):
        block.place(cell, u, y, rotation=math.pi / 2)
        cx = u - width / 2

        # gate contact beside the channel
        box(block.top, POLY, u + pad_x - 0.2, y + pad_y - 0.2, u - gate[3] + 0.01, y + pad_y + 0.2)
        square(block.top, CONT, u + pad_x, y + pad_y, 0.16)
        square(block.top, METAL[0], u + pad_x, y + pad_y, 0.40)

        if kind == "D":
            box(block.top, METAL[0], u + pad_x - 0.2, tie_low + 0.9, u, y + source_y + 0.08)
            box(block.top, METAL[0], u + pad_x - 0.2, y + source_y, u + pad_x + 0.18, y + pad_y)
            box(block.top, METAL[0], cx - 0.2, y + drain_y - 0.08, cx + 0.2, tie_high + 0.1)
            continue
        square(block.top, VIA[0], u + pad_x, y + pad_y, VIA_SIZE[0])
        if kind == "R":
            box(block.top, METAL[0], cx - 0.2, vbl_y - 0.2, cx + 0.2, y + source_y + 0.08)
            box(block.top, METAL[0], cx - 0.2, y + drain_y - 0.08, cx + 0.2, irf_y + 0.2)

    # MF: the source runs under the row to the far side, away from the drain
    # column, because FB to VCSA wiring adds to Cf
    cx = main - width / 2
    low = vbl_y - 0.9
    box(block.top, METAL[0], cx - 0.2, low - 0.2, cx + 0.2, y + source_y + 0.08)
    box(block.top, METAL[0], cx - 0.2, low - 0.2, units[-2] + 0.7, low + 0.2)
    block.column("VCSA", units[-2] + 0.5, low, 0)
    box(block.top, METAL[0], cx - 0.2, y + drain_y - 0.08, cx + 0.2, irf_y + 1.1)
    block.column("FB", cx, irf_y + 0.9, 0)

    # buses: gates, replica sources, replica drains
    for u in replicas:
        square(block.top, VIA[0], u - width / 2, vbl_y, VIA_SIZE[0])
        square(block.top, VIA[0], u - width / 2, irf_y, VIA_SIZE[0])
    box(block.top, METAL[1], active[0] + pad_x - 0.2, y + pad_y - 0.15, active[-1] + pad_x + 0.2, y + pad_y + 0.15)
    box(block.top, METAL[1], replicas[0] - width / 2 - 0.2, vbl_y - 0.15, replicas[-1] - width / 2 + 0.2, vbl_y + 0.15)
    box(block.top, METAL[1], replicas[0] - width / 2 - 0.2, irf_y - 0.15, replicas[-1] - width / 2 + 0.2, irf_y + 0.15)
    block.column("VGF", units[2] - 1.5, y + pad_y, 1)
    block.column("VBL", units[3] - 1.5, vbl_y, 1)
    block.column("IRF", units[6] - 1.5, irf_y, 1)

    # substrate ties above and below, joined on the left
    left, right = units[0] + pad_x - 1.2, units[-1] + 1.0
    ptap(block, left, right, tie_low)
    ptap(block, left, right, tie_high)
    box(block.top, METAL[0], left + 0.2, tie_low + 0.2, left + 0.6, tie_high + 0.8)
    block.column("VSS", left + 0.4, tie_high + 0.5, 0)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
def mim(block, params, top_net, bottom_net, x, y, top_tap, bottom_tap):
    cell = pcell("cmim", **params)
    block.place(cell, x, y)
    side = max(s[2] for s in shapes(cell, (36, 0)))
    plate = y + side + 0.6

    # bottom plate: a Metal5 tab above the plate
    bx = x + bottom_tap
    box(block.top, METAL[4], bx - 0.3, plate - 0.1, bx + 0.3, plate + 1.0)
    block.stack(bx, plate + 0.7, 2, 4)
    block.column(bottom_net, bx, plate + 0.7, 2)

    # top plate: a TopMetal1 strap to a Metal5 island beyond the plate
    tx, ty = x + top_tap, plate + 2.4
    box(block.top, METAL[5], tx - 0.82, y + side - 1.0, tx + 0.82, ty + 0.82)
    block.stack(tx, ty, 2, 5)
    block.column(top_net, tx, ty, 2)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def main():
    sizes = schematic_sizes()
    block = Block()

    def mos_params(name):
        size = sizes[name]
        return dict(w=size["w"], l=size["l"], ng=size.get("ng", "1"))

    # MF and MR units: MR is drawn as single units of MF's size
    unit = mos_params("MF")
    mr = mos_params("MR")
    if abs(float(mr["w"][:-1]) / int(mr["ng"]) - float(unit["w"][:-1])) > 1e-6 or mr["l"] != unit["l"]:
        sys.exit("MR is no longer a whole number of MF units")
    if ARRAY_ORDER.count("R") != int(mr["ng"]):
        sys.exit("ARRAY_ORDER does not hold MR's unit count")
    replica_row(block, unit)

    # transistors
    placed = {}
    for name, x, y, drain, drain_at, gate, gate_at, source, source_at in MOS:
        kind = "pmos" if name in ("M2", "M3") else "nmos"
        placed[name] = mos(block, kind, mos_params(name), x, y,
                           (drain, drain_at), (gate, gate_at), (source, source_at))

    # grounded sources straight down to the substrate ties
    ptap(block, 0.8, 46.0, 16.9)
    block.stack(1.37, 17.4, 0, 2, "VSS")
    for name in ("M4", "MLB", "MHB"):
        box(block.top, METAL[0], placed[name]["left"], 17.5, placed[name]["left"] + 0.4, placed[name]["bus"])
    ptap(block, 1.0, 38.0, 39.1)
    box(block.top, METAL[0], placed["M1"]["left"], 39.7, placed["M1"]["left"] + 0.4, placed["M1"]["bus"])
    block.column("VSS", 3.5, 39.6, 0)

    # VSS shield between the two columns of Cf
    block.stack(21.8, 17.4, 0, 2, "VSS")
    block.column("VSS", 21.8, 8.0, 2)

    # n-well over both PMOS rows, tied to VDD along the top
    box(block.top, NWELL, 6.0, 47.9, 44.5, 60.1)
    ntap(block, 7.0, 43.5, 59.4)
    block.column("VDD", 42.5, 58.9, 0)

    # source resistor beside the n-well
    name, x, y = RS2
    size = sizes[name]
    cell = pcell("rhigh", w=size["w"], l=size["l"], b="0")
    block.place(cell, x, y)
    ends = shapes(cell, METAL[0])
    block.column("S2", x + 0.5, y + (ends[0][1] + ends[0][3]) / 2, 0)
    high = y + (ends[-1][1] + ends[-1][3]) / 2
    block.stack(x + 0.5, high, 0, 1)
    box(block.top, METAL[1], x - 1.7, high - 0.2, x + 0.7, high + 0.2)
    block.column("VDD", x - 1.5, high, 1)

    # capacitors
    for name, top_net, bottom_net, x, y, top_tap, bottom_tap in MIM:
        size = sizes[name]
        mim(block, dict(w=size["w"], l=size["l"]), top_net, bottom_net, x, y, top_tap, bottom_tap)

    block.tracks()
    block.check()
    BUILD.mkdir(parents=True, exist_ok=True)
    block.lib.write_gds(str(GDS))
    (x0, y0), (x1, y1) = block.top.bounding_box()
    print(f"{GDS}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()

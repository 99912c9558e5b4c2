# ==============================================================================
#  trimlib.py   threshold and trim measurement from ngspice waveforms
# ==============================================================================

import math
import os
import re
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19
CODE_MIN = 0
CODE_MID = 16
CODE_MAX = 31


class MeasureError(RuntimeError):
    pass


class OutsideWindow(MeasureError):
    pass


# ==============================================================================
#  Command benches
# ==============================================================================

KIT_MODELS = ("psp103.osdi", "r3_cmc.osdi")


class SignoffRun:
    # What signoff hands a command bench: the corner's header, the netlist of the
    # listed cells and the run folder, with any further variables the bench names.
    def __init__(self, *names):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + names
        try:
            self.environment = {name: os.environ[name] for name in names}
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set") from None
        self.header = Path(self.environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(self.environment["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(self.environment["SIGNOFF_DIR"]).resolve()


def require_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")


def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise MeasureError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(root)


def spiceinit(root, settings=()):
    # The decks include their neighbours by paths from the project root, while ngspice
    # runs in the run folder, so the root goes on the include search path. setcs keeps
    # its case, because set lowers it and a clone in a folder with capitals then finds
    # nothing.
    models = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{models / name}'" for name in KIT_MODELS]
    lines += list(settings) + [f"setcs sourcepath = ( {root} )"]
    return "\n".join(lines) + "\n"


# ==============================================================================
#  Headers and logs
# ==============================================================================

LIB_LINE = re.compile(r"^(\s*\.lib\s+\S+\s+)(\S+?)_mismatch(\s*)$", re.IGNORECASE)


def nominal_header(text):
    lines = []
    for line in text.splitlines():
        match = LIB_LINE.match(line)
        lines.append(match.group(1) + match.group(2) + match.group(3) if match else line)
    if not any(line.strip().lower().startswith(".lib") for line in lines):
        raise MeasureError("header holds no .lib line")
    return "\n".join(lines) + "\n"


# A singular matrix on the first Newton pass of the operating point is only a warning: gmin
# stepping follows, and a real failure ends in a transient op or an aborted run.
LOG_FAILURES = re.compile(
    r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted"
    r"|no such vector|is not available|source stepping failed|transient op started",
    re.IGNORECASE | re.MULTILINE,
)


def logged_values(text, name):
    # every value printed under name, each a finite number
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasureError(f"ngspice log holds no {name}")
    return [finite(field, f"ngspice log gives {name}") for field in found]


def finite(field, what):
    # a printed field as a finite number
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{what} as {field!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} as {field!r}")
    return value


def log_value(text, name):
    values = logged_values(text, name)
    if len(values) > 1:
        raise MeasureError(f"ngspice log holds {name} {len(values)} times")
    return values[0]


def unsolved(message):
    # an operating point that no stepping reached, or a false one that a quiet run leaves
    return bool(re.search(r"source stepping failed|transient op started|operating point is not settled",
                          message, re.IGNORECASE))


def operating_point_values(text):
    # every node voltage of a `print all` after an operating point, without the
    # branch currents and the devices' internal nodes, whose names hold a '#'
    pattern = re.compile(r"^\s*([^\s=#]+)\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = {name: finite(field, f"operating point gives {name}") for name, field in pattern.findall(text)}
    if not values:
        raise MeasureError("operating point holds no node voltage")
    return values


def nodeset_lines(values):
    return "".join(f".nodeset v({name}) = {value:.9e}\n" for name, value in sorted(values.items()))


def check_settled(start, end, limit, span):
    # a state that a transient from it leaves was no operating point
    if set(start) != set(end):
        raise MeasureError("operating point check compares different nodes")
    moved = {name: abs(end[name] - start[name]) for name in start}
    worst = max(moved, key=moved.get)
    if moved[worst] > limit:
        raise MeasureError(f"operating point is not settled: {worst} moved {moved[worst] * 1e3:.3f} mV "
                           f"in {span * 1e6:.0f} us from it")
    return start


def check_log(text):
    match = LOG_FAILURES.search(text)
    if match:
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        raise MeasureError("ngspice: " + text[start:end if end >= 0 else None].strip())


# ==============================================================================
#  Waveforms
# ==============================================================================

def read_waveform(path, names):
    # wrdata with wr_singlescale and wr_vecnames: one header row, then time and the vectors
    rows = Path(path).read_text().splitlines()
    if not rows:
        raise MeasureError(f"{path}: empty waveform")
    header = rows[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(values) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    wave = {"time": data[:, 0]}
    for name in names:
        wave[name] = data[:, header.index(name)]
    return wave


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, signal))


def window(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than two points")
    return time[inside], signal[inside]


def mean_over(time, signal, start, stop):
    part_time, part = window(time, signal, start, stop)
    return float(np.trapezoid(part, part_time) / (part_time[-1] - part_time[0]))


def settled_difference(time, upper, lower, end, window, gap, limit):
    # mean of upper - lower over the window that ends at end, and whether the same mean
    # gap earlier lies within limit of it
    late = mean_over(time, upper - lower, end - window, end)
    early = mean_over(time, upper - lower, end - gap - window, end - gap)
    return late, abs(late - early) <= limit


def rising_edges(time, signal, level):
    above = signal > level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in crossings:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return edges


def carried_charge(time, source, node, capacitance, before, after):
    # charge through the injection cap between two instants, in electrons
    swing = value_at(time, source, after) - value_at(time, source, before)
    swing -= value_at(time, node, after) - value_at(time, node, before)
    return float(capacitance * swing / ELECTRON)


# ==============================================================================
#  Staircase
# ==============================================================================

def staircase(charges, first, spacing):
    if not charges:
        raise MeasureError("staircase without pulses")
    if any(charge <= 0 for charge in charges):
        raise MeasureError("staircase charges must be positive")
    return [first + index * spacing for index in range(len(charges))]


def staircase_corners(values, first, spacing, rise):
    # pwl corners of a staircase from its levels as written, zero up to the first pulse
    entries = ["0 0", f"{first * 1e6:.6f}u 0"]
    for index, value in enumerate(values):
        when = first + index * spacing
        if index > 0:
            entries.append(f"{when * 1e6:.6f}u {values[index - 1]}")
        entries.append(f"{(when + rise) * 1e6:.6f}u {value}")
    return entries


def staircase_source(name, plus, minus, first, spacing, rise, count, values=None):
    # cumulative levels q1 .. qN in electrons, set with alterparam and scaled by the deck's own cinj,
    # unless the levels are given
    if count < 1:
        raise MeasureError("staircase source without pulses")
    if values is None:
        values = [f"{{q{index}*echarge/cinj}}" for index in range(1, count + 1)]
    elif len(values) != count:
        raise MeasureError(f"staircase source of {count} pulses given {len(values)} levels")
    entries = staircase_corners(values, first, spacing, rise)
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(entries), 4):
        lines.append("+ " + "  ".join(entries[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def staircase_alter(name, volts, first, spacing, rise):
    # the same corners with new levels, which a run takes without a reset
    if not volts:
        raise MeasureError("staircase source without pulses")
    if not all(math.isfinite(value) for value in volts):
        raise MeasureError("staircase level is not a finite number")
    entries = staircase_corners([f"{value:.16e}" for value in volts], first, spacing, rise)
    return f"alter @{name}[pwl] = [ " + "  ".join(entries) + " ]"


def staircase_levels(charges, count):
    # cumulative level after each pulse, held after the last one
    if not charges:
        raise MeasureError("staircase without pulses")
    if len(charges) > count:
        raise MeasureError(f"staircase of {len(charges)} pulses, the source holds {count}")
    if any(charge <= 0 for charge in charges):
        raise MeasureError("staircase charges must be positive")
    levels = list(np.cumsum(charges))
    return [float(level) for level in levels + [levels[-1]] * (count - len(levels))]


def coarse_step(half_width, fine):
    # two passes cost 2 w / c + c / f pulses, least at c = sqrt(2 w f)
    return max(fine, math.sqrt(2 * half_width * fine))


def coarse_charges(low, high, step):
    if step <= 0 or high <= low:
        raise MeasureError("coarse range is empty")
    low = max(low, step)
    count = int(math.ceil((high - low) / step)) + 1
    return [low + index * step for index in range(count)]


def fine_charges(below, above, step):
    if step <= 0 or above <= below:
        raise MeasureError("fine bracket is empty")
    count = int(math.ceil((above - below) / step))
    width = (above - below) / count
    return [below + index * width for index in range(count + 1)]


# ==============================================================================
#  Firing
# ==============================================================================

def edges_per_pulse(edges, times, spacing):
    counts = [0] * len(times)
    for edge in edges:
        for index, when in enumerate(times):
            if when <= edge < when + spacing:
                counts[index] += 1
                break
    return counts


def first_firing(counts):
    firing = [index for index, count in enumerate(counts) if count > 0]
    if not firing:
        raise OutsideWindow("no pulse fired")
    first = firing[0]
    if first == 0:
        raise OutsideWindow("the first pulse already fired")
    for index in range(first, len(counts)):
        if counts[index] != 1:
            raise MeasureError(f"pulse {index} gave {counts[index]} rising edges after the first firing pulse {first}")
    return first


def bracket(charges, counts):
    first = first_firing(counts)
    return charges[first - 1], charges[first]


# ==============================================================================
#  Global threshold and trim
# ==============================================================================

def solve_ith(ith_low, thr_low, ith_high, thr_high, target):
    # THR is linear in ITH, so the line through two points gives the current
    if ith_high == ith_low:
        raise MeasureError("both ITH points are equal")
    slope = (thr_high - thr_low) / (ith_high - ith_low)
    if slope <= 0:
        raise MeasureError(f"THR does not rise with ITH (slope {slope:.4g} V/A)")
    ith = ith_low + (target - thr_low) / slope
    if ith <= 0:
        raise MeasureError(f"solved ITH {ith:.4g} A is not positive")
    return ith


def probe_ratio(thr, target):
    # second ITH point toward the target THR, far enough for a clean slope
    return 1.25 if target >= thr else 0.8


def predicted_threshold(thr, baseline, gain):
    # electrons that lift the shaper from its baseline to THR
    if gain <= 0:
        raise MeasureError(f"shaper gain {gain:.4g} V/e is not positive")
    if thr <= baseline:
        raise MeasureError(f"THR {thr:.4f} V is not above the baseline {baseline:.4f} V")
    return (thr - baseline) / gain


def second_code(target, threshold):
    return CODE_MID + 8 if target >= threshold else CODE_MID - 8


def dac_step(threshold_mid, threshold_other, code_other):
    if code_other == CODE_MID:
        raise MeasureError("the DAC step needs a second code")
    step = (threshold_other - threshold_mid) / (code_other - CODE_MID)
    if step <= 0:
        raise MeasureError(f"threshold does not rise with the code (step {step:.4g} e)")
    return step


def nearest_code(target, threshold_mid, step):
    if step <= 0:
        raise MeasureError(f"DAC step {step:.4g} e is not positive")
    # round half away from zero, so that equal distances do not depend on the float's parity
    offset = (target - threshold_mid) / step
    code = CODE_MID + int(math.copysign(math.floor(abs(offset) + 0.5), offset))
    return min(max(code, CODE_MIN), CODE_MAX)


def peaking_time(time, signal, baseline, start, rise, stop):
    # from the middle of the injection edge to the middle of the 99.5 % points of the peak
    part_time, part = window(time, signal, start, stop)
    top = int(np.argmax(part))
    height = part[top] - baseline
    if height <= 0:
        raise MeasureError("no pulse above the baseline")
    level = baseline + 0.995 * height
    if top == 0 or top == len(part) - 1:
        raise MeasureError("pulse peak lies at the edge of its window")
    below = np.nonzero(part[:top] < level)[0]
    after = np.nonzero(part[top:] < level)[0]
    if len(below) == 0 or len(after) == 0:
        raise MeasureError("pulse peak is not inside its window")
    crossings = []
    for index in (below[-1], top + after[0] - 1):
        fraction = (level - part[index]) / (part[index + 1] - part[index])
        crossings.append(part_time[index] + fraction * (part_time[index + 1] - part_time[index]))
    return float(0.5 * (crossings[0] + crossings[1]) - (start + 0.5 * rise))


def tail_settled(time, signal, baseline, start, limit):
    # first time after start from which the signal stays within limit of its baseline
    outside = np.nonzero((time >= start) & (np.abs(signal - baseline) > limit))[0]
    if len(outside) == 0:
        return start
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the pulse tail has not settled by the end of the run")
    return float(time[last + 1])


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} has no value")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)

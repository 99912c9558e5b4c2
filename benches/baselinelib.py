# ==============================================================================
#  baselinelib.py   baseline measures for quiet, train and burst
# ==============================================================================

import math

import numpy as np

import trimlib as lib
from trimlib import MeasureError

# ==============================================================================
#  Arrivals and injection
# ==============================================================================

def train_times(first, spacing, count):
    if count < 1 or spacing <= 0:
        raise MeasureError("train needs one or more pulses and a positive spacing")
    return [first + index * spacing for index in range(count)]


def poisson_times(rate, start, length, seed):
    # exponential gaps from numpy's default generator, drawn at once so that a seed gives one burst
    if not rate > 0 or not length > 0:
        raise MeasureError("burst needs a positive rate and length")
    expected = rate * length
    count = int(math.ceil(expected + 10 * math.sqrt(expected) + 10))
    generator = np.random.default_rng(seed)
    arrivals = start + np.cumsum(generator.exponential(1 / rate, count))
    if arrivals[-1] < start + length:
        raise MeasureError("burst draw ended before the end of its window")
    return [float(when) for when in arrivals[arrivals < start + length]]


def pulse_current(times, charge, rise, width):
    # Trapezoids of this charge, summed where they overlap, because a Poisson burst
    # puts some arrivals closer than one pulse. Arrivals are put on a 0.1 ns grid,
    # so that no two corners lie closer than ngspice keeps its breakpoints apart.
    if not times:
        raise MeasureError("pulse current without pulses")
    if not charge > 0 or not rise > 0 or not width >= 0:
        raise MeasureError("pulse current needs a positive charge and rise and a width not negative")
    if min(times) < 0:
        raise MeasureError("pulse before 0 s")
    height = charge / (rise + width)
    grid = 1e-10
    shape_time = np.round(np.array([0.0, rise, rise + width, 2 * rise + width]) / grid).astype(np.int64)
    shape = np.array([0.0, height, height, 0.0])
    starts = np.round(np.asarray(sorted(times), dtype=float) / grid).astype(np.int64)
    ticks = np.unique((starts[:, None] + shape_time[None, :]).ravel())
    total = np.zeros(len(ticks))
    for when in starts:
        total += np.interp(ticks, when + shape_time, shape, left=0.0, right=0.0)
    corners = ticks * grid
    return corners, total


def current_source(name, plus, minus, times, charge, rise, width):
    corners, total = pulse_current(times, charge, rise, width)
    pairs = ["0 0"] if corners[0] > 0 else []
    pairs += [f"{when:.12e} {value:.6e}" for when, value in zip(corners, total)]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ==============================================================================
#  Levels
# ==============================================================================

def pulse_amplitude(time, signal, base_window, peak_window):
    base = lib.mean_over(time, signal, *base_window)
    _, part = lib.window(time, signal, *peak_window)
    return float(part.max() - base)


def window_means(time, signal, start, stop, length):
    # means over consecutive windows, from the running integral of the piecewise-linear trace
    if not length > 0:
        raise MeasureError("window length must be positive")
    count = int(math.floor((stop - start) / length * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"no window of {length:.3g} s fits between {start:.4g} and {stop:.4g} s")
    lib.window(time, signal, start, start + count * length)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    edges = start + length * np.arange(count + 1)
    running = np.interp(edges, time, integral)
    return edges[:-1], np.diff(running) / length


def recovery(starts, means, quiet, limit):
    # first window from which every later one is within limit of the quiet value
    starts = np.asarray(starts, dtype=float)
    offsets = np.asarray(means, dtype=float) - quiet
    if len(starts) < 1 or len(starts) != len(offsets):
        raise MeasureError("recovery needs one or more windows, each with its mean")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("window mean not finite")
    outside = np.nonzero(np.abs(offsets) > limit)[0]
    left = float(offsets[-1])
    if len(outside) == 0:
        return {"returned": True, "time": 0.0, "left": left}
    if outside[-1] == len(offsets) - 1:
        return {"returned": False, "time": None, "left": left}
    return {"returned": True, "time": float(starts[outside[-1] + 1] - starts[0]), "left": left}


def period_shape(time, signal, times, spacing, points=501):
    # the periods of a steady train laid over each other and averaged, so that the
    # noise's extremes do not set the valley and the top
    if len(times) < 1 or spacing <= 0:
        raise MeasureError("period shape needs one or more periods")
    lib.window(time, signal, times[0], times[-1] + spacing)
    offsets = np.linspace(0.0, spacing, points)
    return offsets, np.mean([np.interp(when + offsets, time, signal) for when in times], axis=0)


def train_levels(time, signal, times, spacing):
    _, shape = period_shape(time, signal, times, spacing)
    return float(shape.min()), float(shape.max())


def threshold_shift(threshold, valley, top, quiet_base, amplitude):
    # threshold over the valley as a share of the pulse height, against the quiet channel
    if not top > valley:
        raise MeasureError(f"train top {top:.4f} V is not above its valley {valley:.4f} V")
    if not amplitude > 0:
        raise MeasureError(f"quiet amplitude {amplitude:.4g} V is not positive")
    fraction = (threshold - valley) / (top - valley)
    quiet = (threshold - quiet_base) / amplitude
    return {"shift_pct": abs(fraction - quiet) * 100, "fraction": fraction, "fraction_quiet": quiet}


# ==============================================================================
#  Counts
# ==============================================================================

def edges_between(edges, start, stop):
    if stop <= start:
        raise MeasureError(f"count window {start:.4g} to {stop:.4g} s is empty")
    return sum(1 for edge in edges if start <= edge < stop)

# ==============================================================================
#  noisyratelib.py   noise sizing and pulse counting for the noisy train
# ==============================================================================

import math
from pathlib import Path

import numpy as np

import trimlib as lib
from trimlib import MeasureError

# ==============================================================================
#  Spectrum
# ==============================================================================

SPECTRUM_VECTORS = ["onoise_spectrum", "inoise_spectrum"]


def read_spectrum(path):
    # wrdata of the noise1 plot: frequency, output density at VSH, density referred to VINJ
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no spectrum written")
    header = path.read_text().split("\n", 1)[0].split()
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: first column is not frequency")
    wave = lib.read_waveform(path, SPECTRUM_VECTORS)
    frequency = wave["time"]
    output, referred = wave["onoise_spectrum"], wave["inoise_spectrum"]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency does not start above 0 Hz")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError(f"{path}: noise density not positive")
    return {"frequency": frequency, "output": output, "referred": referred}


def power_law_integral(frequency, density):
    # Between two points the density is taken as a power of f, as ngspice does for
    # onoise_total, so the result matches its figure on the same grid.
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasureError("integral needs two or more points of frequency and density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise from above 0 Hz")
    if np.any(density <= 0):
        raise MeasureError("density must be positive")
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(density[1:] / density[:-1]) / np.log(ratio) + 1
    start = density[:-1] * frequency[:-1]
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    parts = np.where(flat, start * np.log(ratio), start * (ratio ** safe - 1) / safe)
    return float(parts.sum())


# ==============================================================================
#  Source sizing
# ==============================================================================

def interpolation_loss(frequency, step):
    # a PWL through independent samples every step has a sinc^4 spectrum
    return np.sinc(np.asarray(frequency) * step) ** 4


def band(spectrum, step, lowest):
    # grid points that the PWL source reproduces, above its record's lowest frequency
    frequency = spectrum["frequency"]
    inside = (frequency >= lowest) & (frequency <= 0.5 / step)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no band of the spectrum lies between {lowest:.3g} Hz and {0.5 / step:.3g} Hz")
    return inside


def transfer(spectrum, step, lowest):
    # power gain from the source to VSH, with the PWL's own roll-off
    inside = band(spectrum, step, lowest)
    frequency = spectrum["frequency"][inside]
    gain = (spectrum["output"][inside] / spectrum["referred"][inside]) ** 2
    return frequency, gain * interpolation_loss(frequency, step)


def part_weights(spectrum, step, lowest):
    # VSH variance per unit white density (V^2/Hz) and per unit 1/f coefficient (V^2)
    frequency, gain = transfer(spectrum, step, lowest)
    return power_law_integral(frequency, gain), power_law_integral(frequency, gain / frequency)


def fit_parts(spectrum, step, lowest):
    # least squares on the VSH variance per unit ln f, both parts kept non-negative
    frequency, gain = transfer(spectrum, step, lowest)
    inside = band(spectrum, step, lowest)
    target = frequency * spectrum["output"][inside] ** 2
    columns = np.column_stack([frequency * gain, gain])
    scale = np.abs(columns).max(axis=0)
    solution = np.linalg.lstsq(columns / scale, target, rcond=None)[0] / scale
    if np.all(solution >= 0):
        return float(solution[0]), float(solution[1])
    candidates = []
    for index in range(2):
        column = columns[:, index]
        value = max(float(column @ target / (column @ column)), 0.0)
        residual = float(np.sum((target - value * column) ** 2))
        candidates.append((residual, index, value))
    _, index, value = min(candidates)
    if value <= 0:
        raise MeasureError("neither a white nor a 1/f part fits the spectrum")
    return (value, 0.0) if index == 0 else (0.0, value)


def size_parts(spectrum, step, lowest, total):
    # fitted shape, scaled in power so that the VSH rms equals the noise analysis' total
    if not total > 0:
        raise MeasureError(f"total noise {total!r} V is not positive")
    white, flicker = fit_parts(spectrum, step, lowest)
    white_weight, flicker_weight = part_weights(spectrum, step, lowest)
    fitted = white * white_weight + flicker * flicker_weight
    scale = total ** 2 / fitted
    return {
        "white": white * scale,
        "flicker": flicker * scale,
        "scale": scale,
        "white_share": white * white_weight / fitted,
    }


def expected_window_rms(spectrum, step, lowest, white, flicker, length):
    # rms about the mean over a window of this length, which drops the slow part
    frequency, gain = transfer(spectrum, step, lowest)
    kept = 1 - np.sinc(frequency * length) ** 2
    return math.sqrt(power_law_integral(frequency, (white + flicker / frequency) * gain * kept))


# ==============================================================================
#  Noise waveform
# ==============================================================================

def noise_sequence(white, flicker, step, count, seed):
    # white and 1/f parts, one-sided densities white and flicker/f, from one seeded generator
    if white < 0 or flicker < 0 or step <= 0 or count < 2:
        raise MeasureError("noise sequence needs non-negative parts, a positive step and two samples")
    generator = np.random.default_rng(seed)
    white_part = generator.standard_normal(count) * math.sqrt(white / (2 * step))
    frequency = np.fft.rfftfreq(count, step)
    shaping = np.zeros_like(frequency)
    shaping[1:] = np.sqrt(flicker / (2 * step * frequency[1:]))
    flicker_part = np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * shaping, n=count)
    return white_part + flicker_part


def pwl_source(name, plus, minus, step, values):
    if len(values) < 2:
        raise MeasureError("PWL source needs two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError("PWL source value not finite")
    pairs = [f"{index * step:.7e} {value:.5e}" for index, value in enumerate(values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ==============================================================================
#  Waveform measures
# ==============================================================================

def falling_edges(time, signal, level):
    return lib.rising_edges(time, -np.asarray(signal), -level)


def count_per_pulse(edges, times, spacing):
    # rising edges in each pulse's window, and those outside every window
    counts = lib.edges_per_pulse(edges, times, spacing)
    return counts, len(edges) - sum(counts)


def misses(counts):
    return sum(1 for count in counts if count == 0)


def double_counts(counts):
    # every rising edge after the first within one pulse
    return sum(count - 1 for count in counts if count > 1)


def rms_deviation(time, signal, start, stop):
    # time-weighted, because the step clusters at the source's breakpoints
    part_time, part = lib.window(time, signal, start, stop)
    length = part_time[-1] - part_time[0]
    mean = np.trapezoid(part, part_time) / length
    return math.sqrt(np.trapezoid((part - mean) ** 2, part_time) / length)


def crossing_levels(time, out, level, difference):
    # difference (VSH - THR) where OUT crosses level, on its rising and falling edges
    rises = lib.rising_edges(time, out, level)
    falls = falling_edges(time, out, level)
    if not rises or not falls:
        raise MeasureError("OUT has no rising or no falling edge")
    return ([float(np.interp(edge, time, difference)) for edge in rises],
            [float(np.interp(edge, time, difference)) for edge in falls])

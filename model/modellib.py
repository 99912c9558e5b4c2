# ==============================================================================
#  modellib.py   measurements and fits around the channel model
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit, minimize_scalar
from scipy.special import erfc

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from trimlib import MeasureError, check_log, format_figures, log_value, mean_over, window

ELECTRON = 1.602176634e-19
PHOTON_E = 2235               # 8.047 keV in silicon


# ==============================================================================
#  Waveforms
# ==============================================================================

def read_waveform(path, names):
    # wrdata with wr_singlescale and wr_vecnames; ngspice repeats a time point at some
    # breakpoints, and the later of two equal rows is kept
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two points")
    header = rows[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes back")
    data = data[np.append(steps > 0, True)]
    wave = {"time": data[:, 0]}
    for name in names:
        wave[name] = data[:, header.index(name)]
    return wave


# ==============================================================================
#  Pulses
# ==============================================================================

def pulse_peak(time, signal, baseline, start, stop, polarity=1):
    # amplitude and time after start of the extremum, refined by a parabola through three points
    part_time, part = window(time, signal, start, stop)
    swing = polarity * (part - baseline)
    index = int(np.argmax(swing))
    if swing[index] <= 0:
        raise MeasureError(f"no pulse between {start:.4g} and {stop:.4g} s")
    if index == 0 or index == len(swing) - 1:
        raise MeasureError(f"the pulse between {start:.4g} and {stop:.4g} s peaks at the window's edge")
    around = slice(index - 1, index + 2)
    offset = part_time[index]
    curve = np.polyfit(part_time[around] - offset, swing[around], 2)
    if curve[0] >= 0:
        return float(swing[index]), float(part_time[index] - start)
    vertex = -curve[1] / (2 * curve[0])
    return float(np.polyval(curve, vertex)), float(offset + vertex - start)


def decay_constant(time, signal, baseline, start, stop, polarity=1, high=0.5, low=0.1):
    # exponential tail between two fractions of the peak, by a straight line through its logarithm
    amplitude, peak_time = pulse_peak(time, signal, baseline, start, stop, polarity)
    part_time, part = window(time, signal, start, stop)
    swing = polarity * (part - baseline)
    after = part_time - start > peak_time
    below_low = np.nonzero(after & (swing < low * amplitude))[0]
    if len(below_low) == 0:
        raise MeasureError(f"the tail does not fall to {low:.0%} of its peak before {stop:.4g} s")
    chosen = after & (swing <= high * amplitude) & (swing >= low * amplitude)
    chosen[below_low[0]:] = False
    if np.count_nonzero(chosen) < 5:
        raise MeasureError("fewer than five points on the tail")
    slope, _ = np.polyfit(part_time[chosen], np.log(swing[chosen]), 1)
    if slope >= 0:
        raise MeasureError("the tail does not fall")
    return float(-1 / slope)


# ==============================================================================
#  CR-RC-RC response
# ==============================================================================

def charge_response(time, tau1, trise, tau2):
    # CSA output over Q/Cf for a charge impulse, through the reset, the rise and the shaper's pole
    # Equal time constants make the partial fractions singular, so they are drawn apart by 1e-4.
    taus = [tau1, trise * (1 + 1e-4), tau2 * (1 - 1e-4)] if tau2 is not None else [tau1, trise]
    if min(taus) <= 0:
        raise MeasureError("time constants must be positive")
    response = np.zeros_like(time, dtype=float)
    for index, own in enumerate(taus):
        weight = tau1 / own
        for other_index, other in enumerate(taus):
            if other_index != index:
                weight *= own / (own - other)
        response += weight * np.exp(-time / own)
    return response


def response_peak(tau1, trise, tau2):
    longest = max(tau1, trise, tau2 or 0.0)
    time = np.linspace(0.0, 6 * longest, 60001)
    response = charge_response(time, tau1, trise, tau2)
    index = int(np.argmax(response))
    if index == 0 or index == len(time) - 1:
        raise MeasureError("the response has no inner peak")
    return float(response[index]), float(time[index])


def rise_constant(tau1, csa_peak_time):
    # CSA rise from its peak time with the reset's tau1, a two-pole CR
    if not 0 < csa_peak_time < tau1:
        raise MeasureError(f"CSA peak at {csa_peak_time:.4g} s does not lie between 0 and tau1 {tau1:.4g} s")

    def peak_time(trise):
        return tau1 * trise * math.log(tau1 / trise) / (tau1 - trise)

    return float(brentq(lambda trise: peak_time(trise) - csa_peak_time, 1e-6 * tau1, tau1 * (1 - 1e-6), xtol=1e-14))


def shaper_constant(tau1, trise, peak_time):
    # shaper pole that puts the chain's peak at peak_time
    csa_time = response_peak(tau1, trise, None)[1]
    if peak_time <= csa_time:
        raise MeasureError(f"chain peak at {peak_time:.4g} s is not later than the CSA's at {csa_time:.4g} s")

    def late(tau2):
        return response_peak(tau1, trise, tau2)[1] - peak_time

    low, high = 1e-3 * peak_time, 10 * peak_time
    if late(high) < 0:
        raise MeasureError(f"no shaper pole below {high:.4g} s puts the peak at {peak_time:.4g} s")
    return float(brentq(late, low, high, xtol=1e-12))


# ==============================================================================
#  Block characteristics
# ==============================================================================

def reset_fit(current, swing):
    # Mf in weak inversion: I = (vreset / Rf) (exp(v / vreset) - 1)
    current = np.asarray(current, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if len(current) != len(swing) or len(current) < 4:
        raise MeasureError("the reset fit needs four or more points")
    if np.any(np.diff(current) <= 0) or np.any(np.diff(swing) <= 0):
        raise MeasureError("the CSA swing does not rise with the input current")
    slope = (current[1] - current[0]) / (swing[1] - swing[0])

    def law(v, amplitude, scale):
        return amplitude * np.expm1(v / scale)

    try:
        (amplitude, scale), _ = curve_fit(law, swing, current, p0=(slope * swing[-1] / 2, swing[-1] / 2))
    except RuntimeError as error:
        raise MeasureError(f"reset fit: {error}") from None
    if amplitude <= 0 or scale <= 0:
        raise MeasureError("the reset fit gave a current that does not grow with the swing")
    resistance = scale / amplitude
    residual = np.max(np.abs(law(swing, amplitude, scale) - current)) / current[-1]
    if residual > 0.02:
        raise MeasureError(f"the reset current departs {residual:.1%} from an exponential")
    return float(resistance), float(scale)


def feedback_fit(swing_in, swing_out, linear_points=3):
    # DC transfer of the shaper: gain * input = vfeedback * tanh(output / vfeedback)
    swing_in = np.asarray(swing_in, dtype=float)
    swing_out = np.asarray(swing_out, dtype=float)
    if len(swing_in) != len(swing_out) or len(swing_in) < linear_points + 2:
        raise MeasureError("the shaper fit needs more points")
    if np.any(np.diff(swing_in) <= 0) or np.any(np.diff(swing_out) <= 0):
        raise MeasureError("the shaper output does not rise with its input")
    head = slice(0, linear_points)
    gain = float(np.sum(swing_in[head] * swing_out[head]) / np.sum(swing_in[head] ** 2))
    if gain <= 0:
        raise MeasureError("the shaper gain is not positive")

    def law(output, scale):
        return scale * np.tanh(output / scale)

    try:
        (scale,), _ = curve_fit(law, swing_out, gain * swing_in, p0=(swing_out[-1],), bounds=([1e-3], [100.0]))
    except RuntimeError as error:
        raise MeasureError(f"shaper fit: {error}") from None
    return gain, float(scale)


def output_limit(swing_in, swing_out, gain):
    # the swing at which the shaper's DC slope has fallen below a quarter of its gain
    slopes = np.diff(swing_out) / np.diff(swing_in)
    flat = np.nonzero(slopes < 0.25 * gain)[0]
    if len(flat) == 0:
        raise MeasureError("the shaper output did not reach its limit in the sweep")
    return float(swing_out[flat[0]])


# ==============================================================================
#  Sources
# ==============================================================================

def poisson_arrivals(rate, count, seed, start=0.0):
    if rate <= 0 or count < 1:
        raise MeasureError("Poisson arrivals need a positive rate and count")
    gaps = np.random.default_rng(seed).exponential(1 / rate, count)
    return start + np.cumsum(gaps)


def charge_pwl(times, charge, width=10e-9, edge=1e-9):
    # square current pulses that each carry charge into the model's input; arrivals closer
    # than one pulse are one pulse of their summed charge, as they are on the strip
    times = np.sort(np.asarray(times, dtype=float))
    if len(times) == 0:
        raise MeasureError("no pulses")
    if times[0] < edge:
        raise MeasureError("the first pulse starts before the source does")
    if charge <= 0:
        raise MeasureError("the charge must be positive")
    groups = [[times[0], 1]]
    for when in times[1:]:
        if when < groups[-1][0] + width + 2 * edge:
            groups[-1][1] += 1
        else:
            groups.append([when, 1])
    points = [(0.0, 0.0)]
    for when, count in groups:
        level = count * charge / (width + edge)
        points += [(when - edge, 0.0), (when, level), (when + width, level), (when + width + edge, 0.0)]
    return points


# ==============================================================================
#  Discriminator output
# ==============================================================================

def checked_waveform(time, signal, what="waveform"):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError(f"the {what} needs two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"the {what} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def rising_edges(time, out, level):
    # crossings of level from below, interpolated; an output that starts high has not risen
    time, out = checked_waveform(time, out, "output waveform")
    above = out > level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - out[crossings]) / (out[crossings + 1] - out[crossings])
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def fired(edges, starts, width):
    # for each window, whether the output rose in it; an edge outside every window fails
    starts = np.asarray(starts, dtype=float)
    if np.any(np.diff(starts) < width * (1 - 1e-9)):
        raise MeasureError("windows overlap")
    hits = np.zeros(len(starts), dtype=int)
    for edge in edges:
        index = int(np.searchsorted(starts, edge, side="right")) - 1
        if index < 0 or edge >= starts[index] + width:
            raise MeasureError(f"the output rose at {edge:.6g} s, outside every window")
        hits[index] += 1
    return hits > 0


def valleys(time, signal, starts):
    # lowest value of the signal between each start and the next, the last one up to the end
    time, signal = checked_waveform(time, signal)
    starts = np.asarray(starts, dtype=float)
    if len(starts) < 2 or np.any(np.diff(starts) <= 0):
        raise MeasureError("valleys need two or more increasing starts")
    if starts[0] < time[0] or starts[-1] >= time[-1]:
        raise MeasureError("a start lies outside the waveform")
    bounds = np.append(starts, time[-1])
    lows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (time >= start) & (time <= stop)
        if not np.any(window):
            raise MeasureError(f"no point between {start:.6g} and {stop:.6g} s")
        lows.append(signal[window].min())
    return np.array(lows)


# ==============================================================================
#  Fits
# ==============================================================================

def scurve_fit(thresholds, fractions):
    # falling S-curve 0.5 erfc((x - mu) / (sqrt(2) sigma)); a rising one is refused
    thresholds = np.asarray(thresholds, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if len(thresholds) != len(fractions) or len(thresholds) < 4:
        raise MeasureError("the S-curve needs four or more points")
    if np.any(np.diff(thresholds) <= 0):
        raise MeasureError("thresholds must rise")
    if np.any((fractions < 0) | (fractions > 1)) or not np.all(np.isfinite(fractions)):
        raise MeasureError("fractions must lie between 0 and 1")
    if not (fractions[0] > 0.5 > fractions[-1]):
        raise MeasureError("the S-curve does not fall through 50 %")

    def law(x, mu, sigma):
        return 0.5 * erfc((x - mu) / (math.sqrt(2) * sigma))

    middle = float(np.interp(0.5, fractions[::-1], thresholds[::-1]))
    span = thresholds[-1] - thresholds[0]
    try:
        (mu, sigma), _ = curve_fit(law, thresholds, fractions, p0=(middle, span / 6),
                                   bounds=([thresholds[0] - span, span * 1e-6], [thresholds[-1] + span, 10 * span]))
    except RuntimeError as error:
        raise MeasureError(f"S-curve fit: {error}") from None
    return float(mu), float(sigma)


def paralyzable_fit(true_rates, counted_rates):
    # dead time of m = n exp(-n tau), by least squares on m / n, the fraction counted, which
    # stays finite where pile-up leaves almost no counts; the residual is its rms
    true_rates = np.asarray(true_rates, dtype=float)
    counted_rates = np.asarray(counted_rates, dtype=float)
    if len(true_rates) != len(counted_rates) or len(true_rates) < 3:
        raise MeasureError("the count-rate fit needs three or more rates")
    if np.any(true_rates <= 0) or np.any(counted_rates <= 0):
        raise MeasureError("rates must be positive")
    if np.any(counted_rates > true_rates * 1.2):
        raise MeasureError("more counts than photons")

    def cost(tau):
        return float(np.sum((np.exp(-true_rates * tau) - counted_rates / true_rates) ** 2))

    longest = 10 / true_rates.min()
    found = minimize_scalar(cost, bounds=(0.0, longest), method="bounded", options={"xatol": 1e-12})
    if not found.success:
        raise MeasureError("the count-rate fit did not converge")
    tau = float(found.x)
    residual = math.sqrt(cost(tau) / len(true_rates))
    return tau, residual


# ==============================================================================
#  Logs
# ==============================================================================

def bench_figures(text, names):
    # figures that a bench printed, each exactly once
    check_log(text)
    return {name: log_value(text, name) for name in names}


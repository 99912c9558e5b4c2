#!/usr/bin/env python3
# ==============================================================================
#  baseline_study.py   baseline servo laws under a steady pulse train
# ==============================================================================

import argparse
import sys

import numpy as np

# ==============================================================================
#  Channel figures
# ==============================================================================

# VSH above its baseline for one 8.047 keV photon at tt, every 0.2 us from the
# charge step, in mV. Typed in from a transistor run of the channel (schematic
# cells with the extracted CSA core, the deck of the rate bench at tt).
PULSE_STEP = 0.2e-6
PULSE_MV = (
    0.00, 10.79, 37.84, 61.03, 73.42, 75.95, 71.62, 63.53, 54.15, 45.06,
    37.08, 30.47, 25.18, 21.03, 17.73, 15.10, 12.96, 11.19, 9.70, 8.42,
    7.32, 6.37, 5.54, 4.82, 4.20, 3.65, 3.18, 2.76, 2.41, 2.09,
    1.82, 1.58, 1.37, 1.19, 1.04, 0.90, 0.78, 0.67, 0.58, 0.50,
    0.43, 0.37, 0.31, 0.27, 0.23, 0.19, 0.16, 0.13, 0.11, 0.09,
    0.07, 0.05, 0.04, 0.03, 0.02, 0.01, 0.00)

SLEW     = 62.5             # tail over the integrating capacitor, 1 nA into 16 pF, mV/ms
N_UT     = 35.0             # slope factor times thermal voltage at 27 C, mV
NOISE    = 4.0              # rms at VSH, mV
PERIOD   = 5e-6             # 200 kHz
STEP     = 20e-9            # time step of the drift run
TRAIN    = 50               # pulses of the rate bench
JUDGED   = 20               # last pulses judged
HERMITE  = 40               # Gauss-Hermite points for the noise average


class StudyError(Exception):
    pass


# ==============================================================================
#  Servo laws
# ==============================================================================
# Each law gives the servo's current into its capacitor per unit of tail for
# VSH - VREF = v in mV; positive raises the baseline.

def averaging(v, ratio=3.0):
    # 1:ratio pair into a ratio:1 mirror in weak inversion, the built servo
    up = 1.0 / (1.0 + ratio * np.exp(np.clip(v / N_UT, -60.0, 60.0)))
    return up - (1.0 - up) / ratio


def sharp_holder(v, ratio, width=2.0):
    # high-gain holder, up by the whole tail below VREF, down by 1/ratio above
    return np.where(v < 0.0, np.minimum(-v / width, 1.0), -np.minimum(v / width, 1.0) / ratio)


def starved(v, share=0.5, width=20.0):
    # averaging pair whose tail is steered away as VSH rises
    k = (1.0 - share) / share
    return averaging(v) * (1.0 + k) / (1.0 + k * np.exp(np.clip(v / width, -60.0, 60.0)))


def soft_gate(v, level, width):
    # averaging pair whose tail a comparator of finite gain steers away around level
    return averaging(v) * (1.0 + np.exp(-level / width)) / (1.0 + np.exp(np.clip((v - level) / width, -60.0, 60.0)))


def gated(v, level, leak=0.0):
    # averaging pair held while VSH stands above level, a fraction leak left running
    return averaging(v) * np.where(v < level, 1.0, leak)


LAWS = [("averaging servo (built)", averaging)]
LAWS += [(f"sharp holder, ratio {r}", lambda v, r=r: sharp_holder(v, r)) for r in (3, 5, 10, 20)]
LAWS += [(f"starved tail, share {s}", lambda v, s=s: starved(v, s)) for s in (0.9, 0.5)]
LAWS += [(f"soft gate at {g:.0f} mV, {w:.0f} mV wide", lambda v, g=g, w=w: soft_gate(v, g, w))
         for g, w in ((12.0, 5.0), (15.0, 7.0))]
LAWS += [(f"gate at {g:.0f} mV, leak {k}", lambda v, g=g, k=k: gated(v, g, k))
         for g in (10.0, 15.0, 20.0) for k in (0.0, 0.05)]


# ==============================================================================
#  Train and averages
# ==============================================================================

def pulse_at(times):
    table = np.asarray(PULSE_MV, dtype=float)
    if table.ndim != 1 or len(table) < 3 or not np.all(np.isfinite(table)):
        raise StudyError("pulse table is empty or not finite")
    span = (len(table) - 1) * PULSE_STEP
    shape = np.interp(times, np.arange(len(table)) * PULSE_STEP, table)
    return np.where((times >= 0.0) & (times <= span), shape, 0.0)


def periodic_train(period, points=500):
    # pile-up of every earlier pulse over one period, from the step of the latest
    times = np.linspace(0.0, period, points, endpoint=False)
    span = (len(PULSE_MV) - 1) * PULSE_STEP
    total = np.zeros_like(times)
    for back in range(int(span / period) + 1):
        total += pulse_at(times + back * period)
    return total


def noise_average(law, v, sigma):
    if sigma <= 0.0:
        return law(v)
    nodes, weights = np.polynomial.hermite_e.hermegauss(HERMITE)
    weights = weights / weights.sum()
    return sum(w * law(v + sigma * x) for x, w in zip(nodes, weights))


def balance(law, signal, sigma, low=-80.0, high=80.0):
    # lowest baseline at which the servo stops pulling up, by bisection; a held
    # servo gives no current at all, and its balance is the edge of that region
    def mean_current(base):
        return float(np.mean(noise_average(law, signal + base, sigma)))
    if mean_current(low) <= 0.0 or mean_current(high) > 0.0:
        raise StudyError("the servo has no balance between -80 and 80 mV")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mean_current(middle) > 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def train_drift(law, pulses=TRAIN, judged=JUDGED, period=PERIOD, slew=SLEW, step=STEP):
    # noise-free train from the quiet balance, valley before each pulse
    quiet = balance(law, np.zeros(1), 0.0)
    count = int(round(pulses * period / step))
    times = np.arange(count) * step
    signal = np.zeros(count)
    for index in range(pulses):
        start = index * period
        signal += pulse_at(times - start)
    base = quiet
    valleys = []
    for index in range(count):
        if index % int(round(period / step)) == 0 and index > 0:
            valleys.append(base + signal[index - 1] - quiet)
        base += slew * 1e3 * law(base + signal[index]) * step
    valleys.append(base + signal[-1] - quiet)
    last = valleys[-judged:]
    return worst(last), float(last[-1] - last[0])


def worst(values):
    # value farthest from zero, sign kept
    if len(values) == 0:
        raise StudyError("no values to judge")
    return float(max(values, key=abs))


def study(law):
    amplitude = max(PULSE_MV)
    train = periodic_train(PERIOD)
    row = {}
    for name, sigma in (("noise_free", 0.0), ("noisy", NOISE)):
        quiet = balance(law, np.zeros(1), sigma)
        steady = balance(law, train, sigma) + train[0]
        row[f"quiet_{name}"] = quiet
        row[f"steady_{name}"] = 100.0 * (steady - quiet) / amplitude
    row["valley_pct"], row["drift_mv"] = train_drift(law)
    row["valley_pct"] *= 100.0 / amplitude
    return row


# ==============================================================================
#  Report
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    print(f"{'law':30s} {'quiet, noisy':>13s} {'steady':>8s} {'steady, noisy':>14s} {'50 pulses':>10s} {'drift':>8s}")
    for name, law in LAWS:
        row = study(law)
        print(f"{name:30s} {row['quiet_noisy']:10.2f} mV {row['steady_noise_free']:6.1f} % "
              f"{row['steady_noisy']:12.1f} % {row['valley_pct']:8.1f} % {row['drift_mv']:5.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

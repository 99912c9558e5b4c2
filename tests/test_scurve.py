# ==============================================================================
#  test_scurve.py   S-curve fit and slot counting of the threshold scans
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import modellib as lib
from modellib import MeasureError


def falling(thresholds, mu, sigma):
    return 0.5 * erfc((thresholds - mu) / (math.sqrt(2) * sigma))


# ==============================================================================
#  erfc fit
# ==============================================================================

def test_fit_returns_the_middle_and_the_width():
    thresholds = np.linspace(1600, 2400, 17)
    mu, sigma = lib.scurve_fit(thresholds, falling(thresholds, 1983, 94))
    assert mu == pytest.approx(1983, abs=0.5)
    assert sigma == pytest.approx(94, rel=1e-3)


def test_fit_of_counted_fractions():
    # 300 slots a threshold, drawn with a fixed seed
    thresholds = np.linspace(60, 85, 17) * 1e-3
    counts = np.random.default_rng(5).binomial(300, falling(thresholds, 72.5e-3, 3.4e-3))
    mu, sigma = lib.scurve_fit(thresholds, counts / 300)
    assert mu == pytest.approx(72.5e-3, abs=0.5e-3)
    assert sigma == pytest.approx(3.4e-3, rel=0.2)


def test_rising_curve_is_refused():
    thresholds = np.linspace(1600, 2400, 17)
    with pytest.raises(MeasureError):
        lib.scurve_fit(thresholds, 1 - falling(thresholds, 1983, 94))


def test_curve_that_never_crosses_half_fails():
    thresholds = np.linspace(1600, 2400, 17)
    with pytest.raises(MeasureError):
        lib.scurve_fit(thresholds, 0.4 * falling(thresholds, 1983, 94))


def test_garbled_or_unordered_input_fails():
    thresholds = np.linspace(1600, 2400, 17)
    fractions = falling(thresholds, 1983, 94)
    with pytest.raises(MeasureError):
        lib.scurve_fit(thresholds[::-1], fractions)
    broken = fractions.copy()
    broken[5] = float("nan")
    with pytest.raises(MeasureError):
        lib.scurve_fit(thresholds, broken)
    with pytest.raises(MeasureError):
        lib.scurve_fit(thresholds, np.append(fractions[:-1], 1.5))
    with pytest.raises(MeasureError):
        lib.scurve_fit(thresholds[:3], fractions[:3])


# ==============================================================================
#  Slots
# ==============================================================================

def square(time, highs):
    out = np.zeros_like(time)
    for start, stop in highs:
        out[(time >= start) & (time < stop)] = 1.2
    return out


def test_slots_count_rising_edges_only():
    time = np.arange(0, 40e-6, 10e-9)
    out = square(time, [(2.5e-6, 4.5e-6), (18.5e-6, 20.5e-6)])
    edges = lib.rising_edges(time, out, 0.6)
    assert edges == pytest.approx([2.5e-6, 18.5e-6], abs=10e-9)
    starts = np.arange(4) * 8e-6
    assert list(lib.fired(edges, starts, 8e-6)) == [True, False, True, False]


def test_inverted_output_gives_the_other_edges():
    time = np.arange(0, 40e-6, 10e-9)
    out = 1.2 - square(time, [(2.5e-6, 4.5e-6), (18.5e-6, 20.5e-6)])
    assert lib.rising_edges(time, out, 0.6) == pytest.approx([4.5e-6, 20.5e-6], abs=10e-9)


def test_two_edges_in_one_slot_fire_it_once():
    time = np.arange(0, 16e-6, 10e-9)
    out = square(time, [(2e-6, 3e-6), (4e-6, 5e-6)])
    edges = lib.rising_edges(time, out, 0.6)
    assert list(lib.fired(edges, [0.0, 8e-6], 8e-6)) == [True, False]


def test_edge_outside_every_slot_or_overlapping_slots_fail():
    with pytest.raises(MeasureError):
        lib.fired([1e-6, 30e-6], [0.0, 8e-6], 8e-6)
    with pytest.raises(MeasureError):
        lib.fired([1e-6], [0.0, 6e-6], 8e-6)


def test_output_with_nan_or_time_going_back_fails():
    time = np.arange(0, 10e-6, 10e-9)
    out = square(time, [(2e-6, 3e-6)])
    broken = out.copy()
    broken[50] = float("nan")
    with pytest.raises(MeasureError):
        lib.rising_edges(time, broken, 0.6)
    back = time.copy()
    back[20] = back[10]
    with pytest.raises(MeasureError):
        lib.rising_edges(back, out, 0.6)
    with pytest.raises(MeasureError):
        lib.rising_edges(time[:1], out[:1], 0.6)

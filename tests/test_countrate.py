# ==============================================================================
#  test_countrate.py   Poisson arrivals, charge source and dead-time fit
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import modellib as lib
from modellib import MeasureError

CHARGE = 2235 * lib.ELECTRON


# ==============================================================================
#  Arrivals
# ==============================================================================

def test_arrivals_repeat_with_their_seed():
    first = lib.poisson_arrivals(200e3, 100, 21)
    assert np.array_equal(first, lib.poisson_arrivals(200e3, 100, 21))
    assert not np.array_equal(first, lib.poisson_arrivals(200e3, 100, 22))


def test_arrivals_have_the_rate_and_exponential_gaps():
    arrivals = lib.poisson_arrivals(200e3, 20000, 3, start=10e-6)
    gaps = np.diff(np.concatenate([[10e-6], arrivals]))
    assert np.all(gaps > 0)
    assert gaps.mean() == pytest.approx(5e-6, rel=0.03)
    # an exponential's standard deviation equals its mean
    assert gaps.std() == pytest.approx(5e-6, rel=0.03)


def test_arrivals_without_rate_or_count_fail():
    with pytest.raises(MeasureError):
        lib.poisson_arrivals(0, 10, 1)
    with pytest.raises(MeasureError):
        lib.poisson_arrivals(-1e3, 10, 1)
    with pytest.raises(MeasureError):
        lib.poisson_arrivals(1e3, 0, 1)


# ==============================================================================
#  Charge source
# ==============================================================================

def carried(points):
    time, current = np.array(points).T
    return np.trapezoid(current, time)


def test_each_pulse_carries_its_charge():
    points = lib.charge_pwl([1e-6, 3e-6, 7e-6], CHARGE)
    assert carried(points) == pytest.approx(3 * CHARGE, rel=1e-9)
    time, current = np.array(points).T
    assert current.max() == pytest.approx(CHARGE / 11e-9)
    assert np.all(np.diff(time) >= 0)


def test_coincident_arrivals_merge_into_one_pulse():
    points = lib.charge_pwl([1e-6, 1.005e-6, 3e-6], CHARGE)
    time, current = np.array(points).T
    assert len(points) == 9
    assert current.max() == pytest.approx(2 * CHARGE / 11e-9)
    assert carried(points) == pytest.approx(3 * CHARGE, rel=1e-9)


def test_charge_source_without_pulses_or_too_early_fails():
    with pytest.raises(MeasureError):
        lib.charge_pwl([], CHARGE)
    with pytest.raises(MeasureError):
        lib.charge_pwl([0.5e-9, 2e-6], CHARGE)
    with pytest.raises(MeasureError):
        lib.charge_pwl([1e-6], -CHARGE)


# ==============================================================================
#  Dead time
# ==============================================================================

RATES = np.array([10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 3e6])


def test_paralyzable_fit_returns_tau():
    counted = RATES * np.exp(-RATES * 2.4e-6)
    tau, residual = lib.paralyzable_fit(RATES, counted)
    assert tau == pytest.approx(2.4e-6, rel=1e-4)
    assert residual == pytest.approx(0, abs=1e-6)


def test_paralyzable_fit_residual_of_a_known_offset():
    # every fraction counted 1 % of the photon rate high: tau moves, and the residual stays under 1 %
    counted = RATES * (np.exp(-RATES * 2.4e-6) + 0.01)
    tau, residual = lib.paralyzable_fit(RATES, counted)
    assert 0 < residual < 0.01
    assert tau == pytest.approx(2.4e-6, rel=0.1)


def test_paralyzable_fit_with_swapped_rates_fails():
    counted = RATES * np.exp(-RATES * 2.4e-6)
    with pytest.raises(MeasureError):
        lib.paralyzable_fit(counted, RATES)


def test_paralyzable_fit_on_bad_input_fails():
    counted = RATES * np.exp(-RATES * 2.4e-6)
    with pytest.raises(MeasureError):
        lib.paralyzable_fit(RATES[:2], counted[:2])
    with pytest.raises(MeasureError):
        lib.paralyzable_fit(RATES, counted[:-1])
    with pytest.raises(MeasureError):
        lib.paralyzable_fit(RATES, np.append(counted[:-1], 0.0))


# ==============================================================================
#  Valleys of a train
# ==============================================================================

def sawtooth(period=5e-6, periods=4, lows=(0.0, -1.0, -3.0, -2.0)):
    # each period falls linearly from 10 to its own low
    time, signal = [], []
    for index in range(periods):
        local = np.linspace(0.0, period, 51)[:-1]
        time += list(index * period + local)
        signal += list(10.0 + (lows[index] - 10.0) * local / local[-1])
    time.append(periods * period)
    signal.append(10.0)
    return np.array(time), np.array(signal)


def test_valleys_give_each_period_its_low():
    time, signal = sawtooth()
    lows = lib.valleys(time, signal, 5e-6 * np.arange(4))
    assert lows == pytest.approx([0.0, -1.0, -3.0, -2.0])


def test_valleys_keep_the_order_of_unequal_lows():
    time, signal = sawtooth(lows=(-2.0, -3.0, -1.0, 0.0))
    lows = lib.valleys(time, signal, 5e-6 * np.arange(4))
    assert lows == pytest.approx([-2.0, -3.0, -1.0, 0.0])


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "starts_outside", "one_start"])
def test_valleys_of_a_missing_or_garbled_waveform_fail(change):
    time, signal = sawtooth()
    starts = 5e-6 * np.arange(4)
    if change == "short":
        time, signal = time[:1], signal[:1]
    elif change == "nan":
        signal[7] = np.nan
    elif change == "backwards":
        time[5], time[6] = time[6], time[5]
    elif change == "starts_outside":
        starts = starts + 1e-3
    else:
        starts = starts[:1]
    with pytest.raises(MeasureError):
        lib.valleys(time, signal, starts)

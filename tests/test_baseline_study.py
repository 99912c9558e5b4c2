# ==============================================================================
#  test_baseline_study.py   servo laws, balance and worst valley
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

import baseline_study as study


# ==============================================================================
#  Balance and noise average
# ==============================================================================

def linear(v):
    return -np.asarray(v) / 10.0


def test_balance_of_linear_law_is_minus_signal_mean():
    signal = np.array([0.0, 0.0, 10.0, 10.0])
    assert study.balance(linear, signal, 0.0) == pytest.approx(-5.0, abs=1e-6)


def test_balance_without_crossing_fails():
    with pytest.raises(study.StudyError):
        study.balance(lambda v: np.ones_like(v), np.zeros(1), 0.0)


def test_noise_average_of_square_is_variance():
    value = study.noise_average(lambda v: np.asarray(v) ** 2, np.zeros(1), 4.0)
    assert value[0] == pytest.approx(16.0, rel=1e-6)


def test_noise_average_leaves_linear_law():
    value = study.noise_average(linear, np.array([3.0]), 4.0)
    assert value[0] == pytest.approx(-0.3, rel=1e-9)


# ==============================================================================
#  Laws
# ==============================================================================

def test_averaging_law_balances_at_vref_and_pulls_three_to_one():
    assert study.averaging(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)
    assert study.averaging(np.array([-1000.0]))[0] == pytest.approx(1.0, rel=1e-9)
    assert study.averaging(np.array([1000.0]))[0] == pytest.approx(-1.0 / 3.0, rel=1e-9)


def test_gated_law_holds_above_level_only():
    below = study.gated(np.array([5.0]), 10.0)[0]
    assert below == pytest.approx(study.averaging(np.array([5.0]))[0])
    assert below < 0.0
    assert study.gated(np.array([40.0]), 10.0)[0] == 0.0
    assert study.gated(np.array([40.0]), 10.0, 0.05)[0] == pytest.approx(0.05 * study.averaging(np.array([40.0]))[0])


def test_quiet_balance_of_gated_law_is_at_vref():
    assert study.balance(lambda v: study.gated(v, 10.0), np.zeros(1), 0.0) == pytest.approx(0.0, abs=1e-6)


# ==============================================================================
#  Train
# ==============================================================================

def test_periodic_train_adds_earlier_pulses():
    long = study.periodic_train(20e-6, points=100)
    assert long[0] == pytest.approx(0.0, abs=1e-9)
    train = study.periodic_train(5e-6, points=100)
    assert train[0] == pytest.approx(study.pulse_at(np.array([5e-6, 10e-6])).sum(), rel=1e-9)


def test_pulse_table_garbled_fails(monkeypatch):
    monkeypatch.setattr(study, "PULSE_MV", (0.0, float("nan"), 1.0))
    with pytest.raises(study.StudyError):
        study.pulse_at(np.array([0.0]))


def test_worst_keeps_sign_in_both_orders():
    assert study.worst([1.0, -3.0, 2.0]) == -3.0
    assert study.worst([2.0, -3.0, 1.0]) == -3.0
    assert study.worst([-1.0, 4.0]) == 4.0
    assert study.worst([4.0, -1.0]) == 4.0


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([])


def test_soft_gate_is_the_averaging_law_at_vref_and_closed_far_above():
    assert study.soft_gate(np.array([0.0]), 12.0, 5.0)[0] == pytest.approx(0.0, abs=1e-12)
    near = study.soft_gate(np.array([-2.0]), 12.0, 5.0)[0]
    scale = (1.0 + np.exp(-12.0 / 5.0)) / (1.0 + np.exp(-14.0 / 5.0))
    assert near == pytest.approx(study.averaging(np.array([-2.0]))[0] * scale, rel=1e-9)
    far = study.soft_gate(np.array([60.0]), 12.0, 5.0)[0]
    assert far < 0.0
    assert abs(far) < 1e-3 * abs(study.averaging(np.array([60.0]))[0])

# ==============================================================================
#  test_model_lib.py   pulse, response and block fits of the model bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import modellib as lib
from modellib import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# ==============================================================================
#  Synthetic pulses
# ==============================================================================

def cr_rc(time, start, amplitude, peak_time):
    # equal time constants: peak of amplitude at start + peak_time
    after = np.clip(time - start, 0, None) / peak_time
    return amplitude * after * np.exp(1 - after)


TIME = np.arange(0, 20e-6, 20e-9)


def test_peak_of_a_cr_rc_pulse():
    signal = 0.3 + cr_rc(TIME, 2e-6, 0.075, 0.95e-6)
    amplitude, peak_time = lib.pulse_peak(TIME, signal, 0.3, 2e-6, 15e-6)
    assert amplitude == pytest.approx(0.075, rel=1e-4)
    assert peak_time == pytest.approx(0.95e-6, abs=2e-9)


def test_falling_pulse_needs_its_polarity():
    signal = 0.28 - cr_rc(TIME, 2e-6, 0.025, 0.3e-6)
    amplitude, peak_time = lib.pulse_peak(TIME, signal, 0.28, 2e-6, 15e-6, polarity=-1)
    assert amplitude == pytest.approx(0.025, rel=1e-3)
    assert peak_time == pytest.approx(0.3e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        lib.pulse_peak(TIME, signal, 0.28, 2e-6, 15e-6)


@pytest.mark.parametrize("first, second", [(0.08, 0.05), (0.05, 0.08)])
def test_larger_of_two_pulses_in_either_order(first, second):
    signal = cr_rc(TIME, 1e-6, first, 0.9e-6) + cr_rc(TIME, 9e-6, second, 0.9e-6)
    amplitude, peak_time = lib.pulse_peak(TIME, signal, 0.0, 0.5e-6, 19e-6)
    assert amplitude == pytest.approx(max(first, second), rel=1e-3)
    assert peak_time == pytest.approx((0.5e-6 if first > second else 8.5e-6) + 0.9e-6, abs=0.05e-6)


def test_peak_at_the_window_edge_fails():
    signal = cr_rc(TIME, 2e-6, 0.075, 0.95e-6)
    with pytest.raises(MeasureError):
        lib.pulse_peak(TIME, signal, 0.0, 2e-6, 2.5e-6)


def test_exponential_tail():
    rise = 1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 0.05e-6)
    signal = 0.28 - 0.003 * rise * np.exp(-np.clip(TIME - 1e-6, 0, None) / 1.5e-6)
    tau = lib.decay_constant(TIME, signal, 0.28, 1e-6, 15e-6, polarity=-1)
    assert tau == pytest.approx(1.5e-6, rel=0.01)


def test_tail_that_does_not_fall_far_enough_fails():
    signal = 0.003 * np.exp(-np.clip(TIME - 1e-6, 0, None) / 20e-6) * (TIME > 1.02e-6)
    signal[TIME > 1.02e-6] *= np.minimum(1, (TIME[TIME > 1.02e-6] - 1.02e-6) / 0.1e-6)
    with pytest.raises(MeasureError):
        lib.decay_constant(TIME, signal, 0.0, 1e-6, 15e-6)


# ==============================================================================
#  CR-RC-RC response
# ==============================================================================

def test_cr_rc_with_equal_constants_peaks_at_one_over_e():
    value, when = lib.response_peak(1e-6, 1e-12, 1e-6)
    assert value == pytest.approx(math.exp(-1), rel=1e-3)
    assert when == pytest.approx(1e-6, rel=1e-3)


def test_rise_constant_round_trip():
    tau1, trise = 1.5e-6, 0.1e-6
    peak_time = tau1 * trise * math.log(tau1 / trise) / (tau1 - trise)
    assert lib.rise_constant(tau1, peak_time) == pytest.approx(trise, rel=1e-6)


def test_rise_constant_outside_its_range_fails():
    with pytest.raises(MeasureError):
        lib.rise_constant(1.5e-6, 1.6e-6)
    with pytest.raises(MeasureError):
        lib.rise_constant(1.5e-6, -0.1e-6)


def test_shaper_constant_round_trip():
    _, peak_time = lib.response_peak(1.5e-6, 0.1e-6, 0.55e-6)
    assert lib.shaper_constant(1.5e-6, 0.1e-6, peak_time) == pytest.approx(0.55e-6, rel=1e-3)


def test_shaper_peak_before_the_csa_peak_fails():
    with pytest.raises(MeasureError):
        lib.shaper_constant(1.5e-6, 0.1e-6, 0.2e-6)


# ==============================================================================
#  Block characteristics
# ==============================================================================

def test_reset_fit_returns_resistance_and_scale():
    swing = np.linspace(0, 0.05, 21)
    current = 0.0275 / 130e6 * np.expm1(swing / 0.0275)
    resistance, scale = lib.reset_fit(current, swing)
    assert resistance == pytest.approx(130e6, rel=1e-3)
    assert scale == pytest.approx(0.0275, rel=1e-3)


def test_reset_fit_on_falling_swing_or_few_points_fails():
    swing = np.linspace(0, 0.05, 21)
    current = 0.0275 / 130e6 * np.expm1(swing / 0.0275)
    with pytest.raises(MeasureError):
        lib.reset_fit(current, -swing)
    with pytest.raises(MeasureError):
        lib.reset_fit(current[:3], swing[:3])


def test_feedback_fit_returns_gain_and_range():
    output = np.linspace(0.002, 0.12, 40)
    swing_in = 0.18 * np.tanh(output / 0.18) / 4.1
    gain, scale = lib.feedback_fit(swing_in, output)
    assert gain == pytest.approx(4.1, rel=1e-3)
    assert scale == pytest.approx(0.18, rel=0.01)


def test_feedback_fit_on_a_falling_output_fails():
    output = np.linspace(0.002, 0.12, 40)
    with pytest.raises(MeasureError):
        lib.feedback_fit(output / 4, -output)


def test_output_limit_at_the_knee():
    swing_in = np.linspace(0, 0.06, 61)
    swing_out = np.where(swing_in < 0.04, 4 * swing_in, 0.16 + 0.2 * (swing_in - 0.04))
    assert lib.output_limit(swing_in, swing_out, 4.0) == pytest.approx(0.16, abs=0.005)


def test_output_without_a_limit_fails():
    swing_in = np.linspace(0, 0.06, 61)
    with pytest.raises(MeasureError):
        lib.output_limit(swing_in, 4 * swing_in, 4.0)


# ==============================================================================
#  Waveform files
# ==============================================================================

def test_repeated_time_keeps_the_later_row():
    wave = lib.read_waveform(CASES / "repeated_time.txt", ["v(out)", "v(vsh)"])
    assert list(wave["time"]) == pytest.approx([0, 1e-8, 2e-8, 3e-8])
    assert wave["v(out)"][2] == pytest.approx(1.2)
    assert wave["v(vsh)"][2] == pytest.approx(0.326)


def test_waveform_garbled_missing_or_going_back_fails(tmp_path):
    rows = (CASES / "repeated_time.txt").read_text().splitlines()
    garbled = rows.copy()
    garbled[3] = garbled[3].replace("e-01", "x-01", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    back = rows[:2] + [rows[3], rows[2]] + rows[4:]
    (tmp_path / "back.txt").write_text("\n".join(back) + "\n")
    short = rows.copy()
    short[2] = " ".join(short[2].split()[:2])
    (tmp_path / "short.txt").write_text("\n".join(short) + "\n")
    for name in ("garbled.txt", "back.txt", "short.txt", "absent.txt"):
        with pytest.raises(MeasureError):
            lib.read_waveform(tmp_path / name, ["v(out)"])
    with pytest.raises(MeasureError):
        lib.read_waveform(CASES / "repeated_time.txt", ["v(thr)"])

# ==============================================================================
#  test_calsearch.py   measurement code of the calibration-timing search bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))

import calsearch
from calsearch import MeasureError


# ==============================================================================
#  Strobe record
# ==============================================================================

def test_strobes_read_in_seconds(tmp_path):
    path = tmp_path / "strobes.txt"
    path.write_text("5425\n10425\n 15425 \n")
    assert calsearch.read_strobes(path) == pytest.approx([5.425e-6, 10.425e-6, 15.425e-6])


@pytest.mark.parametrize("text", ["", "5425\n5425.5\n", "5425\nten\n", "10425\n5425\n", "5425\n5425\n"])
def test_garbled_strobe_record_fails(tmp_path, text):
    path = tmp_path / "strobes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        calsearch.read_strobes(path)


def test_missing_strobe_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        calsearch.read_strobes(tmp_path / "none.txt")


# ==============================================================================
#  Pulse heights
# ==============================================================================

def pulse(time, start, amplitude, tau=1e-6):
    # CR-RC pulse whose peak, at start + tau, is the amplitude
    shifted = np.clip(time - start, 0.0, None)
    return amplitude * (shifted / tau) * np.exp(1 - shifted / tau)


def irregular_time(stop):
    # steps from 5 to 45 ns, as a solver would take them
    steps = 5e-9 + 40e-9 * (0.5 + 0.5 * np.sin(np.arange(200000) * 0.37))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_heights_of_a_train_with_known_peaks():
    time = irregular_time(40e-6)
    strobes = np.array([5e-6, 15e-6, 25e-6])
    signal = 0.3 + pulse(time, 5e-6, 0.040) + pulse(time, 15e-6, 0.030) + pulse(time, 25e-6, 0.020)
    heights = calsearch.pulse_heights(time, signal, strobes)
    assert heights == pytest.approx([0.040, 0.030, 0.020], rel=2e-3)


def test_a_lowered_baseline_lowers_the_height():
    # the second pulse sits on a baseline 5 mV down, so its peak is 5 mV below the first
    time = irregular_time(30e-6)
    strobes = np.array([5e-6, 15e-6])
    signal = 0.3 + pulse(time, 5e-6, 0.040) + pulse(time, 15e-6, 0.040) - 0.005 * (time > 12e-6)
    heights = calsearch.pulse_heights(time, signal, strobes)
    assert heights == pytest.approx([0.040, 0.035], rel=2e-3)


def test_tail_of_a_close_pulse_adds_to_the_next():
    time = irregular_time(20e-6)
    strobes = np.array([5e-6, 8e-6])
    signal = pulse(time, 5e-6, 0.040) + pulse(time, 8e-6, 0.040)
    heights = calsearch.pulse_heights(time, signal, strobes)
    expected = np.max(signal[(time > 8e-6) & (time < 11e-6)])
    assert heights[1] == pytest.approx(expected, rel=1e-3)
    assert heights[1] > heights[0]


def test_a_falling_pulse_has_no_height():
    time = irregular_time(20e-6)
    with pytest.raises(MeasureError):
        calsearch.pulse_heights(time, 0.3 - pulse(time, 5e-6, 0.040), np.array([5e-6]))


def test_a_waveform_that_ends_early_fails():
    time = irregular_time(20e-6)
    with pytest.raises(MeasureError):
        calsearch.pulse_heights(time, pulse(time, 5e-6, 0.04), np.array([5e-6, 19e-6]))


def test_charges_scale_on_the_first_pulse():
    assert calsearch.pulse_charges([0.040, 0.020, 0.044]) == pytest.approx([1117.5, 558.75, 1229.25])


# ==============================================================================
#  Margins and codes
# ==============================================================================

def test_margins_without_noise():
    values = calsearch.margins_me([1117.5, 1100.0], [-40, 80], enc=0.0, seed=1)
    assert values.tolist() == [[40000, 22500], [-80000, -97500]]


def test_margins_repeat_with_the_seed_and_carry_the_noise():
    first = calsearch.margins_me(np.full(4000, 1117.5), [0, 0], enc=140.0, seed=20)
    second = calsearch.margins_me(np.full(4000, 1117.5), [0, 0], enc=140.0, seed=20)
    assert np.array_equal(first, second)
    assert np.std(first / 1000.0) == pytest.approx(140.0, rel=0.05)
    assert not np.array_equal(first[0], first[1])


def test_hex_is_two_complement():
    assert calsearch.hex_lines([-1, 1, -40000]) == ["ffffffff", "00000001", "ffff63c0"]


@pytest.mark.parametrize("offset, code", [(0, 15), (-30, 17), (30, 14), (-23.8, 16), (-400, 31), (370, 0)])
def test_right_code(offset, code):
    assert calsearch.right_code(offset, 23.9) == code


@pytest.mark.parametrize("offset, step", [(400, 23.9), (0, 0.0), (0, -23.9)])
def test_no_right_code(offset, step):
    with pytest.raises(MeasureError):
        calsearch.right_code(offset, step)


def test_code_errors_and_the_worst_in_either_order():
    found = {0: (17, 1280), 1: (12, 1280)}
    errors = calsearch.code_errors(found, [-30, 30], 23.9)
    assert errors == [0, -2]
    assert calsearch.worst(errors) == (2, 1)
    assert calsearch.worst(errors[::-1]) == (2, 1)
    assert calsearch.worst([3, -1]) == (3, 1)
    assert calsearch.worst([-1, 3]) == (3, 1)
    with pytest.raises(MeasureError):
        calsearch.worst([])


# ==============================================================================
#  Bench output
# ==============================================================================

GOOD = "lane 0 code = 17 strobes = 1280\nlane 1 code = 3 strobes = 1280\nlanes = 2\nfailures = 0\n"


def test_lanes_read():
    found, failures = calsearch.parse_lanes(GOOD, 2)
    assert found == {0: (17, 1280), 1: (3, 1280)}
    assert failures == 0


@pytest.mark.parametrize("text", [
    GOOD.replace("lane 1 code = 3 strobes = 1280\n", ""),
    GOOD + "lane 1 code = 3 strobes = 1280\n",
    GOOD.replace("failures = 0\n", ""),
    GOOD.replace("lanes = 2", "lanes = 3"),
    GOOD.replace("code = 3", "code = 32"),
    GOOD.replace("code = 3", "code = x"),
    "",
])
def test_garbled_lanes_fail(text):
    with pytest.raises(MeasureError):
        calsearch.parse_lanes(text, 2)


def test_verilator_version():
    assert calsearch.verilator_major("Verilator 5.046 2026-02-28 rev conda-forge") == 5
    with pytest.raises(MeasureError):
        calsearch.verilator_major("command not found")


# ==============================================================================
#  The bench in Verilator, without pull or noise
# ==============================================================================

def test_searches_find_the_right_code_without_pull(tmp_path):
    # every pulse is the isolated one, so each lane must end on its right code
    binary = calsearch.build(tmp_path)
    first = calsearch.simulate(binary, tmp_path, "strobes",
                               [f"+strobes={calsearch.MAX_STROBES}", "+record=strobes.txt"])
    calsearch.parse_lanes(first, calsearch.LANES)
    strobes = calsearch.read_strobes(tmp_path / "strobes.txt")
    assert len(strobes) == 5 * 256

    charges = np.full(len(strobes), calsearch.HALF_E)
    margins = calsearch.margins_me(charges, calsearch.OFFSETS_E, enc=0.0, seed=1)
    (tmp_path / "margins.hex").write_text("\n".join(calsearch.hex_lines(margins)) + "\n")
    text = calsearch.simulate(binary, tmp_path, "search",
                              [f"+strobes={len(strobes)}", "+margins=margins.hex",
                               f"+step={round(calsearch.STEP_E * 1000)}", "+record=replayed.txt"])
    found, failures = calsearch.parse_lanes(text, calsearch.LANES)
    assert failures == 0
    assert calsearch.code_errors(found, calsearch.OFFSETS_E) == [0] * calsearch.LANES
    assert np.array_equal(calsearch.read_strobes(tmp_path / "replayed.txt"), strobes)

# ==============================================================================
#  test_baselinenoise.py   baseline measures of quiet, train and burst
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import baselinelib as base
import baselinenoise as bench
import trimlib as lib
from trimlib import MeasureError

VDD  = 1.2
VREF = 0.45


# ==============================================================================
#  Arrivals
# ==============================================================================

def test_train_times_are_evenly_spaced():
    times = base.train_times(2e-3, 5e-6, 200)
    assert len(times) == 200
    assert times[0] == pytest.approx(2e-3)
    assert times[-1] == pytest.approx(2e-3 + 199 * 5e-6)


@pytest.mark.parametrize("spacing, count", [(5e-6, 0), (0.0, 10), (-5e-6, 10)])
def test_train_without_pulses_or_spacing_fails(spacing, count):
    with pytest.raises(MeasureError):
        base.train_times(0.0, spacing, count)


def test_poisson_burst_has_its_rate_inside_its_window():
    times = base.poisson_times(2e6, 3e-3, 500e-6, 11)
    assert len(times) == pytest.approx(1000, rel=0.1)
    assert times == sorted(times)
    assert 3e-3 < times[0] and times[-1] < 3.5e-3
    gaps = np.diff(times)
    assert np.mean(gaps) == pytest.approx(0.5e-6, rel=0.1)
    # exponential gaps: their spread equals their mean
    assert np.std(gaps) == pytest.approx(np.mean(gaps), rel=0.15)


def test_poisson_burst_scales_with_rate_and_length():
    assert len(base.poisson_times(1e6, 0.0, 500e-6, 3)) == pytest.approx(500, rel=0.15)
    assert len(base.poisson_times(2e6, 0.0, 250e-6, 3)) == pytest.approx(500, rel=0.15)


def test_poisson_burst_repeats_with_its_seed_only():
    first = base.poisson_times(2e6, 0.0, 100e-6, 11)
    assert first == base.poisson_times(2e6, 0.0, 100e-6, 11)
    assert first != base.poisson_times(2e6, 0.0, 100e-6, 12)


@pytest.mark.parametrize("rate, length", [(0.0, 1e-3), (-1e6, 1e-3), (1e6, 0.0), (float("nan"), 1e-3)])
def test_poisson_burst_refuses_bad_settings(rate, length):
    with pytest.raises(MeasureError):
        base.poisson_times(rate, 0.0, length, 1)


# ==============================================================================
#  Injected current
# ==============================================================================

CHARGE = 2235 * lib.ELECTRON
RISE   = 1e-9
WIDTH  = 9e-9


def test_one_pulse_carries_its_charge_at_its_time():
    corners, current = base.pulse_current([2e-6], CHARGE, RISE, WIDTH)
    assert np.allclose(corners, [2e-6, 2.001e-6, 2.010e-6, 2.011e-6], rtol=0, atol=1e-15)
    assert current.max() == pytest.approx(CHARGE / 10e-9)
    assert current[0] == current[-1] == 0.0
    assert np.trapezoid(current, corners) == pytest.approx(CHARGE, rel=1e-9)


def test_overlapping_pulses_add():
    corners, current = base.pulse_current([1e-6, 1.005e-6], CHARGE, RISE, WIDTH)
    assert current.max() == pytest.approx(2 * CHARGE / 10e-9)
    assert np.trapezoid(current, corners) == pytest.approx(2 * CHARGE, rel=1e-9)
    assert np.all(np.diff(corners) > 0)


def test_a_burst_carries_one_charge_per_arrival():
    times = base.poisson_times(2e6, 3e-3, 500e-6, 11)
    corners, current = base.pulse_current(times, CHARGE, RISE, WIDTH)
    assert np.trapezoid(current, corners) == pytest.approx(len(times) * CHARGE, rel=1e-6)
    assert np.min(np.diff(corners)) >= 0.99e-10
    assert np.all(current >= 0)


@pytest.mark.parametrize("times, charge, rise", [([], CHARGE, RISE), ([1e-6], 0.0, RISE), ([1e-6], -CHARGE, RISE),
                                                 ([1e-6], CHARGE, 0.0), ([1e-6, -1e-6], CHARGE, RISE)])
def test_pulse_current_refuses_bad_pulses(times, charge, rise):
    with pytest.raises(MeasureError):
        base.pulse_current(times, charge, rise, WIDTH)


def test_current_source_starts_at_zero_and_rises_in_time():
    text = base.current_source("IPH", "vbias", "in", [2e-6, 7e-6], CHARGE, RISE, WIDTH)
    lines = text.splitlines()
    assert lines[0] == "IPH vbias in pwl(" and lines[-1] == "+ )"
    numbers = [float(field) for line in lines[1:-1] for field in line[1:].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times[0] == 0.0 and values[0] == 0.0
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(values, times) == pytest.approx(2 * CHARGE, rel=1e-5)


# ==============================================================================
#  Levels
# ==============================================================================

def bump(time, start, height, length=3e-6):
    # raised-cosine pulse of this height, zero outside start to start + length
    phase = np.clip((time - start) / length, 0.0, 1.0)
    return height * 0.5 * (1 - np.cos(2 * math.pi * phase))


def test_pulse_amplitude_is_the_peak_over_the_baseline():
    time = np.linspace(0, 40e-6, 4001)
    signal = VREF + bump(time, 21e-6, 0.075)
    assert base.pulse_amplitude(time, signal, (10e-6, 20e-6), (20e-6, 35e-6)) == pytest.approx(0.075, rel=1e-4)


def test_pulse_amplitude_of_a_falling_pulse_is_no_height():
    time = np.linspace(0, 40e-6, 4001)
    signal = VREF - bump(time, 21e-6, 0.075)
    assert base.pulse_amplitude(time, signal, (10e-6, 20e-6), (20e-6, 35e-6)) == pytest.approx(0.0, abs=1e-9)


def test_pulse_amplitude_outside_the_waveform_fails():
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError):
        base.pulse_amplitude(time, np.zeros_like(time), (10e-6, 20e-6), (20e-6, 35e-6))


def test_window_means_of_a_ramp_on_an_uneven_grid():
    time = np.concatenate([np.linspace(0, 10e-6, 1001), np.linspace(10e-6, 40e-6, 31)[1:]])
    signal = 2e3 * time
    starts, means = base.window_means(time, signal, 0.0, 40e-6, 5e-6)
    assert np.allclose(starts, np.arange(8) * 5e-6, rtol=0, atol=1e-15)
    assert np.allclose(means, 2e3 * (starts + 2.5e-6), rtol=1e-9)


def test_window_means_weight_time_not_samples():
    # many samples at 0 in the first half of the window, few at 1 in the second
    time = np.concatenate([np.linspace(0, 5e-6, 5001), np.linspace(5.001e-6, 10e-6, 3)])
    signal = np.where(time < 5e-6, 0.0, 1.0)
    _, means = base.window_means(time, signal, 0.0, 10e-6, 10e-6)
    assert means[0] == pytest.approx(0.5, abs=1e-3)


def test_window_means_drop_a_partial_window():
    time = np.linspace(0, 12e-6, 1201)
    starts, _ = base.window_means(time, np.ones_like(time), 0.0, 12e-6, 5e-6)
    assert len(starts) == 2


@pytest.mark.parametrize("start, stop, length", [(0.0, 20e-6, 5e-6), (0.0, 4e-6, 5e-6), (0.0, 10e-6, 0.0)])
def test_window_means_outside_the_waveform_or_empty_fail(start, stop, length):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        base.window_means(time, np.zeros_like(time), start, stop, length)


def test_recovery_of_an_exponential_tail():
    time = np.linspace(0, 2e-3, 200001)
    signal = -10e-3 * np.exp(-time / 200e-6)
    starts, means = base.window_means(time, signal, 0.0, 2e-3, 5e-6)
    back = base.recovery(starts, means, 0.0, 1e-3)
    # the window from s has the mean 10 mV exp(-s/tau) 0.9876, within 1 mV from s = 458 us
    assert back["returned"] and back["time"] == pytest.approx(460e-6, abs=1e-9)
    assert back["left"] == pytest.approx(-10e-3 * math.exp(-1997.5e-6 / 200e-6), rel=1e-3)


def test_recovery_is_measured_against_the_quiet_value():
    time = np.linspace(0, 2e-3, 200001)
    signal = 0.8e-3 + 10e-3 * np.exp(-time / 200e-6)
    starts, means = base.window_means(time, signal, 0.0, 2e-3, 5e-6)
    back = base.recovery(starts, means, 0.8e-3, 1e-3)
    assert back["time"] == pytest.approx(460e-6, abs=1e-9)
    assert back["left"] > 0


def test_recovery_waits_for_the_last_excursion():
    starts = np.arange(6) * 5e-6
    assert base.recovery(starts, [5e-3, 0.0, 2e-3, 0.0, 0.0, 0.0], 0.0, 1e-3)["time"] == pytest.approx(15e-6)
    assert base.recovery(starts, [5e-3, 2e-3, 0.0, 0.0, 0.0, 0.0], 0.0, 1e-3)["time"] == pytest.approx(10e-6)
    assert base.recovery(starts, [-5e-3, 0.0, -2e-3, 0.0, 0.0, 0.0], 0.0, 1e-3)["time"] == pytest.approx(15e-6)


def test_recovery_that_never_comes_gives_the_distance_left():
    starts = np.arange(4) * 5e-6
    back = base.recovery(starts, [-9e-3, -6e-3, -4e-3, -3e-3], 0.0, 1e-3)
    assert not back["returned"] and back["time"] is None
    assert back["left"] == pytest.approx(-3e-3)
    assert base.recovery(starts, [9e-3, 6e-3, 4e-3, 3e-3], 0.0, 1e-3)["left"] == pytest.approx(3e-3)


def test_recovery_already_there_is_zero():
    back = base.recovery(np.arange(3) * 5e-6, [0.5e-3, -0.5e-3, 0.2e-3], 0.0, 1e-3)
    assert back == {"returned": True, "time": 0.0, "left": pytest.approx(0.2e-3)}


@pytest.mark.parametrize("starts, means", [([], []), ([0.0, 5e-6], [0.0]), ([0.0, 5e-6], [0.0, float("nan")])])
def test_recovery_refuses_missing_or_garbled_windows(starts, means):
    with pytest.raises(MeasureError):
        base.recovery(starts, means, 0.0, 1e-3)


# ==============================================================================
#  Train levels and threshold
# ==============================================================================

def periodic_train(count=20, spacing=5e-6, height=0.075, valley=0.43, noise=0.0, seed=1):
    stop = (count + 1) * spacing
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    times = [spacing * (index + 0.5) for index in range(count)]
    signal = np.full_like(time, valley)
    for when in times:
        signal += bump(time, when + 0.2e-6, height)
    if noise:
        # white noise through a 0.5 us moving average, about as fast as the shaper's
        raw = np.random.default_rng(seed).standard_normal(len(time) + 49)
        smooth = np.convolve(raw, np.ones(50) / 50, mode="valid")
        signal += smooth / np.std(smooth) * noise
    return time, signal, times, spacing


def test_train_levels_of_a_clean_train():
    time, signal, times, spacing = periodic_train()
    valley, top = base.train_levels(time, signal, times, spacing)
    assert valley == pytest.approx(0.43, abs=1e-9)
    assert top == pytest.approx(0.43 + 0.075, abs=1e-5)


def test_train_levels_are_not_set_by_the_noise_extremes():
    time, signal, times, spacing = periodic_train(noise=4e-3)
    valley, top = base.train_levels(time, signal, times, spacing)
    assert valley == pytest.approx(0.43, abs=2.5e-3)
    assert top == pytest.approx(0.505, abs=2.5e-3)
    # the minimum of each window alone would sit about two sigma low
    lows = [lib.window(time, signal, when, when + spacing)[1].min() for when in times]
    assert np.mean(lows) < 0.43 - 6e-3


def test_train_levels_outside_the_waveform_fail():
    time, signal, times, spacing = periodic_train()
    with pytest.raises(MeasureError):
        base.train_levels(time, signal, times + [times[-1] + 2 * spacing], spacing)
    with pytest.raises(MeasureError):
        base.train_levels(time, signal, [], spacing)


def test_threshold_shift_of_a_pulled_valley():
    # quiet: THR 37.5 mV over the baseline, half of 75 mV; train: valley 20 mV lower
    shift = base.threshold_shift(0.4875, 0.43, 0.505, 0.45, 0.075)
    assert shift["fraction_quiet"] == pytest.approx(0.5)
    assert shift["fraction"] == pytest.approx(57.5 / 75)
    assert shift["shift_pct"] == pytest.approx(20 / 75 * 100)


def test_threshold_shift_is_a_distance_either_way():
    lower = base.threshold_shift(0.4875, 0.43, 0.505, 0.45, 0.075)["shift_pct"]
    higher = base.threshold_shift(0.4875, 0.46, 0.535, 0.45, 0.075)["shift_pct"]
    assert lower == pytest.approx(20 / 75 * 100) and higher == pytest.approx(10 / 75 * 100)
    assert base.threshold_shift(0.4875, 0.45, 0.525, 0.45, 0.075)["shift_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("valley, top, amplitude", [(0.5, 0.5, 0.075), (0.5, 0.43, 0.075), (0.43, 0.5, 0.0),
                                                    (0.43, 0.5, -0.075)])
def test_threshold_shift_refuses_no_pulse(valley, top, amplitude):
    with pytest.raises(MeasureError):
        base.threshold_shift(0.4875, valley, top, 0.45, amplitude)


def test_edges_between_is_half_open():
    edges = [1e-6, 2e-6, 3e-6, 4e-6]
    assert base.edges_between(edges, 2e-6, 4e-6) == 2
    assert base.edges_between(edges, 0.0, 1e-6) == 0
    with pytest.raises(MeasureError):
        base.edges_between(edges, 3e-6, 3e-6)


# ==============================================================================
#  Bench measurement on a synthetic run
# ==============================================================================

AMPLITUDE = 0.075
PULL      = 0.02


def synthetic_run(stop=bench.STOP, missed=(), doubled=(), false_edges=(), tail=10e-3, tau=200e-6, offset=1e-3,
                  slope=0.0):
    # Compact pulses, so that the valley is the baseline itself. The baseline sits at
    # VREF + offset in quiet, PULL lower over the train, and tail lower after the
    # burst, from which it decays.
    time = np.linspace(0, stop, int(round(stop / 20e-9)) + 1)
    vref = np.full_like(time, VREF)
    level = np.full_like(time, VREF + offset)
    train = bench.train_times()
    train_end = train[-1] + bench.SPACING
    inside_train = (time >= train[0]) & (time < train_end)
    level[inside_train] -= PULL + slope * (time[inside_train] - train[0])
    after = time >= bench.BURST[1]
    level[after] -= tail * np.exp(-(time[after] - bench.BURST[1]) / tau)
    vsh = level + bump(time, bench.ISOLATED, AMPLITUDE)
    for index, when in enumerate(train):
        vsh += bump(time, when + 0.2e-6, AMPLITUDE)
    thr = np.full_like(time, VREF + offset + AMPLITUDE / 2)
    out = np.where(vsh > thr, VDD, 0.0)
    for index, when in enumerate(train):
        inside = (time >= when) & (time < when + bench.SPACING)
        if index in missed:
            out[inside] = 0.0
        if index in doubled:
            out[inside & (time >= when + 1.7e-6) & (time < when + 1.72e-6)] = 0.0
    for when in false_edges:
        out[(time >= when) & (time < when + 0.3e-6)] = VDD
    return {"time": time, "v(out)": out, "v(xdut.vsh)": vsh, "v(xdut.thr)": thr, "v(xdut.vref)": vref,
            "v(vdd)": np.full_like(time, VDD)}


def test_measure_on_a_clean_run():
    values = bench.measure(synthetic_run(), AMPLITUDE)
    assert values["pulse_mv"] == pytest.approx(75, rel=1e-3)
    assert values["quiet_mean_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["quiet_window_rms_mv"] == pytest.approx(0.0, abs=1e-2)
    assert values["quiet_false_counts"] == 0
    assert values["train_counted"] == 200
    assert values["train_misses"] == values["train_double_counts"] == 0
    assert values["valley_shift_mv"] == pytest.approx(-20, abs=1e-3)
    assert values["train_height_mv"] == pytest.approx(75, abs=0.01)
    assert values["shift_pct"] == pytest.approx(20 / 75 * 100, abs=0.02)
    assert values["train_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert values["burst_photons"] == len(bench.burst_times())
    assert values["burst_false_counts"] == 0
    assert values["recovered"] == 1
    assert values["recovery_us"] == pytest.approx(460, abs=1e-3)


@pytest.mark.parametrize("slope", [4.0, -2.0])
def test_measure_gives_the_drift_of_the_valley_over_500_us(slope):
    # a baseline that keeps moving by slope V/s through the train
    values = bench.measure(synthetic_run(slope=slope), AMPLITUDE)
    assert values["train_drift_mv"] == pytest.approx(-slope * 500e-6 * 1e3, rel=0.01)


def test_measure_keeps_the_sign_of_the_quiet_offset():
    values = bench.measure(synthetic_run(offset=-2e-3), AMPLITUDE)
    assert values["quiet_mean_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert values["quiet_offset_mv"] == pytest.approx(2.0, abs=1e-3)


def test_measure_finds_false_counts_misses_and_double_counts():
    wave = synthetic_run(missed=(5, 150), doubled=(199,), false_edges=(1.0e-3, 1.9e-3, 3.555e-3, 4.2e-3))
    values = bench.measure(wave, AMPLITUDE)
    assert values["quiet_false_counts"] == 2
    assert values["train_misses"] == 2
    assert values["train_double_counts"] == 1
    assert values["train_counted"] == 199
    # the edge inside the guard after the burst is the burst's own
    assert values["burst_false_counts"] == 1
    assert values["burst_counts"] == 1


def test_measure_reports_a_baseline_that_has_not_returned():
    values = bench.measure(synthetic_run(tail=20e-3, tau=2e-3), AMPLITUDE)
    assert values["recovered"] == 0 and values["recovery_us"] is None
    left = -20 * math.exp(-(bench.STOP - 2.5e-6 - bench.BURST[1]) / 2e-3)
    assert values["recovery_left_mv"] == pytest.approx(left, rel=1e-3)


def test_measure_refuses_a_short_transient():
    with pytest.raises(MeasureError):
        bench.measure(synthetic_run(stop=4e-3), AMPLITUDE)


def test_measure_refuses_a_missing_quiet_amplitude():
    with pytest.raises(MeasureError):
        bench.measure(synthetic_run(), 0.0)


@pytest.mark.parametrize("name", ["baselinenoise_wave_no_vref.txt", "baselinenoise_wave_garbled.txt"])
def test_waveform_without_a_vector_or_garbled_fails(name):
    with pytest.raises(MeasureError):
        lib.read_waveform(CASES / name, bench.VECTORS)


class FakeBench:
    def __init__(self, folder, wave=None):
        self.folder = folder
        self.wave = wave

    def run(self, deck, label):
        if self.wave:
            (self.folder / bench.WAVE).write_text((CASES / self.wave).read_text())
        return ""


def test_run_without_a_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.run(FakeBench(tmp_path), "seed1", 31.5e-9, None, AMPLITUDE)


def test_run_on_a_short_waveform_fails_and_keeps_it(tmp_path):
    with pytest.raises(MeasureError, match="seed1: transient ended"):
        bench.run(FakeBench(tmp_path, "baselinenoise_wave.txt"), "seed1", 31.5e-9, None, AMPLITUDE)
    assert (tmp_path / "baselinenoise_seed1_wave.txt").is_file()
    assert "IPH vbias in pwl(" in (tmp_path / bench.SOURCES).read_text()


def test_waveform_case_reads_back():
    wave = lib.read_waveform(CASES / "baselinenoise_wave.txt", bench.VECTORS)
    assert len(wave["time"]) == 5
    assert wave["v(xdut.vref)"][0] == pytest.approx(0.45)


# ==============================================================================
#  Stimulus and deck
# ==============================================================================

def test_timeline_holds_in_order():
    train = bench.train_times()
    assert bench.PEAK[1] <= bench.QUIET[0]
    assert bench.QUIET[1] - bench.QUIET[0] == pytest.approx(2e-3)
    assert bench.QUIET[1] <= train[0]
    assert train[-1] + bench.SPACING == pytest.approx(bench.BURST[0])
    assert (train[-1] + bench.SPACING - train[0]) == pytest.approx(1e-3)
    assert bench.BURST[1] - bench.BURST[0] == pytest.approx(500e-6)
    assert bench.BURST[1] + bench.GUARD < bench.STOP
    assert (bench.noise_count() - 1) * bench.NOISE_STEP >= bench.STOP * (1 - 1e-9)


def test_deck_stops_where_the_bench_measures():
    assert bench.deck_stop((ROOT / "benches" / bench.DECK).read_text()) == pytest.approx(bench.STOP, rel=1e-9)
    with pytest.raises(MeasureError):
        bench.deck_stop("tran 0.2u 4.55m\n")
    with pytest.raises(MeasureError):
        bench.deck_stop("* no analysis\n")


def test_sources_hold_threshold_step_noise_and_pulses():
    text = bench.sources(31.5e-9, [1e-3, -1e-3, 2e-3])
    assert ".param ith = 3.150000e-08" in text
    assert "VINJ    injs    nz      pwl(0 0 20u 0 20.01u {vstep})" in text
    assert "VNOISE nz 0 pwl(" in text and "IPH vbias in pwl(" in text
    quiet = bench.sources(31.5e-9, None)
    assert "VNOISE  nz      0       0" in quiet


def test_command_exits_non_zero_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "baselinenoise.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr

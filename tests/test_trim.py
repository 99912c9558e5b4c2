# ==============================================================================
#  test_trim.py   threshold and trim measurement of the trim bench
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import trim
import trimlib as lib
from trimlib import MeasureError, OutsideWindow

VDD = 1.2
VECTORS = trim.VECTORS
SPACING = 17e-6


# ==============================================================================
#  Synthetic waveforms
# ==============================================================================

def pulse_train(times, fired, stop, width=2e-6, baseline=0.45, thr=0.48, doubled=()):
    # OUT high for width after each firing pulse; a doubled pulse drops and rises again
    time_axis = np.linspace(0.0, stop, int(round(stop / 20e-9)) + 1)
    out = np.zeros_like(time_axis)
    for index, when in enumerate(times):
        if index in fired:
            out[(time_axis >= when + 0.4e-6) & (time_axis < when + 0.4e-6 + width)] = VDD
        if index in doubled:
            out[(time_axis >= when + 1.0e-6) & (time_axis < when + 1.1e-6)] = 0.0
    wave = {"time": time_axis, "v(out)": out}
    wave["v(xdut.vsh)"] = np.full_like(time_axis, baseline)
    wave["v(xdut.thr)"] = np.full_like(time_axis, thr)
    wave["v(inj)"] = np.zeros_like(time_axis)
    wave["v(in)"] = np.full_like(time_axis, 0.28)
    wave["i(vbias)"] = np.full_like(time_axis, -60e-12)
    return wave


def write_wrdata(path, wave, names=VECTORS):
    rows = [" ".join(["time"] + list(names))]
    for index in range(len(wave["time"])):
        rows.append(" ".join(f"{wave[name][index]:.9e}" for name in ["time"] + list(names)))
    path.write_text("\n".join(rows) + "\n")


# ==============================================================================
#  Headers and logs
# ==============================================================================

HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerCAP.lib cap_wcs_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=3 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_nominal_header_drops_every_mismatch_section():
    text = lib.nominal_header(HEADER)
    assert "_mismatch" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text


def test_nominal_header_keeps_a_nominal_header():
    nominal = lib.nominal_header(HEADER)
    assert lib.nominal_header(nominal) == nominal


def test_nominal_header_without_libraries_fails():
    with pytest.raises(MeasureError):
        lib.nominal_header(".temp 27\n.param vdd=1.2\n")


CLEAN_LOG = """Circuit: * trim nominal_photon
Warning: Model issue on line 779 :
Unknown model type pspnqs103va - ignored
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cinj_deck           =  1.00061e-14
@c.xcinj.c1[capacitance] = 9.961077e-15
"""


def test_clean_log_passes():
    lib.check_log(CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-4, timestep = 1.25e-19: trouble with node xdut.vsh",
    "tran simulation(s) aborted",
    "Note: Transient op started",
])
def test_log_failures_are_caught(line):
    with pytest.raises(MeasureError):
        lib.check_log(CLEAN_LOG + line + "\n")


def test_singular_matrix_before_gmin_stepping_passes():
    lib.check_log(CLEAN_LOG + "Warning: singular matrix:  check nodes xdut.vcsa and vss#branch\n"
                  "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_log_value_reads_both_figures():
    assert lib.log_value(CLEAN_LOG, "cinj_deck") == pytest.approx(1.00061e-14)
    assert lib.log_value(CLEAN_LOG, trim.CINJ_DEVICE) == pytest.approx(9.961077e-15)


def test_log_value_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        lib.log_value(CLEAN_LOG.replace("cinj_deck", "other"), "cinj_deck")
    with pytest.raises(MeasureError):
        lib.log_value("cinj_deck = failed\n", "cinj_deck")
    with pytest.raises(MeasureError):
        lib.log_value("cinj_deck = 1e-14\ncinj_deck = 2e-14\n", "cinj_deck")


# ==============================================================================
#  Waveform files
# ==============================================================================

def test_waveform_round_trip(tmp_path):
    wave = pulse_train([1e-6], {0}, 5e-6)
    write_wrdata(tmp_path / "wave.txt", wave)
    read = lib.read_waveform(tmp_path / "wave.txt", VECTORS)
    assert np.allclose(read["time"], wave["time"])
    assert np.allclose(read["v(out)"], wave["v(out)"])
    assert np.allclose(read["i(vbias)"], wave["i(vbias)"])


def test_waveform_with_garbled_line_fails(tmp_path):
    wave = pulse_train([1e-6], {0}, 5e-6)
    write_wrdata(tmp_path / "wave.txt", wave)
    rows = (tmp_path / "wave.txt").read_text().splitlines()
    rows[40] = rows[40].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        lib.read_waveform(tmp_path / "wave.txt", VECTORS)


def test_waveform_with_short_line_or_missing_column_fails(tmp_path):
    wave = pulse_train([1e-6], {0}, 5e-6)
    write_wrdata(tmp_path / "wave.txt", wave)
    rows = (tmp_path / "wave.txt").read_text().splitlines()
    rows[-1] = " ".join(rows[-1].split()[:3])
    (tmp_path / "short.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        lib.read_waveform(tmp_path / "short.txt", VECTORS)
    write_wrdata(tmp_path / "narrow.txt", wave, VECTORS[:2])
    with pytest.raises(MeasureError):
        lib.read_waveform(tmp_path / "narrow.txt", VECTORS)


def test_waveform_with_time_going_back_fails(tmp_path):
    wave = pulse_train([1e-6], {0}, 5e-6)
    wave["time"] = wave["time"].copy()
    wave["time"][30] = wave["time"][10]
    write_wrdata(tmp_path / "wave.txt", wave)
    with pytest.raises(MeasureError):
        lib.read_waveform(tmp_path / "wave.txt", VECTORS)


def test_empty_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    with pytest.raises(MeasureError):
        lib.read_waveform(tmp_path / "wave.txt", VECTORS)


# ==============================================================================
#  Edges, charge and averages
# ==============================================================================

def test_rising_edges_are_interpolated_and_ignore_falling_ones():
    time_axis = np.linspace(0.0, 10.0, 11)
    signal = np.array([0, 0, 1, 1, 1, 0, 0, 0.25, 0.75, 1, 0], dtype=float)
    assert lib.rising_edges(time_axis, signal, 0.5) == pytest.approx([1.5, 7.5])


def test_carried_charge_follows_the_voltage_across_the_cap():
    time_axis = np.linspace(0.0, 100e-9, 101)
    source = np.where(time_axis > 20e-9, 35.8e-3, 0.0)
    node = np.where(time_axis > 20e-9, 0.2e-3, 0.0)
    charge = 10e-15 * (35.8e-3 - 0.2e-3) / lib.ELECTRON
    assert lib.carried_charge(time_axis, source, node, 10e-15, 10e-9, 90e-9) == pytest.approx(charge, rel=1e-9)
    assert lib.carried_charge(time_axis, node, source, 10e-15, 10e-9, 90e-9) == pytest.approx(-charge, rel=1e-9)
    with pytest.raises(MeasureError):
        lib.carried_charge(time_axis, source, node, 10e-15, 10e-9, 200e-9)


def test_mean_over_and_window_bounds():
    time_axis = np.linspace(0.0, 1.0, 101)
    signal = 2.0 * time_axis
    assert lib.mean_over(time_axis, signal, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        lib.mean_over(time_axis, signal, 0.5, 1.5)
    with pytest.raises(MeasureError):
        lib.value_at(time_axis, signal, -0.1)


# ==============================================================================
#  Staircase
# ==============================================================================

def test_staircase_times_follow_the_spacing():
    times = lib.staircase([100.0, 300.0, 200.0], 400e-6, 17e-6)
    assert times == pytest.approx([400e-6, 417e-6, 434e-6])


def test_staircase_rejects_nothing_or_negative_charge():
    with pytest.raises(MeasureError):
        lib.staircase([], 400e-6, 17e-6)
    with pytest.raises(MeasureError):
        lib.staircase([100.0, -5.0], 400e-6, 17e-6)


def test_staircase_levels_add_up_and_hold():
    assert lib.staircase_levels([100.0, 300.0, 200.0], 5) == pytest.approx([100.0, 400.0, 600.0, 600.0, 600.0])
    assert lib.staircase_levels([300.0, 100.0], 2) == pytest.approx([300.0, 400.0])
    with pytest.raises(MeasureError):
        lib.staircase_levels([100.0, 300.0, 200.0], 2)
    with pytest.raises(MeasureError):
        lib.staircase_levels([100.0, 0.0], 4)
    with pytest.raises(MeasureError):
        lib.staircase_levels([], 4)


def test_staircase_source_steps_at_each_pulse():
    text = lib.staircase_source("VINJ", "injs", "0", 30e-6, 17e-6, 10e-9, 3)
    assert text.startswith("VINJ injs 0 pwl(")
    assert text.rstrip().endswith(")")
    entries = re.findall(r"([0-9.]+)u (0|\{(q\d)\*echarge/cinj\})", text)
    instants = [float(when) for when, _, _ in entries]
    assert "pwl(\n+ 0 0  30.000000u 0  " in text
    assert instants == pytest.approx([30.0, 30.01, 47.0, 47.01, 64.0, 64.01])
    assert [name for _, _, name in entries] == ["", "q1", "q1", "q2", "q2", "q3"]
    with pytest.raises(MeasureError):
        lib.staircase_source("VINJ", "injs", "0", 30e-6, 17e-6, 10e-9, 0)


def corners(text):
    words = text.split()
    return list(zip(words[::2], words[1::2]))


def test_staircase_alter_keeps_the_corners_of_the_source():
    source = lib.staircase_source("VINJ", "injs", "0", 30e-6, 17e-6, 10e-9, 3, ["0"] * 3)
    held = corners(" ".join(line[1:] for line in source.splitlines()[1:-1]))
    command = lib.staircase_alter("vinj", [0.016, 0.032, 0.032], 30e-6, 17e-6, 10e-9)
    assert command.startswith("alter @vinj[pwl] = [ ") and command.endswith(" ]")
    altered = corners(command[command.index("= [") + 3:-1])
    assert [when for when, _ in altered] == [when for when, _ in held]
    assert {level for _, level in held} == {"0"}
    assert [float(level) for _, level in altered] == [0.0, 0.0, 0.016, 0.016, 0.032, 0.032, 0.032]
    with pytest.raises(MeasureError):
        lib.staircase_alter("vinj", [0.016, math.nan], 30e-6, 17e-6, 10e-9)
    with pytest.raises(MeasureError):
        lib.staircase_alter("vinj", [], 30e-6, 17e-6, 10e-9)
    with pytest.raises(MeasureError):
        lib.staircase_source("VINJ", "injs", "0", 30e-6, 17e-6, 10e-9, 3, ["0"] * 2)


def test_coarse_step_balances_both_passes():
    assert lib.coarse_step(250, 4) == pytest.approx(math.sqrt(2000))
    assert lib.coarse_step(1, 4) == 4


def test_tail_settled_finds_the_last_excursion():
    time_axis = np.linspace(0.0, 60e-6, 6001)
    x = time_axis / 1e-6
    tail = 0.05 * x * np.exp(1 - x) - 2e-3 * np.exp(-((x - 20.0) / 3.0) ** 2)
    settled = lib.tail_settled(time_axis, 0.45 + tail, 0.45, 0.0, 0.1e-3)
    undershoot_end = 20.0 + 3.0 * math.sqrt(math.log(2e-3 / 0.1e-3))
    assert settled * 1e6 == pytest.approx(undershoot_end, abs=0.02)
    assert lib.tail_settled(time_axis, np.full_like(time_axis, 0.45), 0.45, 5e-6, 0.1e-3) == 5e-6
    with pytest.raises(MeasureError):
        lib.tail_settled(time_axis, 0.45 + 1e-3 * x / 60, 0.45, 0.0, 0.1e-3)


def test_settled_difference_waits_for_an_exponential_step():
    # THR 10 mV above its final 40 mV over a 0.45 V baseline, falling with 5 us
    time_axis = np.linspace(0.0, 200e-6, 4001)
    thr = 0.49 + 10e-3 * np.exp(-time_axis / 5e-6)
    vsh = np.full_like(time_axis, 0.45)
    value, settled = lib.settled_difference(time_axis, thr, vsh, 150e-6, 5e-6, 10e-6, 5e-6)
    assert settled and value == pytest.approx(0.04, abs=1e-7)
    # at 40 us the mean over its last 5 us stands 5.8 uV above the final value, 37 uV below the one 10 us earlier
    value, settled = lib.settled_difference(time_axis, thr, vsh, 40e-6, 5e-6, 10e-6, 5e-6)
    assert not settled and value > 0.04
    value, settled = lib.settled_difference(time_axis, vsh, thr, 150e-6, 5e-6, 10e-6, 5e-6)
    assert settled and value == pytest.approx(-0.04, abs=1e-7)


def test_settled_difference_outside_the_waveform_fails():
    time_axis = np.linspace(0.0, 20e-6, 401)
    flat = np.full_like(time_axis, 0.45)
    with pytest.raises(MeasureError):
        lib.settled_difference(time_axis, flat, flat, 30e-6, 5e-6, 10e-6, 5e-6)
    with pytest.raises(MeasureError):
        lib.settled_difference(time_axis, flat, flat, 12e-6, 5e-6, 10e-6, 5e-6)


def test_coarse_and_fine_charges():
    coarse = lib.coarse_charges(-200.0, 1000.0, 100.0)
    assert coarse[0] == pytest.approx(100.0)
    assert coarse[-1] >= 1000.0
    assert np.allclose(np.diff(coarse), 100.0)
    fine = lib.fine_charges(700.0, 800.0, 4.0)
    assert fine[0] == pytest.approx(700.0) and fine[-1] == pytest.approx(800.0)
    assert max(np.diff(fine)) <= 4.0 + 1e-9
    fine = lib.fine_charges(700.0, 798.0, 4.0)
    assert max(np.diff(fine)) <= 4.0 + 1e-9 and fine[-1] == pytest.approx(798.0)
    with pytest.raises(MeasureError):
        lib.fine_charges(800.0, 700.0, 4.0)


# ==============================================================================
#  Firing
# ==============================================================================

def test_first_firing_pulse_of_a_staircase():
    spacing = 17e-6
    times = [400e-6 + index * spacing for index in range(8)]
    wave = pulse_train(times, {3, 4, 5, 6, 7}, times[-1] + spacing)
    edges = lib.rising_edges(wave["time"], wave["v(out)"], VDD / 2)
    counts = lib.edges_per_pulse(edges, times, spacing)
    assert counts == [0, 0, 0, 1, 1, 1, 1, 1]
    assert lib.first_firing(counts) == 3
    charges = [500.0 + 100.0 * index for index in range(8)]
    assert lib.bracket(charges, counts) == (700.0, 800.0)


def test_first_firing_rejects_a_miss_after_firing():
    with pytest.raises(MeasureError):
        lib.first_firing([0, 0, 1, 0, 1])
    with pytest.raises(MeasureError):
        lib.first_firing([0, 1, 1, 2, 1])


def test_first_firing_outside_the_window():
    with pytest.raises(OutsideWindow):
        lib.first_firing([0, 0, 0, 0])
    with pytest.raises(OutsideWindow):
        lib.first_firing([1, 1, 1])


def test_staircase_counts_on_a_synthetic_run():
    times = [trim.LEAD + index * SPACING for index in range(6)]
    wave = pulse_train(times, {2, 3, 4, 5}, times[-1] + SPACING)
    assert trim.staircase_counts(wave, times, SPACING, VDD) == [0, 0, 1, 1, 1, 1]
    doubled = pulse_train(times, {2, 3, 4, 5}, times[-1] + SPACING, doubled={3})
    assert trim.staircase_counts(doubled, times, SPACING, VDD) == [0, 0, 1, 2, 1, 1]
    with pytest.raises(MeasureError):
        lib.first_firing(trim.staircase_counts(doubled, times, SPACING, VDD))


def test_staircase_counts_rejects_out_still_high_or_a_moving_baseline():
    times = [trim.LEAD + index * SPACING for index in range(6)]
    stuck = pulse_train(times, {2, 3, 4, 5}, times[-1] + SPACING, width=1.5 * SPACING)
    with pytest.raises(MeasureError):
        trim.staircase_counts(stuck, times, SPACING, VDD)
    drifting = pulse_train(times, {2, 3, 4, 5}, times[-1] + SPACING)
    drifting["v(xdut.vsh)"] = 0.45 + 20.0 * (drifting["time"] - trim.LEAD)
    with pytest.raises(MeasureError):
        trim.staircase_counts(drifting, times, SPACING, VDD)


def test_quiet_state_needs_out_low_and_a_settled_baseline():
    times = [trim.LEAD]
    wave = pulse_train(times, set(), trim.LEAD + SPACING)
    state = trim.quiet_state(wave, trim.LEAD, VDD)
    assert state["baseline"] == pytest.approx(0.45)
    assert state["thr"] == pytest.approx(0.48)
    assert state["leak"] == pytest.approx(60e-12)
    wave["v(out)"][(wave["time"] > trim.LEAD - 10e-6) & (wave["time"] < trim.LEAD - 9e-6)] = VDD
    with pytest.raises(MeasureError):
        trim.quiet_state(wave, trim.LEAD, VDD)
    assert trim.quiet_state(wave, trim.LEAD, VDD, out_low=False)["baseline"] == pytest.approx(0.45)
    wave["v(xdut.vsh)"] = 0.45 + 30.0 * (wave["time"] - trim.LEAD)
    with pytest.raises(MeasureError):
        trim.quiet_state(wave, trim.LEAD, VDD, out_low=False)


# ==============================================================================
#  Operating point
# ==============================================================================

PRINT_ALL = """ngspice 12 -> print all
cnt = 1.080000e+00
in = 3.369090e-01
vbias#branch = -6.12000e-11
n.xdut.xbias.xcfp1.nsg13_hv_pmos#bi = 1.080000e+00
xdut.thr = 3.073937e-01
xdut.xbias.xcbl.1 = 4.8e-01
"""


def test_operating_point_values_keep_the_nodes_only():
    values = lib.operating_point_values(PRINT_ALL)
    assert values == {"cnt": 1.08, "in": 0.336909, "xdut.thr": 0.3073937, "xdut.xbias.xcbl.1": 0.48}


@pytest.mark.parametrize("text", ["", "vdd#branch = -2e-5\n", "in = nan\n", "in = failed\n", "in = -nan\n"])
def test_operating_point_values_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        lib.operating_point_values(text)


def test_nodeset_lines_name_every_node():
    lines = lib.nodeset_lines({"xdut.thr": 0.3073937, "in": 0.336909}).splitlines()
    assert lines == [".nodeset v(in) = 3.369090000e-01", ".nodeset v(xdut.thr) = 3.073937000e-01"]


def test_check_settled_returns_the_start():
    start = {"thr": 0.3074, "baseline": 0.2722}
    end = {"thr": 0.3074 + 20e-6, "baseline": 0.2722 - 20e-6}
    assert lib.check_settled(start, end, 50e-6, 10e-6) == start


@pytest.mark.parametrize("moved", [80e-6, -80e-6])
def test_check_settled_names_the_node_that_moved(moved):
    start = {"thr": 0.3074, "baseline": 0.2722}
    with pytest.raises(MeasureError, match="baseline moved 0.080 mV in 10 us"):
        lib.check_settled(start, {"thr": 0.3074, "baseline": 0.2722 + moved}, 50e-6, 10e-6)
    with pytest.raises(MeasureError, match="thr moved"):
        lib.check_settled(start, {"thr": 0.3074 + moved, "baseline": 0.2722 + moved / 2}, 50e-6, 10e-6)
    with pytest.raises(MeasureError):
        lib.check_settled(start, {"thr": 0.3074}, 50e-6, 10e-6)


# ==============================================================================
#  Peaking time
# ==============================================================================

def gaussian_pulse(start, peaking, height=30e-3, baseline=0.27, step=10e-9):
    time_axis = np.arange(0.0, start + 10e-6, step)
    centre = start + 0.5 * trim.RISE + peaking
    return time_axis, baseline + height * np.exp(-((time_axis - centre) / 0.4e-6) ** 2)


@pytest.mark.parametrize("peaking", [0.9e-6, 1.15e-6])
def test_peaking_time_of_a_symmetric_pulse(peaking):
    time_axis, signal = gaussian_pulse(30e-6, peaking)
    measured = lib.peaking_time(time_axis, signal, 0.27, 30e-6, trim.RISE, 38e-6)
    assert measured == pytest.approx(peaking, abs=1e-9)


def test_peaking_time_of_a_cr_rc_pulse():
    time_axis = np.arange(0.0, 40e-6, 20e-9)
    x = np.clip((time_axis - 30e-6) / 1e-6, 0.0, None)
    signal = 0.27 + 30e-3 * x * np.exp(1 - x)
    measured = lib.peaking_time(time_axis, signal, 0.27, 30e-6, trim.RISE, 39e-6)
    assert measured == pytest.approx(1e-6, abs=5e-9)


def test_peaking_time_without_a_whole_pulse_fails():
    time_axis, signal = gaussian_pulse(30e-6, 1e-6)
    with pytest.raises(MeasureError):
        lib.peaking_time(time_axis, 0.54 - signal, 0.27, 30e-6, trim.RISE, 38e-6)
    with pytest.raises(MeasureError):
        lib.peaking_time(time_axis, signal, 0.27, 30e-6, trim.RISE, 31e-6)
    with pytest.raises(MeasureError):
        lib.peaking_time(time_axis, signal, 0.27, 30e-6, trim.RISE, 50e-6)


def test_first_peaking_needs_a_quiet_first_pulse():
    time_axis, signal = gaussian_pulse(trim.LEAD, 1e-6)
    data = {"time": time_axis, "v(xdut.vsh)": signal}
    measured = trim.first_peaking(data, [trim.LEAD], [0], SPACING, 0.27)
    assert measured == pytest.approx(1e-6, abs=1e-9)
    assert trim.first_peaking(data, [trim.LEAD], [1], SPACING, 0.27) is None


# ==============================================================================
#  Global threshold and trim
# ==============================================================================

def linear_thr(ith):
    return 0.40 + 150e3 * ith * (1 + 16 / 70)


@pytest.mark.parametrize("first, second", [(200e-9, 300e-9), (300e-9, 200e-9)])
def test_solve_ith_on_a_linear_thr(first, second):
    target = 0.47
    expected = (target - 0.40) / (150e3 * (1 + 16 / 70))
    ith = lib.solve_ith(first, linear_thr(first), second, linear_thr(second), target)
    assert ith == pytest.approx(expected, rel=1e-9)


def test_solve_ith_rejects_flat_falling_or_negative_lines():
    with pytest.raises(MeasureError):
        lib.solve_ith(200e-9, 0.45, 300e-9, 0.45, 0.47)
    with pytest.raises(MeasureError):
        lib.solve_ith(200e-9, 0.46, 300e-9, 0.45, 0.47)
    with pytest.raises(MeasureError):
        lib.solve_ith(200e-9, 0.45, 300e-9, 0.46, 0.30)
    with pytest.raises(MeasureError):
        lib.solve_ith(200e-9, 0.45, 200e-9, 0.46, 0.47)


def test_probe_ratio_points_toward_the_target():
    assert lib.probe_ratio(0.50, 0.47) == 0.8
    assert lib.probe_ratio(0.45, 0.47) == 1.25


def test_predicted_threshold_from_thr_and_baseline():
    assert lib.predicted_threshold(0.4836, 0.45, 30e-6) == pytest.approx(1120.0)
    with pytest.raises(MeasureError):
        lib.predicted_threshold(0.45, 0.4836, 30e-6)
    with pytest.raises(MeasureError):
        lib.predicted_threshold(0.4836, 0.45, 0.0)
    with pytest.raises(MeasureError):
        lib.predicted_threshold(0.4836, 0.45, -30e-6)


def test_second_code_looks_toward_the_target():
    assert lib.second_code(1200.0, 1000.0) == 24
    assert lib.second_code(1000.0, 1200.0) == 8


def test_dac_step_in_both_directions():
    assert lib.dac_step(1000.0, 1360.0, 24) == pytest.approx(45.0)
    assert lib.dac_step(1000.0, 640.0, 8) == pytest.approx(45.0)
    with pytest.raises(MeasureError):
        lib.dac_step(1000.0, 640.0, 24)
    with pytest.raises(MeasureError):
        lib.dac_step(1000.0, 1000.0, 16)


@pytest.mark.parametrize("target, threshold, step, code", [
    (1117.0, 1117.0, 45.0, 16),
    (1117.0, 1000.0, 45.0, 19),
    (1000.0, 1117.0, 45.0, 13),
    (1117.0, 1117.0 - 2.5 * 45.0, 45.0, 19),
    (1117.0, 1117.0 + 2.5 * 45.0, 45.0, 13),
    (1117.0, 1117.0 - 2.4 * 45.0, 45.0, 18),
    (3000.0, 1000.0, 45.0, 31),
    (100.0, 1500.0, 45.0, 0),
])
def test_nearest_code(target, threshold, step, code):
    assert lib.nearest_code(target, threshold, step) == code


def test_nearest_code_needs_a_positive_step():
    with pytest.raises(MeasureError):
        lib.nearest_code(1117.0, 1000.0, -45.0)


def test_format_figures_refuses_a_missing_value():
    assert lib.format_figures({"code": 17, "step_e": 44.5}) == "code = 17\nstep_e = 44.5"
    with pytest.raises(MeasureError):
        lib.format_figures({"thr_trimmed_e": math.nan})
    with pytest.raises(MeasureError):
        lib.format_figures({"thr_trimmed_e": None})


# ==============================================================================
#  Command
# ==============================================================================

# Both fakes answer the bench through the pipe as ngspice -p does, line by line up to each echo.
FAKE_NGSPICE = """#!/usr/bin/env python3
import shutil, sys
from pathlib import Path
log = Path("fake.log").read_text()
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] in ("tran", "resume"):
        print(log, flush=True)
    elif words[0] == "wrdata":
        shutil.copy("fake.txt", words[1])
    elif words[0] == "print" and words[1].startswith("@"):
        print("".join(row for row in log.splitlines(True) if row.startswith("@")), flush=True)
    elif words[0] == "print" and words[1] == "cinj_deck":
        rows = [row for row in log.splitlines(True) if row.startswith("cinj_deck ")]
        print("".join(rows) or "Warning from checkvalid: vector cinj_deck is not available", flush=True)
    elif words[0] == "print":
        print(f"{words[1]} = 0", flush=True)
    elif words[0] == "quit":
        break
"""


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "cells" / "channel.spice").write_text("* channel\n")
    (root / "benches" / "frontend.inc").write_text("* frontend\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(HEADER)
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.chdir(root)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    write_wrdata(run / "fake.txt", pulse_train([trim.LEAD], {0}, trim.LEAD + SPACING))
    return run


def test_bench_reads_a_clean_run(fake_bench):
    (fake_bench / "fake.log").write_text(CLEAN_LOG)
    bench = trim.Bench()
    assert "mos_tt\n" in bench.nominal.read_text()
    with trim.Session(bench, "photon", bench.header, SPACING) as session:
        data, times = session.transient("photon", 200e-9, 16, [1000.0], trim.STAIR_STEPS)
    assert data["cinj_scale"] == pytest.approx(9.961077e-15 / 1.00061e-14)
    assert times == pytest.approx([trim.LEAD])
    spiceinit = (fake_bench / ".spiceinit").read_text()
    assert spiceinit.count("osdi ") == 2
    assert f"setcs sourcepath = ( {Path.cwd()} )" in spiceinit
    deck = (fake_bench / "trim_01_photon.sp").read_text()
    assert ".param ith = " in deck and ".param trim = 16" in deck and ".param q" not in deck
    assert ".csparam cinj_deck = 'cinj'" in deck and ".meas" not in deck
    assert f".include {fake_bench / 'header.spice'}" in deck
    assert ".save " + " ".join(trim.VECTORS) in deck and "vbld" not in deck
    assert "cinj_deck" in (fake_bench / "trim_01_photon.log").read_text()
    assert (fake_bench / "trim_01_photon_photon.txt").is_file()


def test_bench_fails_on_a_log_without_cinj(fake_bench):
    (fake_bench / "fake.log").write_text(CLEAN_LOG.replace("@c.xcinj.c1[capacitance]", "@c.other"))
    bench = trim.Bench()
    with pytest.raises(MeasureError):
        with trim.Session(bench, "photon", bench.header, SPACING) as session:
            session.transient("photon", 200e-9, 16, [1000.0], trim.STAIR_STEPS)


@pytest.mark.parametrize("line", ["", "cinj_deck = failed\n", "cinj_deck = 0\n", "cinj_deck = -1e-14\n"])
def test_bench_fails_without_the_deck_cinj(fake_bench, line):
    (fake_bench / "fake.log").write_text(CLEAN_LOG.replace("cinj_deck           =  1.00061e-14\n", line))
    bench = trim.Bench()
    with pytest.raises(MeasureError, match="cinj_deck|Cinj"):
        with trim.Session(bench, "photon", bench.header, SPACING):
            pass


def test_bench_fails_when_the_mismatch_draw_changes(fake_bench):
    (fake_bench / "fake.log").write_text(CLEAN_LOG)
    bench = trim.Bench()
    with trim.Session(bench, "first", bench.header, SPACING) as session:
        session.transient("photon", 200e-9, 16, [1000.0], trim.STAIR_STEPS)
    (fake_bench / "fake.log").write_text(CLEAN_LOG.replace("9.961077e-15", "9.971077e-15"))
    with trim.Session(bench, "nominal", bench.nominal, SPACING) as session:
        session.transient("photon", 200e-9, 16, [1000.0], trim.STAIR_STEPS)
    with pytest.raises(MeasureError):
        with trim.Session(bench, "again", bench.header, SPACING) as session:
            session.transient("photon", 200e-9, 16, [1000.0], trim.STAIR_STEPS)


def test_bench_fails_on_a_short_transient(fake_bench):
    (fake_bench / "fake.log").write_text(CLEAN_LOG)
    bench = trim.Bench()
    with pytest.raises(MeasureError):
        with trim.Session(bench, "photon", bench.header, SPACING) as session:
            session.transient("photon", 200e-9, 16, [1000.0, 1000.0], trim.STAIR_STEPS)


def test_bench_fails_when_ngspice_ends_early(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text("#!/usr/bin/env python3\nprint('Error: cannot load')\n")
    bench = trim.Bench()
    with pytest.raises(MeasureError, match="ngspice"):
        with trim.Session(bench, "photon", bench.header, SPACING):
            pass


def test_signoff_run_names_the_missing_variable(fake_bench, monkeypatch):
    run = lib.SignoffRun("SIGNOFF_VDD")
    assert run.folder == fake_bench.resolve() and run.environment["SIGNOFF_VDD"] == "1.2"
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not set"):
        lib.SignoffRun("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST is not set"):
        lib.SignoffRun()


def test_bench_fails_without_its_channel(fake_bench):
    (Path.cwd() / "cells" / "channel.spice").unlink()
    with pytest.raises(MeasureError, match="channel.spice is missing"):
        trim.Bench()


def test_spiceinit_loads_the_kit_models_then_the_settings_then_the_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = lib.spiceinit(Path("/project"), ["set numdgt=10"]).splitlines()
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    assert lines == [f"osdi '{models / 'psp103.osdi'}'", f"osdi '{models / 'r3_cmc.osdi'}'",
                     "set numdgt=10", "setcs sourcepath = ( /project )"]


def test_spiceinit_without_a_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        lib.spiceinit(Path("/project"))
    monkeypatch.setenv("PDK_ROOT", " ")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        lib.kit_root()


def test_bench_without_a_kit_root_fails(fake_bench, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        trim.Bench()


def test_command_exits_non_zero_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "trim.py")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ==============================================================================
#  Whole command on a behavioural channel
# ==============================================================================

# Linear channel: 30 uV/e at the shaper, THR = VREF + RTH ITH (1 + code/70), and a
# mismatch header adds a comparator offset of 200 e and shrinks Cinj by 0.4 %.
# Parameters change on reset only, a reset drops the staircase and the supply's hold,
# and a run pauses at its stop condition. Every command is kept in fake_commands.txt.
FAKE_CHANNEL = r"""#!/usr/bin/env python3
import re, sys
from pathlib import Path
import numpy as np

GAIN, BASELINE, VREF, RTH, UNITS, TAU, RISE = 30e-6, 0.45, 0.40, 150e3, 70, 1e-6, 10e-9
TAU_THR = 5e-6
deck = Path(sys.argv[-1]).read_text()
header = Path(re.search(r"^\.include (\S+)", deck, re.M).group(1)).read_text()
sample = "_mismatch" in header
nodeset = "trim_nodeset.inc" in deck
scale = 0.996 if sample else 1.0
offset = 200 * GAIN if sample else 0.0
params = {name: float(value) for name, value in re.findall(r"^\.param (\w+) = (\S+)", deck, re.M)}
pending = {}
block = re.search(r"^VINJ injs 0 pwl\((.*?)^\+ \)", deck, re.M | re.S).group(1).replace("+", " ").split()
CINJ, ELECTRON = 1.0e-14, 1.602176634e-19

def corners(words):
    return [(float(when[:-1]) * 1e-6 if when.endswith("u") else float(when), float(level) * CINJ / ELECTRON)
            for when, level in zip(words[::2], words[1::2])]

held = corners(block)
source, powered = held, False
wave, pause, now = None, None, None
option_seen = False
adjusted = False
commands = open("fake_commands.txt", "a")

def threshold():
    return VREF + RTH * params["ith"] * (1 + params["trim"] / UNITS)

def channel(stop):
    levels = source
    edges = [(levels[index][0], (levels[index + 1][1] - levels[index][1]) * scale)
             for index in range(len(levels) - 1) if levels[index + 1][1] > levels[index][1]]
    edges = [edge for edge in edges if edge[0] < stop]
    time = np.linspace(0.0, stop, int(stop / 50e-9) + 1)
    time = np.unique(np.round(np.concatenate(
        [time, [when + part * RISE for when, _ in edges for part in (0.0, 0.5, 1.0)]]) * 1e12) / 1e12)
    time = time[time <= stop]
    thr = threshold()
    vsh = np.full_like(time, BASELINE)
    out = np.zeros_like(time)
    inj = np.zeros_like(time)
    for when, charge in edges:
        after = time > when
        x = (time[after] - when) / TAU
        vsh[after] += GAIN * charge * x * np.exp(1 - x)
        if BASELINE + GAIN * charge > thr + offset:
            out[(time > when + 0.5e-6) & (time < when + 2e-6)] = 1.2
        inj[time >= when + RISE] += charge * 1.602176634e-19 / 1.0e-14
    return {"time": time, "v(out)": out, "v(xdut.vsh)": vsh, "v(xdut.thr)": np.full_like(time, thr),
            "v(inj)": inj, "v(in)": np.full_like(time, 0.28), "i(vbias)": np.full_like(time, -60e-12)}

def upto():
    return wave["time"] <= now

for line in sys.stdin:
    commands.write(line)
    commands.flush()
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alter" and words[1] == "@vinj[pwl]":
        source = corners(words[words.index("[") + 1:-1])
    elif words[0] == "alter" and words[1] == "@vdd[pwl]":
        powered = True
    elif words[0] == "alter" and words[1] == "@iadj[dc]":
        # THR moves to the stepped ITH's level with TAU_THR from the paused instant
        adjusted = True
        params["ith"] += float(words[3])
        final = threshold()
        params["ith"] -= float(words[3])
        later = wave["time"] > now
        start = float(np.interp(now, wave["time"], wave["v(xdut.thr)"]))
        wave["v(xdut.thr)"][later] = final + (start - final) * np.exp(-(wave["time"][later] - now) / TAU_THR)
    elif words[0] == "print" and words[1] == "cinj_deck":
        print(f"cinj_deck = {CINJ:.17e}", flush=True)
    elif words[0] == "alterparam":
        pending[words[1]] = float(words[3])
    elif words[0] == "reset":
        params.update(pending)
        pending.clear()
        wave = None
        source, powered = held, False
        option_seen = False
        adjusted = False
    elif words[0] == "option":
        option_seen = True
    elif words[0] == "delete":
        pause = None
    elif words[0] == "stop":
        pause = float(words[4])
    elif words[0] == "op":
        if UNSOLVED:
            print("Warning: source stepping failed", flush=True)
            continue
        print("Doing analysis at TEMP = 27.000000")
    elif words[0] == "tran" and not powered:
        print("Error: VDD still ramps from 0 V", flush=True)
    elif words[0] == "tran":
        tmax, stop = float(words[4]), float(words[2])
        if UNSOLVED:
            print("Warning: source stepping failed", flush=True)
            continue
        if STALL:
            print("doAnalyses: TRAN:  Timestep too small; time = 1e-05", flush=True)
            continue
        wave = channel(stop)
        now = stop if pause is None else wave["time"][np.argmax(wave["time"] > pause)]
        print("cinj_deck = 1.0e-14", flush=True)
    elif words[0] == "resume":
        if adjusted and SEARCH_STALL:
            print("doAnalyses: TRAN:  Timestep too small; time = 1e-04", flush=True)
            continue
        now = wave["time"][-1] if pause is None else wave["time"][np.argmax(wave["time"] > pause)]
    elif words[0] == "print" and words[1] == "all":
        thr = threshold()
        print(f"in = 2.8e-01\nxdut.thr = {thr:.9e}\nxdut.vsh = {BASELINE:.9e}\nvdd#branch = -2.6e-05\n"
              f"n.xdut.xmn.nsg13_lv_nmos#bi = 0.0e+00\nxdut.xbias.xrf1.dt = -2.0e+01", flush=True)
    elif words[0] == "print" and words[1].startswith("start_"):
        thr = threshold()
        nodes = {"thr": thr, "baseline": BASELINE, "input": 0.28, "out": 0.0}
        for name in words[1:]:
            edge, node = name.split("_", 1)
            moved = MOVED if edge == "end" and node == "baseline" else 0.0
            print(f"{name} = {nodes[node] + moved:.9e}", flush=True)
    elif words[0] == "print" and wave is None and words[1] != "v(xdut.thr)":
        print("Error: no such vector " + words[1], flush=True)
    elif words[0] == "print" and words[1] == "maximum(v(out))":
        print(f"maximum(v(out)) = {wave['v(out)'][upto()].max():.6e}", flush=True)
    elif words[0] == "print" and words[1].startswith("@c"):
        print(f"@c.xcinj.c1[capacitance] = {scale * 1e-14:.9e}", flush=True)
    elif words[0] == "print":
        thr = threshold()
        print(f"v(xdut.thr) = {thr:.9e}\nv(xdut.vsh) = {BASELINE:.9e}", flush=True)
    elif words[0] == "wrdata":
        names = words[2:]
        rows = [" ".join(["time"] + names)]
        rows += [" ".join(f"{value:.12e}" for value in row)
                 for row in zip(*[wave[name][upto()] for name in ["time"] + names])]
        Path(words[1]).write_text("\n".join(rows) + "\n")
    elif words[0] == "quit":
        break
"""


def behavioural_channel(stall="False", unsolved="False", moved="0.0", search_stall="False"):
    channel = FAKE_CHANNEL.replace("if STALL:", f"if {stall}:").replace("if UNSOLVED:", f"if {unsolved}:")
    channel = channel.replace("and SEARCH_STALL:", f"and ({search_stall}):")
    return channel.replace("MOVED if", f"({moved}) if")


def run_command(fake_bench, capsys, channel):
    (fake_bench.parent / "bin" / "ngspice").write_text(channel)
    trim.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, captured.err


def test_command_on_a_behavioural_channel(fake_bench, capsys):
    figures, _ = run_command(fake_bench, capsys, behavioural_channel())

    gain, units, resistance = 30e-6, 70, 150e3
    ith = 0.5 * 2235 * gain + 0.05
    ith /= resistance * (1 + 16 / units)
    step = resistance * ith / units / gain
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)
    assert figures["target_e"] == pytest.approx(1117.5, abs=1e-3)
    assert figures["step_e"] == pytest.approx(step, rel=0.02)
    untrimmed = figures["target_e"] + 200
    assert figures["thr_untrimmed_e"] == pytest.approx(untrimmed, abs=trim.FINE_E)
    code = 16 + round(-200 / step)
    assert figures["code"] == code
    assert figures["thr_trimmed_e"] == pytest.approx(untrimmed + (code - 16) * step, abs=trim.FINE_E)
    assert figures["thr_untrimmed_lsb"] == pytest.approx(figures["thr_untrimmed_e"] / figures["step_e"], rel=1e-5)
    assert figures["q_inj_e"] == pytest.approx(2235, rel=1e-6)
    assert figures["det_leak_pa"] == pytest.approx(60, rel=1e-6)


def test_command_refines_ith_on_a_bent_thr(fake_bench, capsys):
    bent = behavioural_channel().replace(
        "return VREF + RTH * params[\"ith\"] * (1 + params[\"trim\"] / UNITS)",
        "return VREF + RTH * params[\"ith\"] * (1 + params[\"trim\"] / UNITS) - 2.0 * (RTH * params[\"ith\"]) ** 2")
    assert bent.count("2.0 * (RTH") == 1
    figures, _ = run_command(fake_bench, capsys, bent)

    gain, units, resistance = 30e-6, 70, 150e3
    above = 0.5 * 2235 * gain + 0.05
    slope = 1 + 16 / units
    swing = (slope - (slope ** 2 - 8.0 * above) ** 0.5) / 4.0
    assert figures["ith_na"] == pytest.approx(swing / resistance * 1e9, rel=2e-3)


def test_staircase_pauses_one_pulse_after_the_first_firing(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel())
    bench = trim.Bench()
    charges = [600.0 + 100.0 * index for index in range(12)]
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    with trim.Session(bench, "nominal", bench.nominal, SPACING) as session:
        counts, delivered, _ = trim.run_staircase(session, "fine", ith, 16, charges, 1)
        assert counts == [0, 0, 0, 0, 0, 0, 1, 1]
        assert delivered == pytest.approx(charges[:8])
        counts, _, _ = trim.run_staircase(session, "coarse", ith, 16, charges, 0)
        assert counts == [0, 0, 0, 0, 0, 0, 1]
        counts, _, _ = trim.run_staircase(session, "quiet", ith, 16, charges[:4], 1)
        assert counts == [0, 0, 0, 0]
        _, times = session.transient("photon", ith, 16, charges[:3], trim.STAIR_STEPS)
        assert len(times) == 3


def test_staircase_margin_pulse_crosses_into_the_next_transient(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel())
    bench = trim.Bench()
    charges = [900.0 + 100.0 * index for index in range(10)]
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    with trim.Session(bench, "nominal", bench.nominal, SPACING) as session:
        counts, delivered, _ = trim.run_staircase(session, "fine", ith, 16, charges, 1)
        assert counts == [0, 0, 0, 1, 1]
        assert delivered == pytest.approx(charges[:5])
        counts, _, _ = trim.run_staircase(session, "late", ith, 16, [800.0, 900.0, 1000.0, 1100.0, 1500.0], 0)
        assert counts == [0, 0, 0, 0, 1]
    assert (fake_bench / "trim_01_nominal_fine_2.txt").is_file()
    assert not (fake_bench / "trim_01_nominal_fine_3.txt").exists()


def runs_after_reset(folder):
    # for each tran, whether a reset came since the last one, and whether the staircase was set
    runs, reset, staircase = [], False, False
    for line in (folder / "fake_commands.txt").read_text().splitlines():
        if line == "reset":
            reset, staircase = True, False
        elif line.startswith("alter @vinj[pwl]"):
            staircase = True
        elif line.startswith("tran "):
            runs.append((reset, staircase))
            reset, staircase = False, False
    return runs


def test_a_staircase_at_the_same_ith_and_code_runs_without_a_reset(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel())
    bench = trim.Bench()
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    charges = [600.0 + 100.0 * index for index in range(12)]
    with trim.Session(bench, "nominal", bench.nominal, SPACING) as session:
        session.operating_point(ith, 16)
        counts, _, _ = trim.run_staircase(session, "fine", ith, 16, charges, 1)
        assert counts == [0, 0, 0, 0, 0, 0, 1, 1]
        counts, _, _ = trim.run_staircase(session, "code", ith, 17, charges[:4], 1)
        assert counts == [0, 0, 0, 0]
        counts, _, _ = trim.run_staircase(session, "ith", 0.9 * ith, 17, charges[1:5], 1)
        assert counts == [0, 0, 1, 1]
        counts, _, _ = trim.run_staircase(session, "again", 0.9 * ith, 17, charges[1:5], 1)
        assert counts == [0, 0, 1, 1]
    assert runs_after_reset(fake_bench) == [(True, True), (False, True), (False, True), (True, True),
                                            (True, True), (False, True)]
    assert bench.resets == 3


def test_a_deck_opened_at_its_ith_and_code_runs_without_a_reset(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel())
    bench = trim.Bench()
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    with trim.Session(bench, "sample", bench.header, SPACING, ith=ith, code=17) as session:
        assert f".param ith = {ith:.6e}" in session.deck.read_text() and ".param trim = 17" in session.deck.read_text()
        counts, _, _ = trim.run_staircase(session, "code", ith, 17, [900.0, 1000.0, 1100.0, 1200.0], 1)
        assert counts == [0, 0, 0, 0]
        session.operating_point(ith, 16)
    assert runs_after_reset(fake_bench) == [(False, True), (True, True)]
    assert bench.resets == 1


def test_a_failed_run_resets_before_the_next(fake_bench):
    stall = 'tmax == 1e-6 and "stalled" not in globals() and not globals().update(stalled=1)'
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel(stall))
    bench = trim.Bench()
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    with trim.Session(bench, "nominal", bench.nominal, SPACING) as session:
        session.transient("first", ith, 16, [600.0], trim.STAIR_STEPS)
        session.transient("second", ith, 16, [600.0], trim.STAIR_STEPS)
    assert bench.retries == 1
    assert runs_after_reset(fake_bench) == [(True, True), (True, True), (False, True)]


def test_a_stalled_run_is_repeated_once_with_the_finer_step(fake_bench, capsys):
    figures, err = run_command(fake_bench, capsys, behavioural_channel("sample and tmax == 1e-6"))
    assert "ith_na" in figures
    assert " 0 repeated" not in err


def test_a_run_that_stalls_at_every_step_fails(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel("sample"))
    with pytest.raises(MeasureError, match="Timestep too small"):
        trim.main()


def test_an_unsolved_operating_point_takes_another_solver_path(fake_bench, capsys):
    figures, err = run_command(fake_bench, capsys, behavioural_channel(unsolved="sample and not option_seen"))
    assert "ith_na" in figures
    assert " 0 on another solver path" not in err


def test_an_operating_point_that_no_path_solves_fails(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel(unsolved="sample"))
    with pytest.raises(MeasureError, match="source stepping failed"):
        trim.main()


def test_an_unsolved_sample_starts_from_the_nominal_operating_point(fake_bench, capsys):
    figures, err = run_command(fake_bench, capsys, behavioural_channel(unsolved="sample and not nodeset"))
    assert "ith_na" in figures and "trim: 1 runs of the sample restarted" in err
    lines = (fake_bench / "trim_nodeset.inc").read_text().splitlines()
    assert ".nodeset v(in) = 2.800000000e-01" in lines and "#" not in "".join(lines)
    assert len([line for line in lines if line.startswith(".nodeset")]) == 4
    assert "trim_nodeset.inc" in (fake_bench / "trim_03_sample_nodeset.sp").read_text()
    assert "trim_nodeset.inc" not in (fake_bench / "trim_02_sample.sp").read_text()
    assert "trim_nodeset.inc" not in (fake_bench / "trim_01_nominal.sp").read_text()
    assert "nodeset of 4 node voltages of the nominal operating point" in err


def test_a_sample_that_fails_at_a_later_code_starts_from_its_own_point(fake_bench, capsys):
    unsolved = 'sample and params["trim"] != 16 and "trim_sample_nodeset.inc" not in deck'
    figures, err = run_command(fake_bench, capsys, behavioural_channel(unsolved=unsolved))
    assert "thr_trimmed_e" in figures and figures["code"] != 16
    assert "of the sample's own operating point at ITH" in err and "code 16" in err
    assert "trim_sample_nodeset.inc" in (fake_bench / "trim_03_sample_nodeset.sp").read_text()
    assert not (fake_bench / "trim_nodeset.inc").exists()


def test_a_solved_sample_keeps_its_plain_deck(fake_bench, capsys):
    figures, err = run_command(fake_bench, capsys, behavioural_channel(unsolved="sample and nodeset"))
    assert "ith_na" in figures and "trim: 0 runs of the sample restarted" in err
    assert not (fake_bench / "trim_03_sample_nodeset.sp").exists()
    assert not (fake_bench / "trim_nodeset.inc").exists()


def test_a_sample_that_neither_deck_solves_fails(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel(unsolved="sample"))
    with pytest.raises(MeasureError, match="source stepping failed"):
        trim.main()
    assert (fake_bench / "trim_03_sample_nodeset.sp").is_file()


def test_peaking_time_of_the_behavioural_channel(fake_bench, capsys):
    figures, err = run_command(fake_bench, capsys, behavioural_channel())
    assert figures["tpeak_us"] == pytest.approx(1.0, abs=0.02)
    assert "peaking time" in err


@pytest.mark.parametrize("moved", ["2e-4", "-2e-4"])
def test_an_operating_point_that_moves_fails(fake_bench, moved):
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel(moved=moved))
    with pytest.raises(MeasureError, match="baseline moved 0.200 mV"):
        trim.main()


def test_an_operating_point_that_moves_a_little_passes(fake_bench, capsys):
    figures, _ = run_command(fake_bench, capsys, behavioural_channel(moved="2e-5"))
    assert "thr_trimmed_e" in figures


NOMINAL_UNSOLVED = 'not sample and abs(params["ith"] - 40e-9) > 1e-12 and "trim_start_nodeset.inc" not in deck'


def test_an_unsolved_nominal_search_starts_from_its_first_operating_point(fake_bench, capsys):
    figures, err = run_command(fake_bench, capsys, behavioural_channel(unsolved=NOMINAL_UNSOLVED,
                                                                       search_stall="True"))
    assert "nominal ITH search at operating points, because the stepped run failed" in err
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)
    lines = (fake_bench / "trim_start_nodeset.inc").read_text().splitlines()
    assert ".nodeset v(in) = 2.800000000e-01" in lines
    assert "trim_start_nodeset.inc" in (fake_bench / "trim_02_nominal_nodeset.sp").read_text()
    assert "trim_start_nodeset.inc" not in (fake_bench / "trim_01_nominal.sp").read_text()


def record_points(monkeypatch, method):
    # every ITH that a Session method is asked at, with the session's name
    points = []
    original = getattr(trim.Session, method)

    def recorded(session, ith, *rest):
        points.append((session.name, round(ith * 1e12)))
        return original(session, ith, *rest)

    monkeypatch.setattr(trim.Session, method, recorded)
    return points


def test_the_nominal_search_steps_ith_in_the_photon_run(fake_bench, capsys, monkeypatch):
    stepped = record_points(monkeypatch, "settled_above")
    points = record_points(monkeypatch, "operating_point")
    figures, err = run_command(fake_bench, capsys, behavioural_channel())
    nominal = [ith for name, ith in stepped if name == "trim_01_nominal"]
    assert len(nominal) >= 2 and 40000 not in nominal
    assert nominal[0] in (32000, 50000)
    assert not [ith for name, ith in points if name == "trim_01_nominal"]
    assert "nominal ITH search in the photon run, stepped" in err
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)
    deck = (fake_bench / "trim_01_nominal.sp").read_text()
    assert "IADJ vdd ith dc 0" in deck
    assert "IADJ" not in (fake_bench / "trim_02_sample.sp").read_text()


def test_the_stepped_search_takes_thr_against_the_quiet_baseline(fake_bench, capsys):
    # every pulse leaves VSH 80 uV low, as the servo's pull does, which THR - VSH in the
    # stepped run would take for 0.24 % of ITH
    pulled = behavioural_channel().replace("vsh[after] += GAIN * charge * x * np.exp(1 - x)",
                                           "vsh[after] += GAIN * charge * x * np.exp(1 - x) - 8e-5")
    assert pulled.count("- 8e-5") == 1
    figures, err = run_command(fake_bench, capsys, pulled)
    assert "nominal ITH search in the photon run, stepped" in err
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)


def test_the_nominal_search_on_operating_points_starts_from_the_photon_run(fake_bench, capsys, monkeypatch):
    points = record_points(monkeypatch, "operating_point")
    run_command(fake_bench, capsys, behavioural_channel(search_stall="True"))
    nominal = [ith for name, ith in points if name == "trim_01_nominal"]
    assert nominal and 40000 not in nominal
    assert nominal[0] in (32000, 50000)


def test_a_nominal_search_taken_over_keeps_its_points(fake_bench, capsys, monkeypatch):
    points = record_points(monkeypatch, "operating_point")
    run_command(fake_bench, capsys, behavioural_channel(unsolved=NOMINAL_UNSOLVED, search_stall="True"))
    plain = [ith for name, ith in points if name == "trim_01_nominal"]
    taken = [ith for name, ith in points if name == "trim_02_nominal_nodeset"]
    assert len(plain) == 1 and plain[0] in (32000, 50000)
    assert taken[0] == plain[0] and 40000 not in taken


NOMINAL_FALSE = ('2e-4 if (not sample and abs(params["ith"] - 40e-9) > 1e-12 '
                 'and "trim_start_nodeset.inc" not in deck) else 0.0')


def test_unsolved_names_a_false_operating_point():
    assert lib.unsolved("trim_01_nominal.sp: ITH 32.000 nA, code 16: operating point is not settled: "
                        "baseline moved 1.889 mV in 10 us from it")
    assert not lib.unsolved("OUT is high when pulse 2 arrives")


def test_a_false_nominal_point_is_taken_over_by_the_nodeset_deck(fake_bench, capsys):
    figures, _ = run_command(fake_bench, capsys, behavioural_channel(moved=NOMINAL_FALSE, search_stall="True"))
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)
    assert (fake_bench / "trim_02_nominal_nodeset.sp").is_file()


def test_a_false_sample_point_is_taken_over_by_the_other_deck(fake_bench, capsys):
    moved = '2e-4 if (sample and "trim_nodeset.inc" not in deck) else 0.0'
    figures, err = run_command(fake_bench, capsys, behavioural_channel(moved=moved))
    assert "thr_trimmed_e" in figures
    assert "trim: 0 runs of the sample restarted" not in err and " 0 on another solver path" not in err


def test_a_stepped_search_that_never_settles_goes_on_at_operating_points(fake_bench, capsys, monkeypatch):
    points = record_points(monkeypatch, "operating_point")
    slow = behavioural_channel().replace("TAU_THR = 5e-6", "TAU_THR = 1e-3")
    assert slow.count("TAU_THR = 1e-3") == 1
    figures, err = run_command(fake_bench, capsys, slow)
    assert "because the stepped run failed: trim_01_nominal_search_1: THR still moved" in err
    nominal = [ith for name, ith in points if name == "trim_01_nominal"]
    assert nominal[0] in (32000, 50000)
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)


def test_a_stepped_search_fails_where_out_rises(fake_bench, capsys):
    # the fake fires OUT at every ITH step, so the stepped run fails and operating points take over
    rising = behavioural_channel().replace(
        "        later = wave[\"time\"] > now\n",
        "        later = wave[\"time\"] > now\n        wave[\"v(out)\"][later] = 1.2\n")
    assert rising.count("wave[\"v(out)\"][later] = 1.2") == 1
    figures, err = run_command(fake_bench, capsys, rising)
    assert "OUT rose after the ITH step" in err and "ith_na" in figures


def test_a_sample_from_the_nominal_point_after_a_stepped_search(fake_bench, capsys):
    # the nominal deck solves no point at the stepped ITH, so the nominal point is solved on
    # a deck from the nominal point at ITH_START before the sample's second deck starts from it
    unsolved = ('(sample and not nodeset) or (not sample and abs(params["ith"] - 40e-9) > 1e-12 '
                'and "trim_start_nodeset.inc" not in deck)')
    figures, err = run_command(fake_bench, capsys, behavioural_channel(unsolved=unsolved))
    assert "nominal ITH search in the photon run, stepped" in err
    assert "nodeset of 4 node voltages of the nominal operating point" in err and "ith_na" in figures
    assert "trim_start_nodeset.inc" in (fake_bench / "trim_03_nominal_nodeset.sp").read_text()
    assert "trim_nodeset.inc" in (fake_bench / "trim_04_sample_nodeset.sp").read_text()
    ith = (0.5 * 2235 * 30e-6 + 0.05) / (150e3 * (1 + 16 / 70))
    assert figures["ith_na"] == pytest.approx(ith * 1e9, rel=1e-3)


def kicked_channel(condition):
    # VSH starts 2 mV low and comes back with 200 us where condition holds, as after a false
    # operating point that the servo leaves slowly
    kicked = behavioural_channel().replace(
        "    vsh = np.full_like(time, BASELINE)\n",
        f"    vsh = np.full_like(time, BASELINE)\n    if {condition}:\n"
        "        vsh -= 2e-3 * np.exp(-time / 200e-6)\n")
    assert kicked.count("np.exp(-time / 200e-6)") == 1
    return kicked


def test_a_false_point_in_a_staircase_takes_another_solver_path(fake_bench, capsys):
    # the fake trims to code 10, past code 8 where the DAC step is taken, and its plain
    # deck's own options leave a moving state at code 10 only
    figures, err = run_command(fake_bench, capsys,
                               kicked_channel('sample and params["trim"] == 10 and not option_seen'))
    assert figures["code"] == 10
    assert " 0 on another solver path" not in err
    untrimmed = figures["target_e"] + 200
    step = 150e3 * figures["ith_na"] * 1e-9 / 70 / 30e-6
    assert figures["thr_trimmed_e"] == pytest.approx(untrimmed + (10 - 16) * step, abs=trim.FINE_E)


def test_a_false_point_on_every_solver_path_fails(fake_bench):
    (fake_bench.parent / "bin" / "ngspice").write_text(kicked_channel('sample and params["trim"] == 10'))
    with pytest.raises(MeasureError, match="operating point is not settled: baseline moved"):
        trim.main()


def test_settled_lead_holds_the_operating_point_checks_rate():
    time_axis = np.linspace(0.0, 40e-6, 801)
    flat = {"time": time_axis, "v(xdut.vsh)": np.full_like(time_axis, 0.45)}
    trim.settled_lead(flat)
    # 90 uV over the 20 us between the windows passes, 110 uV fails, either way
    for slope, passes in ((4.5, True), (-4.5, True), (5.5, False), (-5.5, False)):
        moving = {"time": time_axis, "v(xdut.vsh)": 0.45 + slope * time_axis}
        if passes:
            trim.settled_lead(moving)
        else:
            with pytest.raises(MeasureError, match="not settled"):
                trim.settled_lead(moving)
    with pytest.raises(MeasureError):
        trim.settled_lead({"time": time_axis[:200], "v(xdut.vsh)": np.full(200, 0.45)})


def test_a_nominal_search_that_neither_deck_solves_fails(fake_bench):
    unsolved = 'not sample and abs(params["ith"] - 40e-9) > 1e-12'
    (fake_bench.parent / "bin" / "ngspice").write_text(behavioural_channel(unsolved=unsolved, search_stall="True"))
    with pytest.raises(MeasureError, match="source stepping failed"):
        trim.main()
    assert (fake_bench / "trim_02_nominal_nodeset.sp").is_file()

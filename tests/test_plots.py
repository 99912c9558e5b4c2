# ==============================================================================
#  test_plots.py   run results read for the datasheet plots
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import plotdata
from plotdata import MeasureError

# peak heights of the pulse case, in V
HEIGHTS = {"tt": 0.0755, "ss_cold": 0.068, "ss_hot": 0.063, "ff_cold": 0.082, "ff_hot": 0.078}
EDGE = 130.005e-6


# ==============================================================================
#  Swept settings
# ==============================================================================

@pytest.mark.parametrize("where, value", [("tt cdet=0.6p", 0.6e-12), ("tt cdet=3.6p", 3.6e-12),
                                          ("tt cdet=1.2e-12", 1.2e-12), ("tt vdd=1.0 cdet=2meg", 2e6),
                                          ("ss_hot cdet=15f", 15e-15)])
def test_sweep_value_reads_the_suffix(where, value):
    assert plotdata.sweep_value(where, "cdet") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("where", ["tt", "tt vdd=1.0", "tt cdet=0.6x", "tt cdet=", "tt xcdet=0.6p"])
def test_sweep_value_without_a_setting_or_with_a_garbled_one_fails(where):
    with pytest.raises(MeasureError):
        plotdata.sweep_value(where, "cdet")


# ==============================================================================
#  Values table
# ==============================================================================

def test_read_values_takes_one_row():
    values = plotdata.read_values(CASES / "enc_cdet_values.csv", "enc")
    assert values == [("tt cdet=2.4p", 181.011), ("tt cdet=0.6p", 85.5372),
                      ("tt cdet=3.6p", 248.403), ("tt cdet=1.2p", 115.241)]


@pytest.mark.parametrize("name, row", [("enc_cdet_values_garbled.csv", "enc"), ("no_such_values.csv", "enc"),
                                       ("enc_cdet_values.csv", "power")])
def test_read_values_garbled_missing_or_without_the_row_fails(name, row):
    with pytest.raises(MeasureError):
        plotdata.read_values(CASES / name, row)


def test_read_values_with_another_header_or_a_short_line_fails(tmp_path):
    rows = (CASES / "enc_cdet_values.csv").read_text().splitlines()
    (tmp_path / "header.csv").write_text("\n".join(["row,where,value"] + rows[1:]) + "\n")
    with pytest.raises(MeasureError):
        plotdata.read_values(tmp_path / "header.csv", "enc")
    (tmp_path / "short.csv").write_text("\n".join(rows[:2] + ["enc,tt cdet=4.8p,300"]) + "\n")
    with pytest.raises(MeasureError):
        plotdata.read_values(tmp_path / "short.csv", "enc")


SETTINGS = (0.6e-12, 1.2e-12, 2.4e-12, 3.6e-12)


def test_sweep_sorts_by_the_setting_in_either_order():
    values = plotdata.read_values(CASES / "enc_cdet_values.csv", "enc")
    for ordered in (values, values[::-1]):
        cdet, enc = plotdata.sweep(ordered, "cdet", "tt", SETTINGS[::-1])
        assert np.allclose(cdet, SETTINGS, rtol=1e-12)
        assert np.allclose(enc, [85.5372, 115.241, 181.011, 248.403])


def test_sweep_refuses_another_corner_a_repeat_or_a_missing_setting():
    with pytest.raises(MeasureError):
        plotdata.sweep([("tt cdet=0.6p", 85.0), ("ss_hot cdet=1.2p", 120.0)], "cdet", "tt", SETTINGS[:2])
    with pytest.raises(MeasureError):
        plotdata.sweep([("tt cdet=0.6p", 85.0), ("tt cdet=600f", 86.0)], "cdet", "tt", SETTINGS[:1])
    values = plotdata.read_values(CASES / "enc_cdet_values.csv", "enc")
    with pytest.raises(MeasureError):
        plotdata.sweep(values[:3], "cdet", "tt", SETTINGS)
    with pytest.raises(MeasureError):
        plotdata.sweep(values, "cdet", "tt", SETTINGS[:3])


# ==============================================================================
#  Pulses
# ==============================================================================

def test_pulse_shape_removes_the_baseline_and_starts_at_the_edge():
    time = np.linspace(100e-6, 150e-6, 5001)
    signal = 0.32 + np.where(time >= EDGE, 0.05, 0.0)
    shifted, pulse = plotdata.pulse_shape(time, signal, EDGE, 10e-6, 12e-6)
    assert shifted[0] >= 0 and shifted[-1] <= 12e-6
    assert np.allclose(pulse, 0.05)


def test_pulse_case_peaks_at_its_height_for_every_corner():
    waves = plotdata.pulse_waves(CASES / "pulse_runs", "pulse_vsh.txt")
    assert list(waves) == list(plotdata.CORNERS)
    for corner, wave in waves.items():
        _, pulse = plotdata.pulse_shape(wave["time"], wave["v(xdut.vsh)"], EDGE, 10e-6, 12e-6)
        assert pulse.max() == pytest.approx(HEIGHTS[corner], rel=0.01)
        assert pulse.min() > -1e-6


def test_pulse_runs_without_a_corner_fail(tmp_path):
    shutil.copytree(CASES / "pulse_runs", tmp_path / "runs")
    (tmp_path / "runs" / "spec" / "pulse" / "ss_hot" / "pulse_vsh.txt").unlink()
    with pytest.raises(MeasureError):
        plotdata.pulse_waves(tmp_path / "runs", "pulse_vsh.txt")


def test_pulse_outside_the_waveform_fails():
    time = np.linspace(125e-6, 135e-6, 101)
    with pytest.raises(MeasureError):
        plotdata.pulse_shape(time, np.zeros_like(time), EDGE, 10e-6, 12e-6)


# ==============================================================================
#  Scripts
# ==============================================================================

def run_script(name, runs, output):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / name), str(runs), str(output)],
                          capture_output=True, text=True)


def test_pulse_plot_is_written_small(tmp_path):
    result = run_script("pulses.py", CASES / "pulse_runs", tmp_path / "pulses.png")
    assert result.returncode == 0, result.stderr
    assert 0 < (tmp_path / "pulses.png").stat().st_size < 60000


def test_enc_plot_is_written_small(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "enc_cdet_values.csv", tmp_path / "spec" / "values.csv")
    result = run_script("enc_cdet.py", tmp_path, tmp_path / "enc_cdet.png")
    assert result.returncode == 0, result.stderr
    assert 0 < (tmp_path / "enc_cdet.png").stat().st_size < 60000


def test_plots_fail_on_missing_runs(tmp_path):
    assert run_script("pulses.py", tmp_path, tmp_path / "pulses.png").returncode != 0
    assert run_script("enc_cdet.py", tmp_path, tmp_path / "enc_cdet.png").returncode != 0
    assert not (tmp_path / "pulses.png").exists() and not (tmp_path / "enc_cdet.png").exists()

# ==============================================================================
#  test_model_va.py   the Verilog-A model and the model bench's figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import modellib as lib
import modelrun
from modellib import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

# every soft term far out of range, so the model is a linear CR-RC-RC
LINEAR = {"cf": 11.6e-15, "trise": 0.115e-6, "tau1": 1.52e-6, "vreset": 100.0, "vexpand": 100.0,
          "gain": 4.36, "tau2": 0.544e-6, "vfeedback": 100.0, "vswing": 10.0, "voffset": 0.3234}
AT = 2e-6


def run_model(folder, charge, threshold, parameters=LINEAR):
    points = lib.charge_pwl([AT], abs(charge) * lib.ELECTRON)
    sign = 1 if charge > 0 else -1
    lines = ["* model test", "VDD vdd 0 1.2", f"VTH thr 0 {threshold:.6f}",
             "IQ 0 in pwl(" + " ".join(f"{when:.9e} {sign * value:.6e}" for when, value in points) + ")",
             "N0 in thr vsh out vdd 0 channel_model", modelrun.model_card(parameters),
             ".control", "tran 5n 12u 0 5n", "set wr_singlescale", "set wr_vecnames",
             "wrdata wave.txt v(vsh) v(out)", ".endc", ".end"]
    modelrun.run_deck(folder, "model", lines)
    return lib.read_waveform(folder / "wave.txt", ["v(vsh)", "v(out)"])


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    modelrun.compile_model(folder)
    return folder


def test_linear_model_peak_and_peaking_time(folder):
    wave = run_model(folder, 224, LINEAR["voffset"] + 1.0)
    amplitude, peak_time = lib.pulse_peak(wave["time"], wave["v(vsh)"], LINEAR["voffset"], AT, 12e-6)
    factor, expected_time = lib.response_peak(LINEAR["tau1"], LINEAR["trise"], LINEAR["tau2"])
    expected = 224 * lib.ELECTRON / LINEAR["cf"] * LINEAR["gain"] * factor
    assert amplitude == pytest.approx(expected, rel=0.005)
    assert peak_time == pytest.approx(expected_time, rel=0.01)


def test_negative_charge_gives_no_rising_pulse(folder):
    wave = run_model(folder, -224, LINEAR["voffset"] + 1.0)
    with pytest.raises(MeasureError):
        lib.pulse_peak(wave["time"], wave["v(vsh)"], LINEAR["voffset"], AT, 12e-6)


def test_discriminator_fires_once_above_threshold_and_never_below(folder):
    wave = run_model(folder, 2235, LINEAR["voffset"] + 1.0)
    amplitude, _ = lib.pulse_peak(wave["time"], wave["v(vsh)"], LINEAR["voffset"], AT, 12e-6)
    below = run_model(folder, 2235, LINEAR["voffset"] + 0.5 * amplitude)
    above = run_model(folder, 2235, LINEAR["voffset"] + 1.2 * amplitude)
    assert len(lib.rising_edges(below["time"], below["v(out)"], 0.6)) == 1
    assert len(lib.rising_edges(above["time"], above["v(out)"], 0.6)) == 0
    assert below["v(out)"][0] < 0.01 and below["v(out)"][-1] < 0.01


def test_reset_compresses_the_photon(folder):
    soft = dict(LINEAR, vreset=0.0275)
    small = run_model(folder, 224, LINEAR["voffset"] + 1.0, soft)
    photon = run_model(folder, 2235, LINEAR["voffset"] + 1.0, soft)
    gain_small = lib.pulse_peak(small["time"], small["v(vsh)"], LINEAR["voffset"], AT, 12e-6)[0] / 224
    gain_photon = lib.pulse_peak(photon["time"], photon["v(vsh)"], LINEAR["voffset"], AT, 12e-6)[0] / 2235
    assert 0.8 < gain_photon / gain_small < 0.97


# ==============================================================================
#  Figures of the model bench
# ==============================================================================

def test_parameters_from_the_bench_log():
    parameters = modelrun.parameters_from_log((CASES / "model_bench_tt.log").read_text())
    assert parameters["cf"] == pytest.approx(11.6075e-15)
    assert parameters["tau1"] == pytest.approx(1.51588e-6)
    assert parameters["vreset"] == pytest.approx(27.483e-3)
    assert parameters["gain"] == pytest.approx(4.36302)
    assert parameters["voffset"] == pytest.approx(0.323408)
    assert set(parameters) == {name for name, _, _ in modelrun.FIGURES}


@pytest.mark.parametrize("change", [
    ("tau2_us = 0.543693", "tau2_us = nan"),
    ("tau2_us = 0.543693", "tau2_us = failed"),
    ("tau2_us = 0.543693\n", ""),
    ("gain = 4.36302", "gain = 4.36302\ngain = 4.1"),
])
def test_missing_garbled_or_repeated_figure_fails(change):
    text = (CASES / "model_bench_tt.log").read_text()
    assert change[0] in text
    with pytest.raises(MeasureError):
        modelrun.parameters_from_log(text.replace(change[0], change[1]))


def test_bench_log_is_found_or_fails(tmp_path):
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("peak_err_pct = 1.1\n")
    assert "peak_err_pct" in modelrun.bench_log(tmp_path, "model", "tt")
    with pytest.raises(MeasureError):
        modelrun.bench_log(tmp_path, "noise", "tt")


def test_failing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelrun.run_deck(tmp_path, "broken", ["* broken", "R1 a 0 1k", "VX a 0 1", ".control",
                                                "tran 1n 10n", "print v(nowhere)", ".endc", ".end"])

# ==============================================================================
#  test_noisyrate.py   noise sizing and counting of the noisy train
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import noisyrate
import noisyratelib as noisy
from trimlib import MeasureError

# source and transfer of the spectrum case
WHITE   = 1e-12
FLICKER = 5e-7
GAIN    = 3.0
CENTRE  = 160e3
STEP    = 50e-9
LOWEST  = 150.0


# ==============================================================================
#  Synthetic spectra
# ==============================================================================

def spectrum(white, flicker, points=121, step=STEP):
    # band-pass transfer, referred density chosen so that the PWL's roll-off is part of it
    frequency = 100 * 10 ** (np.arange(points) / 20)
    power_gain = GAIN ** 2 * (frequency / CENTRE) ** 2 / (1 + (frequency / CENTRE) ** 2) ** 2
    source = white + flicker / frequency
    output = np.sqrt(source * power_gain)
    referred = np.sqrt(source) * np.sinc(frequency * step) ** 2
    referred = np.where(frequency > 0.5 / step, np.sqrt(source), referred)
    return {"frequency": frequency, "output": output, "referred": referred}


def predicted_total(case, white, flicker, lowest=LOWEST):
    white_weight, flicker_weight = noisy.part_weights(case, STEP, lowest)
    return math.sqrt(white * white_weight + flicker * flicker_weight)


# ==============================================================================
#  Spectrum files
# ==============================================================================

def test_spectrum_case_reads_back_its_columns():
    case = noisy.read_spectrum(CASES / "noisyrate_spectrum.txt")
    assert len(case["frequency"]) == 31
    assert case["frequency"][0] == pytest.approx(100)
    assert case["frequency"][-1] == pytest.approx(1e8)
    source = WHITE + FLICKER / case["frequency"]
    power_gain = GAIN ** 2 * (case["frequency"] / CENTRE) ** 2 / (1 + (case["frequency"] / CENTRE) ** 2) ** 2
    assert np.allclose(case["output"], np.sqrt(source * power_gain), rtol=1e-9)


def test_spectrum_case_fits_its_own_source():
    case = noisy.read_spectrum(CASES / "noisyrate_spectrum.txt")
    white, flicker = noisy.fit_parts(case, STEP, LOWEST)
    assert white == pytest.approx(WHITE, rel=1e-6)
    assert flicker == pytest.approx(FLICKER, rel=1e-6)


@pytest.mark.parametrize("name", ["noisyrate_spectrum_garbled.txt", "noisyrate_spectrum_time.txt",
                                  "no_such_spectrum.txt"])
def test_garbled_mislabelled_or_missing_spectrum_fails(name):
    with pytest.raises(MeasureError):
        noisy.read_spectrum(CASES / name)


def test_spectrum_with_zero_density_fails(tmp_path):
    rows = (CASES / "noisyrate_spectrum.txt").read_text().splitlines()
    fields = rows[5].split()
    rows[5] = f" {fields[0]}  0.0000000000e+00  {fields[2]} "
    (tmp_path / "zero.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        noisy.read_spectrum(tmp_path / "zero.txt")


# ==============================================================================
#  Integration
# ==============================================================================

def test_power_law_integral_is_exact_on_powers():
    frequency = np.array([1.0, 2.0, 10.0])
    assert noisy.power_law_integral(frequency, 1 / frequency) == pytest.approx(math.log(10), rel=1e-12)
    assert noisy.power_law_integral(frequency, frequency ** 2) == pytest.approx(333, rel=1e-12)
    assert noisy.power_law_integral(frequency, np.full(3, 2.0)) == pytest.approx(18, rel=1e-12)


def test_power_law_integral_refuses_bad_input():
    with pytest.raises(MeasureError):
        noisy.power_law_integral([1.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        noisy.power_law_integral([1.0, 2.0], [1.0, 0.0])
    with pytest.raises(MeasureError):
        noisy.power_law_integral([1.0], [1.0])
    with pytest.raises(MeasureError):
        noisy.power_law_integral([0.0, 1.0], [1.0, 1.0])


def test_interpolation_loss():
    assert noisy.interpolation_loss(0.0, STEP) == pytest.approx(1.0)
    assert noisy.interpolation_loss(0.5 / STEP, STEP) == pytest.approx((2 / math.pi) ** 4)


def test_band_outside_the_grid_fails():
    with pytest.raises(MeasureError):
        noisy.band(spectrum(WHITE, FLICKER), STEP, 2e8)


# ==============================================================================
#  Sizing
# ==============================================================================

@pytest.mark.parametrize("white, flicker", [(WHITE, FLICKER), (4 * WHITE, FLICKER), (WHITE, 3 * FLICKER)])
def test_fit_recovers_both_parts(white, flicker):
    fitted = noisy.fit_parts(spectrum(white, flicker), STEP, LOWEST)
    assert fitted[0] == pytest.approx(white, rel=1e-6)
    assert fitted[1] == pytest.approx(flicker, rel=1e-6)


def test_fit_of_a_single_part_gives_no_other():
    white, flicker = noisy.fit_parts(spectrum(WHITE, 0.0), STEP, LOWEST)
    assert white == pytest.approx(WHITE, rel=1e-6) and abs(flicker) < 1e-9 * FLICKER
    white, flicker = noisy.fit_parts(spectrum(0.0, FLICKER), STEP, LOWEST)
    assert flicker == pytest.approx(FLICKER, rel=1e-6) and abs(white) < 1e-9 * WHITE


def test_fit_keeps_both_parts_non_negative():
    # input noise rising with frequency needs a negative 1/f part, and falling as 1/f^3 a negative white one
    rising = spectrum(WHITE, 0.0)
    rising["output"] = rising["output"] * (rising["frequency"] / 1e5) ** 1.5
    rising["referred"] = rising["referred"] * (rising["frequency"] / 1e5) ** 1.5
    white, flicker = noisy.fit_parts(rising, STEP, LOWEST)
    assert white > 0 and flicker == 0.0
    falling = spectrum(WHITE, 0.0)
    falling["output"] = falling["output"] * (falling["frequency"] / 1e5) ** -1.5
    falling["referred"] = falling["referred"] * (falling["frequency"] / 1e5) ** -1.5
    white, flicker = noisy.fit_parts(falling, STEP, LOWEST)
    assert white == 0.0 and flicker > 0


def test_size_parts_keeps_a_fit_that_already_matches():
    case = spectrum(WHITE, FLICKER)
    sized = noisy.size_parts(case, STEP, LOWEST, predicted_total(case, WHITE, FLICKER))
    assert sized["scale"] == pytest.approx(1.0, rel=1e-9)
    assert sized["white"] == pytest.approx(WHITE, rel=1e-6)
    assert sized["flicker"] == pytest.approx(FLICKER, rel=1e-6)
    assert 0 < sized["white_share"] < 1


def test_size_parts_scales_power_with_the_square_of_the_total():
    case = spectrum(WHITE, FLICKER)
    sized = noisy.size_parts(case, STEP, LOWEST, 2 * predicted_total(case, WHITE, FLICKER))
    assert sized["scale"] == pytest.approx(4.0, rel=1e-9)
    assert sized["white"] == pytest.approx(4 * WHITE, rel=1e-6)
    assert sized["flicker"] == pytest.approx(4 * FLICKER, rel=1e-6)


def test_white_share_follows_the_parts():
    more_white = noisy.size_parts(spectrum(10 * WHITE, FLICKER), STEP, LOWEST, 1e-3)["white_share"]
    more_flicker = noisy.size_parts(spectrum(WHITE, 10 * FLICKER), STEP, LOWEST, 1e-3)["white_share"]
    assert more_white > 0.5 > more_flicker


@pytest.mark.parametrize("total", [0.0, -1e-3, float("nan")])
def test_size_parts_refuses_a_total_that_is_not_positive(total):
    with pytest.raises(MeasureError):
        noisy.size_parts(spectrum(WHITE, FLICKER), STEP, LOWEST, total)


def test_window_rms_approaches_the_total_for_a_long_window():
    case = spectrum(WHITE, FLICKER)
    total = predicted_total(case, WHITE, FLICKER)
    long = noisy.expected_window_rms(case, STEP, LOWEST, WHITE, FLICKER, 1.0)
    short = noisy.expected_window_rms(case, STEP, LOWEST, WHITE, FLICKER, 20e-6)
    assert long == pytest.approx(total, rel=1e-3)
    assert short < 0.99 * total


# ==============================================================================
#  Noise waveform
# ==============================================================================

COUNT = 2 ** 16


def one_sided_density(values, step):
    # periodogram of the sequence, one-sided, V^2/Hz
    frequency = np.fft.rfftfreq(len(values), step)
    density = 2 * step / len(values) * np.abs(np.fft.rfft(values)) ** 2
    return frequency, density


def test_white_part_has_its_density_and_variance():
    values = noisy.noise_sequence(WHITE, 0.0, STEP, COUNT, 1)
    assert np.std(values) == pytest.approx(math.sqrt(WHITE / (2 * STEP)), rel=0.02)
    frequency, density = one_sided_density(values, STEP)
    assert np.mean(density[1:-1]) == pytest.approx(WHITE, rel=0.03)


def test_flicker_part_falls_as_one_over_f():
    values = noisy.noise_sequence(0.0, FLICKER, STEP, COUNT, 2)
    frequency, density = one_sided_density(values, STEP)
    low = (frequency > 1e4) & (frequency < 1e5)
    high = (frequency > 1e6) & (frequency < 1e7)
    assert np.mean(density[low] * frequency[low]) == pytest.approx(FLICKER, rel=0.05)
    assert np.mean(density[high] * frequency[high]) == pytest.approx(FLICKER, rel=0.05)
    assert np.mean(density[low]) > 30 * np.mean(density[high])
    assert abs(np.mean(values)) < 1e-12


def test_noise_sequence_repeats_with_its_seed_only():
    first = noisy.noise_sequence(WHITE, FLICKER, STEP, 1000, 1)
    assert np.array_equal(first, noisy.noise_sequence(WHITE, FLICKER, STEP, 1000, 1))
    assert not np.allclose(first, noisy.noise_sequence(WHITE, FLICKER, STEP, 1000, 2))


@pytest.mark.parametrize("white, flicker, step, count", [(-WHITE, FLICKER, STEP, 100), (WHITE, -FLICKER, STEP, 100),
                                                         (WHITE, FLICKER, 0.0, 100), (WHITE, FLICKER, STEP, 1)])
def test_noise_sequence_refuses_bad_settings(white, flicker, step, count):
    with pytest.raises(MeasureError):
        noisy.noise_sequence(white, flicker, step, count, 1)


def test_pwl_source_holds_every_sample_at_its_time():
    values = [1e-3, -2e-3, 3e-3, 0.0, 5e-3, -6e-3]
    text = noisy.pwl_source("VNOISE", "nz", "0", STEP, values)
    lines = text.splitlines()
    assert lines[0] == "VNOISE nz 0 pwl(" and lines[-1] == "+ )"
    numbers = [float(field) for line in lines[1:-1] for field in line[1:].split()]
    assert np.allclose(numbers[0::2], np.arange(6) * STEP, rtol=0, atol=1e-15)
    assert np.allclose(numbers[1::2], values, rtol=1e-5)


def test_pwl_source_refuses_one_point_or_a_value_not_finite():
    with pytest.raises(MeasureError):
        noisy.pwl_source("VNOISE", "nz", "0", STEP, [1e-3])
    with pytest.raises(MeasureError):
        noisy.pwl_source("VNOISE", "nz", "0", STEP, [1e-3, float("nan")])


# ==============================================================================
#  Counting
# ==============================================================================

TIMES = [10e-6, 15e-6, 20e-6, 25e-6]


def test_count_per_pulse_finds_a_miss_and_a_double_count():
    edges = [10.5e-6, 20.4e-6, 22.9e-6, 25.4e-6]
    counts, outside = noisy.count_per_pulse(edges, TIMES, 5e-6)
    assert counts == [1, 0, 2, 1] and outside == 0
    assert noisy.misses(counts) == 1
    assert noisy.double_counts(counts) == 1


def test_double_counts_add_every_extra_edge():
    assert noisy.double_counts([3, 1, 2, 0]) == 3
    assert noisy.double_counts([0, 2, 1, 3]) == 3
    assert noisy.misses([3, 1, 2, 0]) == noisy.misses([0, 2, 1, 3]) == 1


def test_edges_outside_the_pulses_are_counted_apart():
    counts, outside = noisy.count_per_pulse([2e-6, 10.5e-6, 29.9e-6, 31e-6], TIMES, 5e-6)
    assert counts == [1, 0, 0, 1] and outside == 2


def digital(time, spans, supply=1.2):
    out = np.zeros_like(time)
    for start, stop in spans:
        out[(time >= start) & (time < stop)] = supply
    return out


def test_chatter_on_the_falling_edge_counts_once_more():
    time = np.linspace(0, 20e-6, 20001)
    out = digital(time, [(10.3e-6, 12.0e-6), (12.05e-6, 12.1e-6)])
    edges = noisy.lib.rising_edges(time, out, 0.6)
    counts, outside = noisy.count_per_pulse(edges, [10e-6], 5e-6)
    assert counts == [2] and outside == 0
    assert noisy.double_counts(counts) == 1


def test_a_dip_that_stays_above_mid_supply_is_no_edge():
    time = np.linspace(0, 20e-6, 20001)
    out = digital(time, [(10.3e-6, 12.1e-6)])
    out[(time >= 12.0e-6) & (time < 12.05e-6)] = 0.7
    counts, _ = noisy.count_per_pulse(noisy.lib.rising_edges(time, out, 0.6), [10e-6], 5e-6)
    assert counts == [1]


def test_falling_edges_are_not_rising_ones():
    time = np.linspace(0, 10e-6, 10001)
    out = digital(time, [(2e-6, 5e-6)])
    assert noisy.falling_edges(time, out, 0.6) == pytest.approx([5e-6], abs=2e-9)
    assert noisy.lib.rising_edges(time, out, 0.6) == pytest.approx([2e-6], abs=2e-9)


# ==============================================================================
#  Noise and crossing measures
# ==============================================================================

def test_rms_deviation_of_a_sine_on_an_uneven_grid():
    dense = np.linspace(0, 20e-6, 40001)
    sparse = np.linspace(20e-6, 40e-6, 401)[1:]
    time = np.concatenate([dense, sparse])
    signal = 0.3 + 4e-3 * np.sin(2 * math.pi * 1e6 * time)
    assert noisy.rms_deviation(time, signal, 0.0, 40e-6) == pytest.approx(4e-3 / math.sqrt(2), rel=0.005)


def test_rms_deviation_weights_time_not_samples():
    # larger excursions where samples are sparse
    dense = np.linspace(0, 10e-6, 10001)
    sparse = np.linspace(10e-6, 20e-6, 101)[1:]
    time = np.concatenate([dense, sparse])
    signal = np.where(time < 10e-6, 1e-3, 3e-3) * np.sign(np.sin(2 * math.pi * 0.4e6 * time + 0.1))
    weighted = noisy.rms_deviation(time, signal, 0.0, 20e-6)
    assert weighted == pytest.approx(math.sqrt((1e-6 + 9e-6) / 2), rel=0.05)
    assert weighted > 1.4 * np.std(signal)


def test_rms_deviation_outside_the_waveform_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        noisy.rms_deviation(time, np.zeros_like(time), 5e-6, 20e-6)


def test_crossing_levels_give_the_overdrive_with_its_sign():
    time = np.linspace(0, 10e-6, 10001)
    difference = 20e-3 * np.sin(math.pi * time / 10e-6) - 8e-3
    out = digital(time, [(2e-6, 9.5e-6)])
    rises, falls = noisy.crossing_levels(time, out, 0.6, difference)
    assert rises == pytest.approx([20e-3 * math.sin(math.pi * 0.2) - 8e-3], abs=1e-5)
    assert falls == pytest.approx([20e-3 * math.sin(math.pi * 0.95) - 8e-3], abs=1e-5)
    assert rises[0] > 0 > falls[0]


def test_crossing_levels_without_a_falling_edge_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        noisy.crossing_levels(time, digital(time, [(2e-6, 11e-6)]), 0.6, np.zeros_like(time))


# ==============================================================================
#  Bench measurement on a synthetic train
# ==============================================================================

def synthetic_train(doubled=(), missed=(), stop=noisyrate.STOP, outside=()):
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    supply = 1.08
    spans = []
    for index, when in enumerate(noisyrate.pulse_times()):
        if index in missed:
            continue
        spans.append((when + 0.6e-6, when + 2.4e-6))
        if index in doubled:
            spans.append((when + 2.5e-6, when + 2.6e-6))
    spans += list(outside)
    vsh = 0.32 + 2e-3 * np.sin(2 * math.pi * 0.3e6 * time)
    return {
        "time": time,
        "v(out)": digital(time, spans, supply),
        "v(xdut.vsh)": vsh,
        "v(xdut.thr)": np.full_like(time, 0.3575),
        "v(vdd)": np.full_like(time, supply),
    }


def test_measure_on_a_clean_train():
    values = noisyrate.measure(synthetic_train())
    assert values["counted"] == 50
    assert values["misses"] == values["double_counts"] == values["false_counts"] == 0
    assert values["noise_tran_uv"] == pytest.approx(2e3 / math.sqrt(2), rel=0.01)


def test_measure_finds_misses_double_counts_and_false_counts():
    values = noisyrate.measure(synthetic_train(doubled=(3, 17), missed=(40,),
                                               outside=[(40e-6, 40.5e-6), (150e-6, 151.5e-6)]))
    assert values["counted"] == 51
    assert values["misses"] == 1
    assert values["double_counts"] == 2
    assert values["false_counts"] == 2


def test_measure_reports_a_train_that_never_fired():
    values = noisyrate.measure(synthetic_train(missed=range(50)))
    assert values["counted"] == 0 and values["misses"] == 50
    assert values["rise_overdrive_mv"] is None and values["fall_overdrive_mv"] is None


def test_measure_refuses_a_short_transient():
    with pytest.raises(MeasureError):
        noisyrate.measure(synthetic_train(stop=300e-6))


def test_sources_hold_the_threshold_staircase_and_noise():
    text = noisyrate.sources(41.5e-9, [1e-3, -1e-3, 2e-3])
    assert ".param ith = 4.150000e-08" in text
    assert ".param q50 = 111750" in text
    assert "VINJ injs nz pwl(" in text and "VNOISE nz 0 pwl(" in text
    quiet = noisyrate.sources(41.5e-9, None)
    assert "VNOISE  nz      0       0" in quiet and "pwl(\n+ 0" not in quiet.split("VNOISE")[1]


def test_noise_record_covers_the_train():
    assert (noisyrate.noise_count() - 1) * noisyrate.NOISE_STEP >= noisyrate.STOP * (1 - 1e-9)
    assert noisyrate.QUIET[1] <= noisyrate.FIRST_PULSE
    assert noisyrate.pulse_times()[-1] + noisyrate.SPACING <= noisyrate.STOP


# ==============================================================================
#  Bench set-up run
# ==============================================================================

SETUP_LOG = """Circuit: * noisyrate_setup
ith_na = 40.4856
amplitude_mv = 75.4754
balance_mv = 0.433026
noise_uv = {noise}
"""


class FakeBench:
    def __init__(self, folder, log, spectrum_case="noisyrate_spectrum.txt"):
        self.folder = folder
        self.log = log
        if spectrum_case:
            shutil.copy(CASES / spectrum_case, folder / noisyrate.SPECTRUM)

    def run(self, deck, label):
        return self.log


def case_total_uv():
    case = noisy.read_spectrum(CASES / "noisyrate_spectrum.txt")
    return math.sqrt(noisy.power_law_integral(case["frequency"], case["output"] ** 2)) * 1e6


def test_setup_reads_a_consistent_run(tmp_path):
    bench = FakeBench(tmp_path, SETUP_LOG.format(noise=f"{case_total_uv():.6g}"))
    figures, case = noisyrate.setup(bench)
    assert figures["ith_na"] == pytest.approx(40.4856)
    assert len(case["frequency"]) == 31


def test_setup_fails_when_the_spectrum_disagrees_with_the_total(tmp_path):
    bench = FakeBench(tmp_path, SETUP_LOG.format(noise=f"{2 * case_total_uv():.6g}"))
    with pytest.raises(MeasureError):
        noisyrate.setup(bench)


def test_setup_fails_without_a_figure_or_a_spectrum(tmp_path):
    with pytest.raises(MeasureError):
        noisyrate.setup(FakeBench(tmp_path, SETUP_LOG.format(noise="failed")))
    with pytest.raises(MeasureError):
        noisyrate.setup(FakeBench(tmp_path / "..", SETUP_LOG.replace("ith_na", "other").format(noise="1")))
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(MeasureError):
        noisyrate.setup(FakeBench(empty, SETUP_LOG.format(noise=f"{case_total_uv():.6g}"), spectrum_case=None))


def test_command_exits_non_zero_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noisyrate.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr

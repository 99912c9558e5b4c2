# ==============================================================================
#  test_sizing.py   gm/ID table parsing and lookup
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

import gmid
import lookup

SLOPE   = 1.3
THERMAL = 0.025852
SPECIFIC_CURRENT = 1e-6
THRESHOLD = 0.35
FLICKER_AREA = 5e-7
WHITE_W10 = 4e-9


# ==============================================================================
#  Synthetic tables
# ==============================================================================

def ekv_current_density(vgs, l_um):
    # Charge-based long-channel law, gm/ID = sigma(x) / (n UT q) with q = ln(1 + e^x)
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return SPECIFIC_CURRENT / l_um * np.log1p(np.exp(x)) ** 2


def ekv_gm_id(vgs):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return 1 / (1 + np.exp(-x)) / (SLOPE * THERMAL * np.log1p(np.exp(x)))


def ekv_vgs(target):
    low, high = -0.5, 1.2
    for _ in range(100):
        middle = 0.5 * (low + high)
        if ekv_gm_id(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def write_synthetic(path, lengths=(1.0, 2.0), voltages=(0.3,)):
    vgs = np.round(np.arange(121) * 0.01, 6)
    rows = []
    for vds in voltages:
        for length in lengths:
            density = ekv_current_density(vgs, length)
            gm_id = ekv_gm_id(vgs)
            for index, value in enumerate(vgs):
                rows.append([
                    length, 10.0, value, vds, density[index], gm_id[index],
                    20.0 * length, 1e9 / length**2, 1e-15 * length,
                    0.7, WHITE_W10, 2 * WHITE_W10, FLICKER_AREA,
                ])
    gmid.write_table(path, np.array(rows))
    return path


@pytest.fixture
def tables(tmp_path):
    write_synthetic(tmp_path / "nmos_tt.csv")
    return tmp_path


# ==============================================================================
#  Lookup
# ==============================================================================

@pytest.mark.parametrize("target", [5.0, 12.0, 20.0, 28.0])
def test_lookup_matches_known_gm_id(tables, target):
    result = lookup.lookup("nmos", "tt", 1.0, target, 10e-6, directory=tables)
    vgs = ekv_vgs(target)
    assert result["vgs"] == pytest.approx(vgs, abs=1e-3)
    assert result["w_um"] == pytest.approx(10e-6 / ekv_current_density(vgs, 1.0), rel=0.01)
    assert result["gm"] == pytest.approx(target * 10e-6, rel=1e-9)


def test_lookup_derived_figures(tables):
    result = lookup.lookup("nmos", "tt", 2.0, 15.0, 4e-6, directory=tables)
    width = result["w_um"]
    assert result["gm_gds"] == pytest.approx(40.0, rel=1e-6)
    assert result["gds"] == pytest.approx(15.0 * 4e-6 / 40.0, rel=1e-6)
    assert result["ft_hz"] == pytest.approx(0.25e9, rel=1e-6)
    assert result["cgg"] == pytest.approx(2e-15 * width, rel=1e-6)
    assert result["vn_flicker_1k"] == pytest.approx(FLICKER_AREA / math.sqrt(width * 2.0), rel=1e-6)
    assert result["vn_white"] == pytest.approx(WHITE_W10 * math.sqrt(10.0 / width), rel=1e-6)


def test_lookup_between_lengths(tables):
    # ID/W goes as 1/L at fixed gm/ID, which the log L blend reproduces exactly
    short = lookup.lookup("nmos", "tt", 1.0, 18.0, 1e-6, directory=tables)
    middle = lookup.lookup("nmos", "tt", math.sqrt(2.0), 18.0, 1e-6, directory=tables)
    assert middle["w_um"] == pytest.approx(short["w_um"] * math.sqrt(2.0), rel=1e-6)
    assert middle["gm_gds"] == pytest.approx(20.0 * math.sqrt(2.0), rel=1e-6)


def test_lookup_skips_leakage_branch(tmp_path):
    path = write_synthetic(tmp_path / "pmos_tt.csv")
    text = path.read_text().splitlines()
    # Depress gm/ID of the first row so that low VGS resembles a leakage floor
    fields = text[1].split(",")
    fields[5] = "3"
    text[1] = ",".join(fields)
    path.write_text("\n".join(text) + "\n")
    result = lookup.lookup("pmos", "tt", 1.0, 10.0, 1e-6, directory=tmp_path)
    assert result["vgs"] == pytest.approx(ekv_vgs(10.0), abs=1e-3)


@pytest.mark.parametrize("length, target, current, vds", [
    (1.0, 45.0, 1e-6, 0.3),
    (1.0, 0.5, 1e-6, 0.3),
    (0.5, 10.0, 1e-6, 0.3),
    (3.0, 10.0, 1e-6, 0.3),
    (1.0, 10.0, -1e-6, 0.3),
    (1.0, 10.0, 1e-6, 0.1),
])
def test_lookup_rejects_out_of_range(tables, length, target, current, vds):
    with pytest.raises(ValueError):
        lookup.lookup("nmos", "tt", length, target, current, vds=vds, directory=tables)


def test_missing_table(tmp_path):
    with pytest.raises(lookup.TableError, match="missing table"):
        lookup.lookup("nmos", "ss_hot", 1.0, 10.0, 1e-6, directory=tmp_path)


@pytest.mark.parametrize("damage", ["text", "short", "nan", "header", "empty"])
def test_garbled_table(tables, damage):
    path = tables / "nmos_tt.csv"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = lines[5].replace(",", ",x", 1)
    elif damage == "short":
        lines[5] = ",".join(lines[5].split(",")[:-1])
    elif damage == "nan":
        lines[5] = lines[5].rsplit(",", 1)[0] + ",nan"
    elif damage == "header":
        lines[0] = lines[0].replace("gm_id", "gmid")
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lookup.TableError):
        lookup.lookup("nmos", "tt", 1.0, 10.0, 1e-6, directory=tables)


def test_command_line_failure_exit(tmp_path, capsys):
    code = lookup.main(["nmos", "tt", "--l", "1", "--gm-id", "10", "--id", "1e-6", "--tables", str(tmp_path)])
    assert code == 1
    assert "missing table" in capsys.readouterr().err


# ==============================================================================
#  ngspice output parsing
# ==============================================================================

def dc_text(device, vgs, sign=1.0):
    names = [f"{gmid.instance(device, index)}[{name}]"
             for index in range(len(gmid.LENGTHS_UM)) for name in gmid.OPERATING_POINT]
    lines = [" ".join(["v-sweep"] + names)]
    for value in vgs:
        row = [value]
        for index, length in enumerate(gmid.LENGTHS_UM):
            current = 1e-9 / length * math.exp(value / (SLOPE * THERMAL))
            gm = current / (SLOPE * THERMAL)
            row += [sign * current, gm, gm / 30.0, 1e-14 * length, 2 * 1.602e-19 * current]
        lines.append(" ".join(f"{item:.10e}" for item in row))
    return "\n".join(lines) + "\n"


def noise_text(level=1e-7):
    lines = []
    for vds in gmid.VDS_VALUES:
        for vgs in gmid.vgs_grid():
            for index in range(1, len(gmid.LENGTHS_UM) + 1):
                lines.append(f"NOISE {vds:g} {vgs:g} {index} {level:.5E} {level / 10:.5E}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device, sign", [("nmos", 1.0), ("pmos", -1.0)])
def test_assemble_exponential_gm_id(device, sign):
    # ID exactly exponential in VGS, so gm/ID is 1/(n UT) everywhere and equals d ln(ID)/dVGS
    dc = gmid.parse_dc(dc_text(device, gmid.vgs_grid(), sign), device)
    table = gmid.assemble(device, "tt", [dc, dc], gmid.parse_noise(noise_text()))
    columns = {name: table[:, position] for position, name in enumerate(gmid.COLUMNS)}

    assert table.shape == (len(gmid.VDS_VALUES) * len(gmid.LENGTHS_UM) * gmid.VGS_POINTS, len(gmid.COLUMNS))
    assert np.allclose(columns["gm_id"], 1 / (SLOPE * THERMAL), rtol=1e-9)
    assert np.all(columns["id_per_w"] > 0)

    block = columns["l_um"] == 1.0
    slope = np.diff(np.log(columns["id_per_w"][block][:gmid.VGS_POINTS])) / 0.01
    assert np.allclose(slope, 1 / (SLOPE * THERMAL), rtol=1e-6)

    assert np.allclose(columns["gm_gds"], 30.0)
    assert np.allclose(columns["ft_hz"][block], columns["gm_id"][block] * columns["id_per_w"][block]
                       / (2 * math.pi * 1e-15), rtol=1e-9)
    assert np.allclose(columns["gamma"], 1.602e-19 / (2 * gmid.BOLTZMANN * 300.15) * SLOPE * THERMAL, rtol=1e-3)


def test_assemble_flicker_scaling():
    dc = gmid.parse_dc(dc_text("nmos", gmid.vgs_grid()), "nmos")
    table = gmid.assemble("nmos", "tt", [dc, dc], gmid.parse_noise(noise_text(1e-6)))
    columns = {name: table[:, position] for position, name in enumerate(gmid.COLUMNS)}
    white = columns["vn_white"]
    expected = np.sqrt(np.clip(1e-12 - white**2, 0, None)) * np.sqrt(10.0 * columns["l_um"])
    assert np.allclose(columns["vn_flicker_1k_area"], expected, rtol=1e-5)
    assert np.allclose(columns["vn_100k"], 1e-7, rtol=1e-5)


def test_table_round_trip(tmp_path):
    dc = gmid.parse_dc(dc_text("nmos", gmid.vgs_grid()), "nmos")
    table = gmid.assemble("nmos", "tt", [dc, dc], gmid.parse_noise(noise_text()))
    gmid.write_table(tmp_path / "nmos_tt.csv", table)
    read = lookup.read_table(tmp_path / "nmos_tt.csv")
    assert list(read) == list(lookup.COLUMNS)
    assert np.allclose(read["gm_id"], table[:, gmid.COLUMNS.index("gm_id")], rtol=1e-5)


def test_dc_wrong_point_count():
    with pytest.raises(gmid.SizingError, match="points"):
        gmid.parse_dc(dc_text("nmos", gmid.vgs_grid()[:-1]), "nmos")


def test_dc_garbled_value():
    text = dc_text("nmos", gmid.vgs_grid()).replace("e-", "q-", 1)
    with pytest.raises(gmid.SizingError, match="unparsed"):
        gmid.parse_dc(text, "nmos")


def test_dc_missing_vector():
    text = dc_text("nmos", gmid.vgs_grid()).replace("[gds]", "[gdx]", 1)
    with pytest.raises(gmid.SizingError, match="lacks"):
        gmid.parse_dc(text, "nmos")


def test_noise_garbled_line():
    text = noise_text().replace("1.00000E-07", "1.0000OE-07", 1)
    with pytest.raises(gmid.SizingError, match="unparsed noise"):
        gmid.parse_noise(text)


def test_noise_missing_point():
    lines = noise_text().splitlines()
    with pytest.raises(gmid.SizingError, match="missing"):
        gmid.parse_noise("\n".join(lines[:-1]))


def test_noise_empty_value():
    text = noise_text().replace(" 1.00000E-07 1.00000E-08", "  ", 1)
    with pytest.raises(gmid.SizingError):
        gmid.parse_noise(text)


def test_log_error_line():
    with pytest.raises(gmid.SizingError, match="ngspice reported"):
        gmid.check_log("Doing analysis\nError: RHS \"inoise_spectrum[0]\" invalid\n")
    gmid.check_log("Warning: Model issue on line 233 :\nNo. of Data Rows : 121\n")


# ==============================================================================
#  Command line of gmid.py
# ==============================================================================

def test_missing_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid.shutil, "which", lambda name: None)
    assert gmid.main(["--corners", "tt", "--out", str(tmp_path)]) != 0
    assert "ngspice not found" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.csv"))


def test_failed_run_writes_no_table(tmp_path, monkeypatch, capsys):
    # A stand-in ngspice that reports an error keeps the real simulator out of the test
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such device'\nexit 0\n")
    fake.chmod(0o755)
    models = tmp_path / "kit" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("")
    monkeypatch.setenv("PATH", f"{binary}:/usr/bin:/bin")
    monkeypatch.setattr(gmid, "MODELS", tmp_path / "kit")

    out = tmp_path / "out"
    assert gmid.main(["--corners", "tt", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "ngspice reported" in error and "no table written" in error
    assert not list(out.glob("*.csv"))


def test_missing_kit_root(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "MODELS", None)
    assert gmid.main(["--corners", "tt", "--out", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.csv"))


def test_unset_kit_root_leaves_no_models_path(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-c", "import gmid; print(gmid.MODELS)"],
                            cwd=Path(gmid.__file__).parent, env=environment, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "None"


def test_unknown_corner(tmp_path):
    with pytest.raises(SystemExit):
        gmid.main(["--corners", "tt,hot", "--out", str(tmp_path)])

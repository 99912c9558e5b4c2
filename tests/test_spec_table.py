# ==============================================================================
#  test_spec_table.py   datasheet table generator
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("spec_table", ROOT / "doc" / "spec_table.py")
spec_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spec_table)

CASE = ROOT / "tests" / "cases" / "values_small.csv"


def rows_of(lines):
    """Table body as lists of cells, one list a row."""
    body, current = [], None
    for line in lines[3 + len(spec_table.HEADER):]:
        if line.startswith("   * - "):
            current = [line[7:]]
            body.append(current)
        else:
            current.append(line[7:])
    return body


def test_values_land_in_their_corner_columns():
    values = spec_table.read_values(CASE)
    rows = [{"name": "count_all", "min": 50, "max": 50, "unit": "counts"},
            {"name": "peaking", "min": 0.85, "max": 1.15, "unit": "us", "corners": ["tt", "ff_hot"]},
            {"name": "enc", "max": 140, "unit": "e-"}]
    body = rows_of(spec_table.table_lines(rows, values))
    assert body[0] == ["count_all", "50 counts", "50", "49", "not run", "not run", "not run"]
    assert body[1] == ["peaking", "0.85 to 1.15 us", "0.943", "n/a", "n/a", "n/a", "0.865"]
    assert len(body) == 2


@pytest.mark.parametrize("found", [[60.0, 80.0], [80.0, 60.0]])
def test_worst_of_several_loops_either_order(found):
    assert spec_table.worst({"min": 55}, found) == 60.0
    assert spec_table.worst({"max": 140}, found) == 80.0


@pytest.mark.parametrize("found", [[0.86, 1.10], [1.10, 0.86]])
def test_worst_in_a_window_either_order(found):
    assert spec_table.worst({"min": 0.85, "max": 1.15}, found) == 0.86


def test_limits_read_both_ways():
    assert spec_table.limit_text({"max": 140, "unit": "e-"}) == "140 e- or less"
    assert spec_table.limit_text({"min": 55, "unit": "deg"}) == "55 deg or more"
    assert spec_table.limit_text({"max": 0, "unit": "failures"}) == "0 failures"


def test_rows_of_the_project_configuration():
    names = [row["name"] for row in spec_table.read_rows(ROOT / "signoff" / "channel.toml")]
    assert names.index("count_tt") < names.index("leak_shift")


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\npeaking,tt,fast\n")
    with pytest.raises(ValueError):
        spec_table.read_values(bad)


def test_wrong_header_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,corner\npeaking,tt\n")
    with pytest.raises(ValueError):
        spec_table.read_values(bad)


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        spec_table.read_values(tmp_path / "absent.csv")

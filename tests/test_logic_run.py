# ==============================================================================
#  test_logic_run.py   figures of the trim-search bench and reset test
# ==============================================================================

import sys
from pathlib import Path

import pytest

LOGIC = Path(__file__).resolve().parents[1] / "logic"
sys.path.insert(0, str(LOGIC))

import run_logic
from run_logic import LogicError

BENCH_NAMES = ("codes_found", "failures")
RESET_NAMES = ("reset_checks", "reset_value_errors", "reset_x_outputs")


# ==============================================================================
#  Parsing
# ==============================================================================

def test_figures_read_among_other_lines():
    text = ("target 3 found 2\nMISS target 4: code 9\ncodes_found = 31\n"
            "failures = 2\n$finish called\n")
    assert run_logic.parse_figures(text, BENCH_NAMES) == {"codes_found": 31, "failures": 2}


def test_figures_in_either_order():
    text = "failures = 7\n  codes_found =  12\n"
    assert run_logic.parse_figures(text, BENCH_NAMES) == {"codes_found": 12, "failures": 7}


@pytest.mark.parametrize("text", [
    "codes_found = 32\n",
    "",
    "codes_found = 32\nfailures = \n",
    "codes_found = 32\nfailures = x\n",
    "codes_found = 32\nfailures = -1\n",
    "codes_found = 32.0\nfailures = 0\n",
    "codes_found = 32\nfailures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(LogicError):
        run_logic.parse_figures(text, BENCH_NAMES)


def test_icarus_version():
    assert run_logic.icarus_major("Icarus Verilog version 13.0 (stable) (v13_0)\n") == 13
    assert run_logic.icarus_major("Icarus Verilog version 11.0 (stable) ()\n") == 11
    with pytest.raises(LogicError):
        run_logic.icarus_major("iverilog: unknown option -V\n")


def test_old_icarus_refused(monkeypatch):
    class Result:
        stdout = "Icarus Verilog version 11.0 (stable) ()\n"
        stderr = ""

    monkeypatch.setattr(run_logic.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(run_logic.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(LogicError, match="13 is needed"):
        run_logic.find_icarus()


def test_missing_icarus_fails(monkeypatch):
    monkeypatch.setattr(run_logic.shutil, "which", lambda name: None)
    with pytest.raises(LogicError, match="missing tool"):
        run_logic.find_icarus()


def test_combine_adds_reset_value_errors():
    bench = {"codes_found": 30, "failures": 2}
    reset = {"reset_checks": 100, "reset_value_errors": 3, "reset_x_outputs": 1}
    assert run_logic.combine(bench, reset) == {
        "codes_found": 30, "failures": 5, "reset_x_outputs": 1}


def test_reset_test_without_checks_fails():
    bench = {"codes_found": 32, "failures": 0}
    reset = {"reset_checks": 0, "reset_value_errors": 0, "reset_x_outputs": 0}
    with pytest.raises(LogicError):
        run_logic.combine(bench, reset)


# ==============================================================================
#  Icarus runs
# ==============================================================================

def test_simulation_figures(tmp_path):
    bench = tmp_path / "figures_tb.sv"
    bench.write_text('module figures_tb; initial begin '
                     '$display("codes_found = 17"); $display("failures = 4"); '
                     '$finish; end endmodule\n')
    tools = run_logic.find_icarus()
    log = run_logic.simulate(tools, "figures", (str(bench),), tmp_path)
    assert run_logic.parse_figures(log, BENCH_NAMES) == {"codes_found": 17, "failures": 4}


def test_compile_error_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(LogicError, match="iverilog failed"):
        run_logic.simulate(run_logic.find_icarus(), "broken", (str(bench),), tmp_path)


def test_fatal_simulation_fails(tmp_path):
    bench = tmp_path / "fatal_tb.sv"
    bench.write_text('module fatal_tb; initial begin $display("failures = 0"); '
                     '$fatal(1, "stop"); end endmodule\n')
    with pytest.raises(LogicError, match="vvp exited"):
        run_logic.simulate(run_logic.find_icarus(), "fatal", (str(bench),), tmp_path)

# ==============================================================================
#  test_logic_flow.py   slack and violations of the trim-search flow
# ==============================================================================

import sys
from pathlib import Path

import pytest

LOGIC = Path(__file__).resolve().parents[1] / "logic"
sys.path.insert(0, str(LOGIC))

import run_flow
from run_flow import FlowError

STA_LOG = """\
Startpoint: hits[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
             0.0966   slack (MET)
max_delay/setup group clk
trim[2]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)   49.88   11.03   38.85 (MET)
worst slack max 38.8463
worst slack min 0.0966
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_012_
\tbbox = (108.3800, 93.3850) - (108.5800, 93.5600) on Layer Metal2
violation type: Short
\tsrcs: net:net55 net:_101_
\tbbox = (45.9750, 43.3600) - (46.1800, 43.5350) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 112.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = 2.
"""


def slacks(slow_setup, slow_hold, fast_setup, fast_hold):
    return {"slow": {"max": slow_setup, "min": slow_hold},
            "fast": {"max": fast_setup, "min": fast_hold}}


# ==============================================================================
#  Timing report
# ==============================================================================

def test_worst_slack_read():
    assert run_flow.parse_worst_slack(STA_LOG) == {"max": 38.8463, "min": 0.0966}


def test_negative_slack_read():
    text = "worst slack max -1.25\nworst slack min -0.003\n"
    assert run_flow.parse_worst_slack(text) == {"max": -1.25, "min": -0.003}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 38.8463\n",
    "worst slack min 0.0966\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1e+30\nworst slack min 0.1\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "worst slack max 3.8.1\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        run_flow.parse_worst_slack(text)


# ==============================================================================
#  Routing violations
# ==============================================================================

def test_drc_report_counted():
    assert run_flow.count_drc_report(DRC_REPORT) == 2
    assert run_flow.count_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        run_flow.count_drc_report("violation type: Short\nsomething else\n")


def test_last_iteration_counted():
    assert run_flow.final_violations(ROUTE_LOG) == 2


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        run_flow.final_violations("[INFO DRT-0180] Post processing.\n")


# ==============================================================================
#  Figures
# ==============================================================================

def test_worst_corner_taken_either_way():
    forward = run_flow.summarise(slacks(12.0, 0.30, 14.0, 0.10), DRC_REPORT, ROUTE_LOG)
    assert forward == {"setup_slack_ns": 12.0, "hold_slack_ns": 0.10, "drc_violations": 2}
    reverse = run_flow.summarise(slacks(14.0, 0.10, 12.0, 0.30), DRC_REPORT, ROUTE_LOG)
    assert reverse == {"setup_slack_ns": 12.0, "hold_slack_ns": 0.10, "drc_violations": 2}


def test_negative_hold_at_one_corner_wins():
    figures = run_flow.summarise(slacks(12.0, -0.05, 14.0, 0.20), "", "Number of violations = 0.")
    assert figures["hold_slack_ns"] == -0.05
    assert figures["drc_violations"] == 0


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        run_flow.summarise({"slow": {"max": 1.0, "min": 0.1}}, "", "Number of violations = 0.")


def test_report_and_log_disagreeing_fails():
    with pytest.raises(FlowError):
        run_flow.summarise(slacks(12.0, 0.3, 14.0, 0.1), "", ROUTE_LOG)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read_report(tmp_path / "5_route_drc.rpt", "detailed routing DRC report")


def test_flow_home_unset_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        run_flow.flow_command(tmp_path, "route")

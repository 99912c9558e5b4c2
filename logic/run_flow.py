#!/usr/bin/env python3
# ==============================================================================
#  run_flow.py   trim search through the stock flow, routed and timed
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
FLOW_DIR  = ROOT / "logic" / "flow"
CONFIG    = FLOW_DIR / "config.mk"
SDC       = FLOW_DIR / "constraint.sdc"
STA       = FLOW_DIR / "sta.tcl"
CORES     = 2
CORNERS   = ("slow", "fast")
FLOW_DIRS = ("logs", "objects", "reports", "results")

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS  = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


# ==============================================================================
#  Parsing
# ==============================================================================

def parse_worst_slack(text):
    """Return {'max': setup slack, 'min': hold slack} from report_worst_slack, in ns."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"worst slack {kind} reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= 1e6:
            raise FlowError(f"worst slack {kind} is {value}: nothing is timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst slack {kind} in the timing report")
    return found


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError("unrecognised line in the DRC report: " + line[:80])
    return count


def final_violations(log_text):
    """Violation count of the detailed router's last iteration."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    return int(counts[-1])


def summarise(slacks, drc_report, route_log):
    """The three figures, worst over the corners, from the parsed reports."""
    if set(slacks) != set(CORNERS):
        raise FlowError("timing missing at " + ", ".join(sorted(set(CORNERS) - set(slacks))))
    reported = count_drc_report(drc_report)
    logged = final_violations(route_log)
    if reported != logged:
        raise FlowError(f"DRC report lists {reported} violations, the routing log {logged}")
    return {
        "setup_slack_ns": min(slacks[corner]["max"] for corner in CORNERS),
        "hold_slack_ns":  min(slacks[corner]["min"] for corner in CORNERS),
        "drc_violations": reported,
    }


# ==============================================================================
#  Flow
# ==============================================================================

def flow_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's Makefile")
    return ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variables(work, names):
    command = flow_command(work, *(f"print-{name}" for name in names))
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise FlowError("the flow's Makefile did not load\n" + result.stderr[-2000:])
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow sets no " + ", ".join(missing))
    return values


def run_flow(work):
    for folder in FLOW_DIRS:
        shutil.rmtree(work / folder, ignore_errors=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(flow_command(work, "route"), stdout=log,
                                stderr=subprocess.STDOUT, cwd=work)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace")[-3000:]
        raise FlowError(f"the flow stopped with {result.returncode}\n{tail}")


def time_corner(work, corner, odb, liberty, rcx_rules):
    environment = dict(os.environ, FLOW_ODB=str(odb), FLOW_LIBERTY=liberty,
                       FLOW_SDC=str(SDC), FLOW_RCX_RULES=rcx_rules,
                       FLOW_SPEF=str(work / f"{corner}.spef"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(STA)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work, env=environment)
    log = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(log)
    if result.returncode != 0 or "[ERROR" in log:
        raise FlowError(f"timing at {corner} failed\n{log[-2000:]}")
    return parse_worst_slack(log)


def read_report(path, what):
    if not path.is_file():
        raise FlowError(f"missing {what}: {path}")
    return path.read_text(errors="replace")


# ==============================================================================
#  Main
# ==============================================================================

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool: {tool}")

        names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES", "RESULTS_DIR",
                 "REPORTS_DIR", "LOG_DIR"]
        variables = flow_variables(work, names)
        run_flow(work)

        results = Path(variables["RESULTS_DIR"])
        odb = results / "5_route.odb"
        if not odb.is_file():
            raise FlowError(f"missing routed design: {odb}")
        slacks = {}
        for corner in CORNERS:
            libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, one expected")
            slacks[corner] = time_corner(work, corner, odb, libraries[0], variables["RCX_RULES"])
            print(f"{corner}: setup {slacks[corner]['max']:.3f} ns, "
                  f"hold {slacks[corner]['min']:.3f} ns", file=sys.stderr)

        drc_report = read_report(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                 "detailed routing DRC report")
        route_log = read_report(Path(variables["LOG_DIR"]) / "5_2_route.log",
                                "detailed routing log")
        figures = summarise(slacks, drc_report, route_log)
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"drc_violations = {figures['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

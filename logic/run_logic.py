#!/usr/bin/env python3
# ==============================================================================
#  run_logic.py   trim-search bench and reset test in Icarus
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LOGIC  = ROOT / "logic"
DESIGN = LOGIC / "trim_search.sv"

ICARUS_MAJOR = 13

# run name, sources beside the design, figures that the run must print
RUNS = (
    ("bench", ("channel_model.sv", "trim_search_tb.sv"), ("codes_found", "failures")),
    ("reset", ("trim_search_reset_tb.sv",),
     ("reset_checks", "reset_value_errors", "reset_x_outputs")),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LogicError(Exception):
    pass


# ==============================================================================
#  Parsing
# ==============================================================================

def parse_figures(text, names):
    """Return {name: int} for each name printed exactly once as 'name = N', N >= 0."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("not printed: " + ", ".join(missing))
    return found


def icarus_major(version_text):
    match = re.search(r"Icarus Verilog version (\d+)\.\d+", version_text)
    if not match:
        raise LogicError("unrecognised iverilog version: " + version_text.strip()[:80])
    return int(match.group(1))


def combine(bench, reset):
    """The three figures of the logic bench from the two runs."""
    if reset["reset_checks"] == 0:
        raise LogicError("the reset test checked no outputs")
    return {
        "codes_found":     bench["codes_found"],
        "failures":        bench["failures"] + reset["reset_value_errors"],
        "reset_x_outputs": reset["reset_x_outputs"],
    }


# ==============================================================================
#  Icarus
# ==============================================================================

def find_icarus():
    tools = {}
    for name in ("iverilog", "vvp"):
        path = shutil.which(name)
        if path is None:
            raise LogicError(f"missing tool: {name}")
        tools[name] = path
    result = subprocess.run([tools["iverilog"], "-V"], capture_output=True, text=True)
    major = icarus_major(result.stdout + result.stderr)
    if major < ICARUS_MAJOR:
        raise LogicError(f"{tools['iverilog']} is Icarus {major}, {ICARUS_MAJOR} is needed")
    return tools


def simulate(tools, name, sources, work):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [tools["iverilog"], "-g2012", "-o", str(image), str(DESIGN)]
    command += [str(LOGIC / source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")

    run = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True,
                         cwd=work)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}\n{log[-2000:]}")
    for line in log.splitlines():
        if line.startswith(("FAIL", "MISS")):
            print(f"{name}: {line}", file=sys.stderr)
    return log


# ==============================================================================
#  Main
# ==============================================================================

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        tools = find_icarus()
        figures = {}
        for name, sources, names in RUNS:
            figures[name] = parse_figures(simulate(tools, name, sources, work), names)
        result = combine(figures["bench"], figures["reset"])
    except (LogicError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
#  trim.py   threshold trim of one corner and mismatch sample
# ==============================================================================

import math
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimlib as lib
from trimlib import MeasureError

# ==============================================================================
#  Bench settings
# ==============================================================================

PHOTON_E      = 2235          # 8.047 keV in silicon
LEAD          = 30e-6         # operating point to first pulse
SETTLE_CHECK  = 20e-6         # baseline compared this long before the first pulse
BASELINE_TIME = 5e-6          # baseline average before a pulse
TAIL_RUN      = 60e-6         # photon tail observed
TAIL_LIMIT    = 0.1e-3        # photon tail settled, V
SPACING_MIN   = 15e-6
SPACING_MAX   = 40e-6
RISE          = 10e-9         # injection edge
CHARGE_WINDOW = 1e-6          # injection node read again after each edge
STEP_LIMITS   = (100e-9, 20e-9) # transient step limit, and the one retry after a stalled step
FINE_E        = 4             # resolution
NOMINAL_SPAN  = 100           # search half-widths around a predicted threshold
SAMPLE_SPAN   = 250
CODE_SPAN     = 60
WIDEST_SPAN   = 2000
DRIFT_LIMIT   = 0.3e-3        # baseline drift allowed, V
CHARGE_LIMIT  = 0.01          # charge read from the waveform against the programmed one
ITH_START     = 40e-9
ITH_REFINE    = 3             # secant steps on the nominal THR, at most
ITH_TOLERANCE = 0.1e-3        # THR against half the photon, V

VECTORS = ["v(out)", "v(xdut.vsh)", "v(xdut.thr)", "v(xdut.vbld)", "v(inj)", "v(in)", "i(vbias)"]

CINJ_DEVICE = "@c.xcinj.c1[capacitance]"

# The fixture includes its neighbours by paths from the project root, while ngspice runs in
# the run folder, so the root goes on the include search path.
SPICEINIT = (
    "osdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'\n"
    "osdi '{kit}/libs.tech/ngspice/osdi/r3_cmc.osdi'\n"
    "set sourcepath = ( {root} )\n"
)


# ==============================================================================
#  Simulation
# ==============================================================================

class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set") from None
        root = Path.cwd()
        self.channel = (root / "cells" / "channel.spice").resolve()
        self.frontend = (root / "benches" / "frontend.inc").resolve()
        for path in (self.header, self.netlist, self.channel, self.frontend):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        self.spiceinit = SPICEINIT.format(kit=kit, root=root)
        self.nominal = self.folder / "trim_nominal_header.spice"
        self.nominal.write_text(lib.nominal_header(self.header.read_text()))
        self.runs = 0
        self.seconds = 0.0
        self.retries = 0
        self.spacing = None
        self.draws = {}

    def deck(self, name, header, ith, code, source, stop, step):
        # The fixture's supply ramps from 0 V, so its operating point is the unpowered circuit.
        # Holding VDD at its final value instead starts every transient from the powered DC state.
        # trtol=1 keeps the step small enough to follow the comparator's regeneration, which
        # stalled about one run in seven at ss_cold with the default of 7. A run that still
        # stalls is repeated once with the finer step limit.
        includes = [header, self.netlist, self.channel, self.frontend]
        lines = [f"* trim {name}"]
        lines += [f".include {path}" for path in includes]
        lines += [
            f".param ith = {ith:.6e}",
            f".param trim = {code}",
            source.rstrip(),
            ".options method=gear reltol=1e-4 trtol=1",
            ".meas tran cinj_deck param='cinj'",
            ".save " + " ".join(VECTORS),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"alter @vdd[pwl] = [ 0 {self.vdd} 1 {self.vdd} ]",
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            f"wrdata {name}.txt " + " ".join(VECTORS),
            f"print {CINJ_DEVICE}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, name, header, ith, code, points, stop):
        self.runs += 1
        name = f"trim_{self.runs:02d}_{name}"
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        wave = self.folder / f"{name}.txt"
        source = lib.pwl_source("VINJ", "injs", "0", points)
        (self.folder / ".spiceinit").write_text(self.spiceinit)

        for attempt, step in enumerate(STEP_LIMITS, 1):
            wave.unlink(missing_ok=True)
            log.unlink(missing_ok=True)
            deck.write_text(self.deck(name, header, ith, code, source, stop, step))
            start = time.monotonic()
            result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            self.seconds += time.monotonic() - start
            text = (log.read_text(errors="replace") if log.is_file() else "") + result.stdout
            try:
                lib.check_log(text)
                break
            except MeasureError as error:
                if "Timestep too small" in str(error) and attempt < len(STEP_LIMITS):
                    self.retries += 1
                    continue
                raise MeasureError(f"{deck.name}: {error}") from None
        if result.returncode != 0:
            raise MeasureError(f"{deck.name}: ngspice exit status {result.returncode}")
        if not wave.is_file():
            raise MeasureError(f"{deck.name}: no waveform written")
        data = lib.read_waveform(wave, VECTORS)
        cinj = lib.log_value(text, CINJ_DEVICE)
        data["cinj"] = cinj
        data["cinj_scale"] = cinj / lib.log_value(text, "cinj_deck")

        # every run of one header must repeat its mismatch draw, and Cinj shows it
        drawn = self.draws.setdefault(header, cinj)
        if abs(cinj / drawn - 1) > 1e-6:
            raise MeasureError(f"{deck.name}: Cinj is {cinj:.6e} F, {drawn:.6e} F in the first run of this header")
        if data["time"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{deck.name}: transient ended at {data['time'][-1]:.4g} s")
        return data


# ==============================================================================
#  Measurements
# ==============================================================================

def quiet_state(data, first, vdd, out_low=True):
    # baseline and THR before the first pulse, with the baseline settled
    time_axis = data["time"]
    _, out = lib.window(time_axis, data["v(out)"], first - SETTLE_CHECK, first)
    if out_low and out.max() > 0.1 * vdd:
        raise MeasureError(f"OUT is not low in the {SETTLE_CHECK * 1e6:.0f} us before the first pulse")
    baseline = lib.mean_over(time_axis, data["v(xdut.vsh)"], first - BASELINE_TIME, first)
    earlier = lib.mean_over(time_axis, data["v(xdut.vsh)"], first - SETTLE_CHECK - BASELINE_TIME,
                            first - SETTLE_CHECK)
    if abs(baseline - earlier) > DRIFT_LIMIT:
        raise MeasureError(f"baseline moved {abs(baseline - earlier) * 1e3:.2f} mV in the "
                           f"{SETTLE_CHECK * 1e6:.0f} us before the first pulse")
    return {
        "baseline": baseline,
        "thr": lib.mean_over(time_axis, data["v(xdut.thr)"], first - BASELINE_TIME, first),
        "vbld": lib.mean_over(time_axis, data["v(xdut.vbld)"], first - BASELINE_TIME, first),
        "leak": -lib.mean_over(time_axis, data["i(vbias)"], first - BASELINE_TIME, first),
    }


def pulse_charges(data, times, programmed):
    # charge from the sample's own Cinj, checked against the voltage across it
    charges = []
    for when, charge in zip(times, programmed):
        delivered = charge * data["cinj_scale"]
        carried = lib.carried_charge(data["time"], data["v(inj)"], data["v(in)"], data["cinj"],
                                     when - RISE, when + CHARGE_WINDOW)
        if abs(carried / delivered - 1) > CHARGE_LIMIT:
            raise MeasureError(f"pulse at {when * 1e6:.1f} us carried {carried:.1f} e, "
                               f"{delivered:.1f} e expected")
        charges.append(delivered)
    return charges


def staircase_counts(data, times, spacing, vdd):
    time_axis = data["time"]
    out = data["v(out)"]
    vsh = data["v(xdut.vsh)"]
    baselines = []
    for index, when in enumerate(times):
        if lib.value_at(time_axis, out, when) > 0.1 * vdd:
            raise MeasureError(f"OUT is high when pulse {index} arrives")
        baselines.append(lib.mean_over(time_axis, vsh, when - BASELINE_TIME, when))
    if max(baselines) - min(baselines) > DRIFT_LIMIT:
        raise MeasureError(f"baseline moved {(max(baselines) - min(baselines)) * 1e3:.2f} mV over the staircase")
    edges = [edge for edge in lib.rising_edges(time_axis, out, vdd / 2) if edge >= times[0] - SETTLE_CHECK]
    counts = lib.edges_per_pulse(edges, times, spacing)
    if sum(counts) != len(edges):
        raise MeasureError("OUT rose outside the pulse windows")
    return counts


def quiet_run(bench, label, header, ith, code):
    data = bench.simulate(label, header, ith, code, [(0.0, 0.0)], LEAD)
    return quiet_state(data, LEAD, bench.vdd, out_low=False)


def run_staircase(bench, label, header, ith, code, charges):
    times, points = lib.staircase(charges, LEAD, bench.spacing, RISE)
    data = bench.simulate(label, header, ith, code, points, times[-1] + bench.spacing)
    try:
        state = quiet_state(data, times[0], bench.vdd)
        counts = staircase_counts(data, times, bench.spacing, bench.vdd)
        delivered = pulse_charges(data, times, charges)
    except MeasureError as error:
        raise type(error)(f"{label}: {error}") from None
    return counts, delivered, state


def threshold(bench, label, header, ith, code, predicted, span):
    # coarse bracket around the prediction, widened while it misses, then a fine staircase across it
    while True:
        step = lib.coarse_step(span, FINE_E)
        charges = lib.coarse_charges(predicted - span, predicted + span, step)
        counts, _, _ = run_staircase(bench, f"{label}_coarse", header, ith, code, charges)
        try:
            below, above = lib.bracket(charges, counts)
            break
        except lib.OutsideWindow as error:
            if span >= WIDEST_SPAN:
                raise MeasureError(f"{label}: {error} within {span:.0f} e of {predicted:.0f} e") from None
            span = min(3 * span, WIDEST_SPAN)

    # One step of margin on each side, because the coarse decision at a bracket end can differ
    # from the fine one when the charge lies within the comparator's noise-free trip width.
    charges = lib.fine_charges(below - FINE_E, above + FINE_E, FINE_E)
    counts, delivered, state = run_staircase(bench, f"{label}_fine", header, ith, code, charges)
    try:
        first = lib.first_firing(counts)
    except MeasureError as error:
        raise MeasureError(f"{label}_fine: {error}") from None
    return 0.5 * (delivered[first - 1] + delivered[first]), state


def global_ith(bench):
    # isolated photon on the nominal channel sets the pulse spacing and the THR target
    stop = LEAD + TAIL_RUN
    times, points = lib.staircase([PHOTON_E], LEAD, TAIL_RUN, RISE)
    data = bench.simulate("nominal_photon", bench.nominal, ITH_START, lib.CODE_MID, points, stop)
    state = quiet_state(data, LEAD, bench.vdd, out_low=False)
    _, pulse = lib.window(data["time"], data["v(xdut.vsh)"], LEAD, stop)
    amplitude = float(pulse.max()) - state["baseline"]
    if amplitude <= 0:
        raise MeasureError("the photon gave no shaper pulse")
    charge = pulse_charges(data, times, [PHOTON_E])[0]
    settled = lib.tail_settled(data["time"], data["v(xdut.vsh)"], state["baseline"], LEAD, TAIL_LIMIT)
    spacing = max(SPACING_MIN, 1e-6 * math.ceil((settled - LEAD) * 1e6 + 2))
    if spacing > SPACING_MAX:
        raise MeasureError(f"the photon tail needs {(settled - LEAD) * 1e6:.1f} us to settle")
    bench.spacing = spacing

    # THR is linear in ITH, so a second point gives the current
    target = state["baseline"] + amplitude / 2
    headroom = state["thr"] - state["vbld"]
    if headroom <= 0:
        raise MeasureError("THR is not above VBLD")
    ratio = (target - state["vbld"]) / headroom
    if abs(ratio - 1) < 0.2:
        ratio = 1.25 if ratio >= 1 else 0.8
    other = quiet_run(bench, "nominal_thr", bench.nominal, ITH_START * ratio, lib.CODE_MID)
    points = [(ITH_START, state["thr"]), (ITH_START * ratio, other["thr"])]
    ith = lib.solve_ith(*points[-2], *points[-1], target)

    # the DAC leaves its linear range near the rail, so refine on the two latest points
    for attempt in range(ITH_REFINE):
        check = quiet_run(bench, f"nominal_thr_{attempt + 2}", bench.nominal, ith, lib.CODE_MID)
        if abs(check["thr"] - target) <= ITH_TOLERANCE:
            break
        points.append((ith, check["thr"]))
        ith = lib.solve_ith(*points[-2], *points[-1], target)
    else:
        raise MeasureError(f"THR is still {(check['thr'] - target) * 1e3:.2f} mV from half the photon "
                           f"after {ITH_REFINE} refinements of ITH")
    return ith, {"amplitude": amplitude, "baseline": state["baseline"], "target_thr": target,
                 "charge": charge, "spacing": spacing}


# ==============================================================================
#  Trim
# ==============================================================================

def main():
    started = time.monotonic()
    bench = Bench()

    ith, photon = global_ith(bench)
    target, nominal = threshold(bench, "nominal_16", bench.nominal, ith, lib.CODE_MID,
                                0.5 * PHOTON_E, NOMINAL_SPAN)
    if abs(nominal["thr"] - photon["target_thr"]) > DRIFT_LIMIT:
        raise MeasureError(f"THR at the solved ITH is {(nominal['thr'] - photon['target_thr']) * 1e3:.2f} mV "
                           "away from half the photon")
    gain = (nominal["thr"] - nominal["baseline"]) / target
    if gain <= 0:
        raise MeasureError("THR is not above the nominal baseline")

    # sample at mid-scale, from its own baseline and THR
    quiet = {lib.CODE_MID: quiet_run(bench, "sample_16_quiet", bench.header, ith, lib.CODE_MID)}
    predicted = (quiet[lib.CODE_MID]["thr"] - quiet[lib.CODE_MID]["baseline"]) / gain
    measured = {}
    measured[lib.CODE_MID], sample = threshold(bench, "sample_16", bench.header, ith, lib.CODE_MID,
                                               predicted, SAMPLE_SPAN)
    untrimmed = measured[lib.CODE_MID]

    # DAC step toward the target
    other = lib.second_code(target, untrimmed)
    quiet[other] = quiet_run(bench, f"sample_{other}_quiet", bench.header, ith, other)
    predicted = untrimmed + (quiet[other]["thr"] - quiet[lib.CODE_MID]["thr"]) / gain
    measured[other], _ = threshold(bench, f"sample_{other}", bench.header, ith, other, predicted, CODE_SPAN)
    step = lib.dac_step(untrimmed, measured[other], other)

    code = lib.nearest_code(target, untrimmed, step)
    if code not in measured:
        predicted = untrimmed + (code - lib.CODE_MID) * step
        measured[code], _ = threshold(bench, f"sample_{code}", bench.header, ith, code, predicted, CODE_SPAN)

    figures = {
        "thr_untrimmed_e":   untrimmed,
        "thr_trimmed_e":     measured[code],
        "thr_untrimmed_lsb": untrimmed / step,
        "code":              code,
        "step_e":            step,
        "ith_na":            ith * 1e9,
        "target_e":          target,
        "q_inj_e":           photon["charge"],
        "det_leak_pa":       sample["leak"] * 1e12,
        "spacing_us":        photon["spacing"] * 1e6,
    }
    print(lib.format_figures(figures))
    print(f"trim: {bench.runs} runs, {bench.retries} repeated with the finer step, {bench.seconds:.0f} s in ngspice, "
          f"{time.monotonic() - started:.0f} s in all", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
#  trim.py   threshold trim of one corner and mismatch sample
# ==============================================================================

import contextlib
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimlib as lib
from trimlib import MeasureError

# ==============================================================================
#  Bench settings
# ==============================================================================

PHOTON_E      = 2235          # 8.047 keV in silicon
TARGET_E      = PHOTON_E / 2
LEAD          = 30e-6         # operating point to first pulse
SETTLE_CHECK  = 20e-6         # baseline compared this long before the first pulse
BASELINE_TIME = 5e-6          # baseline average before a pulse
TAIL_RUN      = 60e-6         # photon tail observed
TAIL_LIMIT    = 0.1e-3        # photon tail settled, V
SPACING_MIN   = 10e-6
SPACING_MAX   = 40e-6
RISE          = 10e-9         # injection edge
CHARGE_WINDOW = 1e-6          # injection node read again after each edge
PRINT_STEP    = 100e-9
PHOTON_STEPS  = (100e-9, 20e-9) # transient step limit, and the one retry after a stalled step
STAIR_STEPS   = (1e-6, 100e-9)
PAUSE_GUARD   = 0.2e-6        # pause before the next pulse
PULSES        = 40            # staircase length the source holds
SEGMENT       = 4             # pulses in one transient at most
FINE_E        = 4             # resolution
SAMPLE_SPAN   = 120           # search half-widths around a predicted threshold
CODE_SPAN     = 60
CONFIRM_SPAN  = 20
WIDEST_SPAN   = 2000
DRIFT_LIMIT   = 0.3e-3        # baseline drift allowed, V
CHARGE_LIMIT  = 0.01          # charge read from the waveform against the programmed one
ITH_START     = 40e-9
ITH_REFINE    = 3             # secant steps on the nominal THR, at most
ITH_TOLERANCE = 0.1e-3        # THR against half the photon, V
OP_CHECK      = 10e-6         # quiet transient from each operating point
OP_DRIFT      = 50e-6         # movement allowed over it, V
SEARCH_SEGMENT = 20e-6        # nominal ITH search: run on after an ITH step, a piece at a time
SEARCH_PIECES = 10            # pieces after one step, at most
SEARCH_WINDOW = 5e-6          # THR - baseline averaged over the end of the run
SEARCH_GAP    = 10e-6         # and compared with the same average this much earlier
SEARCH_DRIFT  = 5e-6          # movement allowed between the two, V

# ngspice's own settings, then longer gmin and source stepping, then the initial
# Newton iteration that the deck's noopiter skips. Options hold for the rest of the
# session, and the last path failed with the longer stepping still set, so it sets
# ngspice's defaults again.
SOLVER_PATHS  = ((), ("option itl1=400 gminsteps=60 srcsteps=60",),
                 ("option noopiter=0 itl1=100 gminsteps=1 srcsteps=1",))

VECTORS = ["v(out)", "v(xdut.vsh)", "v(xdut.thr)", "v(inj)", "v(in)", "i(vbias)"]

# nodes of the operating point, checked for movement
OP_NODES = {"thr": "v(xdut.thr)", "baseline": "v(xdut.vsh)", "input": "v(in)", "out": "v(out)"}

CINJ_DEVICE = "@c.xcinj.c1[capacitance]"

# ==============================================================================
#  Simulation
# ==============================================================================

class Bench(lib.SignoffRun):
    def __init__(self):
        super().__init__("SIGNOFF_VDD")
        self.vdd = float(self.environment["SIGNOFF_VDD"])
        root = Path.cwd()
        self.channel = (root / "cells" / "channel.spice").resolve()
        self.frontend = (root / "benches" / "frontend.inc").resolve()
        lib.require_files(self.header, self.netlist, self.channel, self.frontend)
        self.spiceinit = lib.spiceinit(root)
        self.nominal = self.folder / "trim_nominal_header.spice"
        self.nominal.write_text(lib.nominal_header(self.header.read_text()))
        self.nodeset = self.folder / "trim_nodeset.inc"
        self.sessions = 0
        self.transients = 0
        self.retries = 0
        self.resolved = 0
        self.restarted = 0
        self.resets = 0
        self.fallback = None
        self.draws = {}


class Session:
    # One ngspice process on one header, driven through its pipe, so the kit is loaded
    # once and the next staircase can follow from the last one.
    def __init__(self, bench, name, header, spacing, nodeset=None, ith=ITH_START, code=lib.CODE_MID,
                 stepped=False):
        self.bench = bench
        self.header = header
        self.spacing = spacing
        self.nodeset = nodeset
        self.stepped = stepped
        self.running = None
        self.searches = 0
        self.paths = SOLVER_PATHS
        bench.sessions += 1
        self.name = f"trim_{bench.sessions:02d}_{name}"
        self.deck = bench.folder / f"{self.name}.sp"
        self.log = bench.folder / f"{self.name}.log"
        self.marks = 0
        self.parameters = (f"{ith:.6e}", code)
        self.held = False
        self.deck.write_text(self.netlist())
        self.log.write_text("")
        (bench.folder / ".spiceinit").write_text(bench.spiceinit)
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=bench.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.checked(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
            self.cinj = self.deck_cinj()
        except MeasureError:
            self.process.kill()
            self.process.wait()
            self.process.stdout.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if self.process.poll() is None:
            if kind is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            else:
                self.process.kill()
        status = self.process.wait()
        self.process.stdout.close()
        if kind is None and status != 0:
            raise MeasureError(f"{self.deck.name}: ngspice exit status {status}")
        return False

    def netlist(self):
        # The fixture's supply ramps from 0 V, so its operating point is the unpowered circuit.
        # Holding VDD at its final value instead starts every transient from the powered DC state.
        # trtol=1 keeps the step small enough to follow the comparator's regeneration, which
        # stalled about one run in seven at ss_cold with the default of 7.
        bench = self.bench
        includes = [self.header, bench.netlist, bench.channel, bench.frontend]
        lines = [f"* trim {self.name}"]
        lines += [f".include {path}" for path in includes]
        if self.nodeset is not None:
            lines.append(f".include {self.nodeset}")
        lines += [f".param ith = {self.parameters[0]}", f".param trim = {self.parameters[1]}"]
        lines.append(lib.staircase_source("VINJ", "injs", "0", LEAD, self.spacing, RISE, PULSES,
                                          ["0"] * PULSES).rstrip())
        if self.stepped:
            # the nominal ITH search adds to ITH through it while a run goes on
            lines.append("IADJ vdd ith dc 0")
        lines += [
            ".options method=gear reltol=1e-4 trtol=1 noopiter rshunt=1e12",
            ".csparam cinj_deck = 'cinj'",
            ".save " + " ".join(VECTORS),
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def command(self, lines):
        # every answer ends at an echoed mark, because the pipe gives no other end
        self.marks += 1
        mark = f"@@trim_{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError(f"{self.deck.name}: ngspice has ended") from None
        answer = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            answer.append(line)
        else:
            with self.log.open("a") as log:
                log.write("".join(answer))
            raise MeasureError(f"{self.deck.name}: ngspice ended before {lines[-1]!r} was answered")
        text = "".join(answer)
        with self.log.open("a") as log:
            log.write(text)
        return text

    def checked(self, lines):
        text = self.command(lines)
        try:
            lib.check_log(text)
        except MeasureError as error:
            raise MeasureError(f"{self.deck.name}: {error}") from None
        return text

    def deck_cinj(self):
        # The deck's Cinj turns electrons into volts at the source. It is read at the print's
        # own 7 digits, because numdgt, once set, also cuts the digits of wrdata.
        cinj = lib.log_value(self.checked(["print cinj_deck"]), "cinj_deck")
        if cinj <= 0:
            raise MeasureError(f"{self.deck.name}: deck gives Cinj as {cinj:.6g} F")
        return cinj

    def prepare(self, ith, code, levels):
        # ITH and the code are parameters of the supply sources, which only a reset takes in.
        # A reset drops every alter, so the supply is held again after it. The staircase is an
        # alter of its own, so a run at the ITH and code of the last one keeps the circuit and
        # starts from the same operating point, whether that run ended or was paused.
        parameters = (f"{ith:.6e}", code)
        volts = [level * lib.ELECTRON / self.cinj for level in levels]
        lines = []
        if parameters != self.parameters:
            lines += [f"alterparam ith = {parameters[0]}", f"alterparam trim = {code}", "reset"]
            self.held = False
            self.bench.resets += 1
        if not self.held:
            lines.append(f"alter @vdd[pwl] = [ 0 {self.bench.vdd} 1 {self.bench.vdd} ]")
        lines.append(lib.staircase_alter("vinj", volts, LEAD, self.spacing, RISE))
        self.parameters = None
        self.running = None
        self.checked(lines)
        self.parameters, self.held = parameters, True

    def unsettled(self):
        # a failed run or other solver options call for a reset before the next run
        self.parameters = None

    def operating_point(self, ith, code):
        # The point is the first instant of a short quiet transient, and its last instant
        # must agree, so that a false solution fails here rather than in a threshold.
        # A point that gmin and source stepping cannot reach, or a false one, is tried
        # again on the other solver paths. The check runs at the finer step, because a
        # stall there has no retry of its own.
        run = f"tran {PRINT_STEP:.3e} {OP_CHECK:.3e} 0 {STAIR_STEPS[-1]:.3e}"
        lines = [f"let {edge}_{name} = {vector}[{index}]" for name, vector in OP_NODES.items()
                 for edge, index in (("start", "0"), ("end", f"length({vector})-1"))]
        names = [f"{edge}_{name}" for name in OP_NODES for edge in ("start", "end")]
        for attempt, options in enumerate(self.paths, 1):
            self.prepare(ith, code, [0.0] * PULSES)
            if options:
                self.unsettled()
            try:
                text = self.checked([*options, "delete all", run, *lines, "print " + " ".join(names)])
                start = {name: lib.log_value(text, f"start_{name}") for name in OP_NODES}
                end = {name: lib.log_value(text, f"end_{name}") for name in OP_NODES}
                try:
                    return lib.check_settled(start, end, OP_DRIFT, OP_CHECK)
                except MeasureError as error:
                    raise MeasureError(f"{self.deck.name}: ITH {ith * 1e9:.3f} nA, code {code}: {error}") from None
            except MeasureError as error:
                self.unsettled()
                if not lib.unsolved(str(error)) or attempt == len(self.paths):
                    raise
                self.bench.resolved += 1

    def write_nodeset(self, ith, code, path):
        # every node of this operating point, as the start of another header's own
        self.prepare(ith, code, [0.0] * PULSES)
        self.checked(["save all", "op"])
        values = lib.operating_point_values(self.checked(["print all"]))
        path.write_text(f"* operating point of {self.name}\n" + lib.nodeset_lines(values))
        return len(values)

    def transient(self, label, ith, code, charges, steps, extra=None, hold=0.0):
        # Pulse by pulse, the run pauses before the next pulse arrives and ends extra pulses
        # after the first that fired, because a firing pulse costs three quiet ones.
        # Without extra, it runs to the end of the last pulse in one go, and with a hold it
        # pauses there, so that settled_above can run it on for hold more.
        times = lib.staircase(charges, LEAD, self.spacing)
        levels = lib.staircase_levels(charges, PULSES)
        stop = times[-1] + self.spacing
        pauses = [when + self.spacing - PAUSE_GUARD for when in times] if extra is not None else [stop]
        end = stop + hold
        name = f"{self.name}_{label}"
        wave = self.bench.folder / f"{name}.txt"
        # the finer step after a stalled one, and another iteration path after an
        # operating point that no stepping reached
        tries = [(step, self.paths[0]) for step in steps] + [(steps[-1], path) for path in self.paths[1:]]
        index = 0
        while True:
            step, options = tries[index]
            wave.unlink(missing_ok=True)
            self.prepare(ith, code, levels)
            try:
                if options:
                    self.unsettled()
                    self.checked(list(options))
                reached = self.pulses(pauses, step, end, extra)
                written = self.checked([f"wrdata {wave.name} " + " ".join(VECTORS), f"print {CINJ_DEVICE}"])
                if not wave.is_file():
                    raise MeasureError("no waveform written")
                data = lib.read_waveform(wave, VECTORS)
                settled_lead(data)
                break
            except MeasureError as error:
                self.unsettled()
                if index < len(steps) - 1 and "Timestep too small" in str(error):
                    self.bench.retries += 1
                    index += 1
                    continue
                if index < len(tries) - 1 and lib.unsolved(str(error)):
                    self.bench.resolved += 1
                    index = max(index + 1, len(steps))
                    continue
                raise MeasureError(f"{name}: {error}") from None
        self.bench.transients += 1

        cinj = lib.log_value(written, CINJ_DEVICE)
        data["cinj"] = cinj
        data["cinj_scale"] = cinj / self.cinj

        # every run on one header must repeat its mismatch draw, and Cinj shows it
        drawn = self.bench.draws.setdefault(self.header, cinj)
        if abs(cinj / drawn - 1) > 1e-6:
            raise MeasureError(f"{name}: Cinj is {cinj:.6e} F, {drawn:.6e} F in the first run of this header")
        if data["time"][-1] < pauses[reached - 1] * (1 - 1e-6):
            raise MeasureError(f"{name}: transient ended at {data['time'][-1]:.4g} s")
        if hold > 0:
            self.running = {"ith": ith, "now": float(data["time"][-1]), "end": end}
        return data, times[:reached] if extra is not None else times

    def settled_above(self, ith, baseline):
        # THR above the baseline at another ITH, with no operating point solved: the paused
        # run goes on with IADJ making up the difference, a piece at a time, until the mean
        # of THR over its end stands still against the same mean 10 us earlier. THR is taken
        # against the quiet baseline before the photon, as at an operating point, because
        # the photon's pull on the servo still holds VSH some 45 uV low. The deck is reset
        # before any other run, which drops IADJ's alter.
        if not self.stepped or self.running is None:
            raise MeasureError(f"{self.deck.name}: no paused run to step ITH in")
        running = self.running
        self.parameters = None
        self.searches += 1
        label = f"{self.name}_search_{self.searches}"
        wave = self.bench.folder / f"{label}.txt"
        self.checked([f"alter @iadj[dc] = {ith - running['ith']:.6e}"])
        stepped = running["now"]
        for piece in range(1, SEARCH_PIECES + 1):
            until = stepped + piece * SEARCH_SEGMENT
            if until > running["end"]:
                raise MeasureError(f"{label}: the run ends at {running['end'] * 1e6:.0f} us")
            wave.unlink(missing_ok=True)
            self.checked(["delete all", f"stop when time > {until:.6e}", "resume",
                          f"wrdata {wave.name} " + " ".join(VECTORS)])
            if not wave.is_file():
                raise MeasureError(f"{label}: no waveform written")
            data = lib.read_waveform(wave, VECTORS)
            now = float(data["time"][-1])
            if now < until * (1 - 1e-6):
                raise MeasureError(f"{label}: transient ended at {now:.4g} s")
            _, out = lib.window(data["time"], data["v(out)"], stepped, now)
            if out.max() > 0.1 * self.bench.vdd:
                raise MeasureError(f"{label}: OUT rose after the ITH step")
            quiet = np.full_like(data["time"], baseline)
            value, settled = lib.settled_difference(data["time"], data["v(xdut.thr)"], quiet,
                                                    now, SEARCH_WINDOW, SEARCH_GAP, SEARCH_DRIFT)
            if settled:
                running["now"] = now
                return value
        raise MeasureError(f"{label}: THR still moved more than {SEARCH_DRIFT * 1e6:.0f} uV in "
                           f"{SEARCH_GAP * 1e6:.0f} us, {SEARCH_PIECES * SEARCH_SEGMENT * 1e6:.0f} us "
                           f"after the ITH step to {ith * 1e9:.3f} nA")

    def pulses(self, pauses, step, stop, extra):
        # stop is the run's end, beyond the last pause where a hold goes on
        fired = None
        start = f"tran {PRINT_STEP:.3e} {stop:.6e} 0 {step:.3e}"
        for index, pause in enumerate(pauses):
            lines = ["delete all"]
            if index == 0:
                lines += [f"save {vector}" for vector in VECTORS]
            if pause < stop:
                lines.append(f"stop when time > {pause:.6e}")
            lines.append(start if index == 0 else "resume")
            lines.append("print maximum(v(out))")
            answer = self.checked(lines)
            if extra is None:
                continue
            if fired is None and lib.log_value(answer, "maximum(v(out))") > self.bench.vdd / 2:
                fired = index
            if fired is not None and index >= fired + extra:
                return index + 1
        return len(pauses)


class Route:
    # The sample's plain deck, and a second deck on the same header that starts from an
    # operating point, opened when no solver path of the plain deck reaches a point. That
    # point is the sample's own last one where the plain deck reached one (a sample at
    # ff_cold reached code 16 but no path reached code 8, from the nominal point either),
    # and the nominal channel's otherwise. The deck that answered last is asked first,
    # because a sample's operating point that failed once tends to fail again at the next
    # code. The nominal deck writes its point only then, as most samples never need it.
    def __init__(self, bench, header, spacing, ith, nominal):
        self.bench = bench
        self.header = header
        self.spacing = spacing
        self.ith = ith
        self.nominal = nominal
        self.nodes = None
        self.start = None
        self.reached = None
        self.first = Session(bench, "sample", header, spacing, ith=ith)
        self.other = None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        for session in (self.first, self.other):
            if session is not None:
                session.__exit__(kind, error, trace)
        return False

    def attempt(self, method, point, *arguments):
        try:
            answer = getattr(self.first, method)(*arguments)
            if self.other is None:
                self.reached = point
            return answer
        except MeasureError as error:
            if not lib.unsolved(str(error)):
                raise
        if self.other is None:
            self.other = self.open_other()
        self.bench.restarted += 1
        answer = getattr(self.other, method)(*arguments)
        self.first, self.other = self.other, self.first
        return answer

    def open_other(self):
        path = self.bench.folder / "trim_sample_nodeset.inc"
        if self.reached is not None:
            try:
                self.nodes = self.first.write_nodeset(*self.reached, path)
                self.start = "the sample's own operating point at ITH {:.3f} nA, code {}".format(
                    self.reached[0] * 1e9, self.reached[1])
            except MeasureError as error:
                if not lib.unsolved(str(error)):
                    raise
        if self.start is None:
            path = self.bench.nodeset
            self.nodes = self.nominal.write_nodeset(self.ith, lib.CODE_MID, path)
            self.start = "the nominal operating point"
        return Session(self.bench, "sample_nodeset", self.header, self.spacing, path, self.ith)

    def operating_point(self, ith, code):
        return self.attempt("operating_point", (ith, code), ith, code)

    def transient(self, label, ith, code, *arguments):
        return self.attempt("transient", (ith, code), label, ith, code, *arguments)


# ==============================================================================
#  Measurements
# ==============================================================================

def lead_baselines(data, first):
    # baseline over the last BASELINE_TIME before first, and over the same span SETTLE_CHECK earlier
    late = lib.mean_over(data["time"], data["v(xdut.vsh)"], first - BASELINE_TIME, first)
    early = lib.mean_over(data["time"], data["v(xdut.vsh)"], first - SETTLE_CHECK - BASELINE_TIME,
                          first - SETTLE_CHECK)
    return late, early


def settled_lead(data):
    # Each run solves its own operating point, and after a reset the deck's own options hold
    # again, so a point that an operating-point check reached on another solver path can come
    # out false here. A false one that the servo leaves slowly passes the staircase's drift
    # limit (a tt sample's VSH moved 0.23 mV over its lead, and its threshold read 52 e high),
    # so the lead is held to the operating-point check's rate and a moving one is unsolved.
    late, early = lead_baselines(data, LEAD)
    limit = OP_DRIFT * SETTLE_CHECK / OP_CHECK
    if abs(late - early) > limit:
        raise MeasureError(f"operating point is not settled: baseline moved {abs(late - early) * 1e3:.3f} mV "
                           f"in the {SETTLE_CHECK * 1e6:.0f} us of the lead")


def quiet_state(data, first, vdd, out_low=True):
    # baseline and THR before the first pulse, with the baseline settled
    time_axis = data["time"]
    _, out = lib.window(time_axis, data["v(out)"], first - SETTLE_CHECK, first)
    if out_low and out.max() > 0.1 * vdd:
        raise MeasureError(f"OUT is not low in the {SETTLE_CHECK * 1e6:.0f} us before the first pulse")
    baseline, earlier = lead_baselines(data, first)
    if abs(baseline - earlier) > DRIFT_LIMIT:
        raise MeasureError(f"baseline moved {abs(baseline - earlier) * 1e3:.2f} mV in the "
                           f"{SETTLE_CHECK * 1e6:.0f} us before the first pulse")
    return {
        "baseline": baseline,
        "thr": lib.mean_over(time_axis, data["v(xdut.thr)"], first - BASELINE_TIME, first),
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


def run_staircase(session, label, ith, code, charges, extra):
    # The baseline servo pulls the baseline down a little with every pulse, so a long
    # staircase is run as short ones, each from the operating point.
    counts, delivered, drifts = [], [], []
    state = None
    for start in range(0, len(charges), SEGMENT):
        part = charges[start:start + SEGMENT]
        more = extra
        if any(counts):
            left = extra - (len(counts) - 1 - next(index for index, count in enumerate(counts) if count))
            if left <= 0:
                break
            part, more = part[:left], None
        segment = f"{label}_{start // SEGMENT + 1}" if len(charges) > SEGMENT else label
        data, times = session.transient(segment, ith, code, part, STAIR_STEPS, more)
        try:
            quiet = quiet_state(data, times[0], session.bench.vdd)
            counts += staircase_counts(data, times, session.spacing, session.bench.vdd)
            delivered += pulse_charges(data, times, part)
        except MeasureError as error:
            raise type(error)(f"{segment}: {error}") from None
        drifts.append(staircase_drift(data, times))
        if state is None:
            state = quiet
            state["tpeak"] = first_peaking(data, times, counts, session.spacing, quiet["baseline"])
            state["tpeak_charge"] = delivered[0]
        if extra is not None and len(times) < len(part):
            break
    state["drift"] = max(drifts)
    return counts, delivered, state


def first_peaking(data, times, counts, spacing, baseline):
    # peaking time of the first pulse, where it stayed below the threshold
    if counts[0]:
        return None
    stop = min(times[0] + spacing - PAUSE_GUARD, data["time"][-1])
    return lib.peaking_time(data["time"], data["v(xdut.vsh)"], baseline, times[0], RISE, stop)


def staircase_drift(data, times):
    baselines = [lib.mean_over(data["time"], data["v(xdut.vsh)"], when - BASELINE_TIME, when) for when in times]
    return max(baselines) - min(baselines)


def fine_threshold(session, label, ith, code, low, high):
    charges = lib.fine_charges(low, high, FINE_E)
    counts, delivered, state = run_staircase(session, f"{label}_fine", ith, code, charges, 1)
    try:
        first = lib.first_firing(counts)
    except MeasureError as error:
        raise type(error)(f"{label}_fine: {error}") from None
    return 0.5 * (delivered[first - 1] + delivered[first]), state


def threshold(session, label, ith, code, predicted, span):
    # coarse bracket around the prediction, widened while it misses, then a fine staircase across it
    while True:
        step = lib.coarse_step(span, FINE_E)
        charges = lib.coarse_charges(predicted - span, predicted + span, step)
        counts, _, _ = run_staircase(session, f"{label}_coarse", ith, code, charges, 0)
        try:
            below, above = lib.bracket(charges, counts)
            break
        except lib.OutsideWindow as error:
            if span >= WIDEST_SPAN:
                raise MeasureError(f"{label}: {error} within {span:.0f} e of {predicted:.0f} e") from None
            span = min(3 * span, WIDEST_SPAN)

    # One step of margin on each side, because the coarse decision at a bracket end can differ
    # from the fine one when the charge lies within the comparator's noise-free trip width.
    return fine_threshold(session, label, ith, code, below - FINE_E, above + FINE_E)


def confirm(session, label, ith, code, predicted):
    # a fine staircase straight across a close prediction, and the full search if it misses
    try:
        return fine_threshold(session, label, ith, code, predicted - CONFIRM_SPAN, predicted + CONFIRM_SPAN)
    except lib.OutsideWindow:
        return threshold(session, label, ith, code, predicted, CODE_SPAN)


def above(state):
    return state["thr"] - state["baseline"]


def nominal_photon(session, hold=0.0):
    # isolated photon on the nominal channel sets the pulse spacing, the gain and the THR target
    vdd = session.bench.vdd
    data, times = session.transient("photon", ITH_START, lib.CODE_MID, [PHOTON_E], PHOTON_STEPS, hold=hold)
    stop = times[0] + TAIL_RUN
    state = quiet_state(data, LEAD, vdd, out_low=False)
    _, pulse = lib.window(data["time"], data["v(xdut.vsh)"], LEAD, stop)
    amplitude = float(pulse.max()) - state["baseline"]
    if amplitude <= 0:
        raise MeasureError("the photon gave no shaper pulse")
    charge = pulse_charges(data, times, [PHOTON_E])[0]
    settled = lib.tail_settled(data["time"], data["v(xdut.vsh)"], state["baseline"], LEAD, TAIL_LIMIT)
    spacing = max(SPACING_MIN, 1e-6 * math.ceil((settled - LEAD) * 1e6 + 2))
    if spacing > SPACING_MAX:
        raise MeasureError(f"the photon tail needs {(settled - LEAD) * 1e6:.1f} us to settle")
    return {"amplitude": amplitude, "baseline": state["baseline"], "target_thr": amplitude / 2,
            "charge": charge, "spacing": spacing, "gain": amplitude / charge, "quiet": state}


def global_ith(measure, photon, points):
    # THR - baseline is affine in ITH, so a second point gives the current. The first of
    # the points is the photon run's quiet state at ITH_START. measure gives THR - baseline
    # at an ITH. Each point measured joins the list, so that a search that another deck
    # takes over goes on from them.
    target = photon["target_thr"]
    if len(points) == 1:
        first, above_first = points[0]
        other = first * lib.probe_ratio(above_first, target)
        points.append((other, measure(other)))
    ith = lib.solve_ith(*points[-2], *points[-1], target)

    # the DAC leaves its linear range near the rail, so refine on the two latest points
    for _ in range(ITH_REFINE):
        check = measure(ith)
        if abs(check - target) <= ITH_TOLERANCE:
            break
        points.append((ith, check))
        ith = lib.solve_ith(*points[-2], *points[-1], target)
    else:
        raise MeasureError(f"THR is still {(check - target) * 1e3:.2f} mV from half the photon "
                           f"above the baseline after {ITH_REFINE} refinements of ITH")
    return ith


def at_operating_point(session):
    return lambda ith: above(session.operating_point(ith, lib.CODE_MID))


# ==============================================================================
#  Trim
# ==============================================================================

SEARCH_HOLD = (ITH_REFINE + 2) * SEARCH_PIECES * SEARCH_SEGMENT


def nominal_ith(bench, sessions):
    # The photon run pauses at its end, and the search steps ITH in it (settled_above), so
    # that it solves no operating point at a new ITH: on the nominal channel these took 2.5
    # to 14 s, and at tt and ss_cold the plain deck's fell on a false state.
    # Where the stepped run fails, the search goes on from the points it has at operating
    # points, and where one at a new ITH is not reached, on a deck that starts from the
    # nominal channel's own operating point at ITH_START. The plain deck skips the other
    # solver paths, which cost more than the second deck.
    start = bench.folder / "trim_start_nodeset.inc"
    with contextlib.ExitStack() as plain:
        nominal = plain.enter_context(Session(bench, "nominal", bench.nominal, TAIL_RUN, stepped=True))
        photon = nominal_photon(nominal, SEARCH_HOLD)
        points = [(ITH_START, above(photon["quiet"]))]
        nominal.paths = SOLVER_PATHS[:1]
        try:
            ith = global_ith(lambda value: nominal.settled_above(value, photon["baseline"]), photon, points)
            sessions.enter_context(plain.pop_all())
            return ith, photon, NominalPoint(bench, nominal, start, sessions)
        except MeasureError as error:
            bench.fallback = str(error)
            del points[1:]
        try:
            ith = global_ith(at_operating_point(nominal), photon, points)
            sessions.enter_context(plain.pop_all())
            return ith, photon, nominal
        except MeasureError as error:
            if not lib.unsolved(str(error)):
                raise
        nominal.write_nodeset(ITH_START, lib.CODE_MID, start)
    nominal = sessions.enter_context(Session(bench, "nominal_nodeset", bench.nominal, TAIL_RUN, start))
    return global_ith(at_operating_point(nominal), photon, points), photon, nominal


class NominalPoint:
    # The nominal channel's operating point at the global ITH, for a sample that no deck of
    # its own solves. The stepped search solved none, so it is solved here, with its quiet
    # check: on the nominal deck, or where that one is not reached, on a deck that starts
    # from the nominal point at ITH_START, as the search on operating points does.
    def __init__(self, bench, session, start, sessions):
        self.bench = bench
        self.session = session
        self.start = start
        self.sessions = sessions

    def write_nodeset(self, ith, code, path):
        try:
            self.session.operating_point(ith, code)
            return self.session.write_nodeset(ith, code, path)
        except MeasureError as error:
            if not lib.unsolved(str(error)):
                raise
        self.session.write_nodeset(ITH_START, lib.CODE_MID, self.start)
        other = self.sessions.enter_context(Session(self.bench, "nominal_nodeset", self.bench.nominal,
                                                    TAIL_RUN, self.start))
        other.operating_point(ith, code)
        return other.write_nodeset(ith, code, path)


def main():
    started = time.monotonic()
    bench = Bench()

    with contextlib.ExitStack() as sessions:
        ith, photon, nominal = nominal_ith(bench, sessions)
        gain = photon["gain"]
        sample = sessions.enter_context(Route(bench, bench.header, photon["spacing"], ith, nominal))

        # mid-scale, predicted from the sample's own operating point
        quiet = {lib.CODE_MID: sample.operating_point(ith, lib.CODE_MID)}
        predicted = lib.predicted_threshold(quiet[lib.CODE_MID]["thr"], quiet[lib.CODE_MID]["baseline"], gain)
        measured = {}
        measured[lib.CODE_MID], state = threshold(sample, "code_16", ith, lib.CODE_MID, predicted, SAMPLE_SPAN)
        if state["tpeak"] is None:
            raise MeasureError("code_16: the first pulse of the fine staircase fired, so it gives no peaking time")
        untrimmed = measured[lib.CODE_MID]

        # DAC step toward the target, from the THR of two codes at their operating
        # points over the photon's volts per electron, so it needs no third staircase
        other = lib.second_code(TARGET_E, untrimmed)
        quiet[other] = sample.operating_point(ith, other)
        step = lib.dac_step(untrimmed, untrimmed + (quiet[other]["thr"] - quiet[lib.CODE_MID]["thr"]) / gain, other)

        code = lib.nearest_code(TARGET_E, untrimmed, step)
        if code not in measured:
            predicted = untrimmed + (code - lib.CODE_MID) * step
            measured[code], _ = confirm(sample, f"code_{code}", ith, code, predicted)

    figures = {
        "thr_untrimmed_e":   untrimmed,
        "thr_trimmed_e":     measured[code],
        "thr_untrimmed_lsb": untrimmed / step,
        "code":              code,
        "step_e":            step,
        "ith_na":            ith * 1e9,
        "target_e":          TARGET_E,
        "q_inj_e":           photon["charge"],
        "det_leak_pa":       state["leak"] * 1e12,
        "spacing_us":        photon["spacing"] * 1e6,
        "tpeak_us":          state["tpeak"] * 1e6,
    }
    print(lib.format_figures(figures))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    nodeset = (f"a nodeset of {sample.nodes} node voltages of {sample.start}" if sample.nodes is not None
               else "a nodeset of an operating point")
    print(f"trim: {bench.sessions} ngspice processes, {bench.transients} transients, {bench.retries} repeated "
          f"with the finer step, {bench.resolved} on another solver path, {bench.resets} resets, "
          f"{usage.ru_utime + usage.ru_stime:.1f} core-s in ngspice, "
          f"{time.monotonic() - started:.0f} s in all, baseline drift {state['drift'] * 1e3:.3f} mV "
          f"in one mid-scale transient", file=sys.stderr)
    print(f"trim: {bench.restarted} runs of the sample restarted from {nodeset}, peaking time "
          f"{state['tpeak'] * 1e6:.4f} us on a pulse of {state['tpeak_charge']:.0f} e below the threshold",
          file=sys.stderr)
    search = ("in the photon run, stepped" if bench.fallback is None
              else f"at operating points, because the stepped run failed: {bench.fallback}")
    print(f"trim: nominal ITH search {search}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

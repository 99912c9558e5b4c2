#!/usr/bin/env python3
# ==============================================================================
#  model_bench.py   Verilog-A model against the transistors, one corner
# ==============================================================================

import resource
import sys
from pathlib import Path

from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))

import modellib as lib
import modelrun
import trimlib
from modellib import MeasureError

# ==============================================================================
#  Bench settings
# ==============================================================================

SMALL_E       = 224           # a tenth of a photon, where the chain is linear
HALF_E        = 1117          # the threshold's charge
SMALL_AT      = 20e-6
HALF_AT       = 60e-6
PHOTON_AT     = 100e-6
STOP          = 120e-6
PULSE_WINDOW  = 15e-6         # peak and tail searched this long after an edge
BASELINE_TIME = 5e-6
CHARGE_LIMIT  = 0.01          # charge read from the waveform against the programmed one
SWEEP_STEP    = 25e-12        # extra input current of the DC sweep
SWEEP_STOP    = 2.5e-9
RESET_SPAN    = 2.0           # reset fitted up to this many linear photon swings of the CSA
FEEDBACK_SPAN = 1.5           # shaper fitted up to this many linear photon amplitudes
MODEL_AT      = 5e-6
MODEL_STOP    = 25e-6
MODEL_STEP    = 5e-9
EXPAND_RANGE  = (0.02, 20.0)  # V
EXPAND_STEPS  = 30

FRONT_VECTORS = ["v(xdut.vcsa)", "v(xdut.vsh)", "v(xdut.vs)", "v(inj)", "v(in)"]
BLOCK_VECTORS = ["v(vcsa)", "v(vsh)"]
CINJ_DEVICE   = "@c.xcinj.c1[capacitance]"

# ==============================================================================
#  Simulation
# ==============================================================================

class Bench(trimlib.SignoffRun):
    def __init__(self):
        super().__init__("SIGNOFF_VDD")
        self.vdd = float(self.environment["SIGNOFF_VDD"])
        self.root = Path.cwd()
        self.channel = (self.root / "cells" / "channel.spice").resolve()
        self.frontend = (self.root / "benches" / "frontend.inc").resolve()
        self.supplies = (self.root / "benches" / "supplies.inc").resolve()
        trimlib.require_files(self.header, self.netlist, self.channel, self.frontend, self.supplies)
        self.spiceinit = trimlib.spiceinit(self.root)

    def compile(self):
        modelrun.compile_model(self.folder, self.spiceinit)

    def run(self, name, lines):
        return modelrun.run_deck(self.folder, name, lines)

    def transistor_includes(self):
        includes = [self.header, self.netlist]
        return [f".include {path}" for path in includes] + [
            ".options method=gear reltol=1e-4 trtol=1 noopiter rshunt=1e12",
        ]

    def held_supply(self):
        # from the powered operating point; the startup bench covers the ramp
        return ["set num_threads=1", "let supply_dc = @vdd[dc]", "alter @vdd[pwl] = [ 0 $&supply_dc 1 $&supply_dc ]"]


# ==============================================================================
#  Transistors
# ==============================================================================

def front_pulses(bench):
    # a tenth of a photon, half a photon and the photon, on the whole channel
    small = f"vstep*{SMALL_E}/{lib.PHOTON_E}"
    half = f"{small} + vstep*{HALF_E}/{lib.PHOTON_E}"
    lines = ["* model bench: channel pulses", *bench.transistor_includes(),
             f".include {bench.channel}", f".include {bench.frontend}",
             f"VINJ injs 0 pwl(0 0 {SMALL_AT * 1e6:.3f}u 0 {SMALL_AT * 1e6 + 0.01:.3f}u {{{small}}}",
             f"+ {HALF_AT * 1e6:.3f}u {{{small}}} {HALF_AT * 1e6 + 0.01:.3f}u {{{half}}}",
             f"+ {PHOTON_AT * 1e6:.3f}u {{{half}}} {PHOTON_AT * 1e6 + 0.01:.3f}u {{{half} + vstep}})",
             ".save " + " ".join(FRONT_VECTORS),
             ".control", *bench.held_supply(),
             f"tran 20n {STOP * 1e6:.1f}u",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata front.txt " + " ".join(FRONT_VECTORS),
             f"print {CINJ_DEVICE}",
             ".endc", ".end"]
    text = bench.run("front", lines)
    data = lib.read_waveform(bench.folder / "front.txt", FRONT_VECTORS)
    data["cinj"] = lib.log_value(text, CINJ_DEVICE)
    return data


def injected(data, when, programmed):
    # charge through Cinj across the edge, from the voltage across it
    before, after = when - 0.1e-6, when + PULSE_WINDOW
    swing = lib.window(data["time"], data["v(inj)"], before, after)[1]
    node = lib.window(data["time"], data["v(in)"], before, after)[1]
    charge = data["cinj"] * ((swing[-1] - swing[0]) - (node[-1] - node[0])) / lib.ELECTRON
    if abs(charge / programmed - 1) > CHARGE_LIMIT:
        raise MeasureError(f"the pulse at {when * 1e6:.0f} us carried {charge:.1f} e, {programmed} e programmed")
    return charge


def front_figures(data):
    time = data["time"]
    figures = {}
    pulses = (("small", SMALL_AT, SMALL_E), ("half", HALF_AT, HALF_E), ("photon", PHOTON_AT, lib.PHOTON_E))
    for label, when, programmed in pulses:
        stop = when + PULSE_WINDOW
        csa_base = lib.mean_over(time, data["v(xdut.vcsa)"], when - BASELINE_TIME, when)
        base = lib.mean_over(time, data["v(xdut.vsh)"], when - BASELINE_TIME, when)
        amplitude, peak_time = lib.pulse_peak(time, data["v(xdut.vsh)"], base, when, stop)
        csa_swing, csa_time = lib.pulse_peak(time, data["v(xdut.vcsa)"], csa_base, when, stop, -1)
        figures[label] = {"charge": injected(data, when, programmed), "baseline": base, "amplitude": amplitude,
                          "peak_time": peak_time, "csa_swing": csa_swing, "csa_time": csa_time}
        if label == "small":
            figures[label]["tau1"] = lib.decay_constant(time, data["v(xdut.vcsa)"], csa_base, when, stop, -1)
    figures["vs"] = lib.mean_over(time, data["v(xdut.vs)"], SMALL_AT - BASELINE_TIME, SMALL_AT)
    return figures


def block_sweep(bench, servo_output):
    # CSA and shaper with the servo's output held at the channel's own operating value,
    # and a DC current into the input beyond the strip's leakage
    lines = ["* model bench: CSA and shaper at DC", *bench.transistor_includes(),
             f".include {bench.supplies}",
             "XBIAS  ibias vbpf vbnf vcn vg3 vbl vbl vref vrth ibsh ibd su vdd vss  bias",
             "XCSA   in in vcsa irf irf vbl vbpf vbnf vcn vg3 su vdd vss  csa_core",
             "XSH    vcsa vbl vsh vsh vs ibsh vdd vss  shaper",
             "VIBD   vdd ibd 0",
             ".param leak = 60p",
             "CDET   in 0 1.2p",
             "IDET   vbias in {leak}",
             "VBIAS  vbias 0 1.2",
             "IEXT   0 in dc 0",
             f"VSRV   vs 0 {servo_output:.6f}",
             ".control", *bench.held_supply(),
             f"dc IEXT 0 {SWEEP_STOP:.4e} {SWEEP_STEP:.4e}",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata blocks.txt " + " ".join(BLOCK_VECTORS),
             ".endc", ".end"]
    bench.run("blocks", lines)
    data = lib.read_waveform(bench.folder / "blocks.txt", BLOCK_VECTORS)
    current = data["time"]
    if abs(current[-1] - SWEEP_STOP) > SWEEP_STEP / 2:
        raise MeasureError(f"the DC sweep ended at {current[-1]:.4g} A")
    return current, data["v(vcsa)"][0] - data["v(vcsa)"], data["v(vsh)"] - data["v(vsh)"][0]


# ==============================================================================
#  Model
# ==============================================================================

def model_run(bench, name, parameters, charges, threshold):
    lines = [f"* model bench: {name}",
             f"VDD vdd 0 {bench.vdd}",
             f"VTHR thr 0 {threshold:.6f}"]
    vectors = []
    for label, charge in charges.items():
        points = lib.charge_pwl([MODEL_AT], charge * lib.ELECTRON)
        lines.append(f"IQ_{label} 0 in_{label} pwl(" + " ".join(f"{when:.9e} {value:.6e}" for when, value in points) + ")")
        lines.append(f"N_{label} in_{label} thr vsh_{label} out_{label} vdd 0 channel_model")
        vectors += [f"v(vsh_{label})", f"v(out_{label})", f"v(n_{label}#csa)"]
    lines.append(modelrun.model_card(parameters))
    lines += [".control", "set num_threads=1",
              f"tran {MODEL_STEP:.1e} {MODEL_STOP:.3e} 0 {MODEL_STEP:.1e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata model_{name}.txt " + " ".join(vectors),
              ".endc", ".end"]
    bench.run(f"model_{name}", lines)
    data = lib.read_waveform(bench.folder / f"model_{name}.txt", vectors)
    result = {}
    for label in charges:
        vsh = data[f"v(vsh_{label})"]
        base = lib.mean_over(data["time"], vsh, MODEL_AT - 2e-6, MODEL_AT - 0.1e-6)
        amplitude, peak_time = lib.pulse_peak(data["time"], vsh, base, MODEL_AT, MODEL_STOP)
        csa_swing, _ = lib.pulse_peak(data["time"], data[f"v(n_{label}#csa)"], 0.0, MODEL_AT, MODEL_STOP)
        edges = lib.rising_edges(data["time"], data[f"v(out_{label})"], bench.vdd / 2)
        result[label] = {"amplitude": amplitude, "peak_time": peak_time, "csa_swing": csa_swing,
                         "edges": len(edges)}
    return result


def expansion(bench, parameters, front):
    # vexpand that gives the model's CSA the transistors' peak at half a photon against
    # a tenth of one; the CSA alone sets it, so the threshold plays no part
    small, half = front["small"], front["half"]
    charges = {"small": small["charge"], "half": half["charge"]}
    target = (half["csa_swing"] / half["charge"]) / (small["csa_swing"] / small["charge"])
    runs = []

    def mismatch(scale):
        trial = dict(parameters, vexpand=scale)
        result = model_run(bench, f"expand_{len(runs) + 1:02d}", trial, charges, parameters["voffset"] + 1.0)
        runs.append(scale)
        ratio = (result["half"]["csa_swing"] / half["charge"]) / (result["small"]["csa_swing"] / small["charge"])
        return ratio / target - 1

    low, high = EXPAND_RANGE
    at_low, at_high = mismatch(low), mismatch(high)
    if at_low * at_high > 0:
        raise MeasureError(f"no vexpand between {low} and {high} V gives the CSA's peak at half a photon "
                           f"({at_low:+.2%} and {at_high:+.2%})")
    return brentq(mismatch, low, high, xtol=1e-4, rtol=1e-4, maxiter=EXPAND_STEPS), len(runs)


def model_parameters(front, current, csa_swing, shaper_swing):
    # The chain gives about 8 % less per electron at 8 keV than at a tenth of a photon. Most of it
    # is Mf, whose current grows exponentially with the CSA's swing and shortens the tail before
    # the shaper peaks; the shaper's feedback triplet leaving its range gives back a little. Both
    # laws come from the DC sweep, never from the photon, and vexpand follows from half a photon.
    small = front["small"]
    tau1 = small["tau1"]
    linear_csa = small["csa_swing"] * lib.PHOTON_E / small["charge"]
    linear_amplitude = small["amplitude"] * lib.PHOTON_E / small["charge"]

    # reset: exponential I-V of Mf from the CSA's DC sweep
    chosen = csa_swing <= RESET_SPAN * linear_csa
    rf, vreset = lib.reset_fit(current[chosen], csa_swing[chosen])

    # shaper: its DC transfer, and the output stage's limit
    chosen = (shaper_swing > 0) & (shaper_swing <= FEEDBACK_SPAN * linear_amplitude)
    shaper_gain, vfeedback = lib.feedback_fit(csa_swing[chosen], shaper_swing[chosen])
    vswing = lib.output_limit(csa_swing, shaper_swing, shaper_gain)

    # time constants and gain of the small pulse, as a linear CR-RC-RC
    cf = tau1 / rf
    trise = lib.rise_constant(tau1, small["csa_time"])
    tau2 = lib.shaper_constant(tau1, trise, small["peak_time"])
    factor, _ = lib.response_peak(tau1, trise, tau2)
    gain = small["amplitude"] * cf / (small["charge"] * lib.ELECTRON * factor)
    return {"cf": cf, "trise": trise, "tau1": tau1, "vreset": vreset, "vexpand": 1.0, "gain": gain, "tau2": tau2,
            "vfeedback": vfeedback, "vswing": vswing, "voffset": small["baseline"]}, shaper_gain


# ==============================================================================
#  Comparison
# ==============================================================================

def fitted_model(bench):
    # every parameter of the model at this corner, from the transistors, and the model's
    # photon and small pulse with them
    bench.compile()
    front = front_figures(front_pulses(bench))
    current, csa_swing, shaper_swing = block_sweep(bench, front["vs"])
    parameters, shaper_gain = model_parameters(front, current, csa_swing, shaper_swing)

    parameters["vexpand"], expand_runs = expansion(bench, parameters, front)

    # The linear gain misses the small pulse's slight compression, so the gain is
    # scaled once on the model's own small pulse.
    small, photon = front["small"], front["photon"]
    charges = {"small": small["charge"], "photon": photon["charge"]}
    threshold = parameters["voffset"] + photon["amplitude"] / 2
    first = model_run(bench, "first", parameters, charges, threshold)
    parameters["gain"] *= small["amplitude"] / first["small"]["amplitude"]
    final = model_run(bench, "final", parameters, charges, threshold)

    if final["small"]["edges"] != 0 or final["photon"]["edges"] != 1:
        raise MeasureError(f"the model's OUT rose {final['small']['edges']} times on the small pulse and "
                           f"{final['photon']['edges']} times on the photon, at half the photon's amplitude")
    return parameters, front, final, expand_runs, shaper_gain


def main():
    bench = Bench()
    parameters, front, final, expand_runs, shaper_gain = fitted_model(bench)
    small, photon = front["small"], front["photon"]
    model_amplitude = final["photon"]["amplitude"]
    figures = {
        "peak_err_pct":       abs(model_amplitude / photon["amplitude"] - 1) * 100,
        "amplitude_mv":       photon["amplitude"] * 1e3,
        "model_amplitude_mv": model_amplitude * 1e3,
        "small_err_pct":      abs(final["small"]["amplitude"] / small["amplitude"] - 1) * 100,
        "gain224_uv_e":       small["amplitude"] / small["charge"] * 1e6,
        "tpeak_small_us":     small["peak_time"] * 1e6,
        "model_tpeak_us":     final["small"]["peak_time"] * 1e6,
        "cf_ff":              parameters["cf"] * 1e15,
        "tau1_us":            parameters["tau1"] * 1e6,
        "trise_us":           parameters["trise"] * 1e6,
        "vreset_mv":          parameters["vreset"] * 1e3,
        "vexpand_mv":         parameters["vexpand"] * 1e3,
        "expand_runs":        expand_runs,
        "gain":               parameters["gain"],
        "shaper_dc_gain":     shaper_gain,
        "tau2_us":            parameters["tau2"] * 1e6,
        "vfeedback_mv":       parameters["vfeedback"] * 1e3,
        "vswing_mv":          parameters["vswing"] * 1e3,
        "voffset_mv":         parameters["voffset"] * 1e3,
        "q_small_e":          small["charge"],
        "q_half_e":           front["half"]["charge"],
        "q_inj_e":            photon["charge"],
    }
    print(lib.format_figures(figures))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {usage.ru_utime + usage.ru_stime:.1f} core-s in openvaf and ngspice", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

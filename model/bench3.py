#!/usr/bin/env python3
"""Model bench of sdm3: the third-order model's parameters from transistor runs at this corner, then the model.

As sdm's model bench (model/bench.py): the calibration search on transistors gives the code; the
AC of sdm3's loop filter (levels/loopfilter3.spice, both op-amps, the reset switches open) at that
code, driven from the input and from the DAC, gives the loop filter's, the input's and the
quantizer's parameters; two short transients give the comparator's thresholds and the DAC's delay,
with sdm3's network as the DAC's load. The model (model/sdm_model.sv at ORDER 3) then gives the
figures of model/model3_run.py.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import calibration  # noqa: E402
import calibration3  # noqa: E402
import calibration_measure  # noqa: E402
import loop3_model  # noqa: E402
import model3_run  # noqa: E402
import model_fit  # noqa: E402
import model_measure  # noqa: E402
import modulator3_post  # noqa: E402

LOOP_FILTER3 = ROOT / "levels" / "loopfilter3.spice"
DESIGN = ROOT / "model" / "sdm3_loop.txt"
WIDE = bench.WIDE
FINE = (250e3, 650e3, 4000)  # around 387 kHz, as the calibration3 bench

# The fitted parameters of the loop filter, against y/d and y/u of both sweeps. y holds the
# integrator's gain only through its product with R0/Rc, so integrator_hz keeps the design's ratio to
# the fitted f0 (Cint is a bank on the same code, Rd1 the same poly) and coupling_gain takes the
# product. The integrator's
# DC gain and a conductance across Cint move its pole alike, so only their sum is fitted:
# integrator_a0 is the resonator's (the same cell) and integrator_leak_hz takes the rest; fitted
# apart, they ran to an A0 of 1.7 against a leak of -576 kHz at tt.
FITTED = ["input_gain", "f0_hz", "coupling_gain", "coupling_cross", "coupling_pole_hz",
          "dac_gain", "integrator_gbw_hz", "resonator_a0", "resonator_gbw_hz", "integrator_leak_hz"]
# Fitted on a linear scale (it may take either sign), in steps of this many hertz; the others on
# the log of their ratio to the start
SIGNED = {"integrator_leak_hz": 1e3}
# The fit's band: above 10 MHz the op-amps' second poles and the resistors' distributed capacitance
# act, as in sdm's fit, and the input's path lies 70 dB down. The fine sweep is taken at every 8th
# point.
FIT_BAND_HZ = (1e3, 10e6)
FINE_STEP = 8
# As sdm's fit: rms misfit in percent of |y| (1% of gain or 0.01 rad of phase count as 1%)
MISFIT_LIMIT_PCT = 2.0
MAX_EVALUATIONS = 3000  # of the residuals; the fit of eleven parameters took 300 to 1000 at tt

# The network of sdm3 as the DAC's load in the comparator and DAC transients: every node but the
# DAC's at vcm, the reset switches open (rst at 0, rstb at vdd), the trim gates at the code. The
# measured DAC is the loop DAC (dacp, dacn: Rd1 and Ri2); the bypass DAC's outputs dbp and dbn, a
# cell of their own in sdm3, sit at vcm.
NETWORK2 = "xnet vcm vcm dacp dacn vcm vcm vcm vcm vcm vcm lt4 lt3 lt2 lt1 lt0 0 lf_network"
NETWORK3 = ("xnet vcm vcm dacp dacn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 vdd lt4 lt3 lt2 lt1 lt0 vdd 0 "
            "lf3_network")

# The modulator3 bench's tone: the last TONE_CLOCKS clocks whose bit can be read inside its run
MODULATOR3_BENCH = ROOT / "benches" / "modulator3.sp"
MODULATOR3_SOURCES = ROOT / "benches" / "sdm3_bench.spice"
TONE_CLOCKS = 2048

OVERLOAD_RUN = 16  # ovl_reset (rtl/ovl_reset.sv): 16 equal bits, then 2 clocks of reset
OVERLOAD_CLOCKS = 2


def ac_control(code, supply):
    lines = [".control"]
    lines += [f"alter vlt{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(calibration.CODE_BITS)]
    lines.append(bench.AC_SWEEPS.format(drive="input", wide=WIDE, fine=FINE))
    lines.append(bench.DAC_DRIVE)
    lines.append(bench.AC_SWEEPS.format(drive="dac", wide=WIDE, fine=FINE))
    lines.append(".endc")
    return "\n".join(lines)


# calibration3's loop filter deck, with the integrator's DC paths across Cint made 1 GOhm: its
# 100 kOhm, which keeps the integrator in range under mismatch (the model bench runs none), puts a
# pole at 179 kHz into the integrator's response, which the fit reads; 1 GOhm puts it at 18 Hz.
# Inductors of 1 GH in their place let the operating point settle in the loop filter's other DC
# state, both op-amps' outputs near ground (tt), and the fit then fails on the dead response.
DC_PATH = re.compile(r"^rdc_([ab]) (xloop\.int[pn]) (xloop\.vi[ab]) \S+$", re.M)
DC_PATH_1G = r"rdc_\1 \2 \3 1g"

# The DACs' output resistance. A current into a DAC output makes a voltage in its on switch; on the
# loop DAC's node, Rd1 passes it to the integrator's input, so a current there from the resonator's
# output (the bypass's, when Rb hung on dacp and dacn) closed a positive feedback around the
# integrator and put a real pole in the right half plane (design failure note, the DAC node's
# feedback around sdm3's integrator). Its size goes as the switches' resistance, so the deck holds
# the DAC's own switches (cells/dac.spice) in place of calibration's 250 Ohm a side, for the loop DAC
# (dacp, dacn) and for the bypass DAC (dbp, dbn) each: switches of their own on the same reference
# node, as in sdm3. Each output sits on vrefp through its PMOS switch for one bit and on vrefn
# through its NMOS switch for the other, and the differential loop sees the PMOS's and the NMOS's
# on-resistance in series for either bit; so each side holds both switches in series at twice the
# cell's width (half the on-resistance each), at their on state's own Vgs and Vbs moved to vcm,
# behind the modulator bench's reference resistance (benches/modulator.sp), which both DACs share.
DAC_CELL = ROOT / "cells" / "dac.spice"
MODULATOR_BENCH = ROOT / "benches" / "modulator.sp"
DAC_SOURCE = "rdacp sdacp dacp 250\nrdacn sdacn dacn 250\n"
BYPASS_SOURCE = calibration3.BYPASS_SOURCE
# the DAC outputs that the deck drives: (instance prefix, node prefix)
DAC_OUTPUTS = [("xdac", "dac"), ("xdb", "db")]
DAC_SWITCHES = {"pfet": re.compile(r"^XMsw_np outn gate_n vrefp vrefp (sky130_fd_pr__pfet_01v8) ([^$\n]*)", re.M),
                "nfet": re.compile(r"^XMsw_nn outn gate_n vrefn vss (sky130_fd_pr__nfet_01v8) ([^$\n]*)", re.M)}
REFERENCE = re.compile(r"^rrefp vrefp_s vrefp (\S+)\s*$", re.M)
DOUBLED = ("w", "nf", "ad", "as", "pd", "ps")


def doubled(parameters):
    """A switch's instance parameters at twice its width: w, nf and the junctions doubled, l kept."""
    values = dict(item.split("=", 1) for item in parameters.split())
    if set(values) != {"l", *DOUBLED}:
        raise bench.BenchError(f"the DAC switch's parameters {sorted(values)} are not w, l, nf, ad, as, pd and ps")
    return " ".join(f"{name}={float(value) * 2:g}" if name in DOUBLED else f"{name}={value}"
                    for name, value in values.items())


def dac_output(cell=DAC_CELL, modulator=MODULATOR_BENCH):
    """The lines that drive the loop filter's dacp, dacn, dbp and dbn in the AC deck: a vcm source a
    side through the reference's resistance, then each DAC's own two on switches in series, each at
    twice the cell's width."""
    text = cell.read_text()
    device = {}
    for kind, pattern in DAC_SWITCHES.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise bench.BenchError(f"{cell.name} holds {len(found)} {kind} switches of outn, not 1")
        model, parameters = found[0]
        device[kind] = f"{model} {doubled(parameters)}"
    found = REFERENCE.findall(modulator.read_text())
    if len(found) != 1:
        raise bench.BenchError(f"{modulator.name} holds {len(found)} reference resistors rrefp, not 1")
    reference = found[0]
    lines = ["* The DACs' outputs: each side's PMOS and NMOS switch on, in series at twice the width, at",
             "* the modulator's Vgs and Vbs moved to vcm (gate vcm - vrefp and vcm + vdd - vrefn, NMOS body",
             "* vcm - vrefn), behind the reference's resistance (model bench, the DACs' output resistance);",
             "* the loop DAC (dacp, dacn) and the bypass DAC (dbp, dbn) each on switches of its own",
             "vdacgp dacgp 0 {-vref}",
             "vdacgn dacgn 0 {vdd+vref}",
             "vdacbn dacbn 0 {vref}"]
    for side in "pn":
        lines.append(f"rdacr{side} sdac{side} dacr{side} {reference}")
        for instance, node in DAC_OUTPUTS:
            lines += [f"{instance}p{side} {node}m{side} dacgp dacr{side} dacr{side} {device['pfet']}",
                      f"{instance}n{side} {node}{side} dacgn {node}m{side} dacbn {device['nfet']}"]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist, code, supply):
    loop, count = DC_PATH.subn(DC_PATH_1G, calibration3.LOOP3.format())
    if count != 2:
        raise bench.BenchError(f"calibration3's loop filter deck holds {count} DC paths across Cint, not 2")
    if "xloop.xnet." in loop:
        raise bench.BenchError("the loop filter deck names a node inside xnet, which ngspice does not join")
    if loop.count(DAC_SOURCE) != 1:
        raise bench.BenchError("calibration3's loop filter deck does not drive the DAC's outputs through 250 Ohm once")
    if loop.count(BYPASS_SOURCE) != 1:
        raise bench.BenchError("calibration3's loop filter deck does not drive the bypass DAC's outputs through 250 Ohm once")
    loop = loop.replace(BYPASS_SOURCE, "").replace(DAC_SOURCE, dac_output()).replace(
        "outputs held at vcm through the DAC switch's 250 ohm.", "outputs held at vcm through the DAC's own switches.")
    text = calibration.deck("model3: sdm3's loop filter AC at the code found, from the input and from the DAC",
                            header, netlist, calibration.HELD, ac_control(code, supply), loop)
    sources = [line.split()[0] for line in text.splitlines() if line[:1] in "vV" and " rsts " in f" {line} "]
    if sources != ["vreset"]:
        raise bench.BenchError(f"the deck's node rsts holds the sources {sources}, not the calibration's reset alone")
    if text.count(".include loopfilter.spice") != 1:
        raise bench.BenchError("the calibration deck does not include loopfilter.spice once")
    return text.replace(".include loopfilter.spice", ".include loopfilter3.spice")


def responses(folder):
    """The AC files of sdm3's sweeps, as sdm's bench reads its own."""
    return bench.responses(folder, WIDE, FINE)


def start_values(code):
    """The design loop (model/sdm3_loop.txt) at a trim code: the integrator, f0 and the branch's
    pole go as 1/C of the banks."""
    design = loop3_model.read_parameters(DESIGN)
    scale = model_fit.start_values(code)["f0_hz"] / model_fit.F0_DESIGN_HZ
    return dict(design, integrator_hz=design["integrator_hz"] * scale, f0_hz=design["f0_hz"] * scale,
                coupling_pole_hz=design["coupling_pole_hz"] * scale)


def fit_loop(sweeps, start):
    """Fits loop3_model.frequency_response to [(source, frequency, y/source)] sweeps, each weighted
    to count alike, by least squares on the log of the complex ratio of model to measurement.
    Returns (parameters, rms misfit in percent); fails beyond MISFIT_LIMIT_PCT or without convergence."""
    weights = [np.full(len(f), 1 / math.sqrt(len(sweeps) * len(f))) for _, f, _ in sweeps]

    def unpack(x):
        p = dict(start, **{name: (start[name] + value * SIGNED[name] if name in SIGNED else start[name] * math.exp(value))
                           for name, value in zip(FITTED, x)})
        p["integrator_a0"] = p["resonator_a0"]
        return p

    def residuals(x):
        p = unpack(x)
        parts = []
        for (source, frequency, measured), weight in zip(sweeps, weights):
            error = np.log(loop3_model.frequency_response(p, frequency, source) / measured) * weight
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    with np.errstate(all="ignore"):
        try:
            result = least_squares(residuals, np.zeros(len(FITTED)), method="trf", max_nfev=MAX_EVALUATIONS)
        except (ValueError, np.linalg.LinAlgError) as error:
            raise model_fit.FitError(f"the fit failed: {error}") from None
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise model_fit.FitError(f"the fit did not converge: {result.message}")
    misfit = 100 * math.sqrt(np.sum(result.fun ** 2))
    if misfit > MISFIT_LIMIT_PCT:
        raise model_fit.FitError(f"the fit's rms misfit is {misfit:.3g}%, above {MISFIT_LIMIT_PCT}%")
    fitted = unpack(result.x)
    loop3_model.check(fitted)
    return {name: fitted[name] for name in FITTED + ["integrator_a0"]}, misfit


def loop_filter(folder, header, netlist, supply, timing):
    """The search, then the loop filter's AC at the code found: (figures, parameters, the transistor
    loop's resonance in Hz, the peak of its |y/u|)."""
    code, n0, decided = bench.search(folder, header, netlist, supply, timing)
    calibration.run(folder, "loop_ac", ac_deck(header, netlist, code, supply))
    sweep = responses(folder)
    f0_transistor = calibration_measure.resonance(folder / "input_fine_y.txt")
    sweeps = []
    for source, drive in [("d", "dac"), ("u", "input")]:
        for part, step in [("wide", 1), ("fine", FINE_STEP)]:
            frequency, response = sweep[drive, part, "y"]
            chosen = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
            sweeps.append((source, frequency[chosen][::step], response[chosen][::step]))
    # Cint tracks the resonator's capacitors and Rd1 its resistors, so the integrator's gain keeps the
    # design's ratio to the passive f0: a first fit gives f0, a second the rest with that gain.
    start = start_values(code)
    design = loop3_model.read_parameters(DESIGN)
    for _ in range(2):
        fitted, misfit = fit_loop(sweeps, start)
        start = dict(start, **fitted, integrator_hz=fitted["f0_hz"] * design["integrator_hz"] / design["f0_hz"])
    fitted["integrator_hz"] = start["integrator_hz"]
    frequency = sweep["input", "wide", "y"][0]
    quantizer_gain, weight = model_fit.quantizer(frequency, sweep["input", "wide", "y"][1], sweep["input", "wide", "q"][1],
                                                 sweep["dac", "wide", "y"][1], sweep["dac", "wide", "q"][1])
    tau = model_fit.quantizer_tau(frequency, sweep["dac", "wide", "y"][1], sweep["dac", "wide", "q"][1],
                                  quantizer_gain, weight)
    values = dict(fitted, clock_hz=bench.CLOCK_HZ, quantizer_gain=quantizer_gain, bypass_weight=weight,
                  quantizer_tau_s=tau)
    figures = {
        "code": code,
        "search_decisions_wrong": decided["decisions_wrong"],
        "f0_transistor_khz": f0_transistor / 1e3,
        "integrator_khz": fitted["integrator_hz"] / 1e3,
        "input_gain": fitted["input_gain"],
        "integrator_leak_khz": fitted["integrator_leak_hz"] / 1e3,
        "f0_fit_khz": fitted["f0_hz"] / 1e3,
        "coupling_gain": fitted["coupling_gain"],
        "coupling_cross": fitted["coupling_cross"],
        "coupling_pole_khz": fitted["coupling_pole_hz"] / 1e3,
        "dac_gain": fitted["dac_gain"],
        "integrator_a0_db": 20 * math.log10(fitted["integrator_a0"]),
        "integrator_gbw_mhz": fitted["integrator_gbw_hz"] / 1e6,
        "resonator_a0_db": 20 * math.log10(fitted["resonator_a0"]),
        "resonator_gbw_mhz": fitted["resonator_gbw_hz"] / 1e6,
        "fit_error_pct": misfit,
        "bypass_weight": weight,
        "quantizer_gain": quantizer_gain,
        "quantizer_tau_ns": tau * 1e9,
    }
    return figures, values, f0_transistor


def transient_deck(title, header, netlist, points, code, supply, stop, file):
    """sdm's comparator and DAC deck (model/bench.py) with sdm3's network and its Rq and Rb."""
    front = bench.FRONT.format(delay=f"{bench.CLOCK_DELAY_S:.6g}", trims=bench.trim_sources(code, supply),
                               **bench.quantizer_resistors(LOOP_FILTER3),
                               positive=bench.pwl((t, v / 2) for t, v in points),
                               negative=bench.pwl((t, -v / 2) for t, v in points))
    if front.count(NETWORK2) != 1:
        raise bench.BenchError("the comparator deck's network line is not sdm's")
    front = front.replace(NETWORK2, NETWORK3)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', ".include loopfilter3.spice",
                      front, bench.TRANSIENT.format(stop=f"{stop:.6g}", file=file), ".end", ""])


PARAMETER_NOTES = dict(
    {name: "fitted to y/d and y/u of the loop filter's AC at the code found, 1 kHz to 10 MHz" for name in FITTED},
    integrator_hz="the design's ratio to f0 (model/sdm3_loop.txt) times the fitted f0: y holds it only with coupling_gain",
    integrator_a0="the resonator's fitted A0 (the same cell); integrator_leak_hz takes the rest of the integrator's pole",
    integrator_leak_hz="fitted, as the others, with the bench's 1 GOhm across each Cint (+18 Hz) in it",
    **{name: bench.PARAMETER_NOTES[name] for name in ["clock_hz", "quantizer_gain", "bypass_weight", "quantizer_tau_s",
                                                     "comparator_offset_v", "comparator_hysteresis_v",
                                                     "dac_delay_s", "dac_level_v"]},
    overload_run="ovl_reset: equal bits that start the reset",
    overload_clocks="ovl_reset: clocks of reset",
)


def write_parameters(path, values, notes):
    lines = ["# sdm3's real-number model parameters from the model bench's transistor runs (generated by model/bench3.py)"]
    for name in loop3_model.PARAMETERS:
        lines.append(f"{name} = {float(values[name]):.9g}  # {notes.get(name, PARAMETER_NOTES[name])}")
    Path(path).write_text("\n".join(lines) + "\n")



def tone_window(timing, clocks=TONE_CLOCKS, read_phase=modulator3_post.READ_PHASE):
    """(frequency, level, phase at edge 0, first analysed edge, clocks) of the modulator3 bench's tone,
    whose post takes the last `clocks` rising edges whose bit is read read_phase T after them
    inside the run."""
    period, edge0 = timing["period_s"], timing["edge0_s"]
    edges = math.floor((timing["stop_s"] - read_phase * period - edge0) / period * (1 + 1e-12)) + 1
    if edges < clocks:
        raise bench.BenchError(f"the modulator3 bench's run holds {edges} readable clocks, {clocks} needed")
    return timing["frequency_hz"], timing["level_dbfs"], timing["phase_rad"], edges - clocks, clocks


def measure():
    folder, header, netlist, supply, reference, timing = bench.setup()
    calibration3.levels(ROOT, folder)

    figures, values, f0_transistor = loop_filter(folder, header, netlist, supply, timing)
    code = figures["code"]

    measured, notes, transient_figures = bench.comparator_and_dac(
        folder, header, netlist, code, supply, reference, deck=transient_deck, name="model3")
    values.update(measured, overload_run=OVERLOAD_RUN, overload_clocks=OVERLOAD_CLOCKS)
    params_path = folder / "params.txt"
    write_parameters(params_path, values, notes)
    loop3_model.read_parameters(params_path)
    figures.update(transient_figures)
    bench.print_figures(figures)

    try:
        result = model3_run.figures(params_path, folder)
    except model3_run.ModelError as error:
        raise bench.BenchError(f"the model failed: {error}") from None
    wanted = ["sndr_peak_db", "peak_level_dbfs", "sfdr_db", "sndr_480k_db", "out_of_band_gain",
              "out_of_band_gain_stressed", "longest_run", "recovery_db", "recovery_clean_db", "f0_khz"]
    missing = [name for name in wanted if name not in result or not math.isfinite(result[name])]
    if missing:
        raise bench.BenchError(f"the model gave no {' '.join(missing)}")
    bench.print_figures({name: result[name] for name in wanted[:-1]})
    f0_model = result["f0_khz"] * 1e3
    bench.print_figures({"f0_model_khz": f0_model / 1e3, "f0_match_pct": 100 * (f0_model / f0_transistor - 1)})

    # Spread of the modulator3 bench's tone over its phases
    try:
        tone = tone_window(model_measure.read_modulator_input(MODULATOR3_BENCH, MODULATOR3_SOURCES))
    except model_measure.MeasurementError as error:
        raise bench.BenchError(f"the modulator3 bench's input: {error}") from None
    bench.print_figures({"bench_first_edge": tone[3]})
    try:
        spread = bench.spread_figures(params_path, folder, tone, model=model3_run.MODEL3,
                                      reader=model3_run.read_parameters, generator="model/bench3.py")
    except model3_run.ModelError as error:
        raise bench.BenchError(f"the model failed on the modulator3 bench's phases: {error}") from None
    bench.print_figures(spread)


def main():
    return bench.guarded("model3", measure)


if __name__ == "__main__":
    sys.exit(main())

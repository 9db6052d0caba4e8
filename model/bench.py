#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from transistor runs at this corner, then the model.

The calibration search runs with the modulator bench's clock and reset, so that the code and the
clock edge at which that bench's spectrum starts are this corner's. The loop filter's AC at that code,
driven from the input and from the DAC, gives the loop filter's, the input's and the quantizer's
parameters; two short transients give the comparator's thresholds and the DAC's delay.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import calibration  # noqa: E402
import calibration_measure  # noqa: E402
import loop_model  # noqa: E402
import model_fit  # noqa: E402
import model_measure as measure  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

CLOCK_HZ = 32e6
PERIOD_S = 1 / CLOCK_HZ
BITS, SETTLE = spectrum.bits_of_run.__defaults__  # the bits that the modulator bench's post reads
WIDE = (1e3, 30e6, 50)  # start, stop, points a decade
FINE = (150e3, 550e3, 4000)
MEMORY_LIMIT_V = 0.5e-3  # the comparator's memory row

# COMPARATOR RAMP
# Edge k samples at FIRST_EDGE_S + k periods. The input holds -RAMP_V up to edge HOLD_EDGES, then rises
# to +RAMP_V and falls back, RAMP_EDGES periods each way, turning half a period after an edge. Each
# way it takes RAMP_PROFILE's steps: 80 uV ones through the 5 edges beyond the 2 mV margin at each end,
# so that the decisions there are checked against their input, 400 uV ones across the rest of the
# margin, and 80 uV ones within +-FINE_V, where the threshold must lie. The edges sample each step at
# its middle, so that a threshold near zero falls between two samples, 40 uV either side, and not
# onto one. Every edge costs about 1.4 s at the deck's 20 ps step: the coarse steps save 24 edges each
# way against 80 uV steps throughout, with the same samples within +-FINE_V and beyond the margin.
RAMP_V = 2.4e-3
FINE_V = 0.8e-3
FINE_STEP_V = 80e-6
COARSE_STEP_V = 400e-6
RAMP_PROFILE = [(FINE_STEP_V, 5), (COARSE_STEP_V, 3), (FINE_STEP_V, 20), (COARSE_STEP_V, 3), (FINE_STEP_V, 5)]
RAMP_EDGES = sum(count for _, count in RAMP_PROFILE)
HOLD_EDGES = 8
CLOCK_DELAY_S = 5e-9
RISE_S = 100e-12
FIRST_EDGE_S = CLOCK_DELAY_S + RISE_S / 2

# DAC EDGES
# Overdrive at each rising edge, set at the falling edge before it: three decisions of 0 from the
# known start, then 1 mV of each sign twice, so that every DAC edge is a change of the bit.
DAC_STEPS_V = [-10e-3, -10e-3, -10e-3, 1e-3, -1e-3, 1e-3, -1e-3]

FRONT = """
* SUPPLIES AND REFERENCES
vsupply vdd 0 {{vdd}}
vcommon vcms 0 {{vcm}}
rcommon vcms vcm 50
vrefp_source vrefps 0 {{vcm+vref}}
rrefp vrefps vrefp 5
vrefn_source vrefns 0 {{vcm-vref}}
rrefn vrefns vrefn 5

* CLOCK
* 32 MHz, 100 ps edges, through the clock source's 50 Ohm to the quantizer, the DAC, the clock wire
* and the calibration logic's clock buffer.
vclock clks 0 pulse(0 {{vdd}} {delay} 100p 100p 15.525n 31.25n)
rclock clks clk 50
xw_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xclk_load clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__buf_1

* QUANTIZER INPUT
* The differential source stands for the op-amp outputs behind Rq; Rb ends at vcm, so the DAC's bit
* does not reach the comparator and the input is set by the source alone. Rq and Rb take their sizes
* from levels/loopfilter.spice.
vin_cm in_cm 0 {{vcm}}
vin_p in_ps in_cm pwl({positive})
vin_n in_ns in_cm pwl({negative})
xrq_p in_ps qp 0 sky130_fd_pr__res_high_po {xrq_p}
xrq_n in_ns qn 0 sky130_fd_pr__res_high_po {xrq_n}
xrb_p vcm qp 0 sky130_fd_pr__res_high_po {xrb_p}
xrb_n vcm qn 0 sky130_fd_pr__res_high_po {xrb_n}
xw_qp qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xw_qn qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* QUANTIZER, DAC AND THE LOOP FILTER NETWORK
* Every node of the network but the DAC's is held at vcm, as the op-amp holds its virtual grounds;
* the trim gates are at the code found.
xquantizer qp qn clk dec decb vdd 0 comparator
xw_dec dec 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xw_decb decb 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xdac dec decb clk vrefp vrefn dacp dacn out vdd 0 dac
xw_out out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xnet vcm vcm dacp dacn vcm vcm vcm vcm vcm vcm lt4 lt3 lt2 lt1 lt0 0 lf_network
{trims}

* KNOWN START
* dec = 0 and both flip-flops holding d = 0
.ic v(dec)=0 v(decb)={{vdd}} v(xdac.xflop_p.master_in)={{vdd}} v(xdac.xflop_p.slave_in)=0
+ v(xdac.xflop_n.master_in)=0 v(xdac.xflop_n.slave_in)={{vdd}}
"""

TRANSIENT = """
.options method=gear
.save v(clk) v(dec) v(qp) v(qn) v(dacp) v(dacn)
.control
tran 20p {stop}
set wr_singlescale
wrdata {file} v(clk) v(dec) v(qp)-v(qn) v(dacp)-v(dacn)
.endc
"""

AC_SWEEPS = """ac dec {wide[2]} {wide[0]} {wide[1]}
wrdata {drive}_wide_y.txt v(outp)-v(outn)
wrdata {drive}_wide_q.txt v(qp)-v(qn)
ac dec {fine[2]} {fine[0]} {fine[1]}
wrdata {drive}_fine_y.txt v(outp)-v(outn)
wrdata {drive}_fine_q.txt v(qp)-v(qn)
"""

# The DAC drive: AC on the DAC sources behind the switch's 250 Ohm, the input's off.
DAC_DRIVE = """alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdacp[acmag] = 0.5
alter @vdacn[acmag] = 0.5
alter @vdacn[acphase] = 180
"""


class BenchError(Exception):
    pass


LOOP_FILTER = ROOT / "levels" / "loopfilter.spice"
QUANTIZER_RESISTORS = ["xrq_p", "xrq_n", "xrb_p", "xrb_n"]


def quantizer_resistors(path=LOOP_FILTER):
    """{instance: 'w=W l=L'} of the loop filter's Rq and Rb, each a res_high_po given once with a
    positive w and l, for the comparator decks' quantizer input."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"quantizer resistors: {error}") from None
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].lower() not in QUANTIZER_RESISTORS:
            continue
        name = words[0].lower()
        sizes = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            width = length = math.nan
        if (name in found or len(words) != 7 or words[4] != "sky130_fd_pr__res_high_po"
                or not (width > 0 and length > 0 and math.isfinite(width * length))):
            raise BenchError(f"{path}: not one res_high_po with a positive w and l: {line.strip()}")
        found[name] = f"w={width:.6g} l={length:.6g}"
    missing = [name for name in QUANTIZER_RESISTORS if name not in found]
    if missing:
        raise BenchError(f"{path}: no {' '.join(missing)}")
    return found


def trim_sources(code, supply):
    lines = []
    for bit in range(calibration.CODE_BITS - 1, -1, -1):
        level = supply * ((code >> bit) & 1)
        lines += [f"vlt{bit} lt{bit}s 0 {level}", f"rlt{bit} lt{bit}s lt{bit} 1k"]
    return "\n".join(lines)


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def edge_time(k):
    return FIRST_EDGE_S + k * PERIOD_S


def ramp_points():
    """(time, differential input) of the comparator ramp: a corner at every change of step, half a
    period after an edge."""
    time = edge_time(HOLD_EDGES) + PERIOD_S / 2
    value = -RAMP_V
    points = [(0, value), (time, value)]
    for sign in (1, -1):
        for step, count in RAMP_PROFILE:
            time += count * PERIOD_S
            value += sign * step * count
            points.append((time, value))
    return points


def ramp_segments():
    """Edges of the upward ramp and of the downward one, as slices; both hold every edge at which
    the input moves, and each its turning edge."""
    top = HOLD_EDGES + RAMP_EDGES
    return slice(HOLD_EDGES, top + 1), slice(top + 1, top + RAMP_EDGES + 2)


def step_points(steps):
    """(time, differential input) of one value a rising edge, each set 50 ps after the falling edge before it."""
    points = [(0, steps[0])]
    for k in range(1, len(steps)):
        change = edge_time(k) - PERIOD_S / 2 + 50e-12
        points += [(change, steps[k - 1]), (change + 100e-12, steps[k])]
    return points


def transient_deck(title, header, netlist, points, code, supply, stop, file):
    front = FRONT.format(delay=f"{CLOCK_DELAY_S:.6g}", trims=trim_sources(code, supply), **quantizer_resistors(),
                         positive=pwl((t, v / 2) for t, v in points), negative=pwl((t, -v / 2) for t, v in points))
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', ".include loopfilter.spice",
                      front, TRANSIENT.format(stop=f"{stop:.6g}", file=file), ".end", ""])


def ac_control(code, supply):
    lines = [".control"]
    lines += [f"alter vlt{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(calibration.CODE_BITS)]
    lines.append(AC_SWEEPS.format(drive="input", wide=WIDE, fine=FINE))
    lines.append(DAC_DRIVE)
    lines.append(AC_SWEEPS.format(drive="dac", wide=WIDE, fine=FINE))
    lines.append(".endc")
    return "\n".join(lines)


def search(folder, header, netlist, supply, timing):
    """The SAR search with the modulator bench's clock and reset: (code, first analysed edge, its trials)."""
    stop = timing["reset_end_s"] + (110 + SETTLE + 8) * timing["period_s"]
    text = calibration.deck(
        "model: calibration search with the modulator bench's clock and reset", header, netlist, calibration.SEARCH,
        calibration.SEARCH_CONTROL.format(stop=f"{stop:.6g}", save=" v(clk)", write="wrdata edges.txt v(clk) v(done)"),
        timing={"clock_delay": f"{timing['clock_delay_s']:.6g}", "reset_start": f"{timing['reset_start_s']:.6g}",
                "reset_end": f"{timing['reset_end_s']:.6g}"})
    calibration.run(folder, "search", text)
    trials = calibration_measure.read_trials(folder / "trials.txt")
    decided = calibration_measure.decision_figures(trials["inputs"], trials["decided"])
    if decided["decisions_wrong"]:
        raise BenchError(f"search: {decided['decisions_wrong']} trial decisions against the sign of their input")
    time, clk, done = spectrum.read_columns(folder / "edges.txt", 3).T
    n0 = measure.first_analysed_edge(time, clk, done, supply, timing["period_s"], timing["edge0_s"], SETTLE)
    return trials["code"], n0, decided


def responses(folder, wide=WIDE, fine=FINE):
    """The AC files: each drive's y and q, wide and fine, as (frequency, value)."""
    found = {}
    for drive in ["input", "dac"]:
        for node in ["y", "q"]:
            found[drive, "wide", node] = model_fit.read_response(folder / f"{drive}_wide_{node}.txt", wide[0], wide[1])
            found[drive, "fine", node] = model_fit.read_response(folder / f"{drive}_fine_{node}.txt", fine[0], fine[1])
    for key, (other, _) in found.items():
        reference = found["input", key[1], "y"][0]
        if len(other) != len(reference) or np.any(other != reference):
            raise BenchError(f"{key[0]}_{key[1]}_{key[2]}.txt: frequencies differ from the input sweep's")
    return found


def transient(folder, name):
    """time, clk, decision, quantizer input, DAC output of a transient deck's wrdata file."""
    return spectrum.read_columns(folder / f"{name}.txt", 5).T


def comparator_thresholds(folder, supply):
    time, clk, dec, vin, _ = transient(folder, "ramp")
    edges, inputs, decided = measure.edge_decisions(time, clk, vin, dec, supply, PERIOD_S)
    up, down = ramp_segments()
    count = down.stop
    if len(edges) < count or abs(edges[0] - FIRST_EDGE_S) > PERIOD_S / 4:
        raise BenchError(f"ramp: {len(edges)} rising clock edges from {edges[0] * 1e9:.2f} ns, expected {count} from {FIRST_EDGE_S * 1e9:.2f} ns")
    wrong = measure.wrong_decisions(inputs[:count], decided[:count])
    if wrong:
        raise BenchError(f"ramp: {wrong} decisions against the sign of an input beyond {measure.MARGIN_V * 1e3:g} mV")
    offset, hysteresis = measure.offset_hysteresis(inputs[up], decided[up], inputs[down], decided[down])
    for name, threshold in [("upward", offset + hysteresis), ("downward", offset - hysteresis)]:
        if abs(threshold) >= FINE_V:
            raise BenchError(f"ramp: the {name} threshold {threshold * 1e3:.3f} mV lies outside the ramp's "
                             f"{FINE_STEP_V * 1e6:g} uV steps within +-{FINE_V * 1e3:g} mV")
    return offset, hysteresis, wrong


def dac_timing(folder, supply):
    time, clk, dec, vin, dac = transient(folder, "dac_edges")
    edges, inputs, decided = measure.edge_decisions(time, clk, vin, dec, supply, PERIOD_S)
    if len(edges) < len(DAC_STEPS_V):
        raise BenchError(f"dac_edges: {len(edges)} rising clock edges, expected {len(DAC_STEPS_V)}")
    wrong = measure.wrong_decisions(inputs[:len(DAC_STEPS_V)], decided[:len(DAC_STEPS_V)], margin=0.0)
    if wrong:
        raise BenchError(f"dac_edges: {wrong} decisions against the sign of their 1 mV or 10 mV input")
    found = measure.dac_edges(time, clk, dac, supply, PERIOD_S)
    expected = [step > 0 for step in DAC_STEPS_V[3:]]
    if [rising for _, rising in found] != expected:
        raise BenchError(f"dac_edges: DAC edges {[int(rising) for _, rising in found]}, expected {[int(up) for up in expected]}")
    return measure.dac_delay(found, PERIOD_S)


PARAMETER_NOTES = {
    "clock_hz": "bench clock",
    "f0_hz": "fitted to the DAC-driven AC of the loop filter at the code found",
    "fx_hz": "fitted, as f0",
    "fz_hz": "fitted, as f0",
    "gain": "fitted, as f0",
    "opamp_a0": "fitted, as f0 (extracted op-amp)",
    "opamp_gbw_hz": "fitted, as f0 (extracted op-amp)",
    "input_gain": "y/u over -(y/d) below 10 kHz",
    "quantizer_gain": "-q/y of the input drive below 10 kHz",
    "bypass_weight": "-q/(G d) - y/d of the DAC drive below 10 kHz",
    "quantizer_tau_s": "one pole of q against y + w d from 3 to 30 MHz",
    "comparator_offset_v": "mean of the upward and downward ramp thresholds",
    "comparator_hysteresis_v": "half the upward less the downward ramp threshold",
    "dac_delay_s": "half a period plus the mean falling clock edge to DAC crossing, 1 mV decisions",
    "dac_level_v": "2 vref",
}


def spread_figures(params_path, folder, bench, model=model_run.MODEL, reader=None, generator="model/bench.py"):
    """The model's mean and sigma of the SNDR and of the three noise floors over the bench's input
    phases (model_run.bench_spread), to place the transistor bitstream's figures in. Writes the
    figures of every phase to folder/bench_phases.csv."""
    spread = model_run.bench_spread(params_path, folder, bench, model=model, reader=reader)
    names = list(spread)
    count = len(spread[names[0]])
    with open(Path(folder) / "bench_phases.csv", "w") as handle:
        handle.write(f"# generated by {generator}: the model on the modulator bench's input at evenly spaced phases\n")
        handle.write(",".join(["phase"] + names) + "\n")
        for k in range(count):
            handle.write(",".join([str(k)] + [f"{spread[name][k]:.3f}" for name in names]) + "\n")
    figures = {"bench_phases": count}
    for name in names:
        mean, sigma = measure.mean_sigma(spread[name], f"{name} over the bench's phases")
        stem = name.removesuffix("_db")
        figures[f"bench_{stem}_mean_db"] = mean
        figures[f"bench_{stem}_sigma_db"] = sigma
    return figures


def write_parameters(path, values, notes):
    lines = ["# Real-number model parameters from the model bench's transistor runs (generated by model/bench.py)"]
    for name in loop_model.PARAMETERS:
        lines.append(f"{name} = {values[name]:.9g}  # {notes.get(name, PARAMETER_NOTES[name])}")
    Path(path).write_text("\n".join(lines) + "\n")


ERRORS = (BenchError, measure.MeasurementError, model_fit.FitError, calibration.BenchError,
          calibration_measure.MeasurementError, spectrum.MeasurementError, loop_model.ParameterError,
          model_run.ModelError, OSError, subprocess.SubprocessError)


def setup():
    """Run folder, header, netlist, supply, DAC reference and the modulator bench's input and timing."""
    folder, header, netlist, supply = calibration.environment()
    reference = os.environ.get("SIGNOFF_VREF")
    if not reference:
        raise BenchError("not set: SIGNOFF_VREF")
    calibration.levels(ROOT, folder)
    timing = measure.read_modulator_input(ROOT / "benches" / "modulator.sp")
    if not math.isclose(timing["period_s"], PERIOD_S, rel_tol=1e-9):
        raise BenchError(f"modulator.sp's period {timing['period_s']} s is not that of {CLOCK_HZ:g} Hz")
    return folder, header, netlist, supply, float(reference), timing


def loop_filter(folder, header, netlist, supply, timing):
    """The search, then the loop filter's AC at the code found: (figures, the loop filter's and the
    quantizer's parameters, the transistor loop's resonance in Hz)."""
    code, n0, decided = search(folder, header, netlist, supply, timing)
    calibration.run(folder, "loop_ac", calibration.deck(
        "model: loop filter AC at the code found, from the input and from the DAC", header, netlist,
        calibration.HELD, ac_control(code, supply), calibration.LOOP.format()))
    sweep = responses(folder)
    f0_transistor = calibration_measure.resonance(folder / "input_fine_y.txt")
    fitted, misfit = model_fit.fit_loop(
        [(sweep["dac", part, "y"][0], -sweep["dac", part, "y"][1]) for part in ["wide", "fine"]],
        model_fit.start_values(code), CLOCK_HZ)
    frequency = sweep["input", "wide", "y"][0]
    y_u, q_u = sweep["input", "wide", "y"][1], sweep["input", "wide", "q"][1]
    y_d, q_d = sweep["dac", "wide", "y"][1], sweep["dac", "wide", "q"][1]
    gain_in = model_fit.input_gain(frequency, y_u, y_d)
    quantizer_gain, weight = model_fit.quantizer(frequency, y_u, q_u, y_d, q_d)
    tau = model_fit.quantizer_tau(frequency, y_d, q_d, quantizer_gain, weight)
    values = dict(fitted, clock_hz=CLOCK_HZ, input_gain=gain_in, quantizer_gain=quantizer_gain,
                  bypass_weight=weight, quantizer_tau_s=tau)
    figures = {
        "code": code,
        "first_edge": n0,
        "search_decisions_wrong": decided["decisions_wrong"],
        "f0_transistor_khz": f0_transistor / 1e3,
        "f0_fit_khz": fitted["f0_hz"] / 1e3,
        "fx_khz": fitted["fx_hz"] / 1e3,
        "fz_mhz": fitted["fz_hz"] / 1e6,
        "gain": fitted["gain"],
        "a0_db": 20 * math.log10(fitted["opamp_a0"]),
        "gbw_mhz": fitted["opamp_gbw_hz"] / 1e6,
        "fit_error_pct": misfit,
        "input_gain": gain_in,
        "bypass_weight": weight,
        "quantizer_gain": quantizer_gain,
        "quantizer_tau_ns": tau * 1e9,
    }
    return figures, values, f0_transistor


def resonance_figures(f0_model_hz, f0_transistor_hz):
    """The model's resonance in kHz, against the transistor loop's and against 288.7 kHz in %."""
    if not (f0_model_hz > 0 and f0_transistor_hz > 0):
        raise BenchError(f"resonance of {f0_model_hz} Hz in the model and {f0_transistor_hz} Hz on transistors")
    return {
        "f0_model_khz": f0_model_hz / 1e3,
        "f0_match_pct": 100 * (f0_model_hz / f0_transistor_hz - 1),
        "f0_error_pct": 100 * (f0_model_hz / calibration_measure.F0_TARGET_HZ - 1),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def guarded(name, body, errors=ERRORS):
    """Runs a bench's body: 0, or 1 with its message on stderr for any of `errors`."""
    try:
        body()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def comparator_and_dac(folder, header, netlist, code, supply, reference, deck=None, name="model"):
    """The comparator's ramp and the DAC's edges at the code found, each a transient of `deck`
    (transient_deck unless given): (the model's comparator and DAC parameters, notes for the
    parameter file, figures)."""
    deck = deck or transient_deck
    ramp_stop = edge_time(ramp_segments()[1].stop)
    calibration.run(folder, "ramp", deck(
        f"{name}: comparator thresholds on an upward and a downward ramp", header, netlist,
        ramp_points(), code, supply, ramp_stop, "ramp.txt"))
    offset, hysteresis, _ = comparator_thresholds(folder, supply)
    dac_stop = edge_time(len(DAC_STEPS_V)) + PERIOD_S / 2
    calibration.run(folder, "dac_edges", deck(
        f"{name}: DAC clock to output at 1 mV decisions", header, netlist,
        step_points(DAC_STEPS_V), code, supply, dac_stop, "dac_edges.txt"))
    delay, delay_rise, delay_fall = dac_timing(folder, supply)

    notes = {}
    model_hysteresis = hysteresis
    if hysteresis < 0:
        if hysteresis < -MEMORY_LIMIT_V:
            raise BenchError(f"comparator hysteresis {hysteresis * 1e3:.3f} mV favours the opposite decision "
                             f"beyond the memory row's {MEMORY_LIMIT_V * 1e3:g} mV")
        # The model takes no negative hysteresis; one within the memory row's bound is set to zero.
        model_hysteresis = 0.0
        half_step = FINE_STEP_V / 2
        where = (f"inside the ramp's half step of {half_step * 1e3:g} mV" if -hysteresis <= half_step
                 else "toward the other decision")
        notes["comparator_hysteresis_v"] = f"measured {hysteresis * 1e3:.4f} mV, {where}; the model takes none below zero"
    values = dict(comparator_offset_v=offset, comparator_hysteresis_v=model_hysteresis,
                  dac_delay_s=delay, dac_level_v=2 * reference)
    figures = {
        "offset_mv": offset * 1e3,
        "hysteresis_mv": hysteresis * 1e3,
        "dac_delay_ns": delay * 1e9,
        "dac_edge_rise_ns": delay_rise * 1e9,
        "dac_edge_fall_ns": delay_fall * 1e9,
    }
    return values, notes, figures


def main():
    try:
        folder, header, netlist, supply, reference, timing = setup()

        # Code, first analysed edge and loop filter AC
        figures, values, f0_transistor = loop_filter(folder, header, netlist, supply, timing)
        code, n0 = figures["code"], figures["first_edge"]

        # Comparator and DAC transients, then the parameter file
        measured, notes, transient_figures = comparator_and_dac(folder, header, netlist, code, supply, reference)
        values.update(measured)
        params_path = folder / "params.txt"
        write_parameters(params_path, values, notes)
        loop_model.read_parameters(params_path)
        figures.update(transient_figures)
        print_figures(figures)

        # Model
        bench = (timing["frequency_hz"], timing["level_dbfs"], timing["phase_rad"], n0, BITS)
        try:
            result = model_run.figures(params_path, folder, bench=bench)
        except model_run.ModelError as error:
            raise BenchError(f"the model failed: {error}") from None
        wanted = ["sndr_peak_db", "sndr_tone_db", "sfdr_db", "peak_level_dbfs", "sndr_450k_db", "sndr_bench_db", "f0_khz"]
        missing = [name for name in wanted if name not in result or not math.isfinite(result[name])]
        if missing:
            raise BenchError(f"the model gave no {' '.join(missing)}")
        print_figures({name: result[name] for name in wanted[:-1]})
        print_figures(resonance_figures(result["f0_khz"] * 1e3, f0_transistor))

        # Spread of the bench's input over its phases
        try:
            spread = spread_figures(params_path, folder, bench)
        except model_run.ModelError as error:
            raise BenchError(f"the model failed on the bench's phases: {error}") from None
        print_figures(spread)
    except ERRORS as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

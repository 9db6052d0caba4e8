"""Figures of the model bench's transistor runs: the modulator bench's input and timing, the first
analysed clock edge, the comparator's thresholds and the DAC's clock-to-output delay."""

import ast
import math
import operator
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402

MODEL_FULL_SCALE_V = 1.0  # 0 dBFS at the model's input, peak differential
LEAD_S = 20e-12  # comparator input read this long before its sampling edge
MARGIN_V = 2e-3  # inputs beyond this must be decided by their sign


class MeasurementError(Exception):
    pass


# MODULATOR DECK

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, parameters, raw, seen=()):
    """Value of a SPICE expression of numbers (with scale suffixes), .param names and + - * / **."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    if "{" in expression or "}" in expression or not expression.strip():
        raise MeasurementError(f"not an expression: {text!r}")
    python = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIXES.get((m.group(2) or "").lower(), 1.0)),
                        expression)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise MeasurementError(f"not an expression: {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Name):
            return parameter(node.id, parameters, raw, seen)
        raise MeasurementError(f"not an expression this bench reads: {text!r}")

    try:
        result = value(tree)
    except ZeroDivisionError:
        raise MeasurementError(f"division by zero in {text!r}") from None
    if not isinstance(result, float) or not math.isfinite(result):
        raise MeasurementError(f"{text!r} is not a finite number")
    return result


def parameter(name, parameters, raw, seen=()):
    """A .param value, evaluated on first use from the deck's text."""
    key = name.lower()
    if key in parameters:
        return parameters[key]
    if key not in raw:
        raise MeasurementError(f"no .param {name}")
    if key in seen:
        raise MeasurementError(f".param {name} refers to itself")
    parameters[key] = evaluate(raw[key], parameters, raw, seen + (key,))
    return parameters[key]


def source_arguments(lines, name, function):
    """Arguments of FUNCTION(...) on the source card NAME, one word or braced expression each."""
    for line in lines:
        words = line.split(None, 3)
        if words and words[0].lower() == name:
            match = re.search(rf"\b{function}\s*\((.*)\)", line, re.I)
            if not match:
                raise MeasurementError(f"source {name} has no {function}(...)")
            return re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))
    raise MeasurementError(f"no source {name}")


def read_modulator_input(path, include=None):
    """The modulator bench's tone, clock and reset, from its .param lines and the sources that use them.

    Returns the period, the run's end (.param tstop), tone frequency and level (dBFS of MODEL_FULL_SCALE_V), the time of rising
    clock edge 0 (pulse delay plus half the rise time), the input's phase at that edge, and the times
    at which reset starts and ends rising. `include` is a file of the deck's sources that the deck
    includes, read after it.
    """
    path = Path(path)
    files = [path] + ([Path(include)] if include else [])
    for name in files:
        if not name.is_file():
            raise MeasurementError(f"{name}: no such file")
    lines = [line.strip() for name in files for line in name.read_text().splitlines()]
    raw = {}
    for number, line in enumerate(lines, 1):
        if line.lower().startswith(".param"):
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S.*)", line, re.I)
            if not match:
                raise MeasurementError(f"{path.name}:{number}: not a .param line this bench reads: {line!r}")
            raw[match.group(1).lower()] = match.group(2)
    parameters = {}
    period = parameter("period", parameters, raw)
    frequency = parameter("fin", parameters, raw)
    amplitude = parameter("ain", parameters, raw)
    if not period > 0 or not 0 < frequency < 0.5 / period or not amplitude > 0:
        raise MeasurementError(f"{path.name}: period {period}, fin {frequency} or ain {amplitude} out of range")

    # The tone: vip and vin are sin(vcm, +-ain, fin) with no delay, damping or phase.
    for name, sign in [("vip", 1), ("vin", -1)]:
        arguments = source_arguments(lines, name, "sin")
        if len(arguments) != 3:
            raise MeasurementError(f"{path.name}: {name} has {len(arguments)} sin arguments; this bench reads three")
        if not math.isclose(evaluate(arguments[1], parameters, raw), sign * amplitude, rel_tol=1e-9) or \
                not math.isclose(evaluate(arguments[2], parameters, raw), frequency, rel_tol=1e-9):
            raise MeasurementError(f"{path.name}: {name} is not sin(vcm {'-' if sign < 0 else ''}ain fin)")

    clock = source_arguments(lines, "vclk", "pulse")
    if len(clock) != 7:
        raise MeasurementError(f"{path.name}: vclk has {len(clock)} pulse arguments, expected 7")
    delay, rise = (evaluate(word, parameters, raw) for word in clock[2:4])
    if not math.isclose(evaluate(clock[6], parameters, raw), period, rel_tol=1e-9) or not 0 <= delay < period:
        raise MeasurementError(f"{path.name}: vclk's period or delay does not match .param period")

    reset = source_arguments(lines, "vrst", "pwl")
    if len(reset) != 6:
        raise MeasurementError(f"{path.name}: vrst has {len(reset)} pwl values, expected 6")
    reset_start, reset_end = (evaluate(reset[k], parameters, raw) for k in (2, 4))
    if not 0 < reset_start < reset_end:
        raise MeasurementError(f"{path.name}: vrst does not rise once")

    stop = parameter("tstop", parameters, raw)
    if not stop > delay:
        raise MeasurementError(f"{path.name}: tstop {stop} ends before the first clock edge")

    edge = delay + rise / 2
    return {
        "period_s": period,
        "stop_s": stop,
        "frequency_hz": frequency,
        "level_dbfs": 20 * math.log10(2 * amplitude / MODEL_FULL_SCALE_V),
        "clock_delay_s": delay,
        "clock_rise_s": rise,
        "edge0_s": edge,
        "phase_rad": 2 * math.pi * frequency * edge,
        "reset_start_s": reset_start,
        "reset_end_s": reset_end,
    }


# FIRST ANALYSED EDGE

def first_analysed_edge(time, clk, done, supply, period, edge0, settle=64):
    """Index of the rising clock edge (edge 0 the first, near edge0) at which the modulator bench's
    spectrum starts: the (settle + 1)-th rising edge after done first lies above half the supply,
    as benches/spectrum.bits_of_run takes it."""
    time, clk, done = (np.asarray(trace, dtype=float) for trace in (time, clk, done))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the transient's time does not increase")
    half = supply / 2
    edges = spectrum.rising_edges(time, clk, half)
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising clock edges")
    if abs(edges[0] - edge0) > period / 4:
        raise MeasurementError(f"first rising clock edge at {edges[0] * 1e9:.3f} ns, expected {edge0 * 1e9:.3f} ns")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise MeasurementError("the rising clock edges are not one period apart")
    risen = np.nonzero(done > half)[0]
    if not len(risen):
        raise MeasurementError("done never rose, so calibration did not end")
    before = int(np.count_nonzero(edges <= time[risen[0]]))
    if before + settle >= len(edges):
        raise MeasurementError(f"{len(edges) - before} rising clock edges after done, {settle + 1} needed")
    return before + settle


# DECISIONS AT THE CLOCK EDGES

def edge_decisions(time, clk, vin, q, supply, period):
    """(edge times, input lead before each rising edge, decision held half a period after it)."""
    time, clk, vin, q = (np.asarray(trace, dtype=float) for trace in (time, clk, vin, q))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the transient's time does not increase")
    edges = spectrum.rising_edges(time, clk, supply / 2)
    edges = edges[(edges - LEAD_S >= time[0]) & (edges + period / 2 <= time[-1])]
    if not len(edges):
        raise MeasurementError("no rising clock edge in the transient")
    inputs = np.interp(edges - LEAD_S, time, vin)
    held = np.interp(edges + period / 2, time, q)
    if np.any((held > 0.2 * supply) & (held < 0.8 * supply)):
        raise MeasurementError("a decision is no logic level half a period after its edge")
    return edges, inputs, held > supply / 2


def wrong_decisions(inputs, decided, margin=MARGIN_V):
    """Decisions against the sign of an input beyond margin."""
    return int(sum(1 for value, bit in zip(inputs, decided) if abs(value) > margin and (value > 0) != bool(bit)))


def ramp_threshold(inputs, decided, upward):
    """Input at which the decisions of one monotonic ramp change, midway between the two edges
    around the change. The decisions must change exactly once, from 0 to 1 upward and 1 to 0
    downward, or the comparator did not resolve them."""
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if len(inputs) < 3 or len(inputs) != len(decided):
        raise MeasurementError("a ramp needs three or more decisions, one per input")
    steps = np.diff(inputs)
    if np.any(steps <= 0) if upward else np.any(steps >= 0):
        raise MeasurementError(f"the {'upward' if upward else 'downward'} ramp is not monotonic")
    changes = np.nonzero(decided[1:] != decided[:-1])[0]
    first = decided[0]
    if len(changes) != 1 or first == upward:
        raise MeasurementError(f"the decisions of the {'upward' if upward else 'downward'} ramp change "
                               f"{len(changes)} times, starting from {int(first)}; expected once, from {int(not upward)}")
    k = changes[0]
    return (inputs[k] + inputs[k + 1]) / 2


def offset_hysteresis(up_inputs, up_decided, down_inputs, down_decided):
    """(offset, hysteresis): the mean of the two ramp thresholds and half their difference, positive when
    the comparator favours its last decision (upward threshold above the downward one)."""
    up = ramp_threshold(up_inputs, up_decided, True)
    down = ramp_threshold(down_inputs, down_decided, False)
    return (up + down) / 2, (up - down) / 2


# DAC DELAY

def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    if rising:
        return spectrum.rising_edges(time, wave, level)
    return spectrum.rising_edges(time, -wave, -level)


def dac_edges(time, clk, dac, supply, period):
    """(delay, rising) of each DAC output edge, timed from the falling clock edge before it (at half the
    supply) to the differential output's zero crossing, for every falling edge followed by a crossing
    within half a period."""
    time, clk, dac = (np.asarray(trace, dtype=float) for trace in (time, clk, dac))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the transient's time does not increase")
    falls = crossings(time, clk, supply / 2, False)
    up = crossings(time, dac, 0.0, True)
    down = crossings(time, dac, 0.0, False)
    found = []
    for fall in falls:
        for times, rising in [(up, True), (down, False)]:
            after = times[(times > fall) & (times < fall + period / 2)]
            if len(after) > 1:
                raise MeasurementError(f"the DAC output crosses zero {len(after)} times after the edge at {fall * 1e9:.2f} ns")
            if len(after):
                found.append((after[0] - fall, rising))
    return found


def dac_delay(edges, period):
    """Rising sampling edge to the DAC output's zero crossing: half a period plus the mean of the
    mean rising and mean falling delay after the falling clock edge. Both directions must be present."""
    rising = [delay for delay, up in edges if up]
    falling = [delay for delay, up in edges if not up]
    if not rising or not falling:
        raise MeasurementError(f"{len(rising)} rising and {len(falling)} falling DAC edges; both directions are needed")
    for delay in rising + falling:
        if not 0 < delay < period / 2:
            raise MeasurementError(f"DAC edge {delay * 1e9:.3f} ns after the falling clock edge")
    return period / 2 + (np.mean(rising) + np.mean(falling)) / 2, float(np.mean(rising)), float(np.mean(falling))


# SPREAD OVER RUNS

def mean_sigma(values, name):
    """(mean, sample standard deviation) of the figures of two or more runs. Fails on fewer runs, on
    anything but finite numbers, and on a sigma of zero, which no set of chaotic runs gives."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a row of numbers") from None
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError(f"{name}: {values.size} values; a spread needs two or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: not all values are finite")
    sigma = float(np.std(values, ddof=1))
    if not sigma > 0:
        raise MeasurementError(f"{name}: a sigma of zero over {len(values)} runs")
    return float(np.mean(values)), sigma

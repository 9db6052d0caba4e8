"""Figures of the calibration bench from its search transient and resonance sweeps."""

import math
import re
from pathlib import Path

F0_TARGET_HZ = 288.7e3
UNTRIMMED_CODE = 12
CODE_BITS = 5


class MeasurementError(Exception):
    pass


def read_columns(path, columns):
    """Rows of floats from an ngspice wrdata file, each with exactly `columns` values."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path.name}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path.name}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path.name}: empty")
    return rows


TRIAL_COLUMNS = ["time", "cal_clk", "charge", "cap", "vth", "t4", "t3", "t2", "t1", "t0", "done", "rst_n", "vdd"]
PERIOD_S = 31.25e-9
TRIALS = 5
LEAD_S = 20e-12  # comparator input read this long before its clock edge
MARGIN_V = 2e-3  # inputs beyond this must be decided by their sign


def logic(name, level, supply):
    """1 or 0 for a level within 20% of a rail; anything between fails."""
    if level > 0.8 * supply:
        return 1
    if level < 0.2 * supply:
        return 0
    raise MeasurementError(f"{name} at {level:.3f} V is no logic level")


def rising_edges(time, level, threshold):
    """Times at which level rises through threshold, interpolated between samples."""
    edges = []
    for i in range(1, len(time)):
        if level[i - 1] < threshold <= level[i]:
            fraction = (threshold - level[i - 1]) / (level[i] - level[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return edges


def sample(time, level, at):
    """level at time `at`, linear between samples."""
    for i in range(1, len(time)):
        if time[i] >= at:
            if time[i] == time[i - 1]:
                return level[i]
            fraction = (at - time[i - 1]) / (time[i] - time[i - 1])
            return level[i - 1] + fraction * (level[i] - level[i - 1])
    raise MeasurementError(f"no sample at {at * 1e9:.1f} ns")


def read_trials(path):
    """The search's transient: its final code, its duration and each trial's decision.

    A decision is a rising edge of cal_clk that ends a charge (charge was high a
    quarter period before it); at that edge the trial code, v(cap) and v(vth) are read.
    """
    rows = read_columns(path, len(TRIAL_COLUMNS))
    trace = {name: [row[k] for row in rows] for k, name in enumerate(TRIAL_COLUMNS)}
    time = trace["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasurementError(f"{Path(path).name}: time runs backwards")
    supply = trace["vdd"][-1]
    if not 1.0 < supply < 2.5:
        raise MeasurementError(f"{Path(path).name}: supply {supply} V out of range")
    half = supply / 2

    if logic("done", trace["done"][-1], supply) != 1:
        raise MeasurementError("done is low at the end: the search did not finish")
    code = 0
    for name in ["t4", "t3", "t2", "t1", "t0"]:
        code = 2 * code + logic(name, trace[name][-1], supply)

    released = rising_edges(time, trace["rst_n"], half)
    finished = rising_edges(time, trace["done"], half)
    if len(released) != 1 or len(finished) != 1:
        raise MeasurementError(f"{len(released)} reset releases and {len(finished)} done edges, expected one each")

    decisions, inputs, decided = [], [], []
    for edge in rising_edges(time, trace["cal_clk"], half):
        if sample(time, trace["charge"], edge - PERIOD_S / 4) < half:
            continue
        trial = after = 0
        for name in ["t4", "t3", "t2", "t1", "t0"]:
            trial = 2 * trial + logic(name, sample(time, trace[name], edge), supply)
            after = 2 * after + logic(name, sample(time, trace[name], edge + 1.5 * PERIOD_S), supply)
        decisions.append((trial, sample(time, trace["cap"], edge), sample(time, trace["vth"], edge), supply))
        # The bit under test is kept one clock after the edge when the comparator found v(cap) > vth.
        tested = 1 << (CODE_BITS - len(decisions))
        if not trial & tested:
            raise MeasurementError(f"trial {len(decisions)} (code {trial}) does not try bit {tested}")
        inputs.append(sample(time, trace["cap"], edge - LEAD_S) - sample(time, trace["vth"], edge - LEAD_S))
        decided.append(bool(after & tested))
    if len(decisions) != TRIALS:
        raise MeasurementError(f"{len(decisions)} decisions, expected {TRIALS}")
    return {"code": code, "search_us": (finished[0] - released[0]) * 1e6, "decisions": decisions,
            "inputs": inputs, "decided": decided}


def decision_figures(inputs, decided):
    """Decisions against the sign of an input beyond MARGIN_V, and the smallest input in mV."""
    wrong = sum(1 for value, bit in zip(inputs, decided) if abs(value) > MARGIN_V and (value > 0) != bit)
    return {"decisions_wrong": wrong, "decision_input_min_mv": 1e3 * min(abs(value) for value in inputs)}


def replica_code(decisions):
    """Real-valued code at which the replica reaches vth exactly after 16 clocks.

    For an RC charged from 0 V to v in a fixed time, 1/ln(vdd/(vdd - v)) is
    proportional to C, so it is linear in the code. The difference of that measure
    between v(cap) and v(vth) is fitted against the trial codes and solved for zero.
    """
    points = []
    for trial, cap, threshold, supply in decisions:
        if not 0 < cap < supply or not 0 < threshold < supply:
            raise MeasurementError(f"trial {trial}: v(cap) {cap:.3f} V or v(vth) {threshold:.3f} V out of range")
        measure = lambda v: 1 / math.log(supply / (supply - v))
        points.append((trial, measure(cap) - measure(threshold)))
    codes = [point[0] for point in points]
    if len(set(codes)) < 2:
        raise MeasurementError("the trials tried fewer than two codes")
    mean_code = sum(codes) / len(codes)
    mean_value = sum(point[1] for point in points) / len(points)
    slope = sum((c - mean_code) * (v - mean_value) for c, v in points) / sum((c - mean_code) ** 2 for c in codes)
    if slope <= 0:
        raise MeasurementError("the replica does not slow down as the code rises")
    return mean_code - mean_value / slope


def resonance(path):
    """Frequency of the peak of |H| from a wrdata AC file (frequency, real, imaginary).

    The peak sample and its two neighbours are fitted by a parabola in dB over log
    frequency; a peak on either end of the sweep fails.
    """
    rows = read_columns(path, 3)
    if len(rows) < 5:
        raise MeasurementError(f"{Path(path).name}: {len(rows)} points are too few")
    frequency = [row[0] for row in rows]
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasurementError(f"{Path(path).name}: frequencies not rising")
    magnitude = [math.hypot(row[1], row[2]) for row in rows]
    if min(magnitude) <= 0:
        raise MeasurementError(f"{Path(path).name}: zero response")
    peak = max(range(len(magnitude)), key=magnitude.__getitem__)
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasurementError(
            f"{Path(path).name}: peak at the sweep's end ({frequency[peak] / 1e3:.1f} kHz)")
    x = [math.log(frequency[i]) for i in (peak - 1, peak, peak + 1)]
    y = [20 * math.log10(magnitude[i]) for i in (peak - 1, peak, peak + 1)]
    # Vertex of the parabola through three points
    numerator = (x[1] - x[0]) ** 2 * (y[1] - y[2]) - (x[1] - x[2]) ** 2 * (y[1] - y[0])
    denominator = (x[1] - x[0]) * (y[1] - y[2]) - (x[1] - x[2]) * (y[1] - y[0])
    if denominator == 0:
        return frequency[peak]
    return math.exp(x[1] - 0.5 * numerator / denominator)


def figures(directory):
    directory = Path(directory)
    search = read_trials(directory / "trials.txt")
    code = search["code"]
    f0 = {}
    for run in sorted({code - 1, code, code + 1, UNTRIMMED_CODE}):
        if 0 <= run < 2 ** CODE_BITS:
            f0[run] = resonance(directory / f"resonance_code{run}.txt")
    error = lambda frequency: 100 * (frequency / F0_TARGET_HZ - 1)
    neighbours = [run for run in (code - 1, code, code + 1) if run in f0]
    nearest = min(neighbours, key=lambda run: abs(f0[run] - F0_TARGET_HZ))
    result = {
        "code": code,
        "search_us": search["search_us"],
        "f0_khz": f0[code] / 1e3,
        "f0_error_pct": error(f0[code]),
        "f0_error_untrimmed_pct": error(f0[UNTRIMMED_CODE]),
        "nearest_code_error": code - nearest,
    }
    if code - 1 in f0:
        result["f0_minus_khz"] = f0[code - 1] / 1e3
    if code + 1 in f0:
        result["f0_plus_khz"] = f0[code + 1] / 1e3

    # Where the loop's ideal code lies, from the neighbour on the target's side;
    # capacitance, and so the code, goes as 1/f0. The replica should cross vth half
    # a step above it, so that the search rounds.
    side = code + 1 if f0[code] > F0_TARGET_HZ else code - 1
    result["replica_code"] = replica_code(search["decisions"])
    result.update(decision_figures(search["inputs"], search["decided"]))
    if side in f0:
        fraction = (1 / F0_TARGET_HZ - 1 / f0[code]) / (1 / f0[side] - 1 / f0[code])
        result["ideal_code"] = code + (side - code) * fraction
        result["replica_offset_lsb"] = result["replica_code"] - result["ideal_code"]
    return result


# An ngspice log line that makes a run worthless
LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such (vector|command)|"
    r"unable to open|undefined parameter|message: .*(failed to|cannot open|mismatched)|"
    r"too (few|many) parameters for subcircuit|can not be reused",
    re.I)


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]

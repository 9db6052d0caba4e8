#!/usr/bin/env python3
"""Reads the calibration bench's search result and resonance sweeps, prints its figures."""

import math
import os
import sys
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


def read_code(path):
    """Trim code and done flag from search.txt: t4 t3 t2 t1 t0 done vdd, one value a row.

    Every line must sit within 20% of a rail; a level in between means the search
    left a bit undecided and fails.
    """
    rows = read_columns(path, 2)
    if len(rows) != CODE_BITS + 2:
        raise MeasurementError(f"{Path(path).name}: {len(rows)} values, expected {CODE_BITS + 2}")
    levels = [row[1] for row in rows]
    supply = levels[-1]
    if not 1.0 < supply < 2.5:
        raise MeasurementError(f"{Path(path).name}: supply {supply} V out of range")
    bits = []
    for name, level in zip(["t4", "t3", "t2", "t1", "t0", "done"], levels[:-1]):
        if level > 0.8 * supply:
            bits.append(1)
        elif level < 0.2 * supply:
            bits.append(0)
        else:
            raise MeasurementError(f"{name} at {level:.3f} V is no logic level")
    if bits[-1] != 1:
        raise MeasurementError("done is low: the search did not finish")
    code = 0
    for bit in bits[:-1]:
        code = 2 * code + bit
    return code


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
    code = read_code(directory / "search.txt")
    f0 = {}
    for run in sorted({code - 1, code, code + 1, UNTRIMMED_CODE}):
        if 0 <= run < 2 ** CODE_BITS:
            f0[run] = resonance(directory / f"resonance_code{run}.txt")
    error = lambda frequency: 100 * (frequency / F0_TARGET_HZ - 1)
    neighbours = [run for run in (code - 1, code, code + 1) if run in f0]
    nearest = min(neighbours, key=lambda run: abs(f0[run] - F0_TARGET_HZ))
    result = {
        "code": code,
        "f0_khz": f0[code] / 1e3,
        "f0_error_pct": error(f0[code]),
        "f0_error_untrimmed_pct": error(f0[UNTRIMMED_CODE]),
        "nearest_code_error": code - nearest,
    }
    if code - 1 in f0:
        result["f0_minus_khz"] = f0[code - 1] / 1e3
    if code + 1 in f0:
        result["f0_plus_khz"] = f0[code + 1] / 1e3
    # Where the ideal code lies, from the two neighbours that bracket the target;
    # capacitance, and so the code, goes as 1/f0.
    side = code + 1 if f0[code] > F0_TARGET_HZ else code - 1
    if side in f0:
        fraction = (1 / F0_TARGET_HZ - 1 / f0[code]) / (1 / f0[side] - 1 / f0[code])
        result["ideal_code"] = code + (side - code) * fraction
    return result


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("calibration_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        result = figures(directory)
    except MeasurementError as error:
        print(f"calibration_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "f0_minus_khz" not in result or "f0_plus_khz" not in result:
        print("note: the code found is at the end of the range; one neighbour is not simulated")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

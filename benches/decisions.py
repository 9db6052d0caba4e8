"""Decisions of the modulator's quantizer against its input just before each sampling edge.

The input is qp - qn a short lead before each rising clock edge; the decision is the bit that the
DAC holds on out at 0.9 T after that edge, the one the loop feeds back (out high for qp above qn).
A transient that resolves the StrongARM's regeneration decides every input of more than a few
millivolts by its sign, so the figures are the effective threshold and the decisions against an
input beyond a margin.
"""

import argparse
import math
import os
import sys

import numpy as np

from spectrum import MeasurementError, read_columns, rising_edges

LEAD = 20e-12  # input read this long before the clock pin crosses vdd/2
READ_PHASE = 0.9  # bit read at this fraction of the period after its edge, as the spectrum reads it
MARGIN = 2e-3  # inputs beyond this must be decided by their sign
RAIL_SHARE = 0.1  # a bit read further than this share of vdd from a rail is undecided


def threshold(inputs, decisions):
    """(threshold, inconsistent count) of the sign decisions against inputs: the middle of the
    thresholds that leave the fewest decisions against their input."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        raise MeasurementError("every decision has the same sign, so no threshold can be found")
    order = np.argsort(inputs, kind="stable")
    x, d = inputs[order], decisions[order]
    # Threshold between x[i-1] and x[i]: ones below it and zeros above it are inconsistent.
    ones_below = np.concatenate([[0], np.cumsum(d)])
    zeros_above = np.count_nonzero(~d) - np.concatenate([[0], np.cumsum(~d)])
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]
    low, high = best[0], best[-1]
    if low == 0 or high == len(x):
        raise MeasurementError("the fewest inconsistent decisions lie beyond the inputs' range")
    return 0.25 * (x[low - 1] + x[low] + x[high - 1] + x[high]), int(errors.min())


def wrong_decisions(inputs, decisions, margin=MARGIN):
    """(count, largest input magnitude) of decisions against the sign of an input beyond margin."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    wrong = (np.abs(inputs) > margin) & ((inputs > 0) != decisions)
    worst = float(np.max(np.abs(inputs[wrong]))) if wrong.any() else 0.0
    return int(np.count_nonzero(wrong)), worst


def decisions_of_run(out_path, quant_path, vdd, lead=LEAD):
    """(inputs, decisions) at every rising clock edge after done rose, from the deck's two wrdata files:
    time v(clk) v(out) v(done), and time qp-qn, on the same time points."""
    time, clk, out, done = read_columns(out_path, 4).T
    quant_time, quant = read_columns(quant_path, 2).T
    if len(quant_time) != len(time) or not np.allclose(quant_time, time, rtol=0, atol=1e-15):
        raise MeasurementError(f"{quant_path} and {out_path} do not share their time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    half = vdd / 2
    risen = np.nonzero(done > half)[0]
    if not len(risen):
        raise MeasurementError("done never rose, so calibration did not end")
    edges = rising_edges(time, clk, half)
    if len(edges) < 3:
        raise MeasurementError("too few rising clock edges")
    period = np.median(np.diff(edges))
    edges = edges[(edges > time[risen[0]]) & (edges + READ_PHASE * period <= time[-1])]
    if len(edges) < 16:
        raise MeasurementError(f"only {len(edges)} decisions after done")
    inputs = np.interp(edges - lead, time, quant)
    levels = np.interp(edges + READ_PHASE * period, time, out)
    settled = np.abs(levels - half) > (0.5 - RAIL_SHARE) * vdd
    if not settled.all():
        first = edges[np.nonzero(~settled)[0][0]]
        raise MeasurementError(f"the bit on out is between the rails {READ_PHASE} T after the edge at {first:.6g} s")
    return inputs, levels > half


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description="decisions of the modulator's quantizer")
    parser.add_argument("--out", default=os.path.join(directory, "out.txt"))
    parser.add_argument("--quant", default=os.path.join(directory, "quant.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if not math.isfinite(args.vdd) or args.vdd <= 0:
            raise MeasurementError("the supply voltage is unknown (SIGNOFF_VDD or --vdd)")
        inputs, decided = decisions_of_run(args.out, args.quant, args.vdd)
        level, inconsistent = threshold(inputs, decided)
        wrong, worst = wrong_decisions(inputs, decided)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"quantizer_decisions = {len(inputs)}")
    print(f"quantizer_threshold_mv = {1e3 * level:.3f}")
    print(f"quantizer_inconsistent = {inconsistent}")
    print(f"quantizer_wrong_decisions = {wrong}")
    print(f"quantizer_worst_wrong_mv = {1e3 * worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

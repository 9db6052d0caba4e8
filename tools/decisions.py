"""Whether the modulator's quantizer resolved its decisions: its input just before each sampling edge
against the decision that follows.

Reads the wrdata file of the columns time v(clk) v(qp) v(qn) v(dec) v(done) (wr_singlescale), takes
the differential input at each rising clock edge (50% at the clock pin) after done rose, and the
decision at 0.45 T after that edge, before the DAC takes it on the falling edge. A comparator with
offset Vos decides 1 above Vos and 0 below; decisions that resolve leave the two sets of inputs apart.

Prints
  decisions              decisions judged
  decision_overlap_mv    highest input decided 0 less the lowest decided 1; at most 0 when the
                         decisions split the inputs cleanly, else the width of the band of mixed decisions
  decisions_mixed        decisions whose input lies inside that band
  wrong_sign_max_mv      largest |input| of a decision against the input's sign (includes the offset)
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import MeasurementError, read_columns, rising_edges  # noqa: E402

DECISION_DELAY = 0.45  # of the period after the sampling edge


def decisions_of_run(path, vdd):
    """(inputs in V, decisions as 0/1) for every rising clock edge after done rose, but the last."""
    time, clk, qp, qn, dec, done = read_columns(path, 6).T
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    half = vdd / 2
    risen = np.nonzero(done > half)[0]
    if not len(risen):
        raise MeasurementError("done never rose, so calibration did not end")
    edges = rising_edges(time, clk, half)
    edges = edges[edges > time[risen[0]]]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising clock edges after done")
    period = np.median(np.diff(edges))
    edges = edges[edges + DECISION_DELAY * period <= time[-1]]
    inputs = np.interp(edges, time, qp - qn)
    decided = (np.interp(edges + DECISION_DELAY * period, time, dec) > half).astype(int)
    return inputs, decided


def figures(inputs, decided):
    """The figures of the module's docstring, in mV where they are voltages."""
    ones, zeros = inputs[decided == 1], inputs[decided == 0]
    if not len(ones) or not len(zeros):
        raise MeasurementError(f"every decision was the same ({len(ones)} ones, {len(zeros)} zeros)")
    low, high = ones.min(), zeros.max()
    mixed = int(np.sum((inputs >= low) & (inputs <= high))) if high > low else 0
    wrong = np.abs(inputs[(inputs > 0) != (decided == 1)])
    return {
        "decisions": len(inputs),
        "decision_overlap_mv": 1e3 * (high - low),
        "decisions_mixed": mixed,
        "wrong_sign_max_mv": 1e3 * wrong.max() if len(wrong) else 0.0,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="resolution of the quantizer's decisions in a modulator run")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "quantizer.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if not np.isfinite(args.vdd) or args.vdd <= 0:
            raise MeasurementError("the supply voltage is unknown (SIGNOFF_VDD or --vdd)")
        found = figures(*decisions_of_run(args.file, args.vdd))
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"decisions = {found['decisions']}")
    print(f"decision_overlap_mv = {found['decision_overlap_mv']:.3f}")
    print(f"decisions_mixed = {found['decisions_mixed']}")
    print(f"wrong_sign_max_mv = {found['wrong_sign_max_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

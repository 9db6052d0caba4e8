"""Post of the start-up benches of sdm and sdm3: the op-amps' output common mode at the end of the run,
the longest run of equal bits from the end of calibration to the end, the overload reset's pulses
there (sdm3), and the quantizer's decisions over the same clocks.

The deck writes out.txt (time, clk, out, done), quant.txt (time, qp - qn), trim.txt (time, t4 to t0),
cm.txt (time, vdd, vcm, rst_n, then one output common mode per op-amp) and, for sdm3, ovl.txt (time,
ovl), all on the same time points (wr_singlescale).
"""

import argparse
import math
import os
import sys

import numpy as np

import decisions
from spectrum import MeasurementError, longest_run, read_columns, rising_edges, sample_bits

READ_PHASE = 0.9  # bit read at this fraction of the period after its edge, as spectrum and decisions read it
SUPPLY_UP = 0.99  # the supply is up from the first time it reaches this share of its final value
TAIL_CLOCKS = 32  # output common mode averaged over the run's last clocks, in time
MIN_CLOCKS = 60  # clocks after done that the window must hold
BAND = 0.05  # output common mode settled within this of vcm, V
LOW = 0.5  # a clock mean this far under vcm has the outputs near ground


def same_time(time, other, name):
    if len(other) != len(time) or not np.allclose(other, time, rtol=0, atol=1e-15):
        raise MeasurementError(f"{name} and out.txt do not share their time points")


def first_crossing(time, wave, level, what):
    """First time at which wave reaches level from below."""
    above = np.nonzero(wave >= level)[0]
    if not len(above):
        raise MeasurementError(f"{what} never reaches {level:.4g} V")
    return float(time[above[0]])


def means_in_time(time, wave, bounds):
    """Means of the piecewise-linear wave between consecutive times in bounds, exact for the record's
    own segments, so that dense steps near the clock edges weigh no more than the rest."""
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * steps)])
    bounds = np.asarray(bounds, dtype=float)
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    into = bounds - time[index]
    slope = (wave[index + 1] - wave[index]) / steps[index]
    integral = cumulative[index] + wave[index] * into + 0.5 * slope * into ** 2
    return np.diff(integral) / np.diff(bounds)


def trim_code(lines, vdd):
    """Code on the trim lines t4 (MSB) to t0 at the end of the run."""
    levels = np.asarray(lines, dtype=float)[:, -1]
    if np.any(np.abs(levels - vdd / 2) < 0.4 * vdd):
        raise MeasurementError("a trim line lies between the rails at the end of the run")
    return int(sum(1 << (4 - index) for index, level in enumerate(levels) if level > vdd / 2))


def startup_figures(time, clk, out, done, supply, vcm, rst_n, cms, vdd, tail=TAIL_CLOCKS, min_clocks=MIN_CLOCKS,
                    ovl=None, band=BAND):
    """Figures of one power-up: {name: (value, digits)}. cms maps an op-amp's name to its output common mode.
    From the supply up, each common mode is averaged in time over whole clock periods, which leaves out
    the sub-nanosecond kicks of the trim banks' switching; the figures are the lowest of those means against
    vcm, the periods whose mean lies more than LOW under vcm (outputs near ground), and the clocks to
    the end of the last period whose mean lies outside vcm -+ band."""
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    half = vdd / 2
    if supply[-1] < 0.95 * vdd:
        raise MeasurementError(f"the supply ends at {supply[-1]:.4g} V, short of {vdd:.4g} V")
    t_up = first_crossing(time, supply, SUPPLY_UP * supply[-1], "the supply")
    t_release = first_crossing(time, rst_n, half, "rst_n")
    if t_release < t_up:
        raise MeasurementError(f"rst_n is released at {t_release:.4g} s, before the supply is up at {t_up:.4g} s")
    if np.any(done[time <= t_release] > half):
        raise MeasurementError("done is high before rst_n is released")
    t_done = first_crossing(time, done, half, "done")
    edges = rising_edges(time, clk, half)
    if len(edges) < 3:
        raise MeasurementError("too few rising clock edges")
    period = float(np.median(np.diff(edges)))
    after = edges[(edges > t_done) & (edges + READ_PHASE * period <= time[-1])]
    if len(after) < min_clocks + 1:
        raise MeasurementError(f"only {len(after)} clocks after done, {min_clocks + 1} needed")
    # every bit after done but the last, whose period sample_bits needs
    count = len(after) - 1
    bits, _ = sample_bits(time, out, clk, half, after[0] - period / 4, count, READ_PHASE * period)
    window_end = after[count - 1] + period
    figures = {"longest_run": (longest_run(bits), 0), "ones_share": (float(np.mean(bits > 0)), 4),
               "window_clocks": (count, 0),
               "window_end_clocks": ((window_end - t_up) / period, 1),
               "done_clocks": ((t_done - t_release) / period, 1)}
    if ovl is not None:
        rises = rising_edges(time, ovl, half)
        figures["ovl_pulses"] = (int(np.count_nonzero(rises > t_done)), 0)
    if time[-1] - tail * period < t_done:
        raise MeasurementError("the common mode's last clocks begin before done")
    release = np.argmin(np.abs(time - t_release))
    periods = int((time[-1] - t_up) / period)
    clock_bounds = t_up + np.arange(periods + 1) * period
    for name, cm in cms.items():
        offset = cm - vcm
        figures[f"{name}_cm_mv"] = (1e3 * float(means_in_time(time, offset, [time[-1] - tail * period, time[-1]])[0]), 2)
        figures[f"{name}_cm_release_mv"] = (1e3 * float(offset[release]), 1)
        means = means_in_time(time, offset, clock_bounds)
        figures[f"{name}_cm_min_mv"] = (1e3 * float(np.min(means)), 1)
        figures[f"{name}_low_clocks"] = (int(np.count_nonzero(means < -LOW)), 0)
        outside = np.nonzero(np.abs(means) > band)[0]
        figures[f"{name}_settle_clocks"] = (int(outside[-1]) + 1 if len(outside) else 0, 0)
    return figures


def show(figures):
    for name, (figure, digits) in figures.items():
        print(f"{name} = {figure:.{digits}f}")


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description="figures of the start-up benches")
    parser.add_argument("--cm", nargs="+", required=True, help="names of the op-amps, in the order of cm.txt's columns")
    parser.add_argument("--ovl", action="store_true", help="read ovl.txt and count the overload reset's pulses")
    parser.add_argument("--dir", default=directory, help="the run's folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            raise MeasurementError(f"the supply voltage {args.vdd} is unknown (SIGNOFF_VDD or --vdd)")
        out_path = os.path.join(args.dir, "out.txt")
        quant_path = os.path.join(args.dir, "quant.txt")
        time, clk, out, done = read_columns(out_path, 4).T
        columns = read_columns(os.path.join(args.dir, "cm.txt"), 4 + len(args.cm)).T
        same_time(time, columns[0], "cm.txt")
        supply, vcm, rst_n = columns[1:4]
        cms = dict(zip(args.cm, columns[4:]))
        trim = read_columns(os.path.join(args.dir, "trim.txt"), 6).T
        same_time(time, trim[0], "trim.txt")
        ovl = None
        if args.ovl:
            ovl_time, ovl = read_columns(os.path.join(args.dir, "ovl.txt"), 2).T
            same_time(time, ovl_time, "ovl.txt")
        figures = startup_figures(time, clk, out, done, supply, vcm, rst_n, cms, args.vdd, ovl=ovl)
        figures["trim_code"] = (trim_code(trim[1:], args.vdd), 0)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    # Printed before the decisions are read, so that a loop stuck after done shows its run and
    # common mode, and then fails on decisions of one sign.
    show(figures)
    try:
        # the quantizer's decisions at every clock after done, as the modulator benches read them
        inputs, decided = decisions.decisions_of_run(out_path, quant_path, args.vdd)
        level, inconsistent = decisions.threshold(inputs, decided)
        wrong, worst = decisions.wrong_decisions(inputs, decided)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    show({"quantizer_decisions": (len(inputs), 0), "quantizer_threshold_mv": (1e3 * level, 3),
          "quantizer_inconsistent": (inconsistent, 0), "quantizer_wrong_decisions": (wrong, 0),
          "quantizer_worst_wrong_mv": (1e3 * worst, 3)})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

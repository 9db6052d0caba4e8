"""Post of sdm3's modulator bench: the last 2048 clocks' SNDR and longest run of equal bits, the overload
reset's pulses before and during them, and the quantizer's decisions over the run."""

import argparse
import math
import os
import sys

import numpy as np

import decisions
import spectrum
from spectrum import MeasurementError, read_columns, rising_edges

READ_PHASE = 0.9  # bit read at this fraction of the period after its edge, as spectrum and decisions read it


def last_bits(time, clk, out, vdd, count):
    """(bits as +1/-1, rate, time of the first edge) of the last `count` clocks whose bit can be read
    READ_PHASE T after the rising edge inside the run."""
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    half = vdd / 2
    edges = rising_edges(time, clk, half)
    if len(edges) < 3:
        raise MeasurementError("too few rising clock edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + READ_PHASE * period <= time[-1]]
    if len(edges) < count:
        raise MeasurementError(f"only {len(edges)} clocks in the run, {count} needed")
    first = float(edges[-count])
    bits, rate = spectrum.sample_bits(time, out, clk, half, first - period / 4, count, READ_PHASE * period,
                                      settled=0.4 * vdd)
    return bits, rate, first


def pulses(time, wave, vdd, start, stop):
    """Rising edges of a logic wave through vdd/2 between start and stop."""
    edges = rising_edges(time, wave, vdd / 2)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def main(argv):
    parser = argparse.ArgumentParser(description="figures of sdm3's modulator bench")
    # the deck's three wrdata files, in the run's folder unless given
    for name in ("out", "ovl", "quant"):
        parser.add_argument(f"--{name}", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.txt"))
    parser.add_argument("--clocks", type=int, default=2048, help="clocks in the spectrum, the run's last")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--band", type=float, default=500e3)
    parser.add_argument("--no-spectrum", dest="spectrum", action="store_false",
                        help="a window too short for a spectrum: runs, reset pulses and decisions only")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            raise MeasurementError(f"the supply voltage {args.vdd} is unknown (SIGNOFF_VDD or --vdd)")
        time, clk, out, done = read_columns(args.out, 4).T
        ovl_time, ovl = read_columns(args.ovl, 2).T
        if len(ovl_time) != len(time) or not np.allclose(ovl_time, time, rtol=0, atol=1e-15):
            raise MeasurementError(f"{args.ovl} and {args.out} do not share their time points")
        risen = np.nonzero(done > args.vdd / 2)[0]
        if not len(risen):
            raise MeasurementError("done never rose, so calibration did not end")
        bits, rate, start = last_bits(time, clk, out, args.vdd, args.clocks)
        if start <= time[risen[0]]:
            raise MeasurementError("the measured clocks begin before calibration ended")
        figures = {"ones_share": (np.mean(bits > 0), 4)}
        if args.spectrum:
            value, tone, amplitude = spectrum.sndr(bits, rate, args.band)
            figures.update({"sndr_db": (value, 3), "tone_khz": (tone / 1e3, 3), "tone_dbfs": (20 * math.log10(amplitude), 3)})
            figures.update({name: (level, 2) for name, level in spectrum.floors(bits, rate, args.band).items()})
        figures["longest_run"] = (spectrum.longest_run(bits), 0)
        figures["ovl_pulses_before_tone"] = (pulses(time, ovl, args.vdd, time[risen[0]], start), 0)
        figures["ovl_pulses_in_tone"] = (pulses(time, ovl, args.vdd, start, time[-1] + 1), 0)
        # the quantizer's decisions over the whole run after calibration, as sdm's bench reads them
        inputs, decided = decisions.decisions_of_run(args.out, args.quant, args.vdd)
        level, inconsistent = decisions.threshold(inputs, decided)
        wrong, worst = decisions.wrong_decisions(inputs, decided)
        figures.update({"quantizer_decisions": (len(inputs), 0), "quantizer_threshold_mv": (1e3 * level, 3),
                        "quantizer_inconsistent": (inconsistent, 0), "quantizer_wrong_decisions": (wrong, 0),
                        "quantizer_worst_wrong_mv": (1e3 * worst, 3)})
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, (figure, digits) in figures.items():
        print(f"{name} = {figure:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

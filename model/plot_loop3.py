#!/usr/bin/env python3
"""The sdm3 loop's noise and signal transfer from DC to 2 MHz, a datasheet plot.

Usage: plot_loop3.py PARAMS OUT.png --run "TEXT"
PARAMS is a parameter file of the third-order model (model/sdm3_loop.txt from model/loop3_fit.py,
or a model bench's params.txt); both transfers are taken at the loop's normalised quantizer gain
(model/loop3_model.py), with the target NTF of pydsm beside them. --run names the run in the title.
Fails (exit 1) on a missing or garbled parameter file, and then writes no plot.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop3_model  # noqa: E402

TOP_HZ = 2e6
POINTS = 2001
BAND_HZ = 500e3


def curves(params):
    """(frequency, |NTF| dB, |STF| dB, target |NTF| dB) from 1 kHz to TOP_HZ."""
    from pydsm.delsig import synthesizeNTF

    frequency = np.linspace(1e3, TOP_HZ, POINTS)
    gain = loop3_model.normalised_gain(params)
    ntf = loop3_model.noise_transfer(params, frequency, gain)
    stf = loop3_model.signal_transfer(params, frequency, gain)
    zeros, poles, _ = synthesizeNTF(3, 32, 1, 1.40, 0)
    z = np.exp(2j * math.pi * frequency / params["clock_hz"])
    target = np.abs(np.polyval(np.poly(zeros), z) / np.polyval(np.poly(poles), z))
    return frequency, 20 * np.log10(ntf), 20 * np.log10(stf), 20 * np.log10(target)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params")
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help="the run that made the parameter file, for the title")
    args = parser.parse_args(argv)
    try:
        params = loop3_model.read_parameters(args.params)
    except loop3_model.ParameterError as error:
        print(f"plot_loop3: {error}", file=sys.stderr)
        return 1
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, ntf, stf, target = curves(params)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    upper.plot(frequency / 1e3, ntf, label="NTF, model")
    upper.plot(frequency / 1e3, target, "--", label="NTF, target (pydsm)")
    upper.set_ylabel("|NTF| (dB)")
    upper.set_ylim(-100, 10)
    lower.plot(frequency / 1e3, stf, color="C2", label="STF, model")
    lower.set_ylabel("|STF| (dB)")
    lower.set_xlabel("frequency (kHz)")
    lower.set_ylim(-4, 4)
    for axis in (upper, lower):
        axis.axvline(BAND_HZ / 1e3, color="grey", linewidth=0.8)
        axis.grid(True, linewidth=0.4)
        axis.legend(loc="lower right", fontsize=8)
    upper.set_title(f"sdm3 loop, normalised quantizer gain; {args.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

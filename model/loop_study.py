"""Behavioural study of the loop: ideal resonator, NRZ DAC after a delay, bypass to the quantizer.

The resonator is the CXX transfer with the zero relocated, H(s) = (R0/Ri)(1 + s/wz)/(1 + s^2/w0^2),
integrated exactly over sub-steps of the clock. The quantizer samples on the rising edge and sees
-(y + w*v_dac); the DAC takes the bit `delay` periods later. Not a sign-off figure: the model
rows come from the real-number model.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from spectrum import sndr  # noqa: E402

CLOCK = 32e6


def expm(matrix, terms=30):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = max(np.abs(matrix).sum(1).max(), 1e-30)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1)
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for k in range(1, terms):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def bitstream(level_dbfs, clocks, tone_bin, f0=288.7e3, fz=2.25e6, gain=10.0, weight=0.031, delay=0.5, steps=32, skip=200):
    w0, wz = 2 * math.pi * f0, 2 * math.pi * fz
    a = np.array([[0.0, 1.0], [-w0 ** 2, 0.0]])
    b = np.array([0.0, 1.0])
    c = np.array([gain * w0 ** 2, gain * w0 ** 2 / wz])
    dt = 1 / CLOCK / steps
    ad = expm(a * dt)
    bd = np.linalg.solve(a, (ad - np.eye(2)) @ b)
    amplitude, tone = 10 ** (level_dbfs / 20), tone_bin * CLOCK / clocks
    state, dac, held, bits = np.zeros(2), 1.0, 1.0, []
    update = max(1, round(delay * steps)) if delay > 0 else 0
    for n in range(clocks + skip):
        for k in range(steps):
            if k == 0:
                held = 1.0 if -(c @ state) - weight * dac > 0 else -1.0
                bits.append(held)
            if k == update:
                dac = held
            vin = amplitude * math.sin(2 * math.pi * tone * (n * steps + k) * dt)
            state = ad @ state + bd * (dac - vin)
    return np.array(bits[skip:])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--weights", type=float, nargs="+", default=[0.017, 0.025, 0.031, 0.035, 0.04])
    parser.add_argument("--bins", type=int, nargs="+", default=[41, 53, 61, 87], help="tone bins of 2^14 clocks")
    parser.add_argument("--level", type=float, default=-3.0)
    parser.add_argument("--clocks", type=int, default=16384)
    args = parser.parse_args(argv)
    for weight in args.weights:
        figures = [sndr(bitstream(args.level, args.clocks, tone, weight=weight), CLOCK, 500e3)[0] for tone in args.bins]
        mean = -10 * math.log10(np.mean(10 ** (-np.array(figures) / 10)))
        print(f"weight {weight:.3f}: " + " ".join(f"{value:.2f}" for value in figures) + f" dB, power mean {mean:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

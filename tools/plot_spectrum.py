"""Spectrum of the modulator's bitstream from one run folder of the modulator bench, as a PNG."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder (holds out.txt) or a folder above one")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Bitstream spectrum, transistors, tt")
    args = parser.parse_args(argv)
    found = sorted(Path(args.run).rglob("out.txt")) if Path(args.run).is_dir() else []
    if not found:
        print(f"Error: no out.txt under {args.run}", file=sys.stderr)
        return 1
    try:
        bits, rate = spectrum.bits_of_run(found[0], args.vdd)
        value, tone, amplitude = spectrum.sndr(bits, rate, 500e3)
    except spectrum.MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = len(bits)
    window = np.hanning(count)
    # 0 dBFS is a full-scale sine, whose Hann-windowed peak bin is (N/4) sum(w)/N of the unit stream.
    power = np.abs(np.fft.rfft(bits * window)) ** 2 / (np.sum(window) / 2) ** 2
    frequency = np.arange(len(power)) * rate / count
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
    axes.axvline(500e3, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, 4096 clocks)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"{args.title}: SNDR {value:.1f} dB in 500 kHz, tone {20 * math.log10(amplitude):.1f} dBFS", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: {found[0]}, sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""sdm3's transistor runs as a PNG: the quantizer input and the ovl pin of the overload bench through
the burst and recovery, and the spectrum of the tone bench's last 2048 bits."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import modulator3_post  # noqa: E402
import spectrum  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the modulator3 (tone) bench (holds out.txt)")
    parser.add_argument("overload", help="run folder of the overload3 bench (holds out.txt, ovl.txt, quant.txt)")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="sdm3 on transistors, tt")
    args = parser.parse_args(argv)
    run, overload = Path(args.run), Path(args.overload)
    try:
        time, clk, out, _ = spectrum.read_columns(run / "out.txt", 4).T
        bits, rate, _ = modulator3_post.last_bits(time, clk, out, args.vdd, 2048)
        value, _, amplitude = spectrum.sndr(bits, rate, 500e3)
        time, clk, out, _ = spectrum.read_columns(overload / "out.txt", 4).T
        _, ovl = spectrum.read_columns(overload / "ovl.txt", 2).T
        _, quant = spectrum.read_columns(overload / "quant.txt", 2).T
        _, _, start = modulator3_post.last_bits(time, clk, out, args.vdd, 256)
    except spectrum.MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=100)
    shown = time > 0
    upper.plot(time[shown] * 1e6, quant[shown] * 1e3, linewidth=0.4, label="quantizer input (mV)")
    upper.plot(time[shown] * 1e6, ovl[shown] / args.vdd * 1000, linewidth=0.8, label="ovl (1000 = high)")
    upper.axvline(start * 1e6, color="gray", linestyle="--", linewidth=0.8)
    upper.set_xlabel("time (us), overload bench; its measured 256 clocks start at the dashed line")
    upper.legend(fontsize=7, loc="upper right")
    upper.grid(True, linewidth=0.3)
    count = len(bits)
    window = np.hanning(count)
    power = np.abs(np.fft.rfft(bits * window)) ** 2 / (np.sum(window) / 2) ** 2
    frequency = np.arange(len(power)) * rate / count
    lower.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
    lower.axvline(500e3, color="gray", linestyle="--", linewidth=0.8)
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("dBFS (Hann, tone bench's 2048 clocks)")
    lower.set_ylim(-130, 5)
    lower.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"{args.title}: SNDR {value:.1f} dB in 500 kHz, tone {20 * math.log10(amplitude):.1f} dBFS",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: {run}, sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Plot the calibration bench's search and resonances at each corner into doc/plots/calibration.png.

It runs the bench with signoff at each corner and reads the run folders that it leaves.
Run it from the project's root.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibration_measure as measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/signoff/sdm.sim.calibration/spec/calibration")
OUTPUT = Path("doc/plots/calibration.png")


def run(corner):
    bench = subprocess.run(["signoff", "sim", "signoff/sdm.toml", "calibration", "--corner", corner], capture_output=True, text=True)
    if bench.returncode != 0:
        sys.exit(f"signoff sim failed at {corner}: {bench.stdout[-500:]}{bench.stderr[-500:]}")
    folder = RUNS / corner
    if not (folder / "trials.txt").is_file():
        sys.exit(f"no run of the calibration bench at {corner}: {folder / 'trials.txt'} is missing")
    return folder


def main():
    figure, (search, resonance) = plt.subplots(2, 1, figsize=(7, 6.5))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        folder = run(corner)
        trace = np.loadtxt(folder / "trials.txt")
        time_us = trace[:, 0] * 1e6
        search.plot(time_us, trace[:, 3], colour, lw=0.8, label=f"v(cap) {corner}")
        search.plot(time_us, trace[:, 4], colour, lw=0.8, ls="--")
        code = measure.read_trials(folder / "trials.txt")["code"]
        for run_code, style in ((code - 1, ":"), (code, "-"), (code + 1, "--")):
            path = folder / f"resonance_code{run_code}.txt"
            if not path.is_file():
                continue
            sweep = np.loadtxt(path)
            magnitude = 20 * np.log10(np.hypot(sweep[:, 1], sweep[:, 2]))
            label = f"{corner}, code {run_code}" if run_code == code else None
            resonance.plot(sweep[:, 0] / 1e3, magnitude, colour, ls=style, lw=0.9, label=label)
    search.set_xlabel("time (us)")
    search.set_ylabel("V")
    search.set_title("SAR search: replica node (solid) and threshold (dashed)")
    search.legend(fontsize=7, loc="upper right")
    search.grid(alpha=0.3)
    resonance.axvline(measure.F0_TARGET_HZ / 1e3, color="k", lw=0.6)
    resonance.set_xlim(250, 330)
    resonance.set_xlabel("frequency (kHz)")
    resonance.set_ylabel("|H| input to op-amp output (dB)")
    resonance.set_title("Loop filter at the code found (solid) and at -1 (dotted) and +1 (dashed)")
    resonance.legend(fontsize=7)
    resonance.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()

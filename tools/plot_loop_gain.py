#!/usr/bin/env python3
"""Plot the op-amp's differential and common-mode loop gain from the stability bench's runs.

For each corner it runs the bench with signoff, reruns that deck with the loop-gain vectors
written out, and draws doc/plots/loop_gain.png. Run it from the project's root.
"""
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/signoff/sdm.sim.stability")
WRITE = """set wr_vecnames
setplot ac2
wrdata dm.txt loop_mag phase_margin
setplot ac4
wrdata cm.txt cm_loop_mag cm_phase_margin
.endc"""


def curves(corner):
    bench = subprocess.run(["signoff", "sim", "signoff/sdm.toml", "stability", "--corner", corner], capture_output=True, text=True)
    if bench.returncode != 0:
        sys.exit(f"signoff sim failed at {corner}: {bench.stdout[-500:]}{bench.stderr[-500:]}")
    folder = RUNS / "spec" / "stability" / corner
    deck = folder / "run.sp"
    if not deck.exists():
        sys.exit(f"no run of the stability bench at {corner}: {deck} is missing")
    text = deck.read_text()
    if text.count(".endc") != 1:
        sys.exit(f"{deck}: expected one .endc")
    (folder / "plot.sp").write_text(text.replace(".endc", WRITE))
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str((RUNS / "spice").resolve())})
    if done.returncode != 0:
        sys.exit(f"ngspice failed at {corner}: {done.stdout[-500:]}")
    result = {}
    for name in ("dm", "cm"):
        data = np.loadtxt(folder / f"{name}.txt", skiprows=1)
        result[name] = (data[:, 0], data[:, 1], data[:, 3] - 180)
    return result


def main():
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for corner in CORNERS:
        found = curves(corner)
        for column, name in enumerate(("dm", "cm")):
            frequency, magnitude, phase = found[name]
            axes[0][column].semilogx(frequency, 20 * np.log10(magnitude), label=corner)
            axes[1][column].semilogx(frequency, phase, label=corner)
    for column, title in enumerate(("differential loop", "common-mode loop")):
        axes[0][column].set_title(title)
        axes[0][column].set_ylabel("|T| (dB)")
        axes[1][column].set_ylabel("phase of T (deg)")
        axes[1][column].set_xlabel("frequency (Hz)")
        axes[0][column].axhline(0, color="grey", linewidth=0.5)
        axes[1][column].axhline(-180, color="grey", linewidth=0.5)
        for row in axes:
            row[column].grid(True, which="both", linewidth=0.3)
    axes[0][0].legend()
    figure.suptitle("Op-amp loop gain through the resonator network, extracted op-amp, trim code 12", fontsize=10)
    figure.tight_layout()
    Path("doc/plots").mkdir(parents=True, exist_ok=True)
    figure.savefig("doc/plots/loop_gain.png", dpi=80)


if __name__ == "__main__":
    main()

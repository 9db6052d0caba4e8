#!/usr/bin/env python3
"""Plot the comparator's decision and the DAC's retimed edge from the comparator bench.

It runs the bench with signoff at the three corners, reruns the ss_cold deck with its
waveforms written out, and draws doc/plots/comparator_dac.png. Run it from the project's root.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/signoff/sdm.sim.comparator")
OUTPUT = Path("doc/plots/comparator_dac.png")
WAVES = ("v(clk)", "v(q)", "v(qn)", "v(outp)", "v(outn)")
WRITE = f""".control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt {' '.join(WAVES)}
.endc
.end"""
OVERDRIVES = (1, 10, 100)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(corner):
    log = RUNS / "spec" / "comparator" / corner / "run.log"
    if not log.exists():
        sys.exit(f"no run of the comparator bench at {corner}: {log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), float(match.group(2)))
    names = ["delay_ns", "delay_10mv_ns", "delay_100mv_ns"]
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"{log}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def waves(corner):
    folder = RUNS / "spec" / "comparator" / corner
    deck = folder / "run.sp"
    text = deck.read_text()
    if not text.rstrip().endswith("\n.end") or ".control" in text:
        sys.exit(f"{deck}: expected a plain deck ending in .end")
    (folder / "plot.sp").write_text(text.rstrip()[: -len(".end")] + WRITE + "\n")
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str((RUNS / "spice").resolve())})
    if done.returncode != 0:
        sys.exit(f"ngspice failed at {corner}: {done.stdout[-500:]}")
    data = np.loadtxt(folder / "waves.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(WAVES) + 1:
        sys.exit(f"{folder / 'waves.txt'}: expected {len(WAVES) + 1} columns")
    return data


def main():
    bench = subprocess.run(["signoff", "sim", "signoff/sdm.toml", "comparator", "-j", "1", "--corner", ",".join(CORNERS)],
                           capture_output=True, text=True)
    if bench.returncode != 0:
        sys.exit(f"signoff sim failed: {bench.stdout[-500:]}{bench.stderr[-500:]}")
    delays = {corner: figures(corner) for corner in CORNERS}
    data = waves("ss_cold")
    time = data[:, 0] * 1e9

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))

    # DECISION AT +1 mV, ss_cold
    window = (time > 35.8) & (time < 38.3)
    axes[0].plot(time[window], data[window, 1], label="clk")
    axes[0].plot(time[window], data[window, 2], label="q")
    axes[0].plot(time[window], data[window, 3], label="qn")
    axes[0].set_title("decision at +1 mV, ss_cold")
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)

    # RETIMED DAC EDGE, ss_cold
    window = (time > 51.6) & (time < 52.8)
    axes[1].plot(time[window], data[window, 1], label="clk")
    axes[1].plot(time[window], data[window, 4], label="outp")
    axes[1].plot(time[window], data[window, 5], label="outn")
    axes[1].set_title("DAC edge after the falling clock, ss_cold")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=8)

    # DECISION TIME AGAINST OVERDRIVE
    for corner in CORNERS:
        axes[2].semilogx(OVERDRIVES, delays[corner], "o-", label=corner)
    axes[2].set_title("clock to SR latch output")
    axes[2].set_xlabel("overdrive (mV)")
    axes[2].set_ylabel("ns")
    axes[2].grid(True, which="both", alpha=0.3)
    axes[2].legend(fontsize=8)

    figure.text(0.01, 0.01, "schematic, benches/comparator.sp via signoff sim", fontsize=7)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()

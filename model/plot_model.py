"""Datasheet plots of the real-number model, from the model bench's run folders and the modulator bench's.

Usage: plot_model.py --run "CI, revision 1234abc" [--spec build/signoff/sdm/spec] [--out doc/plots]
       [--corners tt,ss_cold,ff_hot] [--ntf-corner tt] [--config signoff/sdm.toml] [level] [frequency] [ntf]
Reads SPEC/model/CORNER/model_sweep.csv for the SNDR plots, and SPEC/model/CORNER/params.txt,
SPEC/model/CORNER/model_out.txt and SPEC/modulator/CORNER/out.txt for the noise transfer.
Fails (exit 1) on a missing or garbled input, and then writes no plot.
"""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402
import loop_model  # noqa: E402
import spectrum  # noqa: E402

SWEEP_HEADER = ["set", "level_dbfs", "freq_hz", "phase_rad", "sndr_db", "sfdr_db"]
SETS = {"peak", "tone100", "tone450", "bench"}
BAND_HZ = 500e3
PLOTS = {"level": "model_sndr_level.png", "frequency": "model_sndr_frequency.png", "ntf": "model_ntf.png"}
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}


class PlotError(Exception):
    pass


def power_mean(values_db):
    """-10 log10 of the mean of 10^(-x/10): the SNDR of the tones' noise powers averaged."""
    values = np.asarray(values_db, dtype=float)
    if not len(values):
        raise PlotError("no SNDR to average")
    return float(-10 * math.log10(np.mean(10 ** (-values / 10))))


def read_sweep(path):
    """Rows of model_sweep.csv as dicts; '#' lines before the header are comments."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (the model bench has not run at this corner)")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != SWEEP_HEADER:
        raise PlotError(f"{path}: the header must be {','.join(SWEEP_HEADER)}")
    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(SWEEP_HEADER) or fields[0] not in SETS:
            raise PlotError(f"{path}: row {number}: not a sweep row: {','.join(fields)[:80]!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PlotError(f"{path}: row {number}: not a number in {','.join(fields)[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise PlotError(f"{path}: row {number}: not finite")
        rows.append(dict(zip(SWEEP_HEADER, [fields[0], *values])))
    return rows


def level_curve(rows):
    """(levels, power mean of the peak set's tones at each level, {level: [SNDR of each tone]}), levels rising."""
    tones = {}
    for row in rows:
        if row["set"] == "peak":
            tones.setdefault(row["level_dbfs"], []).append(row)
    if len(tones) < 3:
        raise PlotError(f"the peak set has {len(tones)} levels, at least 3 needed")
    counts = {len(found) for found in tones.values()}
    if len(counts) != 1:
        raise PlotError(f"the peak set's levels hold unequal numbers of tones ({sorted(counts)})")
    levels = sorted(tones)
    single = {level: [row["sndr_db"] for row in tones[level]] for level in levels}
    return levels, [power_mean(single[level]) for level in levels], single


def peak_tones(rows):
    """(peak level, [(frequency, SNDR)] of the peak set's tones at it, by frequency)."""
    levels, means, _ = level_curve(rows)
    best = levels[int(np.argmax(means))]
    tones = sorted((row["freq_hz"], row["sndr_db"]) for row in rows if row["set"] == "peak" and row["level_dbfs"] == best)
    return best, tones


def read_model_bits(path):
    """The +1/-1 bits of the one loop run in model_out.txt (lines 'NAME 0110...')."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not words[1] or set(words[1]) - {"0", "1"}:
            raise PlotError(f"{path}:{number}: not a line 'NAME bits': {line[:60]!r}")
        runs.append(np.frombuffer(words[1].encode(), dtype=np.uint8).astype(float) * 2 - 97)
    if len(runs) != 1:
        raise PlotError(f"{path}: {len(runs)} runs, expected the bench's one")
    return runs[0]


def spectrum_dbfs(bits, rate):
    """(frequency, power in dBFS) of a +/-1 stream, Hann window; 0 dBFS is a full-scale sine's peak bin."""
    try:
        count, window, power = spectrum.hann_power(bits)
    except spectrum.MeasurementError as error:
        raise PlotError(str(error)) from None
    power = power / (np.sum(window) / 2) ** 2
    return np.arange(len(power)) * rate / count, 10 * np.log10(power + 1e-20)


def corner_supply(config, corner):
    """vdd of a corner of the configuration or the limits that it includes."""
    try:
        corners = datasheet.corner_entries(config)
    except datasheet.DatasheetError as error:
        raise PlotError(str(error)) from None
    supplies = [entry["vdd"] for entry in corners if entry.get("name") == corner]
    if len(supplies) != 1:
        raise PlotError(f"{config}: no corner {corner}")
    return float(supplies[0])


def noise_transfer(params, frequency):
    if not hasattr(loop_model, "noise_transfer"):
        raise PlotError("model/loop_model.py has no noise_transfer(params, frequency) yet")
    return np.abs(loop_model.noise_transfer(params, frequency))


def save(figure, run, source, png):
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, textwrap.fill(f"{source}. Run: {run}", 120), fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(png)
    plt.close(figure)


def finish_sndr(figure, axes, xlabel, title, run, png):
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SNDR in 500 kHz (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, run, "model, parameters from the extracted op-amp's block runs", png)


def plot_level(sweeps, run, png):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, rows in sweeps.items():
        levels, means, single = level_curve(rows)
        colour = COLOURS.get(corner)
        for level in levels:
            axes.plot([level] * len(single[level]), single[level], ".", color=colour, alpha=0.2, markersize=3)
        best = int(np.argmax(means))
        axes.plot(levels, means, "-", color=colour, linewidth=1.2, label=f"{corner}: peak {means[best]:.2f} dB at {levels[best]:+.2f} dBFS")
    axes.axhline(60, color="gray", linestyle="--", linewidth=0.8)
    finish_sndr(figure, axes, "input level (dBFS)", "Model: SNDR against level, power mean of 8 tones (single tones faint)", run, png)


def plot_frequency(sweeps, run, png):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, rows in sweeps.items():
        level, tones = peak_tones(rows)
        frequency, value = zip(*tones)
        axes.plot(np.array(frequency) / 1e3, value, "o-", color=COLOURS.get(corner), markersize=4, linewidth=0.8,
                  label=f"{corner}, {level:+.2f} dBFS")
    finish_sndr(figure, axes, "input frequency (kHz)", "Model: SNDR of the 8 tones at the peak level", run, png)


def plot_ntf(params, transistor_bits, transistor_rate, model_bits, corner, run, png):
    import matplotlib.pyplot as plt
    frequency, transistor = spectrum_dbfs(transistor_bits, transistor_rate)
    model_frequency, model = spectrum_dbfs(model_bits, params["clock_hz"])
    grid = np.logspace(4, math.log10(params["clock_hz"] / 2), 400)
    ntf_db = 20 * np.log10(noise_transfer(params, grid))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency[1:], transistor[1:], linewidth=0.5, color="C0", label="transistors (modulator bench)")
    axes.semilogx(model_frequency[1:], model[1:], linewidth=0.5, color="C1", alpha=0.5, label="model, same input")
    axes.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, 4096 clocks)")
    axes.set_ylim(-140, 5)
    ntf_axes = axes.twinx()
    ntf_axes.semilogx(grid, ntf_db, color="k", linewidth=1.0, label="|NTF| of the model (right)")
    ntf_axes.set_ylabel("|NTF| (dB)")
    ntf_axes.set_ylim(-100, 20)
    lines = axes.get_legend_handles_labels()
    ntf_lines = ntf_axes.get_legend_handles_labels()
    axes.legend(lines[0] + ntf_lines[0], lines[1] + ntf_lines[1], fontsize=7, loc="lower right")
    axes.set_title(f"Noise transfer of the model and the bitstream spectra, {corner}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, run, "transistors: extracted op-amp in the loop; model: parameters from the same corner's block runs", png)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots of the real-number model")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(sorted(PLOTS))}; default: all three")
    parser.add_argument("--run", required=True, help='the run that made the folders, e.g. "CI, revision 1234abc"')
    parser.add_argument("--spec", default="build/signoff/sdm/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--ntf-corner", default="tt")
    parser.add_argument("--config", default="signoff/sdm.toml", help="gives the noise transfer corner's supply")
    args = parser.parse_args(argv)
    chosen = args.plots or sorted(PLOTS)
    if set(chosen) - set(PLOTS):
        parser.error(f"plots are {', '.join(sorted(PLOTS))}")
    spec = Path(args.spec)
    try:
        if not args.run.strip():
            raise PlotError("the run that made the folders must be named (--run)")

        # INPUTS
        # Every input is read before anything is drawn, so a failure leaves no partial set of plots.
        sweeps = {}
        if {"level", "frequency"} & set(chosen):
            for corner in args.corners.split(","):
                rows = read_sweep(spec / "model" / corner / "model_sweep.csv")
                level_curve(rows)
                sweeps[corner] = rows
        if "ntf" in chosen:
            folder = spec / "model" / args.ntf_corner
            try:
                params = loop_model.read_parameters(folder / "params.txt")
            except loop_model.ParameterError as error:
                raise PlotError(str(error)) from None
            noise_transfer(params, [1e5])
            model_bits = read_model_bits(folder / "model_out.txt")
            try:
                supply = corner_supply(args.config, args.ntf_corner)
                transistor_bits, rate = spectrum.bits_of_run(spec / "modulator" / args.ntf_corner / "out.txt", supply)
            except spectrum.MeasurementError as error:
                raise PlotError(str(error)) from None

        # PLOTS
        import matplotlib
        matplotlib.use("Agg")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        if "level" in chosen:
            plot_level(sweeps, args.run, out / PLOTS["level"])
        if "frequency" in chosen:
            plot_frequency(sweeps, args.run, out / PLOTS["frequency"])
        if "ntf" in chosen:
            plot_ntf(params, transistor_bits, rate, model_bits, args.ntf_corner, args.run, out / PLOTS["ntf"])
    except PlotError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name in chosen:
        print(f"wrote {Path(args.out) / PLOTS[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

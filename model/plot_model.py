"""Datasheet plots of the real-number model, from the model bench's run folders and the modulator bench's.

Usage: plot_model.py --run "CI, revision 1234abc" [--spec build/signoff/sdm/spec] [--out doc/plots]
       [--corners tt,ss_cold,ff_hot] [--ntf-corner tt] [--modulator-spec SPEC] [--config signoff/sdm.toml]
       [level] [frequency] [ntf]
Reads SPEC/model/CORNER/model_sweep.csv for the SNDR plots, and SPEC/model/CORNER/params.txt,
SPEC/model/CORNER/phases/model_out.txt (the model bench's runs of the modulator bench's input at 32
phases) and MODULATOR_SPEC/modulator/CORNER/out.txt (MODULATOR_SPEC is SPEC unless --modulator-spec
names another run's folder) for the noise transfer.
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


def read_model_runs(path):
    """The +1/-1 bits of each loop run in model_out.txt (lines 'NAME 0110...'), all of one length."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not words[1] or set(words[1]) - {"0", "1"}:
            raise PlotError(f"{path}:{number}: not a line 'NAME bits': {line[:60]!r}")
        runs.append(np.frombuffer(words[1].encode(), dtype=np.uint8).astype(float) * 2 - 97)
    if not runs:
        raise PlotError(f"{path}: no runs")
    if len({len(run) for run in runs}) != 1:
        raise PlotError(f"{path}: runs of unequal length")
    return runs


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


def noise_transfer(params, frequency, quantizer_gain=1.0):
    if not hasattr(loop_model, "noise_transfer"):
        raise PlotError("model/loop_model.py has no noise_transfer(params, frequency) yet")
    return np.abs(loop_model.noise_transfer(params, frequency, quantizer_gain=quantizer_gain))


# EFFECTIVE QUANTIZER GAIN
# A single-bit quantizer has no gain of its own: the loop sets the ratio of its output to its input.
# The effective gain k is the one with which |NTF|^2 = 1/|1 + k L|^2 of the sampled loop takes the
# shape of the bits' noise: fitted, with one constant (the quantization error's power), to the
# mean spectrum of the runs in bands of FIT_BAND_BINS bins from DC to FIT_TOP_HZ, the DC bins and
# the tone's lobe and harmonics left out, least squares in dB.
FIT_TOP_HZ = 4e6
FIT_BAND_BINS = 8
FIT_GAINS = (1.0, 100.0, 81)  # log grid, then refined around its best


def fit_quantizer_gain(params, runs, rate):
    """(effective gain k, constant in dB, rms deviation in dB) of |NTF|^2 fitted to the runs' mean
    Hann power spectrum; 10 log10 of the mean power a bin = 20 log10 |NTF_k| + constant."""
    spectra = []
    for run in runs:
        try:
            count, _, power = spectrum.hann_power(run)
        except spectrum.MeasurementError as error:
            raise PlotError(str(error)) from None
        spectra.append(power)
    if len({len(power) for power in spectra}) != 1:
        raise PlotError("runs of unequal length")
    power = np.mean(spectra, axis=0)
    search = power.copy()
    search[: spectrum.DC_BINS] = 0
    tone = int(np.argmax(search))
    counted = np.ones(len(power), dtype=bool)
    counted[: spectrum.DC_BINS] = False
    top = int(FIT_TOP_HZ / rate * count)
    for harmonic in range(1, top // max(tone, 1) + 2):
        centre = harmonic * tone
        counted[max(centre - spectrum.SIGNAL_HALF_WIDTH - 1, 0) : centre + spectrum.SIGNAL_HALF_WIDTH + 2] = False
    starts = [start for start in range(0, top, FIT_BAND_BINS) if counted[start : start + FIT_BAND_BINS].any()]
    if len(starts) < 8:
        raise PlotError(f"{len(starts)} bands to fit the effective gain in; 8 or more needed")
    frequency = np.arange(len(power)) * rate / count
    picks = [np.nonzero(counted[start : start + FIT_BAND_BINS])[0] + start for start in starts]
    measured = np.array([10 * math.log10(power[pick].mean()) for pick in picks])
    if not np.all(np.isfinite(measured)):
        raise PlotError("a band of the spectrum holds no power")
    everywhere = np.concatenate(picks)

    def residual(gain):
        ntf = noise_transfer(params, frequency[everywhere], gain) ** 2
        means, at = [], 0
        for pick in picks:
            means.append(10 * math.log10(ntf[at : at + len(pick)].mean()))
            at += len(pick)
        difference = measured - np.array(means)
        return difference - difference.mean(), difference.mean()

    def misfit(gain):
        return float(np.sqrt(np.mean(residual(gain)[0] ** 2)))

    low, high, points = FIT_GAINS
    grid = np.exp(np.linspace(math.log(low), math.log(high), points))
    best = min(grid, key=misfit)
    if best in (grid[0], grid[-1]):
        raise PlotError(f"the effective gain fits at the end of {low:g} to {high:g}")
    step = math.log(high / low) / (points - 1)
    best = min(best * np.exp(np.linspace(-step, step, 41)), key=misfit)
    return float(best), float(residual(best)[1]), misfit(best)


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


def plot_ntf(params, transistor_bits, transistor_rate, model_runs, fit, corner, run, png):
    """The transistor bitstream's spectrum, the mean spectrum of the model's runs on the same input,
    and |NTF|^2 of the loop at the effective gain fitted to the model's runs, shifted by the fitted
    constant (as dBFS a bin, so that it lies on the spectra); fit is fit_quantizer_gain's."""
    import matplotlib.pyplot as plt
    rate = params["clock_hz"]
    gain, constant, deviation = fit
    frequency, transistor = spectrum_dbfs(transistor_bits, transistor_rate)
    model_frequency, _ = spectrum_dbfs(model_runs[0], rate)
    model = 10 * np.log10(np.mean([10 ** (spectrum_dbfs(bits, rate)[1] / 10) for bits in model_runs], axis=0))
    # spectrum_dbfs divides the Hann power by (sum(w)/2)^2; the fit's constant is in Hann power.
    window = np.hanning(len(model_runs[0]))
    shift = constant - 20 * math.log10(np.sum(window) / 2)
    grid = np.logspace(4, math.log10(rate / 2), 400)
    ntf_db = 20 * np.log10(noise_transfer(params, grid, gain)) + shift
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency[1:], transistor[1:], linewidth=0.5, color="C0", label=f"transistors, {corner} (modulator bench)")
    axes.semilogx(model_frequency[1:], model[1:], linewidth=0.6, color="C1", alpha=0.8,
                  label=f"model, same input, mean of {len(model_runs)} phases")
    axes.semilogx(grid, ntf_db, color="k", linewidth=1.0,
                  label=f"|NTF|$^2$ at fitted k = {gain:.1f} ({deviation:.2f} dB rms to 4 MHz)")
    axes.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS a bin (Hann, 4096 clocks)")
    axes.set_ylim(-140, 5)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Bitstream spectra and the loop's noise transfer, {corner}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, run, "transistors: extracted op-amp in the loop; model and |NTF|: parameters from the same corner's "
         "block runs, k and the level fitted to the model's bits", png)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots of the real-number model")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(sorted(PLOTS))}; default: all three")
    parser.add_argument("--run", required=True, help='the run that made the folders, e.g. "CI, revision 1234abc"')
    parser.add_argument("--spec", default="build/signoff/sdm/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--ntf-corner", default="tt")
    parser.add_argument("--modulator-spec", help="spec folder of the modulator bench's run; default: --spec")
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
            model_runs = read_model_runs(folder / "phases" / "model_out.txt")
            if len(model_runs) < 2:
                raise PlotError(f"{folder / 'phases' / 'model_out.txt'}: one run; the fit takes the bench's phases")
            fit = fit_quantizer_gain(params, model_runs, params["clock_hz"])
            modulator = Path(args.modulator_spec) if args.modulator_spec else spec
            try:
                supply = corner_supply(args.config, args.ntf_corner)
                transistor_bits, rate = spectrum.bits_of_run(modulator / "modulator" / args.ntf_corner / "out.txt", supply)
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
            plot_ntf(params, transistor_bits, rate, model_runs, fit, args.ntf_corner, args.run, out / PLOTS["ntf"])
            print(f"effective quantizer gain {fit[0]:.2f}, |NTF|^2 within {fit[2]:.2f} dB rms of the model's bits to 4 MHz")
    except PlotError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name in chosen:
        print(f"wrote {Path(args.out) / PLOTS[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

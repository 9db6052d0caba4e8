"""Runs the real-number model of the modulator (model/sdm_model.sv) and forms its figures."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import calibration_measure  # noqa: E402
import loop_model  # noqa: E402
import spectrum  # noqa: E402

MODEL = ROOT / "build" / "model" / "sdm_model"
BAND_HZ = 500e3
CLOCKS = 2 ** 16
SETTLE = 1024
LEVEL_STEP_DB = 0.25

# Coherent bins of 2^16 clocks, odd so that every tone visits every phase of the clock
PEAK_BINS = [123, 157, 191, 227, 263, 293, 331, 367]  # 60 to 180 kHz
TONE100_BIN = 205
TONE450_BIN = 921
TONE450_LEVEL_DBFS = -3.0

# First levels of a sweep, widened by WIDEN_DB on the side of the peak while the peak sits at an end
FIRST_LEVELS_DBFS = (-6.0, -1.5)
WIDEN_DB = 2.0
LEVEL_LIMITS_DBFS = (-30.0, 6.0)

# Resonance: a coarse coherent grid around the passive f0, then a fine one around its peak
AC_COARSE_CLOCKS = 2 ** 14
AC_FINE_CLOCKS = 2 ** 17
AC_SPAN = 0.25  # of the passive f0, either side
AC_SETTLE_TIME_CONSTANTS = 12
AC_SETTLE_LIMITS = (1024, 2 ** 17)

# Ideal loop of the budget
DESIGN_F0_HZ = 288.7e3
IDEAL = {
    "opamp_a0": 1e7,
    "opamp_gbw_hz": 1e13,
    "comparator_offset_v": 0.0,
    "comparator_hysteresis_v": 0.0,
    "quantizer_tau_s": 0.0,
    "f0_hz": DESIGN_F0_HZ,
    "fx_hz": math.sqrt(3) * DESIGN_F0_HZ,
    "fz_hz": 2.25e6,
    "gain": 10.0,
}
DESIGN_BYPASS_WEIGHT = 0.038  # w = Rq/Rb; the model bench fits 0.037 to 0.039 over the corners with Rb of 259.2 um
DESIGN_QUANTIZER_GAIN = 1.0
IMPAIRMENTS = [
    ("f0_fx", ["f0_hz", "fx_hz"]),
    ("opamp", ["opamp_a0", "opamp_gbw_hz"]),
    ("bypass_quantizer_gain", ["bypass_weight", "quantizer_gain"]),
    ("comparator_offset", ["comparator_offset_v"]),
    ("comparator_hysteresis", ["comparator_hysteresis_v"]),
    ("quantizer_pole", ["quantizer_tau_s"]),
    ("dac_delay", ["dac_delay_s"]),
]


class ModelError(Exception):
    pass


def phases(count):
    """`count` phases spread evenly over a turn, none at zero."""
    return [(2 * k + 1) * math.pi / count for k in range(count)]


def bin_frequency(params, tone_bin, clocks=CLOCKS):
    return tone_bin * params["clock_hz"] / clocks


def read_parameters(path):
    try:
        return loop_model.read_parameters(path)
    except loop_model.ParameterError as error:
        raise ModelError(str(error)) from None


def write_parameters(params, path, comment, names=None):
    """A parameter file of the names (sdm's unless given) of params, under one comment line."""
    lines = [f"# {comment}"] + [f"{name} = {float(params[name])!r}" for name in (names or loop_model.PARAMETERS)]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def job_line(job):
    """A job as the model reads it, from ('loop', name, level_dbfs, freq_hz, phase_rad, skip, clocks),
    ('burst', name, burst_clocks, burst_dbfs, level_dbfs, freq_hz, phase_rad, skip, clocks) or
    ('ac', name, freq_hz, settle, clocks)."""
    kind, name = job[0], job[1]
    if not name or any(ch.isspace() for ch in name):
        raise ModelError(f"job name {name!r} is empty or holds a space")
    if kind == "loop" and len(job) == 7:
        level, frequency, phase, skip, clocks = job[2:]
        return f"loop {name} {float(level)!r} {float(frequency)!r} {float(phase)!r} {int(skip)} {int(clocks)}"
    if kind == "burst" and len(job) == 9:
        burst_clocks, burst_dbfs, level, frequency, phase, skip, clocks = job[2:]
        return (f"burst {name} {int(burst_clocks)} {float(burst_dbfs)!r} {float(level)!r} {float(frequency)!r} "
                f"{float(phase)!r} {int(skip)} {int(clocks)}")
    if kind == "ac" and len(job) == 5:
        frequency, settle, clocks = job[2:]
        return f"ac {name} {float(frequency)!r} {int(settle)} {int(clocks)}"
    raise ModelError(f"not a job: {job!r}")


def run_jobs(params_path, jobs, folder, model=MODEL):
    """NAME -> array of +1/-1 bits (loop and burst jobs) or complex y/u (ac jobs), in the order of `jobs`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [job_line(job) for job in jobs]
    names = [job[1] for job in jobs]
    if not lines:
        raise ModelError("no jobs")
    if len(set(names)) != len(names):
        raise ModelError("job names repeat")
    if not Path(model).is_file():
        raise ModelError(f"{model}: the model is not built (make model)")
    jobs_path, out_path = folder / "jobs.txt", folder / "model_out.txt"
    jobs_path.write_text("\n".join(lines) + "\n")
    out_path.unlink(missing_ok=True)
    command = [str(model), f"+params={Path(params_path).resolve()}", f"+jobs={jobs_path.resolve()}",
               f"+out={out_path.resolve()}", "+verilator+quiet"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        message = " ".join(line.strip() for line in (result.stderr + result.stdout).splitlines()
                           if "Fatal" in line or "Error" in line)
        raise ModelError(f"model failed (exit {result.returncode}): {message or result.stderr.strip()}")
    if not out_path.is_file():
        raise ModelError(f"{out_path}: not written")
    rows = out_path.read_text().splitlines()
    if len(rows) != len(jobs):
        raise ModelError(f"{out_path}: {len(rows)} results for {len(jobs)} jobs")
    results = {}
    for number, (job, row) in enumerate(zip(jobs, rows), 1):
        words = row.split()
        if not words or words[0] != job[1]:
            raise ModelError(f"{out_path}:{number}: expected the result of {job[1]}")
        if job[0] in ("loop", "burst"):
            text = words[1] if len(words) == 2 else ""
            if len(text) != int(job[-1]) or set(text) - {"0", "1"}:
                raise ModelError(f"{out_path}:{number}: expected {int(job[-1])} bits")
            results[job[1]] = np.frombuffer(text.encode(), dtype=np.uint8).astype(float) * 2 - 97
        else:
            try:
                real, imaginary = (float(word) for word in words[1:])
            except ValueError:
                raise ModelError(f"{out_path}:{number}: expected two numbers") from None
            if not (math.isfinite(real) and math.isfinite(imaginary)):
                raise ModelError(f"{out_path}:{number}: not finite")
            results[job[1]] = complex(real, imaginary)
    return results


# FIGURES OF RUNS

def power_mean(values_db):
    """-10 log10 of the mean of 10^(-x/10): the figure of the summed noise powers."""
    values = np.asarray(values_db, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise ModelError("no figures to average")
    return float(-10 * math.log10(np.mean(10 ** (-values / 10))))


def peak_of_sweep(table):
    """(level, power mean) of the best level of {level: [SNDR per tone]}; a peak at an end fails."""
    if len(table) < 3:
        raise ModelError("a level sweep needs at least three levels")
    levels = sorted(table)
    means = [power_mean(table[level]) for level in levels]
    best = int(np.argmax(means))
    if best in (0, len(levels) - 1):
        raise ModelError(f"the SNDR peaks at the end of the sweep ({levels[best]:+.2f} dBFS)")
    return levels[best], means[best]


def level_grid(low, high):
    count = int(round((high - low) / LEVEL_STEP_DB))
    return [round(low + k * LEVEL_STEP_DB, 6) for k in range(count + 1)]


class Sweep:
    """Loop runs of one parameter file, with their SNDR and SFDR, kept for the CSV."""

    def __init__(self, params_path, folder, model=MODEL, reader=None):
        self.params_path = Path(params_path)
        self.params = (reader or read_parameters)(params_path)
        self.folder = Path(folder)
        self.model = model
        self.rows = []

    def loop(self, runs):
        """SNDR and SFDR of each (set, level, freq, phase, skip, clocks) run, in order."""
        jobs = [("loop", f"run{len(self.rows) + k}", level, frequency, phase, skip, clocks)
                for k, (_, level, frequency, phase, skip, clocks) in enumerate(runs)]
        bits = run_jobs(self.params_path, jobs, self.folder, self.model)
        figures = []
        rate = self.params["clock_hz"]
        for job, (name, level, frequency, phase, _, _) in zip(jobs, runs):
            try:
                value = spectrum.sndr(bits[job[1]], rate, BAND_HZ)[0]
                spur = spectrum.sfdr(bits[job[1]], rate, BAND_HZ)[0]
            except spectrum.MeasurementError as error:
                raise ModelError(f"{name} at {level} dBFS, {frequency:.1f} Hz: {error}") from None
            self.rows.append((name, level, frequency, phase, value, spur))
            figures.append((value, spur))
        return figures

    def tones_at(self, name, levels, tones):
        """{level: [(SNDR, SFDR) per tone]} for (freq, phase) tones."""
        runs = [(name, level, frequency, phase, SETTLE, CLOCKS) for level in levels for frequency, phase in tones]
        figures = iter(self.loop(runs))
        return {level: [next(figures) for _ in tones] for level in levels}

    def peak(self, name, tones):
        """(level, power-mean SNDR, SFDR per tone) at the peak of a level sweep that brackets it."""
        table = self.tones_at(name, level_grid(*FIRST_LEVELS_DBFS), tones)
        while True:
            levels = sorted(table)
            means = [power_mean([value for value, _ in table[level]]) for level in levels]
            best = int(np.argmax(means))
            if best == 0 and levels[0] > LEVEL_LIMITS_DBFS[0]:
                low = max(levels[0] - WIDEN_DB, LEVEL_LIMITS_DBFS[0])
                table.update(self.tones_at(name, level_grid(low, levels[0])[:-1], tones))
            elif best == len(levels) - 1 and levels[-1] < LEVEL_LIMITS_DBFS[1]:
                high = min(levels[-1] + WIDEN_DB, LEVEL_LIMITS_DBFS[1])
                table.update(self.tones_at(name, level_grid(levels[-1], high)[1:], tones))
            else:
                break
        level, mean = peak_of_sweep({level: [value for value, _ in table[level]] for level in table})
        return level, mean, [spur for _, spur in table[level]]

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            handle.write(f"# generated by model/model_run.py from {self.params_path.name}\n")
            writer = csv.writer(handle)
            writer.writerow(["set", "level_dbfs", "freq_hz", "phase_rad", "sndr_db", "sfdr_db"])
            for name, level, frequency, phase, value, spur in self.rows:
                writer.writerow([name, f"{level:.2f}", f"{frequency:.3f}", f"{phase:.6f}", f"{value:.3f}", f"{spur:.3f}"])


def peak_tones(params):
    return list(zip([bin_frequency(params, tone) for tone in PEAK_BINS], phases(len(PEAK_BINS))))


def ac_settle(params, equations=None):
    """Clocks for the slowest mode of the open loop to decay by e^-12, within AC_SETTLE_LIMITS."""
    a, _ = (equations or loop_model.state_equations)(params)
    slowest = min(abs(value.real) for value in np.linalg.eigvals(a))
    clocks = AC_SETTLE_TIME_CONSTANTS * params["clock_hz"] / max(slowest, 1e-30)
    return int(min(max(clocks, AC_SETTLE_LIMITS[0]), AC_SETTLE_LIMITS[1]))


def resonance_khz(params_path, folder, model=MODEL, reader=None, equations=None):
    """Peak of |y/u| from ac jobs: the coherent grid of AC_COARSE_CLOCKS around the passive f0,
    then that of AC_FINE_CLOCKS within one coarse step of the coarse peak, fitted by a parabola in dB
    over log frequency through the fine peak and its neighbours. reader and equations are the
    parameter reader and the state equations of the model's order (sdm's unless given)."""
    params = (reader or read_parameters)(params_path)
    settle = ac_settle(params, equations)
    coarse_step = params["clock_hz"] / AC_COARSE_CLOCKS
    first = int(math.floor(params["f0_hz"] * (1 - AC_SPAN) / coarse_step))
    last = int(math.ceil(params["f0_hz"] * (1 + AC_SPAN) / coarse_step))
    coarse = [k * coarse_step for k in range(max(first, 1), last + 1)]
    jobs = [("ac", f"coarse{k}", frequency, settle, AC_COARSE_CLOCKS) for k, frequency in enumerate(coarse)]
    response = run_jobs(params_path, jobs, folder, model)
    magnitude = [abs(response[job[1]]) for job in jobs]
    peak = int(np.argmax(magnitude))
    if peak in (0, len(coarse) - 1):
        raise ModelError(f"|y/u| peaks at the end of {coarse[0] / 1e3:.1f} to {coarse[-1] / 1e3:.1f} kHz")

    ratio = AC_FINE_CLOCKS // AC_COARSE_CLOCKS
    fine_step = coarse_step / ratio
    centre = int(round(coarse[peak] / fine_step))
    fine = [k * fine_step for k in range(centre - ratio, centre + ratio + 1)]
    jobs = [("ac", f"fine{k}", frequency, settle, AC_FINE_CLOCKS) for k, frequency in enumerate(fine)]
    response = run_jobs(params_path, jobs, folder, model)
    path = Path(folder) / "model_resonance.txt"
    path.write_text("".join(f"{frequency:.6f} {response[job[1]].real:.12e} {response[job[1]].imag:.12e}\n"
                            for frequency, job in zip(fine, jobs)))
    try:
        return calibration_measure.resonance(path) / 1e3
    except calibration_measure.MeasurementError as error:
        raise ModelError(f"resonance: {error}") from None


def figures(params_path, folder, bench=None, model=MODEL):
    """The model's figures of one parameter file; writes model_sweep.csv in folder."""
    folder = Path(folder)
    sweep = Sweep(params_path, folder, model)
    params = sweep.params
    result = {}

    level, mean, spurs = sweep.peak("peak", peak_tones(params))
    result["sndr_peak_db"] = mean
    result["peak_level_dbfs"] = level
    result["sfdr_db"] = min(spurs)

    tone100 = [(bin_frequency(params, TONE100_BIN), phase) for phase in phases(8)]
    result["sndr_tone_db"] = sweep.peak("tone100", tone100)[1]

    tone450 = [(bin_frequency(params, TONE450_BIN), phase) for phase in phases(4)]
    values = sweep.tones_at("tone450", [TONE450_LEVEL_DBFS], tone450)[TONE450_LEVEL_DBFS]
    result["sndr_450k_db"] = power_mean([value for value, _ in values])

    result["f0_khz"] = resonance_khz(params_path, folder, model)

    if bench is not None:
        frequency, level, phase, skip, clocks = bench
        result["sndr_bench_db"] = sweep.loop([("bench", level, frequency, phase, skip, clocks)])[0][0]

    sweep.write_csv(folder / "model_sweep.csv")
    return {name: float(value) for name, value in result.items()}


# SPREAD OF THE BENCH'S INPUT

BENCH_PHASES = 32


def bench_phases(phase, count=BENCH_PHASES):
    """The bench's own input phase and count - 1 more, evenly spaced over a turn from it."""
    if count < 2:
        raise ModelError(f"{count} phases give no spread")
    return [phase + 2 * math.pi * k / count for k in range(count)]


def bench_spread(params_path, folder, bench, count=BENCH_PHASES, model=MODEL, reader=None):
    """The bench's tone and level, its first analysed edge and clock count, at `count` input phases
    (bench_phases), each measured as the modulator bench's post measures the transistors:
    {"sndr_db": [...], "floor_band_db": [...], "floor_above_db": [...], "floor_2_8mhz_db": [...]},
    one value a phase, the bench's own phase first. The bits go to folder/phases/model_out.txt."""
    frequency, level, phase, skip, clocks = bench
    params = (reader or read_parameters)(params_path)
    rate = params["clock_hz"]
    jobs = [("loop", f"phase{k}", level, frequency, at, skip, clocks)
            for k, at in enumerate(bench_phases(phase, count))]
    bits = run_jobs(params_path, jobs, Path(folder) / "phases", model)
    spread = {"sndr_db": []}
    for job in jobs:
        try:
            spread["sndr_db"].append(spectrum.sndr(bits[job[1]], rate, BAND_HZ)[0])
            for name, value in spectrum.floors(bits[job[1]], rate, BAND_HZ).items():
                spread.setdefault(name, []).append(value)
        except spectrum.MeasurementError as error:
            raise ModelError(f"{job[1]} of the bench's input: {error}") from None
    return spread


# BUDGET

def budget(params_path, folder, model=MODEL, bypass_weight=DESIGN_BYPASS_WEIGHT,
           quantizer_gain=DESIGN_QUANTIZER_GAIN):
    """SNDR of the ideal loop, of the ideal loop with each impairment of the file alone, and of the
    file's loop: the 8-tone power mean at the ideal loop's peak level and 0.25 dB either side, the
    best of the three. The ideal loop keeps the file's clock, input gain and DAC level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given = read_parameters(params_path)
    ideal = dict(given, **IDEAL, bypass_weight=bypass_weight, quantizer_gain=quantizer_gain,
                 dac_delay_s=0.5 / given["clock_hz"])
    cases = [("ideal", ideal)]
    for name, keys in IMPAIRMENTS:
        cases.append((name, dict(ideal, **{key: given[key] for key in keys})))
    cases.append(("all", dict(given)))

    paths = {}
    for name, params in cases:
        paths[name] = folder / f"params_{name}.txt"
        write_parameters(params, paths[name], f"generated by model/model_run.py: {name} case of {Path(params_path).name}")

    ideal_sweep = Sweep(paths["ideal"], folder / "ideal", model)
    tones = peak_tones(ideal)
    level = ideal_sweep.peak("peak", tones)[0]
    levels = [level - LEVEL_STEP_DB, level, level + LEVEL_STEP_DB]
    rows = []
    for name, _ in cases:
        sweep = Sweep(paths[name], folder / name, model)
        table = sweep.tones_at(name, levels, tones)
        best = max(levels, key=lambda at: power_mean([value for value, _ in table[at]]))
        rows.append((name, power_mean([value for value, _ in table[best]]), best))

    with open(folder / "model_budget.csv", "w", newline="") as handle:
        handle.write(f"# generated by model/model_run.py from {Path(params_path).name}\n")
        writer = csv.writer(handle)
        writer.writerow(["case", "sndr_db", "level_dbfs"])
        for name, value, at in rows:
            writer.writerow([name, f"{value:.3f}", f"{at:.2f}"])
    return [(name, value) for name, value, _ in rows]


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the real-number model from a parameter file")
    parser.add_argument("params")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--budget", action="store_true", help="also the SNDR budget of the impairments")
    parser.add_argument("--model", default=str(MODEL), help="model binary")
    args = parser.parse_args(argv)
    try:
        lines = [f"{name} = {value:.3f}" for name, value in figures(args.params, args.out, model=args.model).items()]
        if args.budget:
            rows = budget(args.params, Path(args.out) / "budget", model=args.model)
            lines += [f"budget_{name}_db = {value:.3f}" for name, value in rows]
    except ModelError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

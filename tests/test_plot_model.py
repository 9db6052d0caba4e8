import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_run  # noqa: E402
import plot_model  # noqa: E402

CASES = Path(__file__).parent / "cases" / "plot_model"
HEADER = "set,level_dbfs,freq_hz,phase_rad,sndr_db,sfdr_db\n"
TONES = [39062.5, 85937.5, 132812.5, 179687.5, 226562.5, 273437.5, 320312.5, 367187.5]


def sweep_text(table, extra=""):
    """A model_sweep.csv of the peak set from {level: [SNDR of each tone]}."""
    lines = [f"peak,{level:.2f},{TONES[k]:.3f},{0.785398 * k:.6f},{value:.3f},70.000\n"
             for level, values in table.items() for k, value in enumerate(values)]
    return "# generated for a test\n" + HEADER + "".join(lines) + extra


def write_sweep(folder, table, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_sweep.csv").write_text(sweep_text(table, extra))
    return folder / "model_sweep.csv"


def test_power_mean_averages_noise_powers():
    assert plot_model.power_mean([60.0, 60.0]) == pytest.approx(60.0)
    # noise powers 1e-6 and 2e-6: mean 1.5e-6, not the mean of the dB figures (58.5)
    assert plot_model.power_mean([60.0, 10 * math.log10(0.5e6)]) == pytest.approx(-10 * math.log10(1.5e-6), abs=1e-9)
    assert plot_model.power_mean([57.0, 60.0]) == plot_model.power_mean([60.0, 57.0])


def test_level_curve_gives_the_power_mean_at_each_level(tmp_path):
    table = {-1.0: [50.0] * 8, -6.0: [54.0] * 8, -3.5: [60.0] * 4 + [57.0] * 4}
    rows = plot_model.read_sweep(write_sweep(tmp_path, table, "tone100,-3.00,101562.500,0.0,61.0,70.0\n"))
    levels, means, single = plot_model.level_curve(rows)
    assert levels == [-6.0, -3.5, -1.0]
    assert means == pytest.approx([54.0, -10 * math.log10((1e-6 + 10 ** -5.7) / 2), 50.0])
    assert single[-3.5] == [60.0] * 4 + [57.0] * 4


@pytest.mark.parametrize("order", [[-6.0, -3.5, -1.0], [-1.0, -3.5, -6.0]])
def test_peak_level_and_its_tones_in_either_order(tmp_path, order):
    values = {-6.0: [55.0] * 8, -3.5: [60.0 + 0.1 * k for k in range(8)], -1.0: [58.0] * 8}
    rows = plot_model.read_sweep(write_sweep(tmp_path, {level: values[level][::-1] for level in order}))
    level, tones = plot_model.peak_tones(rows)
    assert level == -3.5
    assert [frequency for frequency, _ in tones] == TONES
    assert [value for _, value in tones] == pytest.approx([60.0 + 0.1 * k for k in range(7, -1, -1)])


def test_peak_at_a_higher_level_is_found(tmp_path):
    rows = plot_model.read_sweep(write_sweep(tmp_path, {-6.0: [55.0] * 8, -3.5: [57.0] * 8, -1.0: [59.0] * 8}))
    assert plot_model.peak_tones(rows)[0] == -1.0


def test_garbled_sweep_fails():
    with pytest.raises(plot_model.PlotError, match="not a number"):
        plot_model.read_sweep(CASES / "sweep_garbled.csv")


@pytest.mark.parametrize("text,message", [
    ("set,level,freq\n", "header"),
    ("", "header"),
    (HEADER + "sweep,-3.00,1e5,0,60,70\n", "not a sweep row"),
    (HEADER + "peak,-3.00,1e5,0,60\n", "not a sweep row"),
    (HEADER + "peak,-3.00,1e5,0,inf,70\n", "not finite"),
])
def test_malformed_sweeps_fail(tmp_path, text, message):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(plot_model.PlotError, match=message):
        plot_model.read_sweep(path)


def test_sweep_needs_three_levels_of_equal_tones(tmp_path):
    rows = plot_model.read_sweep(write_sweep(tmp_path / "a", {-6.0: [55.0] * 8, -3.5: [60.0] * 8}))
    with pytest.raises(plot_model.PlotError, match="3 needed"):
        plot_model.level_curve(rows)
    rows = plot_model.read_sweep(write_sweep(tmp_path / "b", {-6.0: [55.0] * 8, -3.5: [60.0] * 7, -1.0: [58.0] * 8}))
    with pytest.raises(plot_model.PlotError, match="unequal"):
        plot_model.level_curve(rows)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(plot_model.PlotError, match="no such file"):
        plot_model.read_sweep(tmp_path / "model_sweep.csv")


def test_model_bits(tmp_path):
    path = tmp_path / "model_out.txt"
    path.write_text("run40 0110\n")
    assert [list(run) for run in plot_model.read_model_runs(path)] == [[-1.0, 1.0, 1.0, -1.0]]
    for text in ["run40 0120\n", "run40\n", "coarse3 1.0 2.0\n"]:
        path.write_text(text)
        with pytest.raises(plot_model.PlotError):
            plot_model.read_model_runs(path)
    with pytest.raises(plot_model.PlotError, match="no such file"):
        plot_model.read_model_runs(tmp_path / "absent.txt")


def test_spectrum_of_a_full_scale_sine_peaks_at_zero_dbfs():
    count, rate = 4096, 32e6
    wave = np.sin(2 * np.pi * 13 * np.arange(count) / count)
    frequency, power = plot_model.spectrum_dbfs(wave, rate)
    assert frequency[int(np.argmax(power))] == pytest.approx(13 * rate / count)
    assert power.max() == pytest.approx(0.0, abs=0.01)
    _, half = plot_model.spectrum_dbfs(wave / 2, rate)
    assert half.max() == pytest.approx(-6.02, abs=0.01)


def test_corner_supply(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert plot_model.corner_supply("signoff/sdm.toml", "ss_cold") == 1.7
    assert plot_model.corner_supply("signoff/sdm.toml", "ff_hot") == 1.9
    with pytest.raises(plot_model.PlotError, match="no corner"):
        plot_model.corner_supply("signoff/sdm.toml", "warm")
    with pytest.raises(plot_model.PlotError, match="no such file"):
        plot_model.corner_supply("signoff/absent.toml", "tt")


def test_noise_transfer_missing_fails_clearly(monkeypatch):
    monkeypatch.delattr(plot_model.loop_model, "noise_transfer", raising=False)
    with pytest.raises(plot_model.PlotError, match="no noise_transfer"):
        plot_model.noise_transfer({}, [1e5])


def corner_runs(tmp_path):
    spec = tmp_path / "spec"
    for corner, peak in [("tt", 60.0), ("ss_cold", 59.0), ("ff_hot", 61.0)]:
        write_sweep(spec / "model" / corner, {-6.0: [peak - 4] * 8, -3.5: [peak] * 8, -1.0: [peak - 2] * 8})
    return spec


def test_main_draws_the_sweep_plots(tmp_path):
    spec, out = corner_runs(tmp_path), tmp_path / "plots"
    assert plot_model.main(["level", "frequency", "--run", "test run", "--spec", str(spec), "--out", str(out)]) == 0
    for name in ["model_sndr_level.png", "model_sndr_frequency.png"]:
        assert (out / name).stat().st_size > 1000
    assert not (out / "model_ntf.png").exists()


def test_main_fails_on_a_missing_corner_and_draws_nothing(tmp_path, capsys):
    spec, out = corner_runs(tmp_path), tmp_path / "plots"
    shutil.rmtree(spec / "model" / "ff_hot")
    assert plot_model.main(["--run", "test run", "--spec", str(spec), "--out", str(out), "level"]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_without_the_noise_transfer_inputs(tmp_path, capsys):
    spec, out = corner_runs(tmp_path), tmp_path / "plots"
    shutil.copy(CASES / "params.txt", spec / "model" / "tt" / "params.txt")
    assert plot_model.main(["ntf", "--run", "test run", "--spec", str(spec), "--out", str(out),
                            "--config", str(ROOT / "signoff/sdm.toml")]) == 1
    error = capsys.readouterr().err
    assert "noise_transfer" in error or "model_out.txt" in error
    assert not out.exists()


def first_order_bits(count, amplitude=0.5, tone_bin=13):
    """+1/-1 bits of a first-order modulator on a sine, a stand-in bitstream with shaped noise."""
    state, bits = 0.0, []
    for n in range(count):
        bit = 1.0 if state >= 0 else -1.0
        state += amplitude * math.sin(2 * math.pi * tone_bin * n / 4096) - bit
        bits.append(bit)
    return bits


def write_transistor_run(path, bits, vdd=1.8, period=31.25e-9, done_clock=10):
    """wrdata columns time v(clk) v(out) v(done): clk rises mid-period, out holds one bit a clock."""
    lines = []
    for k, bit in enumerate(bits):
        level = vdd if bit > 0 else 0.0
        done = vdd if k >= done_clock else 0.0
        start = k * period
        for time, clock in [(start, 0.0), (start + period / 2 - 1e-12, 0.0), (start + period / 2, vdd),
                            (start + period - 1e-12, vdd)]:
            lines.append(f"{time:.6e} {clock:.3f} {level:.3f} {done:.3f}\n")
    path.write_text("".join(lines))


def test_main_draws_the_noise_transfer_of_the_fitted_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    spec, out = corner_runs(tmp_path), tmp_path / "plots"
    shutil.copy(CASES / "params.txt", spec / "model" / "tt" / "params.txt")
    # The model's runs of the bench's input at 8 phases, from the model itself
    model_run.bench_spread(CASES / "params.txt", spec / "model" / "tt", (13 * 32e6 / 4096, -3.0, 0.01, 165, 4096), count=8)
    (spec / "modulator" / "tt").mkdir(parents=True)
    write_transistor_run(spec / "modulator" / "tt" / "out.txt", first_order_bits(4096 + 200))
    assert plot_model.main(["ntf", "--run", "test run", "--spec", str(spec), "--out", str(out)]) == 0
    assert (out / "model_ntf.png").stat().st_size > 1000
    gain = float(capsys.readouterr().out.split("effective quantizer gain ")[1].split(",")[0])
    assert 3 < gain < 30


def test_main_reads_the_modulator_run_from_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    spec, out, other = corner_runs(tmp_path), tmp_path / "plots", tmp_path / "other"
    shutil.copy(CASES / "params.txt", spec / "model" / "tt" / "params.txt")
    model_run.bench_spread(CASES / "params.txt", spec / "model" / "tt", (13 * 32e6 / 4096, -3.0, 0.01, 165, 4096), count=4)
    (other / "modulator" / "tt").mkdir(parents=True)
    write_transistor_run(other / "modulator" / "tt" / "out.txt", first_order_bits(4096 + 200))
    assert plot_model.main(["ntf", "--run", "test run", "--spec", str(spec), "--out", str(out)]) == 1
    assert not out.exists()
    assert plot_model.main(["ntf", "--run", "test run", "--spec", str(spec), "--modulator-spec", str(other),
                            "--out", str(out)]) == 0


# EFFECTIVE GAIN

def shaped_runs(gain, runs=32, count=4096, sigma=0.5, seed=3, tone=True):
    """Runs of white noise of variance sigma^2 shaped by |NTF| at `gain` of the plot's parameters,
    plus a -3 dBFS tone at bin 13."""
    params = plot_model.loop_model.read_parameters(CASES / "params.txt")
    frequency = np.fft.rfftfreq(count, 1 / params["clock_hz"])
    shape = plot_model.loop_model.noise_transfer(params, frequency, quantizer_gain=gain)
    draw = np.random.default_rng(seed)
    found = []
    for _ in range(runs):
        noise = np.fft.irfft(np.fft.rfft(draw.normal(0, sigma, count)) * shape, count)
        found.append(noise + (0.708 * np.sin(2 * np.pi * 13 * np.arange(count) / count) if tone else 0))
    return params, found


@pytest.mark.parametrize("gain", [4.0, 12.0, 40.0])
def test_fit_finds_the_effective_gain_of_shaped_noise(gain):
    params, runs = shaped_runs(gain)
    found, constant, deviation = plot_model.fit_quantizer_gain(params, runs, params["clock_hz"])
    assert found == pytest.approx(gain, rel=0.1)  # a factor of 2 is far outside
    # White noise of variance s^2 gives a Hann power of s^2 sum(w^2) a bin.
    assert constant == pytest.approx(10 * math.log10(0.25 * np.sum(np.hanning(4096) ** 2)), abs=1.0)  # 2x is 3 dB
    # 32 runs of 8 Hann bins a band scatter by about 0.4 dB rms
    assert deviation < 0.8


def test_fit_fails_on_white_noise_and_on_too_little():
    params, runs = shaped_runs(12.0)
    white = [np.random.default_rng(k).normal(0, 0.5, 4096) for k in range(8)]
    with pytest.raises(plot_model.PlotError, match="end of"):
        plot_model.fit_quantizer_gain(params, white, params["clock_hz"])
    with pytest.raises(plot_model.PlotError, match="too few"):
        plot_model.fit_quantizer_gain(params, [run[:128] for run in runs], params["clock_hz"])
    with pytest.raises(plot_model.PlotError, match="unequal"):
        plot_model.fit_quantizer_gain(params, [runs[0], runs[1][:2048]], params["clock_hz"])


def test_model_runs(tmp_path):
    path = tmp_path / "model_out.txt"
    path.write_text("phase0 0110\nphase1 1001\n")
    runs = plot_model.read_model_runs(path)
    assert [list(run) for run in runs] == [[-1.0, 1.0, 1.0, -1.0], [1.0, -1.0, -1.0, 1.0]]
    for text in ["phase0 0110\nphase1 100\n", "", "phase0 0110\nphase1 10a1\n"]:
        path.write_text(text)
        with pytest.raises(plot_model.PlotError):
            plot_model.read_model_runs(path)

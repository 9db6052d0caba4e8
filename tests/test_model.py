import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import loop_model  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slipped_model  # noqa: E402

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_params_ideal.txt"
NOMINAL = CASES / "model_params_nominal.txt"
SOURCE = ROOT / "model" / "sdm_model.sv"

# Slips that a designer could make in the model, each applied by sed to a copy of the source
SLIPS = {
    "bypass_sign": ("the bypass adds the DAC output instead of subtracting it",
                    r's/real wb = p\["bypass_weight"\];/real wb = -p["bypass_weight"];/'),
    "bypass_double": ("the bypass weight is doubled",
                      r's/real wb = p\["bypass_weight"\];/real wb = 2 * p["bypass_weight"];/'),
    "dac_sign": ("the DAC is added to the input instead of subtracted",
                 r"s/mz\[i\]\[D\] = -b_loop\[i\];/mz[i][D] = b_loop[i];/"),
    "dac_double": ("the DAC's feed into the loop filter is doubled",
                   r"s/mz\[i\]\[D\] = -b_loop\[i\];/mz[i][D] = -2 * b_loop[i];/"),
}

NTF_CLOCKS = 2 ** 20
NTF_TONE_BIN = 4001  # 122 kHz
NTF_LEVEL_DBFS = -10.0
NTF_TOP_HZ = 4e6
NTF_BAND_BINS = 2048  # 62.5 kHz
NTF_TOLERANCE_DB = 1.0


# NOISE TRANSFER AND DC DENSITY

def ntf_deviation(folder, model=model_run.MODEL):
    """(largest deviation in dB, effective gain) of the ideal model's bit spectrum from |NTF|^2 of the
    same loop, in bands of 2048 bins of 2^20 clocks from DC to 4 MHz, after fitting the quantizer's
    effective gain and one constant. The tone's lobe and harmonics and the DC bins are left out."""
    params = loop_model.read_parameters(IDEAL)
    rate = params["clock_hz"]
    job = ("loop", "ntf", NTF_LEVEL_DBFS, NTF_TONE_BIN * rate / NTF_CLOCKS, 0.7, 1024, NTF_CLOCKS)
    bits = model_run.run_jobs(IDEAL, [job], folder, model)["ntf"]
    count, _, power = spectrum.hann_power(bits)
    counted = np.ones(len(power), dtype=bool)
    counted[: spectrum.DC_BINS] = False
    for harmonic in range(1, int(NTF_TOP_HZ / rate * count / NTF_TONE_BIN) + 2):
        centre = harmonic * NTF_TONE_BIN
        counted[max(centre - 4, 0) : centre + 5] = False
    starts = range(0, int(NTF_TOP_HZ / rate * count), NTF_BAND_BINS)
    measured = np.array([10 * math.log10(power[s : s + NTF_BAND_BINS][counted[s : s + NTF_BAND_BINS]].mean())
                         for s in starts])
    # |NTF|^2 on every 8th bin of each band is smooth enough for a band's mean
    frequency = np.arange(len(power)) * rate / count
    picks = [np.nonzero(counted[s : s + NTF_BAND_BINS])[0][::8] + s for s in starts]

    def residual(gain):
        ntf = loop_model.noise_transfer(params, frequency[np.concatenate(picks)], quantizer_gain=gain) ** 2
        means, at = [], 0
        for pick in picks:
            means.append(10 * math.log10(ntf[at : at + len(pick)].mean()))
            at += len(pick)
        difference = measured - np.array(means)
        return difference - difference.mean()

    grid = np.exp(np.linspace(math.log(1.0), math.log(100.0), 81))
    best = min(grid, key=lambda gain: np.sqrt(np.mean(residual(gain) ** 2)))
    fine = best * np.exp(np.linspace(-0.06, 0.06, 25))
    best = min(fine, key=lambda gain: np.sqrt(np.mean(residual(gain) ** 2)))
    return float(np.abs(residual(best)).max()), float(best)


DC_INPUTS_V = [0.25, 0.5, -0.25, -0.5]


def dc_density_errors(folder, model=model_run.MODEL):
    """Mean bit less u / dac_level_v for each DC input of the ideal model."""
    params = loop_model.read_parameters(IDEAL)
    jobs = []
    for k, value in enumerate(DC_INPUTS_V):
        level = 20 * math.log10(abs(value) / params["input_gain"])
        jobs.append(("loop", f"dc{k}", level, 0.0, math.copysign(math.pi / 2, value), 1024, 2 ** 16))
    bits = model_run.run_jobs(IDEAL, jobs, folder, model)
    return [float(bits[job[1]].mean() - value / params["dac_level_v"]) for job, value in zip(jobs, DC_INPUTS_V)]


def test_bits_follow_the_noise_transfer(tmp_path):
    deviation, gain = ntf_deviation(tmp_path)
    assert deviation < NTF_TOLERANCE_DB
    assert 3 < gain < 60  # about 1/(rms of the quantizer input)


def test_dc_input_gives_its_bit_density(tmp_path):
    errors = dc_density_errors(tmp_path)
    assert max(abs(error) for error in errors) < 0.01


@pytest.fixture(scope="session")
def slipped_models(tmp_path_factory):
    """Each slip of SLIPS built from a patched copy of the model, once a session, side by side."""
    folder = tmp_path_factory.mktemp("slips")

    def build(name):
        what, expression = SLIPS[name]
        return slipped_model.build(name, what, [expression], folder)

    with ThreadPoolExecutor(len(SLIPS)) as pool:
        return dict(pool.map(build, SLIPS))


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_slips_in_the_bypass_and_dac_are_caught(slip, slipped_models, tmp_path):
    model = slipped_models[slip]
    try:
        deviation = ntf_deviation(tmp_path / "ntf", model)[0]
    except (model_run.ModelError, spectrum.MeasurementError, ValueError):
        deviation = math.inf
    errors = dc_density_errors(tmp_path / "dc", model)
    assert deviation >= NTF_TOLERANCE_DB or max(abs(error) for error in errors) >= 0.01


# OPEN-LOOP RESPONSE

@pytest.mark.parametrize("params_path", [IDEAL, NOMINAL])
def test_ac_jobs_match_the_state_equations(params_path, tmp_path):
    params = loop_model.read_parameters(params_path)
    clocks = 2 ** 16
    bins = [21, 205, 1024, 4096, 20480]  # 10 kHz to 10 MHz, away from f0
    frequencies = [tone * params["clock_hz"] / clocks for tone in bins]
    jobs = [("ac", f"f{k}", frequency, 20000, clocks) for k, frequency in enumerate(frequencies)]
    response = model_run.run_jobs(params_path, jobs, tmp_path)
    expected = loop_model.frequency_response(params, frequencies)
    for job, reference in zip(jobs, expected):
        assert abs(response[job[1]] - reference) < 1e-3 * abs(reference), job


def test_resonance_of_the_finite_opamp_lies_below_the_passive_f0(tmp_path):
    params = loop_model.read_parameters(NOMINAL)
    f0 = model_run.resonance_khz(NOMINAL, tmp_path)
    sweep = np.linspace(0.9, 1.02, 2401) * params["f0_hz"]
    reference = sweep[np.argmax(np.abs(loop_model.frequency_response(params, sweep)))] / 1e3
    assert f0 == pytest.approx(reference, rel=2e-4)
    assert f0 < params["f0_hz"] / 1e3


# BAD INPUT

def run_model(params_path, jobs_text, folder):
    jobs = folder / "jobs.txt"
    jobs.write_text(jobs_text)
    return subprocess.run([str(model_run.MODEL), f"+params={params_path}", f"+jobs={jobs}",
                           f"+out={folder / 'out.txt'}"], capture_output=True, text=True)


def parameter_file(folder, replace=None, drop=None, extra=""):
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name == drop:
            continue
        if replace and name == replace[0]:
            line = f"{name} = {replace[1]}"
        lines.append(line)
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


BAD_PARAMETERS = {
    "garbled value": {"replace": ("gain", "ten")},
    "trailing text": {"replace": ("gain", "10 V")},
    "not finite": {"replace": ("opamp_a0", "1e999")},
    "missing": {"drop": "bypass_weight"},
    "repeated": {"extra": "gain = 10\n"},
    "unknown name": {"extra": "gain_db = 20\n"},
    "no equals sign": {"extra": "fz_hz 2.25e6\n"},
    "out of bounds": {"replace": ("dac_delay_s", "40e-9")},
    "negative": {"replace": ("quantizer_tau_s", "-1e-9")},
}


@pytest.mark.parametrize("case", sorted(BAD_PARAMETERS))
def test_bad_parameter_files_fail(case, tmp_path):
    path = parameter_file(tmp_path, **BAD_PARAMETERS[case])
    result = run_model(path, "ac a 1e5 10 1024\n", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "out.txt").exists() or not (tmp_path / "out.txt").read_text()
    with pytest.raises(loop_model.ParameterError):
        loop_model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    assert run_model(tmp_path / "absent.txt", "ac a 1e5 10 1024\n", tmp_path).returncode != 0
    with pytest.raises(model_run.ModelError):
        model_run.run_jobs(tmp_path / "absent.txt", [("ac", "a", 1e5, 10, 1024)], tmp_path)


BAD_JOBS = [
    "loop a -3 1e5 0.3 10\n",            # a field short
    "loop a -3 1e5 0.3 10 100 7\n",      # a field over
    "loop a -3dB 1e5 0.3 10 100\n",
    "loop a -3 1e5 0.3 -10 100\n",
    "loop a -3 1e5 0.3 10 0\n",
    "loop a -3 20e6 0.3 10 100\n",       # above half the clock
    "ac a 1e5 10\n",
    "ac a 0 10 100\n",
    "sine a 1e5 10 100\n",
    "",
]


@pytest.mark.parametrize("text", BAD_JOBS)
def test_garbled_jobs_fail(text, tmp_path):
    result = run_model(NOMINAL, text, tmp_path)
    assert result.returncode != 0
    assert "Fatal" in result.stdout + result.stderr


def test_driver_reports_the_model_message(tmp_path):
    with pytest.raises(model_run.ModelError, match="garbled loop job"):
        model_run.run_jobs(NOMINAL, [("loop", "a", -3, 1e5, 0.3, 10, 0)], tmp_path)
    with pytest.raises(model_run.ModelError, match="not a job"):
        model_run.run_jobs(NOMINAL, [("loop", "a", -3, 1e5)], tmp_path)


# SWEEP FIGURES

def test_power_mean_weighs_the_worst_tone():
    assert model_run.power_mean([60.0, 60.0]) == pytest.approx(60.0)
    assert model_run.power_mean([60.0, 57.0]) == pytest.approx(-10 * math.log10((1e-6 + 10 ** -5.7) / 2))
    assert model_run.power_mean([57.0, 60.0]) == model_run.power_mean([60.0, 57.0])
    with pytest.raises(model_run.ModelError):
        model_run.power_mean([])
    with pytest.raises(model_run.ModelError):
        model_run.power_mean([60.0, math.nan])


def test_peak_of_sweep_in_both_orders():
    rising = {-5.0: [55.0, 55.0], -4.75: [58.0, 60.0], -4.5: [57.0, 57.5]}
    assert model_run.peak_of_sweep(rising)[0] == -4.75
    falling = {-5.0: [57.0, 57.5], -4.75: [60.0, 58.0], -4.5: [55.0, 55.0]}
    assert model_run.peak_of_sweep(falling)[0] == -4.75
    assert model_run.peak_of_sweep(falling)[1] == pytest.approx(model_run.power_mean([60.0, 58.0]))


def test_peak_at_an_end_of_the_sweep_fails():
    with pytest.raises(model_run.ModelError):
        model_run.peak_of_sweep({-5.0: [50.0], -4.75: [52.0], -4.5: [54.0]})
    with pytest.raises(model_run.ModelError):
        model_run.peak_of_sweep({-5.0: [54.0], -4.75: [52.0], -4.5: [50.0]})
    with pytest.raises(model_run.ModelError):
        model_run.peak_of_sweep({-5.0: [54.0], -4.75: [52.0]})


def test_ideal_loop_peaks_near_sixty_db(tmp_path):
    sweep = model_run.Sweep(IDEAL, tmp_path)
    level, value, spurs = sweep.peak("peak", model_run.peak_tones(sweep.params))
    assert 58 < value < 63
    assert -6 < level < -2
    assert len(spurs) == len(model_run.PEAK_BINS)
    sweep.write_csv(tmp_path / "model_sweep.csv")
    lines = (tmp_path / "model_sweep.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by model/model_run.py")
    assert lines[1] == "set,level_dbfs,freq_hz,phase_rad,sndr_db,sfdr_db"
    assert len(lines) == 2 + len(sweep.rows)


def test_figures_of_the_nominal_file(tmp_path):
    bench = (13 * 32e6 / 4096, -3.0, 0.5, 64, 4096)  # bin-centred, as the transistor bench
    result = model_run.figures(NOMINAL, tmp_path, bench=bench)
    assert set(result) == {"sndr_peak_db", "peak_level_dbfs", "sfdr_db", "sndr_tone_db", "sndr_450k_db",
                           "f0_khz", "sndr_bench_db"}
    assert 58 < result["sndr_peak_db"] < 63
    assert result["sndr_peak_db"] <= result["sndr_tone_db"] + 3
    assert 45 < result["sndr_bench_db"] < 66  # one tone of 4096 clocks scatters by about 1.5 dB
    assert result["f0_khz"] == pytest.approx(model_run.resonance_khz(NOMINAL, tmp_path / "again"))
    lines = (tmp_path / "model_sweep.csv").read_text().splitlines()
    sets = {line.split(",")[0] for line in lines[2:]}
    assert sets == {"peak", "tone100", "tone450", "bench"}

"""The third-order loop of sdm3: its state equations and sampling (model/loop3_model.py) against the
closed form, the compiled model at ORDER 3 against both, and slips in the Rc'-Cc' path and the
integrator's sign."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import residue

ROOT = Path(__file__).resolve().parents[1]
for folder in [ROOT / "model", ROOT / "benches", Path(__file__).resolve().parent]:
    sys.path.insert(0, str(folder))
import loop3_model  # noqa: E402
import model_run  # noqa: E402
import slipped_model  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model3_params_ideal.txt"
DESIGN = ROOT / "model" / "sdm3_loop.txt"
MODEL3 = ROOT / "build" / "model3" / "sdm3_model"
FREQUENCIES = [1e3, 30e3, 100e3, 250e3, 500e3, 1e6, 3e6, 9e6, 15.9e6]


# CLOSED FORM

def polynomial(*factors):
    """Product of polynomials given as coefficient lists, highest power first."""
    result = np.array([1.0])
    for factor in factors:
        result = np.polymul(result, factor)
    return result


def transfer(p, source="d"):
    """(numerator, denominator) of y/source with ideal op-amps, highest power first:
    y/d = Gc Hc wI/(s + wL) + G2 (1 + s/wx)/(1 + s^2/w0^2),  y/u = -kin Gc Hc wI/(s + wL),
    wL = 2 pi integrator_leak_hz."""
    w0, wi = 2 * math.pi * p["f0_hz"], 2 * math.pi * p["integrator_hz"]
    leak = 2 * math.pi * p["integrator_leak_hz"]
    wx, wp, rho = math.sqrt(3) * w0, 2 * math.pi * p["coupling_pole_hz"], p["coupling_cross"]
    resonance = [1 / w0 ** 2, 0.0, 1.0]
    coupling_num = p["coupling_gain"] * wi * polynomial([1 / wx, 1.0], [(1 - rho) / wp, 1.0])
    coupling_den = polynomial([1.0, leak], [1 / wp, 1.0], resonance)
    if source == "u":
        return -p["input_gain"] * coupling_num, coupling_den
    dac_num = p["dac_gain"] * np.array([1 / wx, 1.0])
    numerator = np.polyadd(polynomial(coupling_num, resonance), polynomial(dac_num, coupling_den))
    return numerator, polynomial(coupling_den, resonance)


def closed_loop_response(p, frequency):
    """L(z) of the ideal loop from partial fractions of y/d: each pole p with residue r steps as
    (r/p)(exp(p t) - 1), the pole at zero as r t; an NRZ pulse from tau to T + tau sampled at the
    edges, summed as geometric series, plus the bypass w at edge 1."""
    numerator, denominator = transfer(p)
    residues, poles, direct = residue(numerator, denominator)
    assert not len(direct)
    period, delay, weight = 1 / p["clock_hz"], p["dac_delay_s"], p["bypass_weight"]

    def step(t):
        return sum((r * t if abs(q) < 1e-6 else r / q * (np.exp(q * t) - 1)) for r, q in zip(residues, poles))

    first = step(period - delay) + weight
    result = []
    for f in np.atleast_1d(frequency):
        z = np.exp(2j * math.pi * f * period)
        tail = 0.0
        for r, q in zip(residues, poles):
            if abs(q) < 1e-6:
                tail += r * period * z ** -2 / (1 - 1 / z)
            else:
                amount = r / q * np.exp(-q * delay) * (1 - np.exp(-q * period))
                ratio = np.exp(q * period) / z
                tail += amount * ratio ** 2 / (1 - ratio)
        result.append(first / z + tail)
    return np.array(result)


# A conductance across Cint of either sign: the transistor loop filter's fit gives one of -1.4 kHz
LEAKS = [0.0, -1414.0, 1000.0]


@pytest.mark.parametrize("leak", LEAKS)
def test_open_loop_matches_the_closed_form(leak):
    p = dict(loop3_model.read_parameters(IDEAL), integrator_leak_hz=leak)
    s = 2j * math.pi * np.array(FREQUENCIES)
    for source in ["d", "u"]:
        numerator, denominator = transfer(p, source)
        expected = np.polyval(numerator, s) / np.polyval(denominator, s)
        found = loop3_model.frequency_response(p, FREQUENCIES, source)
        assert np.allclose(found, expected, rtol=1e-5), source


@pytest.mark.parametrize("leak", LEAKS)
def test_noise_transfer_matches_the_closed_form(leak):
    p = dict(loop3_model.read_parameters(IDEAL), integrator_leak_hz=leak)
    for gain in [1.0, 1 / loop3_model.LOOP_SCALE]:
        expected = 1 / np.abs(1 + gain * closed_loop_response(p, FREQUENCIES))
        assert np.allclose(loop3_model.noise_transfer(p, FREQUENCIES, gain), expected, rtol=1e-4)


def test_noise_transfer_follows_the_delay_and_the_bypass():
    p = loop3_model.read_parameters(IDEAL)
    frequency = [1e6, 3e6, 9e6]
    gain = 1 / loop3_model.LOOP_SCALE
    for change in [{"dac_delay_s": 0.4 / p["clock_hz"]}, {"bypass_weight": 0.05}]:
        q = dict(p, **change)
        moved = loop3_model.noise_transfer(q, frequency, gain)
        assert np.allclose(moved, 1 / np.abs(1 + gain * closed_loop_response(q, frequency)), rtol=1e-4)
        assert not np.allclose(moved, loop3_model.noise_transfer(p, frequency, gain), rtol=0.05)


def test_ideal_loop_is_the_target_ntf():
    """The ideal file's loop is pydsm's NTF: zeros on the unit circle at DC and 387.3 kHz, and the
    out-of-band gain 1.40 at the normalised quantizer gain."""
    p = loop3_model.read_parameters(IDEAL)
    assert loop3_model.out_of_band_gain(p) == pytest.approx(1.40, abs=1e-4)
    assert loop3_model.noise_transfer(p, [387.2983e3], 1 / loop3_model.LOOP_SCALE)[0] < 1e-4
    from pydsm.delsig import synthesizeNTF

    zeros, poles, _ = synthesizeNTF(3, 32, 1, 1.40, 0)
    z = np.exp(2j * math.pi * np.array(FREQUENCIES[1:]) / p["clock_hz"])
    target = np.abs(np.polyval(np.poly(zeros), z) / np.polyval(np.poly(poles), z))
    found = loop3_model.noise_transfer(p, FREQUENCIES[1:], 1 / loop3_model.LOOP_SCALE)
    assert np.allclose(found, target, rtol=1e-4)


# PARAMETER FILES

def test_bad_parameters_fail(tmp_path):
    text = IDEAL.read_text()
    cases = {
        "missing": re.sub(r"^coupling_cross = .*\n", "", text, flags=re.M),
        "unknown": text + "dac_cross = 0.1\n",
        "fraction": text.replace("overload_run = 0", "overload_run = 1.5"),
        "reset_without_clocks": text.replace("overload_run = 0", "overload_run = 16"),
        "negative_gain": re.sub(r"^dac_gain = .*$", "dac_gain = -1.6", text, flags=re.M),
        "second_order_file": (CASES / "model_params_ideal.txt").read_text(),
    }
    for name, content in cases.items():
        assert content != text, name
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(loop3_model.ParameterError):
            loop3_model.read_parameters(path)


# THE COMPILED MODEL AT ORDER 3

@pytest.mark.parametrize("leak", [0.0, 1000.0])
def test_compiled_model_follows_the_state_equations(leak, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(DESIGN.read_text().replace("integrator_leak_hz = 0.0", f"integrator_leak_hz = {leak!r}"))
    p = loop3_model.read_parameters(path)
    assert p["integrator_leak_hz"] == leak
    clocks = 2 ** 16
    frequencies = [tone * p["clock_hz"] / clocks for tone in [21, 205, 1024, 4096, 20480]]
    jobs = [("ac", f"f{k}", f, 40000, clocks) for k, f in enumerate(frequencies)]
    response = model_run.run_jobs(path, jobs, tmp_path, MODEL3)
    expected = loop3_model.frequency_response(p, frequencies, "u")
    for job, reference in zip(jobs, expected):
        assert abs(response[job[1]] - reference) < 1e-3 * abs(reference), job


@pytest.mark.parametrize("leak", [0.0, -1414.0])
def test_compiled_model_gives_the_bits_of_the_python_steps(leak, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(DESIGN.read_text().replace("integrator_leak_hz = 0.0", f"integrator_leak_hz = {leak!r}"))
    p = loop3_model.read_parameters(path)
    jobs = [("loop", "tone", -3.5, 80078.125, 0.3, 0, 3000),
            ("burst", "burst", 200, 0.0, -3.5, 80078.125, 0.3, 0, 3000)]
    bits = model_run.run_jobs(path, jobs, tmp_path, MODEL3)
    assert np.array_equal(bits["tone"], loop3_model.simulate(p, -3.5, 80078.125, 0.3, 3000)[0])
    assert np.array_equal(bits["burst"], loop3_model.simulate(p, -3.5, 80078.125, 0.3, 3000, burst=(200, 0.0))[0])
    # the burst runs into the reset: without it the bits differ
    assert not np.array_equal(bits["burst"], bits["tone"])


def test_compiled_model_rejects_a_second_order_file(tmp_path):
    with pytest.raises(model_run.ModelError, match="not a parameter line|missing"):
        model_run.run_jobs(CASES / "model_params_ideal.txt", [("loop", "a", -6.0, 1e5, 0.1, 0, 10)], tmp_path, MODEL3)


def test_pydsm_target_gives_the_model_bits_statistics(tmp_path):
    """The ideal model and pydsm's simulateDSM on the target NTF: the same power-mean SNDR over the
    8 peak tones at -6 dBFS within 1 dB, and the same noise per bin from 2 to 8 MHz within 0.3 dB."""
    from pydsm.delsig import simulateDSM, synthesizeNTF

    p = loop3_model.read_parameters(IDEAL)
    ntf = synthesizeNTF(3, 32, 1, 1.40, 0)
    tones = model_run.peak_tones(p)
    jobs = [("loop", f"t{k}", -6.0, f, phase, 1024, 2 ** 16) for k, (f, phase) in enumerate(tones)]
    bits = model_run.run_jobs(IDEAL, jobs, tmp_path, MODEL3)
    model_sndr, target_sndr, model_floor, target_floor = [], [], [], []
    for k, (f, phase) in enumerate(tones):
        n = np.arange(1024 + 2 ** 16)
        target = simulateDSM(10 ** (-6 / 20) * np.sin(2 * math.pi * f / p["clock_hz"] * n + phase), ntf)[0][1024:]
        model_sndr.append(spectrum.sndr(bits[f"t{k}"], p["clock_hz"], 500e3)[0])
        target_sndr.append(spectrum.sndr(target, p["clock_hz"], 500e3)[0])
        model_floor.append(spectrum.band_floor(bits[f"t{k}"], p["clock_hz"], 2e6, 8e6))
        target_floor.append(spectrum.band_floor(target, p["clock_hz"], 2e6, 8e6))
    assert model_run.power_mean(model_sndr) == pytest.approx(model_run.power_mean(target_sndr), abs=1.0)
    assert np.mean(model_floor) == pytest.approx(np.mean(target_floor), abs=0.3)


# Slips in the compiled model, each applied by sed to a copy of the source and built at ORDER 3
SLIPS3 = {
    "cc_same_side": ("Cc' into the same-side virtual ground",
                     [r"s/k\[1\] = '{0.0, ccx + 2 \* cr, cr, -ccx};/k[1] = '{0.0, ccx + 2 * cr, cr, ccx};/",
                      r"s/k\[3\] = '{0.0, -ccx, 0.0, ccx};/k[3] = '{0.0, ccx, 0.0, ccx};/"]),
    "integrator_sign": ("the integrator's path into the resonator with the wrong sign",
                        [r"s/conductance\[1\] = '{0.0, -1 \/ rc,/conductance[1] = '{0.0, 1 \/ rc,/",
                         r"s/conductance\[3\] = '{0.0, 1 \/ rcx,/conductance[3] = '{0.0, -1 \/ rcx,/"]),
}


@pytest.fixture(scope="session")
def slipped_models3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slips3")

    def build(name):
        what, expressions = SLIPS3[name]
        return slipped_model.build(name, what, expressions, folder, "model3", "MODEL3_DIR", "sdm3_model")

    with ThreadPoolExecutor(len(SLIPS3)) as pool:
        return dict(pool.map(build, SLIPS3))


@pytest.mark.parametrize("slip", sorted(SLIPS3))
def test_slips_in_the_compiled_integrator_paths_are_caught(slip, slipped_models3, tmp_path):
    p = loop3_model.read_parameters(DESIGN)
    clocks = 2 ** 14
    frequencies = [tone * p["clock_hz"] / clocks for tone in [41, 205, 1024]]
    jobs = [("ac", f"f{k}", f, 40000, clocks) for k, f in enumerate(frequencies)]
    response = model_run.run_jobs(DESIGN, jobs, tmp_path, slipped_models3[slip])
    expected = loop3_model.frequency_response(p, frequencies, "u")
    assert any(abs(response[job[1]] - reference) > 0.01 * abs(reference) for job, reference in zip(jobs, expected))

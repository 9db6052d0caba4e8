import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model  # noqa: E402
import model_fit  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_fit"

# A loop filter unlike the design's start, near what the bench fitted at tt
TRUTH = {"f0_hz": 296.0e3, "fx_hz": 511.4e3, "fz_hz": 2.254e6, "gain": 9.89, "opamp_a0": 6192.0,
         "opamp_gbw_hz": 117.3e6}
WIDE = np.logspace(3, math.log10(30e6), 225)
FINE = np.logspace(math.log10(150e3), math.log10(550e3), 452)


def response(parameters, frequency):
    return loop_model.frequency_response(dict(parameters, clock_hz=32e6), frequency)


def sweeps(parameters):
    return [(WIDE, response(parameters, WIDE)), (FINE, response(parameters, FINE))]


# LOOP FILTER FIT

@pytest.mark.parametrize("scale", [0.75, 1.3])
def test_fit_recovers_known_parameters_from_far_starts(scale):
    start = {name: value * scale for name, value in TRUTH.items()}
    fitted, misfit = model_fit.fit_loop(sweeps(TRUTH), start)
    for name in model_fit.FITTED:
        assert fitted[name] == pytest.approx(TRUTH[name], rel=0.005), name
    assert misfit < 0.01


def test_fit_from_the_design_start_at_a_low_code():
    # Code 3 moves the passive resonance up by a quarter; the truth sits at 1.25 of the design's.
    truth = dict(TRUTH, f0_hz=360e3, fx_hz=624e3)
    fitted, _ = model_fit.fit_loop(sweeps(truth), model_fit.start_values(3))
    for name in model_fit.FITTED:
        assert fitted[name] == pytest.approx(truth[name], rel=0.005), name


def test_start_values_follow_the_capacitance():
    assert model_fit.start_values(12)["f0_hz"] == pytest.approx(288.7e3)
    # 2.546 pF at code 12 against 2.433 pF at code 10
    assert model_fit.start_values(10)["f0_hz"] == pytest.approx(288.7e3 * 2.546 / 2.433, rel=1e-3)
    assert model_fit.start_values(10)["fx_hz"] == pytest.approx(math.sqrt(3) * model_fit.start_values(10)["f0_hz"])
    with pytest.raises(model_fit.FitError):
        model_fit.start_values(32)


def test_gain_error_goes_to_the_gain():
    scaled = [(f, 1.01 * v) for f, v in sweeps(TRUTH)]
    fitted, misfit = model_fit.fit_loop(scaled, TRUTH)
    assert fitted["gain"] == pytest.approx(1.01 * TRUTH["gain"], rel=1e-3)
    assert misfit < 0.01


def test_misfit_reads_a_phase_error():
    # 0.01 rad over the wide sweep alone is 1% over half the weight, 0.71% rms if the fit took none of it.
    tilted = [(WIDE, response(TRUTH, WIDE) * np.exp(0.01j)), (FINE, response(TRUTH, FINE))]
    _, misfit = model_fit.fit_loop(tilted, TRUTH)
    assert 0.3 < misfit < 0.72


def test_response_that_no_parameters_fit_fails():
    # An extra pole at 1 MHz and a delay of 20 ns are nothing the loop filter's model holds.
    extra = lambda f: np.exp(-2j * math.pi * f * 20e-9) / (1 + 1j * f / 1e6)
    bad = [(WIDE, response(TRUTH, WIDE) * extra(WIDE)), (FINE, response(TRUTH, FINE) * extra(FINE))]
    with pytest.raises(model_fit.FitError, match="misfit"):
        model_fit.fit_loop(bad, TRUTH)


def test_start_outside_the_bounds_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_loop(sweeps(TRUTH), dict(TRUTH, fz_hz=400e3))


# AC FILES

def write_sweep(path, frequency, value):
    path.write_text("".join(f" {f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(frequency, value)))


def test_read_response_round_trip(tmp_path):
    value = response(TRUTH, WIDE)
    write_sweep(tmp_path / "ac.txt", WIDE, value)
    frequency, read = model_fit.read_response(tmp_path / "ac.txt", 1e3, 30e6)
    assert np.allclose(frequency, WIDE, rtol=1e-8) and np.allclose(read, value, rtol=1e-8)


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_short.txt", "ac_two_columns.txt", "no_such_file.txt"])
def test_bad_ac_file_fails(name):
    with pytest.raises(model_fit.FitError):
        model_fit.read_response(CASES / name, 1e3, 30e6)


def test_sparse_or_falling_sweep_fails(tmp_path):
    sparse = WIDE[::32]  # 8 points over 4.5 decades, first and last kept
    write_sweep(tmp_path / "sparse.txt", sparse, response(TRUTH, sparse))
    with pytest.raises(model_fit.FitError, match="points"):
        model_fit.read_response(tmp_path / "sparse.txt", 1e3, 30e6)
    write_sweep(tmp_path / "falling.txt", WIDE[::-1], response(TRUTH, WIDE[::-1]))
    with pytest.raises(model_fit.FitError, match="rising"):
        model_fit.read_response(tmp_path / "falling.txt", 1e3, 30e6)


# INPUT, QUANTIZER AND BYPASS

def drives(input_gain=1.0027, gain=0.9688, weight=0.0319, tau=0.4e-9, sign=1):
    """y and q of the input drive (u = 1 V) and the DAC drive (d = 1 V), with q = -G (y + w d) / (1 + s tau)."""
    h = response(TRUTH, WIDE)
    y_u, y_d = input_gain * h, -h
    pole = 1 / (1 + 2j * math.pi * WIDE * tau)
    q_u = -sign * gain * y_u * pole
    q_d = -sign * gain * (y_d + weight) * pole
    return y_u, q_u, y_d, q_d


@pytest.mark.parametrize("gain, weight", [(0.9688, 0.0319), (0.8, 0.064), (0.9688, -0.0319)])
def test_quantizer_gain_and_bypass_weight(gain, weight):
    y_u, q_u, y_d, q_d = drives(gain=gain, weight=weight)
    found_gain, found_weight = model_fit.quantizer(WIDE, y_u, q_u, y_d, q_d)
    assert found_gain == pytest.approx(gain, rel=1e-4)
    assert found_weight == pytest.approx(weight, rel=1e-3)


def test_quantizer_of_swapped_sign_fails():
    y_u, q_u, y_d, q_d = drives(sign=-1)
    with pytest.raises(model_fit.FitError, match="sign"):
        model_fit.quantizer(WIDE, y_u, q_u, y_d, q_d)


def test_input_gain():
    y_u, _, y_d, _ = drives(input_gain=1.04)
    assert model_fit.input_gain(WIDE, y_u, y_d) == pytest.approx(1.04, rel=1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.input_gain(WIDE, -y_u, y_d)


@pytest.mark.parametrize("tau", [0.4e-9, 0.9e-9])
def test_quantizer_pole(tau):
    _, _, y_d, q_d = drives(tau=tau)
    assert model_fit.quantizer_tau(WIDE, y_d, q_d, 0.9688, 0.0319) == pytest.approx(tau, rel=1e-3)


def test_quantizer_without_pole_reads_zero():
    _, _, y_d, q_d = drives(tau=0.0)
    assert model_fit.quantizer_tau(WIDE, y_d, q_d, 0.9688, 0.0319) == 0.0


def test_quantizer_zero_in_place_of_pole_fails():
    _, _, y_d, _ = drives()
    q_d = -0.9688 * (y_d + 0.0319) * (1 + 2j * math.pi * WIDE * 0.4e-9)
    with pytest.raises(model_fit.FitError, match="no pole"):
        model_fit.quantizer_tau(WIDE, y_d, q_d, 0.9688, 0.0319)


def test_low_band_needs_points():
    y_u, q_u, y_d, q_d = drives()
    chosen = WIDE > 20e3
    with pytest.raises(model_fit.FitError, match="fewer than three"):
        model_fit.quantizer(WIDE[chosen], y_u[chosen], q_u[chosen], y_d[chosen], q_d[chosen])

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model  # noqa: E402

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_params_ideal.txt"
NOMINAL = CASES / "model_params_nominal.txt"


def ideal_ntf(p, frequency, quantizer_gain=1.0):
    """|NTF| of the ideal resonator H(s) = -g (1 + s/wz)/(1 + s^2/w0^2), from its step response
    S(t) = -g (1 - cos w0 t + (w0/wz) sin w0 t) and geometric sums of its sampled ringing."""
    gain, w0, wz = p["gain"], 2 * math.pi * p["f0_hz"], 2 * math.pi * p["fz_hz"]
    period, delay, weight = 1 / p["clock_hz"], p["dac_delay_s"], p["bypass_weight"]

    def step(t):
        return -gain * (1 - math.cos(w0 * t) + w0 / wz * math.sin(w0 * t)) if t > 0 else 0.0

    # y for a DAC pulse of 1 V (e = -1 V) from delay to T + delay; quantizer input -(y + w d)
    y1 = -step(period - delay)
    r1 = -(y1 + weight)
    # For k >= 2: y_k = Re(C p^k), p = exp(j w0 T)
    alpha, beta = w0 * delay, w0 * (period + delay)
    c = gain * (cmath.exp(-1j * beta) - cmath.exp(-1j * alpha)
                - 1j * w0 / wz * (cmath.exp(-1j * alpha) - cmath.exp(-1j * beta)))
    pole = cmath.exp(1j * w0 * period)
    result = []
    for f in np.atleast_1d(frequency):
        z = cmath.exp(2j * math.pi * f * period)
        tail = sum(0.5 * coefficient * (root / z) ** 2 / (1 - root / z)
                   for coefficient, root in [(c, pole), (c.conjugate(), pole.conjugate())])
        response = r1 / z - tail
        result.append(1 / abs(1 - quantizer_gain * response))
    return np.array(result)


def test_noise_transfer_of_the_ideal_resonator():
    p = loop_model.read_parameters(IDEAL)
    frequency = [1e3, 100e3, 200e3, 400e3, 500e3, 1e6, 3e6, 9e6, 15.9e6]
    expected = ideal_ntf(p, frequency)
    assert np.allclose(loop_model.noise_transfer(p, frequency), expected, rtol=1e-3)


def test_noise_transfer_follows_the_delay_and_the_bypass():
    # At the loop's own effective gain (about 16) a moved DAC edge or a changed bypass weight moves
    # the NTF out of band by far more than the agreement asked of the closed form.
    p = loop_model.read_parameters(IDEAL)
    frequency = [1e6, 3e6, 9e6]
    gain = 16.0
    for change in [{"dac_delay_s": 0.3 / p["clock_hz"]}, {"bypass_weight": 0.066}, {"bypass_weight": -0.033}]:
        q = dict(p, **change)
        moved = loop_model.noise_transfer(q, frequency, quantizer_gain=gain)
        assert np.allclose(moved, ideal_ntf(q, frequency, gain), rtol=1e-3)
        assert not np.allclose(moved, loop_model.noise_transfer(p, frequency, quantizer_gain=gain), rtol=0.1)


def test_noise_transfer_at_dc_and_at_the_resonance():
    p = loop_model.read_parameters(IDEAL)
    # L(1) = g + w: the filter's DC gain over one pulse plus the bypass
    assert loop_model.noise_transfer(p, 0.0)[0] == pytest.approx(1 / (1 + p["gain"] + p["bypass_weight"]), rel=1e-4)
    assert loop_model.noise_transfer(p, p["f0_hz"])[0] < 1e-4


def test_noise_transfer_scales_with_the_effective_gain_in_band():
    p = loop_model.read_parameters(NOMINAL)
    one, ten = loop_model.noise_transfer(p, 100e3)[0], loop_model.noise_transfer(p, 100e3, quantizer_gain=10)[0]
    assert ten == pytest.approx(one / 10, rel=0.1)


def test_a_fast_quantizer_node_changes_nothing():
    p = loop_model.read_parameters(NOMINAL)
    frequency = [50e3, 450e3, 2e6, 12e6]
    gain = 16.0
    fast = loop_model.noise_transfer(dict(p, quantizer_tau_s=1e-14), frequency, quantizer_gain=gain)
    algebraic = loop_model.noise_transfer(dict(p, quantizer_tau_s=0.0), frequency, quantizer_gain=gain)
    assert np.allclose(fast, algebraic, rtol=1e-3)
    slow = loop_model.noise_transfer(dict(p, quantizer_tau_s=5e-9), frequency, quantizer_gain=gain)
    assert not np.allclose(slow, algebraic, rtol=0.1)

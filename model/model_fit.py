"""Parameters of the real-number model from the transistor loop filter's AC responses.

The loop filter's six parameters are fitted to y/e = -y/d of the DAC-driven sweeps by least squares on
the log of the complex ratio of model to measurement (its real part the gain error in neper, its
imaginary part the phase error in radian). The input gain, the quantizer's gain, the bypass weight
and the quantizer node's pole come from the two drives' y and q = v(qp) - v(qn).
"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_model  # noqa: E402
import spectrum  # noqa: E402

FITTED = ["f0_hz", "fx_hz", "fz_hz", "gain", "opamp_a0", "opamp_gbw_hz"]
F0_DESIGN_HZ = 288.7e3
NOMINAL_CODE = 12
BANK_BASE_F = 1.868e-12  # trimmed capacitor at code 0 (trim_bank, default plate)
BANK_UNIT_F = 56.5e-15  # one code step

# The fit's rms misfit, in percent of |y/e| (a gain error of 1% or a phase error of 0.01 rad each
# count as 1%), with the wide and the fine sweep weighted alike. At tt, 2% is what the fitted loop
# gives with its resonance alone moved by 0.3%, a tenth of the model's f0 row, or its gain alone by
# 2%; the fit itself left 0.39%, most of it above 10 MHz, where the op-amp's second pole and the
# resistors' distributed capacitance, which the model leaves out, act.
MISFIT_LIMIT_PCT = 2.0

LOW_FREQUENCY_HZ = 10e3  # below this the ratios of the two drives are read
POLE_BAND_HZ = (3e6, 30e6)  # where the quantizer node's pole is read
POLE_RESOLUTION = 1e-3  # smallest omega*tau at the band's top that counts as a pole


class FitError(Exception):
    pass


def read_response(path, low_hz=None, high_hz=None, per_decade=5):
    """(frequency, complex value) from an ngspice wrdata AC file of one complex vector. The sweep must
    rise, reach low_hz and high_hz within 1%, and hold per_decade points a decade or more."""
    try:
        rows = spectrum.read_columns(path, 3)
    except spectrum.MeasurementError as error:
        raise FitError(str(error)) from None
    frequency = rows[:, 0]
    value = rows[:, 1] + 1j * rows[:, 2]
    name = Path(path).name
    if len(frequency) < 3 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name}: frequencies not rising from above zero")
    if low_hz is not None and frequency[0] > 1.01 * low_hz:
        raise FitError(f"{name}: starts at {frequency[0]:.4g} Hz, above {low_hz:.4g} Hz")
    if high_hz is not None and frequency[-1] < 0.99 * high_hz:
        raise FitError(f"{name}: ends at {frequency[-1]:.4g} Hz, below {high_hz:.4g} Hz")
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) < per_decade * decades:
        raise FitError(f"{name}: {len(frequency)} points over {decades:.2f} decades")
    if np.any(np.abs(value) == 0):
        raise FitError(f"{name}: zero response")
    return frequency, value


def start_values(code):
    """The design's loop filter at a trim code: f0 goes as 1/C, and fx with it; the rest are design values."""
    if not 0 <= code < 32:
        raise FitError(f"code {code} out of range")
    f0 = F0_DESIGN_HZ * (BANK_BASE_F + NOMINAL_CODE * BANK_UNIT_F) / (BANK_BASE_F + code * BANK_UNIT_F)
    return {"f0_hz": f0, "fx_hz": math.sqrt(3) * f0, "fz_hz": 2.25e6, "gain": 10.0,
            "opamp_a0": 1000.0, "opamp_gbw_hz": 200e6}


def unpack(x, start, clock_hz):
    """Parameters from the fit's variables: the log of each over its start, with fz held above fx
    through the log of fz/fx - 1."""
    p = {"clock_hz": clock_hz}
    for k, name in enumerate(FITTED):
        if name != "fz_hz":
            p[name] = start[name] * math.exp(x[k])
    ratio = start["fz_hz"] / start["fx_hz"] - 1
    p["fz_hz"] = p["fx_hz"] * (1 + ratio * math.exp(x[FITTED.index("fz_hz")]))
    return p


def fit_loop(sweeps, start, clock_hz=32e6):
    """Fits loop_model.frequency_response (y/e) to one or more sweeps [(frequency, y/e)], each sweep
    weighted to count as much as any other whatever its number of points.

    Returns (parameters, rms misfit in percent). Fails when the solver does not converge, when the
    start lies outside the model's bounds, or when the misfit exceeds MISFIT_LIMIT_PCT.
    """
    if not sweeps:
        raise FitError("no sweep to fit")
    if not all(start[name] > 0 for name in FITTED) or not start["fz_hz"] > start["fx_hz"]:
        raise FitError("the start values are outside the model's bounds")
    frequency = np.concatenate([np.asarray(f, dtype=float) for f, _ in sweeps])
    measured = np.concatenate([np.asarray(v, dtype=complex) for _, v in sweeps])
    weight = np.concatenate([np.full(len(f), 1 / math.sqrt(len(sweeps) * len(f))) for f, _ in sweeps])

    def residuals(x):
        model = loop_model.frequency_response(unpack(x, start, clock_hz), frequency)
        error = np.log(model / measured) * weight
        return np.concatenate([error.real, error.imag])

    with np.errstate(all="ignore"):
        try:
            result = least_squares(residuals, np.zeros(len(FITTED)), method="trf", x_scale=1.0, max_nfev=400)
        except (ValueError, np.linalg.LinAlgError) as error:
            raise FitError(f"the fit failed: {error}") from None
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise FitError(f"the fit did not converge: {result.message}")
    misfit = 100 * math.sqrt(np.sum(result.fun ** 2))
    if misfit > MISFIT_LIMIT_PCT:
        raise FitError(f"the fit's rms misfit is {misfit:.3g}%, above {MISFIT_LIMIT_PCT}%")
    parameters = unpack(result.x, start, clock_hz)
    return {name: parameters[name] for name in FITTED}, misfit


def low_band(frequency, *responses, below_hz=LOW_FREQUENCY_HZ):
    """The responses at the frequencies below below_hz, of which there must be three or more."""
    frequency = np.asarray(frequency, dtype=float)
    for response in responses:
        if len(response) != len(frequency):
            raise FitError("responses of unequal length")
    chosen = frequency < below_hz
    if np.count_nonzero(chosen) < 3:
        raise FitError(f"fewer than three points below {below_hz:.4g} Hz")
    return [np.asarray(response)[chosen] for response in responses]


def input_gain(frequency, y_input, y_dac):
    """y/u over -(y/d) at low frequency, both drives of 1 V; the imaginary part must vanish there."""
    y_u, y_d = low_band(frequency, y_input, y_dac)
    ratio = y_u / -y_d
    if np.max(np.abs(ratio.imag)) > 0.01 * np.mean(np.abs(ratio)):
        raise FitError("the input and DAC transfers differ in phase at low frequency")
    gain = float(np.mean(ratio.real))
    if not gain > 0:
        raise FitError(f"input gain {gain:.4g} is not positive")
    return gain


def quantizer(frequency, y_input, q_input, y_dac, q_dac):
    """(quantizer gain G, bypass weight w) of q = -G (y + w d) at low frequency: G from the input
    drive (d = 0), then w from the DAC drive (d = 1 V)."""
    y_u, q_u, y_d, q_d = low_band(frequency, y_input, q_input, y_dac, q_dac)
    gain = -q_u / y_u
    weight = -q_d / gain - y_d
    if np.max(np.abs(gain.imag)) > 1e-3 * np.mean(np.abs(gain)) or np.max(np.abs(weight.imag)) > 0.05 * np.mean(np.abs(weight)):
        raise FitError("q is not a resistive sum of y and d at low frequency")
    gain, weight = float(np.mean(gain.real)), float(np.mean(weight.real))
    if not gain > 0:
        raise FitError(f"quantizer gain {gain:.4g} is not positive: q follows y with the wrong sign")
    return gain, weight


def quantizer_tau(frequency, y_dac, q_dac, gain, weight, band=POLE_BAND_HZ):
    """Time constant of one pole in q = -G (y + w d) / (1 + s tau), from the DAC drive in band.

    With r = -G (y + w d) / q, r - 1 = j omega tau: tau is fitted to the imaginary part by least
    squares. The real part, and an imaginary part that is no single pole, fail. Returns 0 when
    omega tau at the band's top stays under POLE_RESOLUTION, where no pole is resolved.
    """
    frequency = np.asarray(frequency, dtype=float)
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise FitError(f"fewer than three points from {band[0]:.3g} to {band[1]:.3g} Hz")
    omega = 2 * math.pi * frequency[chosen]
    excess = -gain * (np.asarray(y_dac)[chosen] + weight) / np.asarray(q_dac)[chosen] - 1
    tau = float(np.sum(omega * excess.imag) / np.sum(omega ** 2))
    top = omega[-1] * abs(tau)
    if top < POLE_RESOLUTION:
        return 0.0
    if tau < 0:
        raise FitError(f"q leads y + w d by {top:.3g} rad at {frequency[chosen][-1]:.3g} Hz: no pole")
    misfit = np.max(np.abs(excess.imag - omega * tau))
    if misfit > 0.3 * top or np.max(np.abs(excess.real)) > 0.3 * top + top ** 2:
        raise FitError("q's excess phase over y + w d is no single pole")
    return tau

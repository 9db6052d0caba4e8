"""State equations of the loop filter, shared by the real-number model's bench, its fit and its tests.

The loop filter is the CXX resonator of one op-amp (architecture, Loop filter), written as its
differential half-circuit. R2 = R3 = R0/2 and C1 = C2 = C3 = Cr = 2C/sqrt(3) give the passive
resonance f0 = 1/(2 pi R0 C); Rin = Ri; the two Rx-Cx branches (the DAC's and the input's) into the
opposite virtual ground have the pole fx = 1/(2 pi Rx Cx) and move the feed-in zero to
fz = f*x = fx/(1 - Ri/Rx). Only ratios of R and products RC matter, so Ri is taken as 1 ohm.

States, differential: g (virtual grounds, vga - vgb), m (midpoints, ma - mb), x (sum of the two
Rx-Cx midpoints) and o (outputs, outp - outn = y). Input e = u - d, the differential input less the
DAC's differential output. Kirchhoff's law at the three nodes, doubled to differential quantities:

    g:  (e - 2g)/Ri + (m - g)/R2 + Cx (x' - 2g') + Cr (o' - 2g' - m') = 0
    m:  (g - m)/R2 + (o - m)/R3 - Cr (g' + m') - Cr (o' + m')          = 0
    x:  (-e - x)/Rx - Cx (x' - 2g')                                    = 0

and the op-amp, one pole of DC gain A0 and gain-bandwidth GBW (its inputs are vgb and vga):

    o' = -wa (o + A0 g),  wa = 2 pi GBW / A0

With an ideal op-amp and fx = sqrt(3) f0 this gives y/e = -(R0/Ri)(1 + s/2 pi fz)/(1 + (s/2 pi f0)^2).
"""

import math
from pathlib import Path

import numpy as np

# Every parameter of the model, in the order the parameter file lists them, with its meaning.
PARAMETERS = {
    "clock_hz": "clock frequency; the quantizer samples on the rising edge",
    "f0_hz": "passive resonance of the CXX network, 1/(2 pi R0 C), at the trim code",
    "fx_hz": "pole of the Rx-Cx zero-relocation branches, 1/(2 pi Rx Cx)",
    "fz_hz": "relocated feed-in zero f*x = fx/(1 - Ri/Rx)",
    "gain": "R0/Ri, the loop filter's DC gain with an ideal op-amp",
    "opamp_a0": "op-amp DC gain (V/V)",
    "opamp_gbw_hz": "op-amp gain-bandwidth product of its one pole",
    "input_gain": "input transfer over the DAC transfer at low frequency",
    "quantizer_gain": "quantizer input per volt of y + w d",
    "bypass_weight": "w, the DAC output's weight against y at the quantizer",
    "quantizer_tau_s": "time constant of the quantizer input node (0: none)",
    "comparator_offset_v": "comparator threshold at its input",
    "comparator_hysteresis_v": "threshold shift toward the last decision",
    "dac_delay_s": "rising (sampling) clock edge to the DAC output's mid-swing crossing",
    "dac_level_v": "differential DAC output d for a bit of 1; a bit of 0 gives -d",
}


class ParameterError(Exception):
    pass


def read_parameters(path, names=None, checker=None):
    """The parameters from a file of 'name = value' lines ('#' starts a comment).

    Every name of `names` (PARAMETERS unless given) must appear once with a finite number, and
    `checker` (check unless given) must accept them; anything else fails.
    """
    names = PARAMETERS if names is None else names
    checker = check if checker is None else checker
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, sign, value = (part.strip() for part in text.partition("="))
        if not sign or name not in names:
            raise ParameterError(f"{path}:{number}: not a parameter line: {line.strip()!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {' '.join(missing)}")
    checker(values)
    return values


def check(p):
    """Fails on parameters that no circuit of this kind can have."""
    for name in ["clock_hz", "f0_hz", "fx_hz", "gain", "opamp_a0", "opamp_gbw_hz", "input_gain",
                 "quantizer_gain", "dac_level_v"]:
        if not p[name] > 0:
            raise ParameterError(f"{name} = {p[name]} must be positive")
    if not p["fz_hz"] > p["fx_hz"]:
        raise ParameterError("fz_hz must lie above fx_hz (Ri < Rx)")
    if p["quantizer_tau_s"] < 0 or p["comparator_hysteresis_v"] < 0:
        raise ParameterError("quantizer_tau_s and comparator_hysteresis_v must not be negative")
    if not 0 < p["dac_delay_s"] < 1 / p["clock_hz"]:
        raise ParameterError("dac_delay_s must lie within one clock period")


def elements(p):
    """Element values of the normalised network (Ri = 1 ohm)."""
    ri = 1.0
    r0 = p["gain"] * ri
    c = 1 / (2 * math.pi * p["f0_hz"] * r0)
    rx = ri / (1 - p["fx_hz"] / p["fz_hz"])
    return {"ri": ri, "r2": r0 / 2, "r3": r0 / 2, "cr": 2 * c / math.sqrt(3), "rx": rx,
            "cx": 1 / (2 * math.pi * p["fx_hz"] * rx)}


def state_equations(p):
    """(A, b): v' = A v + b e for v = [g, m, x, o]; y = o."""
    n = elements(p)
    ri, r2, r3, cr, rx, cx = (n[k] for k in ["ri", "r2", "r3", "cr", "rx", "cx"])
    wa = 2 * math.pi * p["opamp_gbw_hz"] / p["opamp_a0"]
    # o' = opamp_row . v
    opamp_row = np.array([-wa * p["opamp_a0"], 0.0, 0.0, -wa])
    # Kirchhoff's laws as K [g' m' x'] = G v + h e + k o'
    k_matrix = np.array([
        [-(2 * cr + 2 * cx), -cr, cx],
        [-cr, -2 * cr, 0.0],
        [2 * cx, 0.0, -cx],
    ])
    g_matrix = np.array([
        [-(-2 / ri - 1 / r2), -1 / r2, 0.0, 0.0],
        [-1 / r2, 1 / r2 + 1 / r3, 0.0, -1 / r3],
        [0.0, 0.0, 1 / rx, 0.0],
    ])
    h = np.array([-1 / ri, 0.0, 1 / rx])
    k = np.array([-cr, cr, 0.0])
    # g row: -(2cr+2cx) g' - cr m' + cx x' = -(e - 2g)/ri - (m - g)/r2 - cr o'
    # m row: -cr g' - 2cr m' = (m - g)/r2 + (m - o)/r3 + cr o'
    # x row: 2cx g' - cx x' = (x + e)/rx
    inverse = np.linalg.inv(k_matrix)
    a = np.zeros((4, 4))
    b = np.zeros(4)
    a[:3] = inverse @ (g_matrix + np.outer(k, opamp_row))
    b[:3] = inverse @ h
    a[3] = opamp_row
    return a, b


def frequency_response(p, frequency):
    """y/e at each frequency (Hz), complex."""
    a, b = state_equations(p)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    response = np.empty(len(frequency), dtype=complex)
    for i, f in enumerate(frequency):
        response[i] = np.linalg.solve(2j * math.pi * f * np.eye(4) - a, b)[3]
    return response


def transitions(matrix, column, step):
    """(Phi, Gamma) of x' = F x + g u over `step` with u held: x(step) = Phi x(0) + Gamma u."""
    from loop_study import expm

    size = len(matrix)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = matrix
    augmented[:size, size] = column
    exponential = expm(augmented * step)
    return exponential[:size, :size], exponential[:size, size]


def quantizer_system(a, dac_column, output_row, p):
    """(matrix, column, output, through) of a loop filter v' = A v + dac_column d, y = output_row v,
    seen at the quantizer: its input is -(y + w d), through one pole of quantizer_tau_s when that is
    above zero (an added state q), and directly otherwise."""
    weight = p["bypass_weight"]
    tau = p["quantizer_tau_s"]
    size = len(a)
    if tau > 0:
        matrix = np.zeros((size + 1, size + 1))
        matrix[:size, :size] = a
        matrix[size, :size] = -np.asarray(output_row) / tau
        matrix[size, size] = -1 / tau
        column = np.concatenate([dac_column, [-weight / tau]])
        output = np.zeros(size + 1)
        output[size] = 1.0
        return matrix, column, output, 0.0
    return np.asarray(a), np.asarray(dac_column), -np.asarray(output_row, dtype=float), -weight


def pulse_states(matrix, column, period, delay):
    """(state at edge 1, state at edge 2) for one NRZ pulse of 1 from delay to period + delay,
    from a zero state at edge 0, and the transition over one period."""
    phi_on, gamma_on = transitions(matrix, column, period - delay)
    phi_delay, gamma_delay = transitions(matrix, column, delay)
    phi_off, _ = transitions(matrix, column, period - delay)
    phi_period, _ = transitions(matrix, column, period)
    state_1 = gamma_on
    state_2 = phi_off @ (phi_delay @ state_1 + gamma_delay)
    return state_1, state_2, phi_period


def sampled_response(matrix, column, output, through, period, delay, frequency):
    """R(z) at each frequency, the z-transform of output . state + through . d at the sampling
    edges for one NRZ pulse of 1 from delay to period + delay (pulse-invariant, exact)."""
    state_1, state_2, phi_period = pulse_states(matrix, column, period, delay)
    sample_1 = output @ state_1 + through

    # R(z) = r1 z^-1 + sum over k >= 2 of output Phi^(k-2) state_2 z^-k
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    z = np.exp(2j * math.pi * frequency * period)
    resolvent = z[:, None, None] * np.eye(len(matrix)) - phi_period
    free = np.linalg.solve(resolvent, np.broadcast_to(state_2, (len(z), len(state_2)))[..., None])[..., 0]
    return (sample_1 + free @ output) / z


def sampled_pulse(matrix, column, output, through, period, delay, count):
    """r1 ... r_count, the samples whose z-transform sampled_response gives."""
    state_1, state_2, phi_period = pulse_states(matrix, column, period, delay)
    samples = [output @ state_1 + through]
    state = state_2
    for _ in range(count - 1):
        samples.append(output @ state)
        state = phi_period @ state
    return np.array(samples)


def noise_transfer(p, frequency, quantizer_gain=1.0):
    """|NTF| = 1/|1 + k L(z)| of the sampled loop at each frequency (Hz), z = exp(j 2 pi f / clock_hz),
    for a quantizer of effective gain k (1 unless given).

    L(z) is minus the z-transform of the quantizer input at the sampling edges for one bit of 1 at
    edge 0, quantizer gain 1: the loop filter's response to one NRZ DAC pulse of one volt from
    dac_delay_s to dac_delay_s + T (pulse-invariant, exact), plus the bypass, which at edge 1 sees
    the bit in force with weight w. With quantizer_tau_s > 0 both pass the quantizer's first-order
    node, as in the model.
    """
    a, b = state_equations(p)
    # States [g m x o] or [g m x o q], input d (e = -d); y = o
    system = quantizer_system(a, -b, np.array([0.0, 0.0, 0.0, 1.0]), p)
    response = sampled_response(*system, 1 / p["clock_hz"], p["dac_delay_s"], frequency)
    return 1 / np.abs(1 - quantizer_gain * response)

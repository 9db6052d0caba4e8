"""State equations of the third-order loop filter of sdm3, beside the second order's (loop_model).

An integrator (op-amp #2, Rin1 = Rd1 per side, Cint from output to input) ahead of the CXX resonator
of sdm (architecture, Third-order variant), written as the differential half-circuit. A
cross-coupled element (from one side's source into the other side's node) appears in it as an
element to the negated node. Each stage is normalised on its own, since the integrator's output is
an op-amp output: Rd1 = 1 ohm in the integrator and R0 = R2 + R3 = 1 ohm in the resonator, so that
only ratios of R and products RC matter.

States, differential: g1 (integrator virtual grounds), o1 (integrator outputs), g (resonator
virtual grounds), m (midpoints), c (Rc'-Cc' midpoints) and o (resonator outputs, y). Inputs: u
(inp - inn) and d (dacp - dacn). Kirchhoff's law at the four nodes:

    g1:  (u - g1)/Rin1 + (-d - g1)/Rd1 + (o1 - g1)/Rleak + Cint (o1' - g1')             = 0
    g:   (-o1 - g)/Rc + Cc' (c' - g') + (-d - g)/Ri2 + (m - g)/R2 + Cr (o' - 2g' - m') = 0
    c:   (o1 - c)/Rc' - Cc' (c' - g')                                                    = 0
    m:   (g - m)/R2 + (o - m)/R3 - Cr (g' + m') - Cr (o' + m')                           = 0

and the two op-amps, one pole each of DC gain A0 and gain-bandwidth GBW (inputs vgb and vga):

    o1' = -wa1 (o1 + A01 g1),  o' = -wa (o + A0 g),  wa = 2 pi GBW / A0

The integrator's outn feeds side a's virtual ground through Rc (the term -o1), and its outp the
same node through Rc'-Cc' (the term +o1 at c); the DAC enters the integrator through Rd1 from dacn
and the resonator through Ri2 from dacn. With ideal op-amps

    o1 = wI (d - kin u)/s,  wI = 1/(Rd1 Cint),  kin = Rd1/Rin1
    y  = (R0/Rc) Hc(s) o1 + (R0/Ri2) (1 + s/wx)/(1 + s^2/w0^2) d,   wx = sqrt(3) w0
    Hc(s) = (1 + s/wx)(1 + (1 - rho) s/wp) / ((1 + s/wp)(1 + s^2/w0^2)),  rho = Rc/Rc'

where wp = 1/(Rc' Cc'): the branch at wp = wx moves the resonator's intrinsic zero at wx to
wx/(1 - rho) for the integrator's path. Every DAC path has the sign of an integrator's, so the
loop's feedback is negative on each. The DAC's path into the resonator keeps the intrinsic zero:
the pulse-response fit of the loop (model/loop3_fit.py) asks for it, and a cross-coupled Rx2-Cx2
branch of the DAC would come out at Ri2/Rx2 = 0.02 to 0.06, so sdm3 has none (sdm3 loop and model, Fit).
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402

ParameterError = loop_model.ParameterError

PARAMETERS = {
    "clock_hz": loop_model.PARAMETERS["clock_hz"],
    "integrator_hz": "1/(2 pi Rd1 Cint), the integrator's unity-gain frequency from the DAC",
    "input_gain": "Rd1/Rin1, the input's transfer over the DAC's at low frequency",
    "integrator_leak_hz": "1/(2 pi Rleak Cint) of a conductance across Cint; below zero it feeds back positively",
    "f0_hz": "passive resonance of the CXX network, 1/(2 pi R0 C), at the trim code",
    "coupling_gain": "R0/Rc, the integrator's output into the resonator",
    "coupling_cross": "Rc/Rc', the cross-coupled Rc'-Cc' branch against Rc",
    "coupling_pole_hz": "1/(2 pi Rc' Cc')",
    "dac_gain": "R0/Ri2, the DAC into the resonator",
    "integrator_a0": "integrator op-amp DC gain (V/V)",
    "integrator_gbw_hz": "integrator op-amp gain-bandwidth product of its one pole",
    "resonator_a0": "resonator op-amp DC gain (V/V)",
    "resonator_gbw_hz": "resonator op-amp gain-bandwidth product of its one pole",
    **{name: loop_model.PARAMETERS[name] for name in ["quantizer_gain", "bypass_weight", "quantizer_tau_s",
                                                     "comparator_offset_v", "comparator_hysteresis_v",
                                                     "dac_delay_s", "dac_level_v"]},
    "overload_run": "equal decisions in a row after which the overload reset acts (0: no reset)",
    "overload_clocks": "clocks for which the reset holds the integrator and the resonator at zero",
}

STATES = ["g1", "o1", "g", "m", "c", "o"]
NODES = ["g1", "g", "m", "c"]  # Kirchhoff's law is written at these
OUTPUTS = {"o1": ("g1", "integrator"), "o": ("g", "resonator")}  # op-amp output: (its input, its name)
SOURCES = ["u", "d"]
RESET_STATES = ["g1", "o1", "g", "m", "o"]  # across Cint and the resonator capacitors; Cc' keeps its charge
INTRINSIC_ZERO = math.sqrt(3)  # fx/f0 of the CXX network with R2 = R3 and equal capacitors
# A single-bit quantizer takes no notice of the loop's scale: the NTF is that of the loop filter
# times a quantizer gain that the loop itself sets. The design is the normalised loop of its NTF
# (quantizer gain 1) scaled by LOOP_SCALE at the quantizer input, that is every path into the
# resonator and the bypass weight. 0.25 puts the resonator's output near 0.19 V per side at
# -3.5 dBFS, 2.3 times sdm's level at the comparator, and keeps the thermal noise of Rc and Ri2,
# referred to the input through the integrator, near 6 uV against Rin1's and Rd1's 20 uV; Rc and
# Rc' load each integrator output with 14 kOhm (op-amp #2's phase margin in the integrator is the
# circuit's row), and the DAC's load stays near sdm's. At 0.1075 (sdm's Rq/Rb) the load was 33 kOhm
# and that noise 10 uV.
LOOP_SCALE = 0.25


def check(p):
    """Fails on parameters that no circuit of this kind can have."""
    for name in ["clock_hz", "integrator_hz", "input_gain", "f0_hz", "coupling_gain", "coupling_cross",
                 "coupling_pole_hz", "dac_gain", "integrator_a0", "integrator_gbw_hz", "resonator_a0", "resonator_gbw_hz",
                 "quantizer_gain", "dac_level_v"]:
        if not p[name] > 0:
            raise ParameterError(f"{name} = {p[name]} must be positive")
    for name in ["quantizer_tau_s", "comparator_hysteresis_v"]:
        if p[name] < 0:
            raise ParameterError(f"{name} = {p[name]} must not be negative")
    if not 0 < p["dac_delay_s"] < 1 / p["clock_hz"]:
        raise ParameterError("dac_delay_s must lie within one clock period")
    for name in ["overload_run", "overload_clocks"]:
        if p[name] != int(p[name]) or p[name] < 0:
            raise ParameterError(f"{name} = {p[name]} must be a whole number, not negative")
    if p["overload_run"] and not p["overload_clocks"]:
        raise ParameterError("an overload reset (overload_run > 0) needs overload_clocks > 0")


def read_parameters(path):
    """The parameters of sdm3's model from a file of 'name = value' lines, as loop_model reads sdm's."""
    return loop_model.read_parameters(path, PARAMETERS, check)


def elements(p):
    """The half-circuit as (kind, name, value, terminal, terminal): R in ohm, C in farad; a terminal
    is a state or source name, '-' before it for the opposite side's node."""
    r0 = 1.0
    c = 1 / (2 * math.pi * p["f0_hz"] * r0)
    cr = 2 * c / math.sqrt(3)
    rd1 = 1.0
    cint = 1 / (2 * math.pi * p["integrator_hz"] * rd1)
    rc = r0 / p["coupling_gain"]
    ri2 = r0 / p["dac_gain"]
    found = [
        # integrator
        ("R", "rin1", rd1 / p["input_gain"], "u", "g1"),
        ("R", "rd1", rd1, "-d", "g1"),
        ("C", "cint", cint, "o1", "g1"),
        # integrator into the resonator: Rc from outn, Rc'-Cc' from outp (cross)
        ("R", "rc", rc, "-o1", "g"),
        # DAC into the resonator: Ri2 from dacn
        ("R", "ri2", ri2, "-d", "g"),
        # CXX resonator: R2, R3; C1 output to virtual ground, C2 midpoint to the other virtual
        # ground, C3 midpoint to the other output
        ("R", "r2", r0 / 2, "g", "m"),
        ("R", "r3", r0 / 2, "m", "o"),
        ("C", "c1", cr, "o", "g"),
        ("C", "c2", cr, "m", "-g"),
        ("C", "c3", cr, "m", "-o"),
    ]
    if p["integrator_leak_hz"]:
        found.append(("R", "rleak", 1 / (2 * math.pi * p["integrator_leak_hz"] * cint), "o1", "g1"))
    rc_cross = rc / p["coupling_cross"]
    found += [
        ("R", "rc_cross", rc_cross, "o1", "c"),
        ("C", "cc_cross", 1 / (2 * math.pi * p["coupling_pole_hz"] * rc_cross), "c", "g"),
    ]
    return found


def terminal(text):
    return (-1.0, text[1:]) if text.startswith("-") else (1.0, text)


def state_equations(p, netlist=None):
    """(A, B): v' = A v + B [u d] for v = STATES, from Kirchhoff's law at NODES over the elements
    (elements(p) unless a netlist is given) and the op-amps' one pole each; y = o."""
    netlist = elements(p) if netlist is None else netlist
    names = STATES + SOURCES
    index = {name: k for k, name in enumerate(names)}
    rows = {node: k for k, node in enumerate(NODES)}
    # Kirchhoff's law: conductance . [v, u, d] + capacitance . [v', u', d'] = 0 at each node
    conductance = np.zeros((len(NODES), len(names)))
    capacitance = np.zeros((len(NODES), len(names)))
    for kind, _, value, first, second in netlist:
        if kind == "R":
            admittance, target = 1 / value, conductance
        elif kind == "C":
            admittance, target = value, capacitance
        else:
            raise ParameterError(f"not an element kind: {kind}")
        (s1, n1), (s2, n2) = terminal(first), terminal(second)
        # Current into the node n1 is s1 Y (t2 - t1), with t = s n; and likewise into n2
        for (sign, node), (other_sign, other) in [((s1, n1), (s2, n2)), ((s2, n2), (s1, n1))]:
            if node in rows:
                target[rows[node], index[other]] += sign * admittance * other_sign
                target[rows[node], index[node]] -= sign * admittance * sign
    # The op-amp rows: o' = -wa (o + A0 g_in)
    opamp = {}
    for output, (inverting, name) in OUTPUTS.items():
        a0, gbw = p[f"{name}_a0"], p[f"{name}_gbw_hz"]
        wa = 2 * math.pi * gbw / a0
        row = np.zeros(len(names))
        row[index[output]] = -wa
        row[index[inverting]] = -wa * a0
        opamp[output] = row
    # Move the op-amp outputs' slopes to the known side, then solve for the nodes' slopes
    known = conductance.copy()
    for output, row in opamp.items():
        known += np.outer(capacitance[:, index[output]], row)
    node_columns = [index[node] for node in NODES]
    slopes = -np.linalg.solve(capacitance[:, node_columns], known)
    if np.any(capacitance[:, index["u"]]) or np.any(capacitance[:, index["d"]]):
        raise ParameterError("a capacitor reaches a source directly")
    full = np.zeros((len(STATES), len(names)))
    for node, k in rows.items():
        full[STATES.index(node)] = slopes[k]
    for output, row in opamp.items():
        full[STATES.index(output)] = row
    return full[:, :len(STATES)], full[:, len(STATES):]


def output_row():
    row = np.zeros(len(STATES))
    row[STATES.index("o")] = 1.0
    return row


def frequency_response(p, frequency, source="d"):
    """y over the source (u or d) at each frequency (Hz), complex, of the open loop."""
    a, b = state_equations(p)
    column = b[:, SOURCES.index(source)]
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    resolvent = 2j * math.pi * frequency[:, None, None] * np.eye(len(a)) - a
    solved = np.linalg.solve(resolvent, np.broadcast_to(column, (len(frequency), len(column)))[..., None])[..., 0]
    return solved @ output_row()


def quantizer_system(p):
    a, b = state_equations(p)
    return loop_model.quantizer_system(a, b[:, SOURCES.index("d")], output_row(), p)


def loop_pulse(p, count):
    """l1 ... l_count: minus the quantizer input at edges 1 to count, quantizer gain 1, for one bit
    of 1 at edge 0 (the NRZ pulse from dac_delay_s to T + dac_delay_s and the bypass). The target
    loop filter 1/NTF - 1 has these as its impulse response."""
    return -loop_model.sampled_pulse(*quantizer_system(p), 1 / p["clock_hz"], p["dac_delay_s"], count)


def loop_response(p, frequency):
    """L(z) at each frequency, the z-transform of loop_pulse."""
    return -loop_model.sampled_response(*quantizer_system(p), 1 / p["clock_hz"], p["dac_delay_s"], frequency)


def noise_transfer(p, frequency, quantizer_gain=1.0):
    """|NTF| = 1/|1 + k L(z)| of the sampled loop at each frequency (Hz), as loop_model's."""
    return 1 / np.abs(1 + quantizer_gain * loop_response(p, frequency))


def signal_transfer(p, frequency, quantizer_gain=1.0):
    """|STF| = |k Y_u(f) / (1 + k L(z))|, the bit's response to the input, where Y_u is the
    quantizer input's continuous response to u (the bit sees it at the sampling edges, so its
    magnitude holds whatever the phase of a tone against the clock)."""
    a, b = state_equations(p)
    matrix, column, output, through = loop_model.quantizer_system(a, b[:, SOURCES.index("u")], output_row(),
                                                                 dict(p, bypass_weight=0.0))
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    forward = np.empty(len(frequency), dtype=complex)
    for i, f in enumerate(frequency):
        forward[i] = output @ np.linalg.solve(2j * math.pi * f * np.eye(len(matrix)) - matrix, column) + through
    return np.abs(quantizer_gain * forward / (1 + quantizer_gain * loop_response(p, frequency)))


def normalised_gain(p):
    """The quantizer gain at which the loop is the normalised one of its NTF: 1/(LOOP_SCALE kq)."""
    return 1 / (LOOP_SCALE * p["quantizer_gain"])


def out_of_band_gain(p, points=4096):
    """The largest |NTF| from 0 to half the clock, at the normalised quantizer gain."""
    frequency = np.linspace(0, p["clock_hz"] / 2, points + 1)
    return float(np.max(noise_transfer(p, frequency, normalised_gain(p))))


def rc_scaled(p, factor):
    """The loop with every RC product times `factor` (R and C of one wafer move together): the
    integrator, the resonance and the branch's pole move by 1/factor; ratios stay."""
    return dict(p, integrator_hz=p["integrator_hz"] / factor, f0_hz=p["f0_hz"] / factor,
                coupling_pole_hz=p["coupling_pole_hz"] / factor)


def duty_delay(p, duty, clock_to_output_s):
    """The DAC delay with the falling edge, which retimes the DAC, at `duty` of the period."""
    return duty / p["clock_hz"] + clock_to_output_s


def simulate(p, level_dbfs, frequency, phase, clocks, burst=None):
    """Bits (+1/-1) of edges 0 to clocks - 1 and the largest |state| of each of STATES over them,
    from a zero state with the bit in force +1, by the model's exact steps (model/sdm_model.sv,
    ORDER 3): the input u = 10^(level/20) sin(2 pi f t + phase) volt, t = 0 at edge 0, which enters
    the integrator through Rin1 = Rd1/input_gain;
    burst = (clocks, level_dbfs) sets the input's level for the first clocks. A Python check of the
    compiled model and a quick look at the states' swing while designing, not a bench."""
    a, b = state_equations(p)
    size = len(STATES)
    period, delay = 1 / p["clock_hz"], p["dac_delay_s"]
    tau, kq, weight = p["quantizer_tau_s"], p["quantizer_gain"], p["bypass_weight"]
    w = 2 * math.pi * frequency
    # z = [v, s, c, d, q]: u = U s, s' = w c, c' = -w s, d' = 0
    s_, c_, d_, q_ = size, size + 1, size + 2, size + 3

    def stepper(amplitude):
        m = np.zeros((size + 4, size + 4))
        m[:size, :size] = a
        m[:size, s_] = b[:, 0] * amplitude
        m[:size, d_] = b[:, 1]
        m[s_, c_], m[c_, s_] = w, -w
        if tau > 0:
            m[q_, STATES.index("o")] = -kq / tau
            m[q_, d_] = -kq * weight / tau
            m[q_, q_] = -1 / tau
        return loop_model.transitions(m, np.zeros(size + 4), delay)[0], \
            loop_model.transitions(m, np.zeros(size + 4), period - delay)[0]

    def amplitude(level):
        return 10 ** (level / 20)  # the input gain is the integrator's Rd1/Rin1

    steps = stepper(amplitude(level_dbfs))
    burst_steps = stepper(amplitude(burst[1])) if burst else None
    z = np.zeros(size + 4)
    z[s_], z[c_], z[d_] = math.sin(phase), math.cos(phase), p["dac_level_v"]
    reset = [STATES.index(name) for name in RESET_STATES]
    bits = np.empty(clocks)
    largest = np.zeros(size)
    in_force, run, hold, ignored = 1, 0, 0, 0
    for n in range(clocks):
        first, second = burst_steps if burst and n < burst[0] else steps
        vq = z[q_] if tau > 0 else -kq * (z[STATES.index("o")] + weight * z[d_])
        decision = 1 if vq > p["comparator_offset_v"] - p["comparator_hysteresis_v"] * in_force else -1
        # ovl_reset: the 16th equal bit in a row starts the reset; bits decided while it holds
        # are not counted, and a run starts again with the first bit after it
        if ignored:
            run, ignored = 0, ignored - 1
        else:
            run = run + 1 if run and decision == in_force else 1
        if p["overload_run"] and run >= p["overload_run"]:
            hold = ignored = int(p["overload_clocks"])
            run = 0
        z = first @ z
        z[d_] = decision * p["dac_level_v"]
        z = second @ z
        if hold:
            z[reset] = 0.0
            hold -= 1
        in_force = decision
        bits[n] = decision
        largest = np.maximum(largest, np.abs(z[:size]))
    return bits, dict(zip(STATES, largest))

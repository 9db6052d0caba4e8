#!/usr/bin/env python3
"""sdm3's loop: the target NTF, the fit of the loop's free coefficients to it, and its element values.

The target is pydsm's synthesizeNTF(3, 32, 1, 1.40, 0): zeros at DC and at +-sqrt(3/5) 500 kHz,
Butterworth poles at an out-of-band gain of 1.40 (architecture, Third-order variant). Its loop
filter 1/NTF - 1 has an impulse response l1, l2, ...; the loop of model/loop3_model.py has the same
in loop_pulse (minus the quantizer input at the edges after one bit, exact), at its normalised
quantizer gain. The integrator's coupling into the resonator (R0/Rc and Rc/Rc'), the DAC's path into
the resonator (R0/Ri2) and the bypass weight are fitted so that the two match over the first
FIT_SAMPLES edges. Fixed: the integrator (Rd1 and Cint, from its swing) and the pole of Rc'-Cc' at
the resonator's intrinsic zero sqrt(3) f0.

Two fits: the ideal loop (DAC at T/2, ideal op-amps: the fit is exact) and the design fit, with the
DAC half a period plus its clock-to-output delay late, the op-amps' one pole and the quantizer node's
pole of ss_cold, and the passive f0 set so that the loaded resonance lies at the NTF's zero. The
design fit's out-of-band gain is printed with those, with RC -5% on top and with a 45/55% clock
duty, and its element values are written to model/sdm3_loop.txt.

    build/venv/bin/python3 model/loop3_fit.py [--write model/sdm3_loop.txt]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop3_model  # noqa: E402

CLOCK_HZ = 32e6
OSR = 32
H_INF = 1.40
FIT_SAMPLES = 24  # edges of the pulse response that the fit matches (three periods of the resonance)
FREE = ["coupling_gain", "coupling_cross", "dac_gain", "bypass_weight"]

# SS_COLD, from `signoff sim signoff/sdm.toml model --corner ss_cold` on revision 8f33d5a (its
# params.txt): the one-pole op-amp that the model bench fits to the transistor loop filter (84.75 dB,
# 95.09 MHz), the DAC's falling clock edge to output (0.402 ns) and the quantizer node's pole.
SS_COLD = {
    "opamp_a0": 17282.779,
    "opamp_gbw_hz": 95.0868068e6,
    "dac_clock_to_output_s": 16.0271844e-9 - 15.625e-9,
    "quantizer_tau_s": 0.470698842e-9,
}
# The loaded unity-gain frequency of the stability bench at ss_cold (216 MHz), a one-pole op-amp at it
LOADED_POLE_HZ = 216e6

# ELEMENTS
# res_high_po of the kit at its nominal sheet and head resistance (w 1 um unless given): body
# 317.3885 Ohm/sq over l + 0.247 um and w - 0.001 um, two heads of 345.8312 Ohm/sq over w + 0.1548 um.
RSHEET, RHEAD, DL, DW, DW_HEAD = 317.3885, 345.8312, 0.247, -0.001, 0.1558


def res_width(width):
    return width + DW - 0.0672 * max(0.69 - width, 0)


def resistance(length, width=1.0):
    weff = res_width(width)
    return RSHEET * (length + DL) / weff + RHEAD / (weff + DW_HEAD)


def length_of(ohms, width=1.0):
    weff = res_width(width)
    return (ohms - RHEAD / (weff + DW_HEAD)) * weff / RSHEET - DL


RIN_LENGTH = 75.79  # Rin1 = Rd1, as sdm's Rin
SDM_R2_LENGTH = 383.7
R2_SCALE = 0.740  # of sdm's R2 and R3 (architecture, Third-order variant: GBW pull and switch load taken out)
RQ_LENGTH = 29.6  # Rq as in sdm
RB_WIDTH = 0.35
BANK_F = 1.868e-12 + 12 * 56.5e-15  # trim_bank at code 12, s = 1
INTEGRATOR_SCALE = 3.5  # Cint = 3.5 banks, 8.9 pF at code 12: integrator swing 0.28 V per side at -3.5 dBFS, 480 kHz


def target(h_inf=H_INF):
    """(zeros, poles) of the target NTF from pydsm, and its loop filter's impulse response."""
    from pydsm.delsig import synthesizeNTF

    zeros, poles, gain = synthesizeNTF(3, OSR, 1, h_inf, 0)
    if abs(gain - 1) > 1e-12:
        raise SystemExit(f"loop3_fit: the NTF's gain is {gain}, not 1")
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    # L = 1/NTF - 1 = (D - N)/N, strictly causal
    impulse = np.zeros(FIT_SAMPLES + 1)
    impulse[0] = 1.0
    response = lfilter(denominator - numerator, numerator, impulse)
    if abs(response[0]) > 1e-12:
        raise SystemExit("loop3_fit: the target loop filter is not strictly causal")
    return zeros, poles, response[1:]


def resonance_of(p):
    """The resonator's loaded resonance (Hz): the imaginary part of the open loop's mode near f0."""
    a, _ = loop3_model.state_equations(p)
    values = np.linalg.eigvals(a)
    near = values[np.argmin(np.abs(np.abs(values.imag) - 2 * math.pi * p["f0_hz"]))]
    return abs(near.imag) / (2 * math.pi)


def placed(p, f0_target):
    """p with the passive f0 (and the branch poles with it, as one RC) moved so that the loaded
    resonance lies at f0_target."""
    q = dict(p)
    for _ in range(20):
        q = loop3_model.rc_scaled(q, resonance_of(q) / f0_target)
        if abs(resonance_of(q) / f0_target - 1) < 1e-12:
            return q
    raise SystemExit("loop3_fit: the resonance does not settle at the target")


def fit(p, goal):
    """p with FREE fitted to the target pulse response; returns (p, rms residual / rms target)."""
    start = np.array([p[name] for name in FREE])

    def residual(x):
        q = dict(p, **dict(zip(FREE, x)))
        return loop3_model.loop_pulse(q, FIT_SAMPLES) * loop3_model.normalised_gain(q) - goal

    result = least_squares(residual, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=4000)
    fitted = dict(p, **dict(zip(FREE, result.x)))
    loop3_model.check(fitted)
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)) / np.sqrt(np.mean(goal ** 2)))


def base(f0_hz, delay_s, a0, gbw, tau):
    """The loop before the fit: the integrator and the resonator from the element values, the
    branch's pole at sqrt(3) f0, and first guesses of the free coefficients."""
    rd1 = resistance(RIN_LENGTH)
    cint = INTEGRATOR_SCALE * BANK_F
    return {
        "clock_hz": CLOCK_HZ,
        "integrator_hz": 1 / (2 * math.pi * rd1 * cint),
        "input_gain": 1.0,
        "integrator_leak_hz": 0.0,
        "f0_hz": f0_hz,
        "coupling_gain": 8.0,
        "coupling_cross": 0.56,
        "coupling_pole_hz": loop3_model.INTRINSIC_ZERO * f0_hz,
        "dac_gain": 4.0,
        "integrator_a0": a0,
        "integrator_gbw_hz": gbw,
        "resonator_a0": a0,
        "resonator_gbw_hz": gbw,
        "quantizer_gain": 1.0,
        "bypass_weight": 0.09,
        "quantizer_tau_s": tau,
        "comparator_offset_v": 0.0,
        "comparator_hysteresis_v": 0.0,
        "dac_delay_s": delay_s,
        "dac_level_v": 1.0,
        "overload_run": 16,
        "overload_clocks": 2,
    }


IDEAL_OPAMP = (1e9, 1e13)  # the ideal loop's op-amps: the fit's residual goes as 1/GBW (7e-8 at 1e12 Hz)


def element_values(p):
    """{name: (ohm or farad, netlist size)} of the fitted loop at code 12."""
    r0 = 2 * resistance(R2_SCALE * SDM_R2_LENGTH)
    rd1 = resistance(RIN_LENGTH)
    rc = r0 / p["coupling_gain"]
    rc_cross = rc / p["coupling_cross"]
    ri2 = r0 / p["dac_gain"]
    rq = resistance(RQ_LENGTH)
    rb = rq / p["bypass_weight"]
    # Cc' is a scaled bank on the same code, so that its pole tracks f0 at every code;
    # 1/(2 pi R0 C) = f0 with C = sqrt(3)/2 Cr.
    cr = BANK_F
    f0_elements = 1 / (2 * math.pi * r0 * math.sqrt(3) / 2 * cr)
    cc_cross = 1 / (2 * math.pi * loop3_model.INTRINSIC_ZERO * f0_elements * rc_cross)
    values = {
        "Rin1, Rd1": (rd1, f"res_high_po w=1 l={RIN_LENGTH:.2f}"),
        "Cint": (INTEGRATOR_SCALE * BANK_F, f"trim_bank s={INTEGRATOR_SCALE:.4g} {bank_plate(INTEGRATOR_SCALE)}"),
        "R2, R3": (r0 / 2, f"res_high_po w=1 l={R2_SCALE * SDM_R2_LENGTH:.2f}"),
        "C1, C2, C3": (cr, "trim_bank (s=1, as sdm)"),
        "Rc": (rc, f"res_high_po w=1 l={length_of(rc):.2f}"),
        "Rc'": (rc_cross, f"res_high_po w=1 l={length_of(rc_cross):.2f}"),
        "Cc'": (cc_cross, f"trim_bank s={cc_cross / BANK_F:.4g} {bank_plate(cc_cross / BANK_F)}"),
        "Ri2": (ri2, f"res_high_po w=1 l={length_of(ri2):.2f}"),
        "Rq": (rq, f"res_high_po w=1 l={RQ_LENGTH:.2f} (as sdm)"),
        "Rb": (rb, f"res_high_po w={RB_WIDTH} l={length_of(rb, RB_WIDTH):.2f}"),
    }
    return values, f0_elements


def bank_plate(scale):
    """The base plate of a trim_bank of scale s, as levels/loopfilter.spice gives Cx: the code-0
    plate's side grows with sqrt(s), less the 0.15 um edge."""
    side = math.sqrt(scale) * (30.41 + 0.15) - 0.15
    return f"wb={side:.2f} lb={side:.2f}"


def report(p, name):
    return f"{name}: out-of-band gain {loop3_model.out_of_band_gain(p):.4f}"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", help="write the element values and the fitted loop to this file")
    parser.add_argument("--h-inf", type=float, default=H_INF, help=f"the target's out-of-band gain ({H_INF} unless given)")
    args = parser.parse_args(argv)

    zeros, poles, goal = target(args.h_inf)
    f0 = float(np.max(np.angle(zeros))) * CLOCK_HZ / (2 * math.pi)
    print(f"target NTF: zeros at {', '.join(f'{np.angle(z) * CLOCK_HZ / 2 / math.pi / 1e3:+.2f}' for z in zeros)} kHz; "
          f"poles |p| {', '.join(f'{abs(q):.4f}' for q in poles)}")
    period = 1 / CLOCK_HZ

    # Ideal loop: DAC at T/2, ideal op-amps, no quantizer pole
    ideal, residual = fit(base(f0, period / 2, *IDEAL_OPAMP, 0.0), goal)
    print(f"ideal fit: residual {residual:.2e}; " + ", ".join(f"{k} {ideal[k]:.5g}" for k in FREE))
    print(report(ideal, "ideal loop"))

    # Design fit: the real delay, the op-amp and the quantizer pole of ss_cold, resonance at f0
    delay = period / 2 + SS_COLD["dac_clock_to_output_s"]
    design = placed(base(f0, delay, SS_COLD["opamp_a0"], SS_COLD["opamp_gbw_hz"], SS_COLD["quantizer_tau_s"]), f0)
    design, residual = fit(design, goal)
    print(f"design fit: residual {residual:.2e}; passive f0 {design['f0_hz'] / 1e3:.2f} kHz; "
          + ", ".join(f"{k} {design[k]:.5g}" for k in FREE))
    rows = [("design loop: DAC T/2 + 0.402 ns, op-amps 84.75 dB 95.09 MHz, quantizer pole 0.47 ns", design),
            ("  the same, RC -5%", loop3_model.rc_scaled(design, 0.95)),
            ("  the same, RC +5%", loop3_model.rc_scaled(design, 1.05)),
            ("  duty 45% (DAC edge 0.45 T + 0.402 ns)", dict(design, dac_delay_s=loop3_model.duty_delay(design, 0.45, SS_COLD["dac_clock_to_output_s"]))),
            ("  duty 55%", dict(design, dac_delay_s=loop3_model.duty_delay(design, 0.55, SS_COLD["dac_clock_to_output_s"]))),
            ("  RC -5% and duty 45%", dict(loop3_model.rc_scaled(design, 0.95), dac_delay_s=loop3_model.duty_delay(design, 0.45, SS_COLD["dac_clock_to_output_s"]))),
            ("  RC -5% and duty 55%", dict(loop3_model.rc_scaled(design, 0.95), dac_delay_s=loop3_model.duty_delay(design, 0.55, SS_COLD["dac_clock_to_output_s"]))),
            ("  op-amps at the 216 MHz loaded pole", dict(design, integrator_gbw_hz=LOADED_POLE_HZ, resonator_gbw_hz=LOADED_POLE_HZ)),
            ("  ideal op-amps, DAC at T/2, no quantizer pole", dict(design, integrator_a0=IDEAL_OPAMP[0], integrator_gbw_hz=IDEAL_OPAMP[1],
                                                               resonator_a0=IDEAL_OPAMP[0], resonator_gbw_hz=IDEAL_OPAMP[1],
                                                               dac_delay_s=period / 2, quantizer_tau_s=0.0))]
    gains = []
    for name, p in rows:
        gains.append((name, loop3_model.out_of_band_gain(p)))
        print(f"{name}: out-of-band gain {gains[-1][1]:.4f}")

    values, f0_elements = element_values(design)
    print(f"element values (res_high_po nominal, banks at code 12): passive f0 {f0_elements / 1e3:.2f} kHz")
    for name, (value, size) in values.items():
        unit = "Ohm" if name.startswith("R") else "F"
        print(f"  {name:11s} {value:.5g} {unit:3s} {size}")

    if args.write:
        lines = ["# sdm3 loop: generated by model/loop3_fit.py (build/venv/bin/python3 model/loop3_fit.py --write "
                 f"{args.write}{'' if args.h_inf == H_INF else f' --h-inf {args.h_inf}'}); do not edit", "",
                 f"# target: pydsm synthesizeNTF(3, {OSR}, 1, {args.h_inf}, 0)"]
        lines += [f"# design fit, residual {residual:.3e}; the model's parameters (model/loop3_model.py)"]
        lines += [f"{name} = {float(design[name])!r}" for name in loop3_model.PARAMETERS]
        lines += ["", "# out-of-band gain of the design fit"]
        lines += [f"# {name.strip()}: {gain:.4f}" for name, gain in gains]
        lines += ["", "# element values at code 12 (res_high_po at its nominal sheet and heads)"]
        lines += [f"# {name}: {value:.5g} {'Ohm' if name.startswith('R') else 'F'}, {size}"
                  for name, (value, size) in values.items()]
        Path(args.write).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

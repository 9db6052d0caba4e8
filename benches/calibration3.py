#!/usr/bin/env python3
"""Calibration bench of sdm3: sdm's SAR search on transistors, then sdm3's resonator at the code found.

The search is sdm's own (benches/calibration.py), on the same replica and logic, so it finds the code
that sdm would. The AC deck holds sdm3's loop filter instead of sdm's, with both op-amps, and reads
the resonator's response from the integrator's output to its own, whose peak is its f0, against
387.3 kHz (architecture, Third-order variant).
"""

import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration as sdm  # noqa: E402
import calibration_measure as measure  # noqa: E402

F0_TARGET_HZ = 387.3e3

# sdm's AC part (benches/calibration.py, LOOP) with sdm3's loop filter, two bias cells and the reset
# lines held open in place of sdm's loop filter and its bias. The bypass DAC's outputs dbp and dbn
# sit on the same vcm sources as dacp and dacn, each through a 250 Ohm of its own, as the bypass
# DAC's switches are its own.
SDM_LOOP = """xbias vdd 0 ibias bias
xloop inp inn dacp dacn outp outn qp qn lt4 lt3 lt2 lt1 lt0 vcm ibias vdd 0 loopfilter
"""
BYPASS_SOURCE = "rdbp sdacp dbp 250\nrdbn sdacn dbn 250\n"
SDM3_LOOP = """xbias1 vdd 0 ibias1 bias
xbias2 vdd 0 ibias2 bias
xloop inp inn dacp dacn dbp dbn outp outn qp qn rst rstb lt4 lt3 lt2 lt1 lt0 vcm ibias1 ibias2 vdd 0 loopfilter3
""" + BYPASS_SOURCE + """\
vlrst lrsts 0 0
rlrst lrsts rst 1k
vlrstb lrstbs 0 {{vdd}}
rlrstb lrstbs rstb 1k
* The integrator has no DC path of its own (in the modulator the DAC closes it): 100 kOhm across each
* Cint, bench only, sets its operating point with a DC gain of 4, so that a mismatch sample's offset
* of a few mV leaves both op-amps in their range (at 1 GOhm the integrator railed). The resonance is
* read from the integrator's output to the resonator's, so the integrator's own response drops out.
rdc_a xloop.intp xloop.via 100k
rdc_b xloop.intn xloop.vib 100k
"""
if SDM_LOOP not in sdm.LOOP:
    raise SystemExit("calibration3: benches/calibration.py's loop no longer holds the lines that sdm3 replaces")
LOOP3 = sdm.LOOP.replace(SDM_LOOP, SDM3_LOOP)

# sdm's AC run of one code, swept about 387 kHz, writing the resonator's own response
AC_RUN3 = sdm.AC_RUN.replace("ac dec 4000 150k 550k", "ac dec 4000 250k 650k").replace(
    "wrdata resonance_code{code}.txt v(outp)-v(outn)",
    "let h = (v(outn) - v(outp))/(v(xloop.intn) - v(xloop.intp))\nwrdata resonance_code{code}.txt h")
if "ac dec 4000 250k 650k" not in AC_RUN3 or "let h" not in AC_RUN3:
    raise SystemExit("calibration3: benches/calibration.py's AC run no longer holds the lines that sdm3 replaces")


def levels(root, folder):
    sdm.levels(root, folder)
    text = (root / "levels" / "loopfilter3.spice").read_text().replace("$ROOT", str(root))
    (folder / "loopfilter3.spice").write_text(text)


def ac_control(code, supply):
    runs = sorted({code - 1, code, code + 1, measure.UNTRIMMED_CODE} & set(range(2 ** sdm.CODE_BITS)))
    lines = [".control"]
    for run in runs:
        levels = {f"t{bit}": supply * ((run >> bit) & 1) for bit in range(sdm.CODE_BITS)}
        lines.append(AC_RUN3.format(code=run, **levels))
    lines.append(".endc")
    return "\n".join(lines)


def figures(folder, target=F0_TARGET_HZ):
    """f0 at the code found and its neighbours against target, as benches/calibration_measure.py does for sdm."""
    search = measure.read_trials(folder / "trials.txt")
    code = search["code"]
    f0 = {}
    for run in sorted({code - 1, code, code + 1, measure.UNTRIMMED_CODE}):
        if 0 <= run < 2 ** sdm.CODE_BITS:
            f0[run] = measure.resonance(folder / f"resonance_code{run}.txt")
    error = lambda frequency: 100 * (frequency / target - 1)
    neighbours = [run for run in (code - 1, code, code + 1) if run in f0]
    nearest = min(neighbours, key=lambda run: abs(f0[run] - target))
    result = {
        "code": code,
        "f0_khz": f0[code] / 1e3,
        "f0_error_pct": error(f0[code]),
        "f0_error_untrimmed_pct": error(f0[measure.UNTRIMMED_CODE]),
        "nearest_code_error": code - nearest,
    }
    for run, name in ((code - 1, "f0_minus_khz"), (code + 1, "f0_plus_khz")):
        if run in f0:
            result[name] = f0[run] / 1e3
    result.update(measure.decision_figures(search["inputs"], search["decided"]))
    return result


def main():
    try:
        folder, header, netlist, supply = sdm.environment()
        root = Path.cwd()
        levels(root, folder)
        title = "calibration3: replica SAR search on transistors"
        sdm.run(folder, "search", sdm.deck(title, header, netlist, sdm.SEARCH, sdm.SEARCH_CONTROL.format(**sdm.SEARCH_END)))
        code = measure.read_trials(folder / "trials.txt")["code"]
        title = "calibration3: sdm3 resonator at the code found"
        text = sdm.deck(title, header, netlist, sdm.HELD, ac_control(code, supply), LOOP3.format())
        text = text.replace(".include loopfilter.spice", ".include loopfilter3.spice")
        sdm.run(folder, "resonance", text)
        result = figures(folder)
    except (sdm.BenchError, measure.MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"calibration3: {error}", file=sys.stderr)
        return 1
    unfinite = [name for name, value in result.items() if not math.isfinite(value)]
    if unfinite:
        print(f"calibration3: not finite: {' '.join(unfinite)}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in result.items()]
    if not {"f0_minus_khz", "f0_plus_khz"} <= result.keys():
        lines.append("note: the code found is at the end of the range; one neighbour is not simulated")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

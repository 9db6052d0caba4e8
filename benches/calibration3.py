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

LOOP3 = """
* LOOP FILTER OF SDM3
* Its trim gates come from bench sources, set to each code in the AC runs; the reset switches open.
xbias1 vdd 0 ibias1 bias
xbias2 vdd 0 ibias2 bias
xloop inp inn dacp dacn outp outn qp qn rst rstb lt4 lt3 lt2 lt1 lt0 vcm ibias1 ibias2 vdd 0 loopfilter3
xquantizer qp qn qclk q qb vdd 0 comparator
vqclk qclks 0 0
rqclk qclks qclk 50
vrst rsts 0 0
rrst rsts rst 1k
vrstb rstbs 0 {{vdd}}
rrstb rstbs rstb 1k
vlt4 lt4s 0 0
vlt3 lt3s 0 0
vlt2 lt2s 0 0
vlt1 lt1s 0 0
vlt0 lt0s 0 0
rlt4 lt4s lt4 1k
rlt3 lt3s lt3 1k
rlt2 lt2s lt2 1k
rlt1 lt1s lt1 1k
rlt0 lt0s lt0 1k
* The integrator has no DC path of its own (in the modulator the DAC closes it): 1 GOhm across each
* Cint, bench only, sets its operating point, with its pole at 23 Hz, far below the resonance.
rdc_a xloop.intp xloop.xnet.via 1g
rdc_b xloop.intn xloop.xnet.vib 1g

* Differential input of 1 V through the modulator bench's 200 ohm source; the DAC
* outputs held at vcm through the DAC switch's 250 ohm.
vinp sinp 0 dc {{vcm}} ac 0.5
vinn sinn 0 dc {{vcm}} ac 0.5 180
rinp sinp inp 200
rinn sinn inn 200
vdacp sdacp 0 {{vcm}}
vdacn sdacn 0 {{vcm}}
rdacp sdacp dacp 250
rdacn sdacn dacn 250
"""

AC_RUN3 = """alter vlt4 dc = {t4}
alter vlt3 dc = {t3}
alter vlt2 dc = {t2}
alter vlt1 dc = {t1}
alter vlt0 dc = {t0}
ac dec 4000 250k 650k
let h = (v(outn) - v(outp))/(v(xloop.intn) - v(xloop.intp))
wrdata resonance_code{code}.txt h
"""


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
    for name, value in result.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"calibration3: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "f0_minus_khz" not in result or "f0_plus_khz" not in result:
        print("note: the code found is at the end of the range; one neighbour is not simulated")
    return 0


if __name__ == "__main__":
    sys.exit(main())

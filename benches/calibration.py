#!/usr/bin/env python3
"""Calibration bench: the SAR search on transistors, then the loop filter's resonance at the code found.

d_cosim's Icarus simulation runs once per ngspice session, so the search and the AC
runs are two decks. Both start with the same calibration circuit, so a mismatch
sample draws the same values for it in both, and the loop filter, which only the AC
deck holds, draws after it. Only the search deck holds the logic.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration_measure as measure  # noqa: E402

CODE_BITS = measure.CODE_BITS

BODY = """
* SUPPLIES
vsupply vdd 0 {{vdd}}
vcommon vcms 0 {{vcm}}
rcommon vcms vcm 50

* CLOCK, RESET AND CAL
* 32 MHz with 100 ps edges. Cal stays low, so the run is the search that follows reset.
vclock clks 0 pulse(0 {{vdd}} {clock_delay} 100p 100p 15.525n 31.25n)
rclock clks clk 50
vreset rsts 0 pwl(0 0 {reset_start} 0 {reset_end} {{vdd}})
rreset rsts rst_n 1k
vcal cals 0 0
rcal cals cal 1k
xw_clk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_rst_n rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xw_cal cal 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

{calibration}
"""

LOOP = """
* LOOP FILTER
* Its trim gates come from bench sources, set to each code in the AC runs.
xbias vdd 0 ibias bias
xloop inp inn dacp dacn outp outn qp qn lt4 lt3 lt2 lt1 lt0 vcm ibias vdd 0 loopfilter
xquantizer qp qn qclk q qb vdd 0 comparator
vqclk qclks 0 0
rqclk qclks qclk 50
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

SEARCH = """* CALIBRATION
xcalibration clk rst_n cal vcm vdd 0 t4 t3 t2 t1 t0 done calibration
"""

SEARCH_CONTROL = """
.save v(xcalibration.cal_clk) v(xcalibration.charge) v(xcalibration.xanalog.cap) v(xcalibration.xanalog.vth)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(rst_n) v(vdd){save}
.control
tran 1n {stop}
set wr_singlescale
wrdata trials.txt v(xcalibration.cal_clk) v(xcalibration.charge) v(xcalibration.xanalog.cap) v(xcalibration.xanalog.vth)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(rst_n) v(vdd)
{write}
.endc
"""

HELD = """* CALIBRATION, HELD
* The same analog part as in the search, with the replica held in reset and the
* comparator's clock low.
vheld_charge held_charges 0 0
rheld_charge held_charges charge 1k
vheld_reset held_resets 0 {vdd}
rheld_reset held_resets reset 1k
vheld_cal_clk held_cal_clks 0 0
rheld_cal_clk held_cal_clks cal_clk 50
vheld_trim held_trims 0 0
rheld_trim held_trims trim 1k
xcalibration vcm vdd 0 charge reset cal_clk comp trim trim trim trim trim calibration_analog
"""

AC_RUN = """alter vlt4 dc = {t4}
alter vlt3 dc = {t3}
alter vlt2 dc = {t2}
alter vlt1 dc = {t1}
alter vlt0 dc = {t0}
ac dec 4000 150k 550k
wrdata resonance_code{code}.txt v(outp)-v(outn)
"""


# Reset is released after 2 clocks; the search ends near 3.1 us.
TIMING = {"clock_delay": "10n", "reset_start": "70n", "reset_end": "70.1n"}
SEARCH_END = {"stop": "3.5u", "save": "", "write": ""}


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"])


def levels(root, folder):
    """The levels that the decks include, with $ROOT made the project's root."""
    for name in ["calibration", "loopfilter"]:
        text = (root / "levels" / f"{name}.spice").read_text().replace("$ROOT", str(root))
        (folder / f"{name}.spice").write_text(text)
    if not (root / "build" / "cosim" / "cal_sar.vvp").is_file():
        raise BenchError("build/cosim/cal_sar.vvp is missing: run make cosim")


def deck(title, header, netlist, calibration, control, loop="", timing=TIMING):
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".include calibration.spice",
        ".include loopfilter.spice",
        BODY.format(calibration=calibration, **timing),
        loop,
        control,
        ".end",
        "",
    ])


def run(folder, name, text):
    """Runs one deck in the run folder; any error line or exit code fails."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=1200)
    found = measure.log_errors((folder / f"{name}.log").read_text())
    if found or done.returncode != 0:
        raise BenchError(f"{name}.log: " + ("; ".join(found[:3]) or f"exit code {done.returncode}"))


def ac_control(code, supply):
    runs = sorted({code - 1, code, code + 1, measure.UNTRIMMED_CODE} & set(range(2 ** CODE_BITS)))
    lines = [".control"]
    for run in runs:
        levels = {f"t{bit}": supply * ((run >> bit) & 1) for bit in range(CODE_BITS)}
        lines.append(AC_RUN.format(code=run, **levels))
    lines.append(".endc")
    return "\n".join(lines)


def main():
    try:
        folder, header, netlist, supply = environment()
        root = Path.cwd()
        levels(root, folder)
        title = "calibration: replica SAR search on transistors"
        run(folder, "search", deck(title, header, netlist, SEARCH, SEARCH_CONTROL.format(**SEARCH_END)))
        code = measure.read_trials(folder / "trials.txt")["code"]
        title = "calibration: loop filter resonance at the code found"
        run(folder, "resonance", deck(title, header, netlist, HELD, ac_control(code, supply), LOOP.format()))
        result = measure.figures(folder)
    except (BenchError, measure.MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "f0_minus_khz" not in result or "f0_plus_khz" not in result:
        print("note: the code found is at the end of the range; one neighbour is not simulated")
    return 0


if __name__ == "__main__":
    sys.exit(main())

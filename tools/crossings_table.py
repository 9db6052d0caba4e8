"""Summary table of the crossing runs (sdm or sdm3): bench, crossing, each figure, its limit, met or not.

Each run is one `signoff sim CONFIG BENCH --corner CROSSING --out RUNS/BENCH.CROSSING`, whose output
is in RUNS/BENCH.CROSSING.log and ends with the line 'signoff sim exit N'. The rows' limits and
verdicts are signoff's own, from its 'row NAME, STATUS: ...' lines; a row that the configuration
sets at other corners only is marked so. The other figures are read from the run's logs
(run.log, post.log, command.log) as 'name = number' and recorded.

Usage: crossings_table.py CONFIG RUNS --benches a,b --crossings x,y [--out FILE]
Fails (exit 1) on a missing or garbled log, a run that failed, or a figure that was not printed.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# Datasheet figures of each bench, besides those that rows judge; NAME? may be absent
FIGURES = {
    "stability": ["ugf_mhz", "loop_crossover_mhz", "pm_deg", "cm_ugf_mhz", "cm_pm_deg", "a0_db", "pair_vds_margin_v",
                  "output_cm_error_mv", "offset_mv"],
    "bias": ["iref_ua", "bias_current_ua", "startup_ratio", "fast_ramp_ratio"],
    "comparator": ["delay_ns", "delay_10mv_ns", "delay_100mv_ns", "dac_edge_1mv_ns", "dac_edge_spread_ps", "dac_skew_ps",
                   "dac_ron_ohm"],
    # The bench leaves out what lies past the end of the code range (code 0 or 31)
    "calibration": ["code", "f0_error_pct", "f0_error_untrimmed_pct", "nearest_code_error", "replica_code", "ideal_code?"],
    "modulator": ["sndr_db", "power_mw", "tone_dbfs", "ones_share", "quantizer_decisions", "quantizer_threshold_mv",
                  "quantizer_inconsistent", "quantizer_wrong_decisions", "quantizer_worst_wrong_mv"],
    # sdm3 (signoff/sdm3.toml)
    "stability3": ["balance_mv", "int_offset_mv", "res_offset_mv", "int_ugf_mhz", "int_crossover_mhz", "int_pm_deg",
                   "int_cm_ugf_mhz", "int_cm_pm_deg", "res_ugf_mhz", "res_crossover_mhz", "res_pm_deg", "res_cm_ugf_mhz",
                   "res_cm_pm_deg"],
    "noise3": ["balance_mv", "input_noise_uv", "output_offset_mv", "int_offset_mv"],
    "calibration3": ["code", "f0_khz", "f0_error_pct", "f0_error_untrimmed_pct", "nearest_code_error", "f0_minus_khz?",
                     "f0_plus_khz?", "decisions_wrong", "decision_input_min_mv"],
    "reset_switch": ["ron_ohm", "ron_cint_ns", "leakage_pa", "c_open_b_ff", "c_open_a_ff"],
    "model3": ["code", "f0_transistor_khz", "integrator_a0_db", "integrator_gbw_mhz", "resonator_gbw_mhz", "fit_error_pct",
               "quantizer_gain", "dac_delay_ns", "sndr_peak_db", "peak_level_dbfs", "sfdr_db", "sndr_480k_db", "longest_run",
               "recovery_db", "f0_match_pct", "out_of_band_gain", "out_of_band_gain_stressed"],
    "modulator3": ["sndr_db", "power_mw", "tone_dbfs", "ones_share", "floor_band_db", "longest_run", "ovl_pulses_before_tone",
                   "ovl_pulses_in_tone", "quantizer_decisions", "quantizer_threshold_mv", "quantizer_inconsistent",
                   "quantizer_wrong_decisions", "quantizer_worst_wrong_mv"],
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
JUDGED = re.compile(rf"({NUMBER})(?: (\S.*?))? \((.*?)\) at (.*)")
EXIT = re.compile(r"signoff sim exit (\d+)")
VALUE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class TableError(Exception):
    pass


def row_corners(config):
    """Row name -> (its corners or None for every corner, its figure), from the configuration and what it includes."""
    found, todo = {}, [Path(config)]
    for count in range(10):
        if not todo:
            break
        path = todo.pop()
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        for row in table.get("spec", []):
            found[row["name"]] = (row.get("corners"), row.get("figure", ""))
        if "include" in table:
            todo.append(Path(table["include"]))
    return found


def read_rows(log, bench, crossing):
    """Signoff's verdicts from one run's output: a list of dicts, and its exit code."""
    if not log.is_file():
        raise TableError(f"{log}: no such file; the {bench} bench was not run at {crossing}")
    lines = log.read_text().splitlines()
    exits = [EXIT.fullmatch(line.strip()) for line in lines if line.startswith("signoff sim exit")]
    if len(exits) != 1 or not exits[0]:
        raise TableError(f"{log}: no line 'signoff sim exit N', so the run did not end")
    if not any(line.startswith(f"{bench} {crossing}: ") for line in lines):
        raise TableError(f"{log}: no figures of {bench} at {crossing}")
    rows = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line.strip())
        if not match:
            raise TableError(f"{log}: unread line {line[:80]!r}")
        name, status, rest = match.groups()
        if status == "not measured":
            raise TableError(f"{log}: row {name} was not measured: {rest[:120]}")
        judged = JUDGED.fullmatch(rest)
        if not judged or not judged[4].startswith(crossing):
            raise TableError(f"{log}: unread verdict of row {name}: {rest[:80]!r}")
        rows.append({"row": name, "status": status, "value": float(judged[1]), "unit": judged[2] or "", "limit": judged[3]})
    return rows, int(exits[0][1])


def read_figures(folder, names):
    """name -> the first value printed as 'name = number' in the run folder's logs."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder}: no run.log, post.log or command.log")
    found = {}
    wanted = [name.rstrip("?") for name in names]
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match and match[1] in wanted and match[1] not in found:
                found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found and not name.endswith("?")]
    if missing:
        raise TableError(f"{folder}: {', '.join(missing)} not printed")
    return {name: found[name] for name in wanted if name in found}


def table(config, runs, benches, crossings):
    """(markdown lines, count of missed rows)."""
    corners = row_corners(config)
    lines = ["| bench | crossing | figure | value | unit | limit | status |", "|---|---|---|---|---|---|---|"]
    missed = 0
    for bench in benches:
        if bench not in FIGURES:
            raise TableError(f"no figures are listed for a bench named {bench}")
        for crossing in crossings:
            rows, _ = read_rows(runs / f"{bench}.{crossing}.log", bench, crossing)
            figures = read_figures(runs / f"{bench}.{crossing}" / "spec" / bench / crossing, FIGURES[bench])
            # Figures that a row judges appear once, on the row's line
            for row in rows:
                if row["row"] not in corners:
                    raise TableError(f"row {row['row']} is not in {config}")
                elsewhere, figure = corners[row["row"]]
                figures.pop(figure.partition(".")[2], None)
                status = row["status"]
                if elsewhere and crossing not in elsewhere:
                    status += f" (the row holds at {', '.join(elsewhere)} only)"
                else:
                    missed += row["status"] == "missed"
                lines.append(f"| {bench} | {crossing} | {row['row']} | {row['value']:.5g} | {row['unit']} | {row['limit']} | {status} |")
            for name, value in figures.items():
                lines.append(f"| {bench} | {crossing} | {name} | {value:.5g} | | | recorded |")
    return lines, missed


def main(argv):
    parser = argparse.ArgumentParser(description="summary table of the crossing runs")
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        lines, missed = table(Path(args.config), Path(args.runs), args.benches.split(","), args.crossings.split(","))
    except TableError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    print(text + f"{missed} rows missed at crossings where they hold")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

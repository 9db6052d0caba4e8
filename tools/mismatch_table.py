"""Table of a bench's fixed-seed mismatch samples at one corner, and its nominal run beside them.

Reads the output of `signoff sim CONFIG BENCH --corner C --samples N --out RUNS` (ending with the line
'signoff sim exit N') and each run folder RUNS/spec/BENCH/C and C_sample_K for the bench's figures.

Usage: mismatch_table.py LOG RUNS BENCH CORNER --samples N [--out FILE]
Fails (exit 1) on a missing or unfinished log, a missing run folder or an unprinted figure.
"""

import argparse
import sys
from pathlib import Path

from crossings_table import EXIT, FIGURES, TableError, read_figures


def table(log, runs, bench, corner, samples):
    if not log.is_file():
        raise TableError(f"{log}: no such file")
    if not any(EXIT.fullmatch(line.strip()) for line in log.read_text().splitlines()):
        raise TableError(f"{log}: no line 'signoff sim exit N', so the run did not end")
    if bench not in FIGURES:
        raise TableError(f"no figures are listed for a bench named {bench}")
    names = [name for name in FIGURES[bench] if not name.endswith("?")]
    lines = ["| run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, folder in [("nominal", corner)] + [(f"sample {k}", f"{corner}_sample_{k}") for k in range(1, samples + 1)]:
        path = runs / "spec" / bench / folder
        if not path.is_dir():
            raise TableError(f"{path}: no such run")
        found = read_figures(path, names)
        lines.append(f"| {label} | " + " | ".join(f"{found[name]:.5g}" for name in names) + " |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="table of a bench's mismatch samples")
    parser.add_argument("log")
    parser.add_argument("runs")
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        lines = table(Path(args.log), Path(args.runs), args.bench, args.corner, args.samples)
    except TableError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Stand-in for the real-number model binary in the tests: reads +jobs= and writes +out= as the model
does, each loop job's bits the sign of the job's sine (amplitude from its level, 1 = 0 dBFS) plus a
dither uniform over -1 to 1, seeded by the job's name. The bits' mean is then the sine itself and
their error white, of variance 1 - a^2/2 for amplitude a.

MODEL_STANDIN=same writes the first job's bits for every job, =garbled writes a character that is no bit,
=missing writes no result file, =short writes one result fewer than the jobs, =fail exits with 3."""

import math
import os
import random
import sys

CLOCK_HZ = 32e6


def argument(name):
    for word in sys.argv[1:]:
        if word.startswith(f"+{name}="):
            return word.split("=", 1)[1]
    sys.exit(f"Error: no +{name}=")


def bits(name, level, frequency, phase, skip, clocks, seed):
    amplitude = 10 ** (level / 20)
    draw = random.Random(seed)
    out = []
    for n in range(skip, skip + clocks):
        value = amplitude * math.sin(2 * math.pi * frequency * n / CLOCK_HZ + phase) + draw.uniform(-1, 1)
        out.append("1" if value > 0 else "0")
    return "".join(out)


def main():
    mode = os.environ.get("MODEL_STANDIN", "")
    if mode == "fail":
        sys.exit(3)
    jobs = [line.split() for line in open(argument("jobs")) if line.strip()]
    if mode == "missing":
        return
    lines = []
    for words in jobs:
        if words[0] != "loop":
            sys.exit("Error: the stand-in runs loop jobs only")
        name, level, frequency, phase, skip, clocks = words[1], *map(float, words[2:5]), *map(int, words[5:7])
        if mode == "same":
            phase = float(jobs[0][4])
        text = bits(name, level, frequency, phase, skip, clocks, "same" if mode == "same" else name)
        if mode == "garbled":
            text = text[:-1] + "x"
        lines.append(f"{name} {text}")
    if mode == "short":
        lines = lines[:-1]
    with open(argument("out"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every gate finger as a device of its own, which makes the extracted op-amp
about seven times as many MOSFETs as its schematic and the whole-modulator transient about
twice as slow. Fingers with the same model, finger width, length, gate and bulk, between the
same two nets, become one device of that finger's w and l with m the count, and their junction
areas and perimeters averaged on the side each faces, so m restores the sums. The kit's models
shift each device's threshold with its own w and l, so the finger keeps its width (w = the sum
with nf would move the corners by a few percent); mult = the count gives the merged device the
mismatch of the fingers' whole area. Resistors, capacitors and every parasitic capacitance pass
through unchanged.

Usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MergeError(Exception):
    pass


def value(text, where):
    if not NUMBER.match(text):
        raise MergeError(f"{where}: not a number: {text!r}")
    return float(text)


def parse_device(line, where):
    """(name, [d, g, s, b], model, {parameter: value}) of a MOSFET line, or None for another line."""
    words = line.split()
    models = [index for index, word in enumerate(words) if MOS.match(word)]
    if not words or not words[0][0] in "Xx" or not models:
        return None
    if models != [5]:
        raise MergeError(f"{where}: a MOSFET needs four nets before its model: {line[:80]!r}")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise MergeError(f"{where}: not a parameter: {word!r}")
        parameters[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{where}: no {key}: {line[:80]!r}")
    if parameters.get("nf", 1) != 1 or "m" in parameters:
        raise MergeError(f"{where}: expected one finger a device: {line[:80]!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The merged netlist text and (devices before, devices after)."""
    out, groups, order = [], {}, []
    before = 0
    for number, line in enumerate(text.splitlines(), 1):
        device = parse_device(line, f"line {number}")
        if device is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, bulk, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        # areas of the first net in `ends` go to the merged drain
        first = "d" if drain == ends[0] else "s"
        second = "s" if first == "d" else "d"
        group["ad"] += parameters.get(f"a{first}", 0.0)
        group["pd"] += parameters.get(f"p{first}", 0.0)
        group["as"] += parameters.get(f"a{second}", 0.0)
        group["ps"] += parameters.get(f"p{second}", 0.0)
    if before == 0:
        raise MergeError("the netlist names no MOSFET")
    lines = []
    for line in out:
        if isinstance(line, str):
            lines.append(line)
            continue
        model, (drain, source), gate, bulk, width, length = line
        group = groups[line]
        count = group["count"]
        lines.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g} m={count} mult={count} "
            f"ad={group['ad'] / count:.6g} as={group['as'] / count:.6g} pd={group['pd'] / count:.6g} ps={group['ps'] / count:.6g}")
    return "\n".join(lines) + "\n", (before, len(order))


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such file")
        text, (before, after) = merge(source.read_text())
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: written by layout/merge_fingers.py from {source.name}; not edited by hand\n" + text)
    print(f"merge_fingers: {before} MOSFET fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

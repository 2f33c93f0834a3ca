#!/usr/bin/env python3
"""Merge the fingers of each drawn device in an extracted netlist, and drop shorted dummies.

    python3 scripts/reduce_extracted.py EXTRACTED REDUCED

Magic extracts every finger as a device of its own, which tripled the amplifier's device
count and made each time point of the whole circuit a third dearer. Fingers with the same
model, gate, body, pair of diffusion nets, width and length become one device of nf fingers
with their total width, areas and perimeters, as the schematic writes a multi-finger device.
A transistor or resistor with every terminal on one net carries no current and is dropped.
Capacitors and every other line pass unchanged.
"""

import re
import sys
from pathlib import Path

TERMINALS = {"fet": 4, "res_": 3, "cap_": 2}
SUMMED = ("ad", "as", "pd", "ps")


class ReduceError(Exception):
    pass


def terminals(model):
    for part, count in TERMINALS.items():
        if part in model:
            return count
    raise ReduceError(f"no terminal count for model {model}")


def joined(text):
    """Lines of a netlist, continuation lines joined to their card."""
    lines = []
    for line in text.split("\n"):
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(line):
    fields = line.split()
    model = next((field for field in fields[1:] if "=" not in field and "sky130" in field), None)
    if model is None:
        raise ReduceError(f"no kit model in '{line}'")
    count = terminals(model)
    nodes = fields[1:1 + count]
    if fields[1 + count] != model:
        raise ReduceError(f"expected {count} terminals before the model in '{line}'")
    parameters = {}
    for field in fields[2 + count:]:
        key, _, value = field.partition("=")
        if not value:
            raise ReduceError(f"cannot read '{field}' in '{line}'")
        parameters[key.lower()] = value
    return fields[0], nodes, model, parameters


def number(text):
    try:
        return float(text)
    except ValueError:
        raise ReduceError(f"not a number: {text}") from None


def reduce(text):
    lines = joined(text)
    merged = {}
    output = []
    dropped = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            output.append(line)
            continue
        name, nodes, model, parameters = parse(line)
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if "fet" not in model:
            output.append(line)
            continue
        if set(parameters) - {"w", "l", *SUMMED}:
            raise ReduceError(f"{name} has parameters that cannot be merged: {line}")
        drain, gate, source, body = nodes
        key = (model, gate, body, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in merged:
            merged[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           **{part: 0.0 for part in SUMMED}}
            output.append(key)
        device = merged[key]
        device["fingers"] += 1
        same = drain == device["drain"]
        for part in SUMMED:
            side = part[1] if same else {"d": "s", "s": "d"}[part[1]]
            device[part[0] + side] += number(parameters.get(part, "0"))
    result = []
    for entry in output:
        if isinstance(entry, str):
            result.append(entry)
            continue
        model, gate, body, _, width, length = entry
        device = merged[entry]
        fingers = device["fingers"]
        total = number(width) * fingers
        sums = " ".join(f"{part}={device[part]:.6g}" for part in SUMMED)
        result.append(f"{device['name']} {device['drain']} {gate} {device['source']} {body} {model} "
                      f"{sums} w={total:.6g} l={length} nf={fingers}")
    return "\n".join(result), dropped


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        if not re.search(r"(?m)^\.subckt\s", text):
            raise ReduceError(f"{source} holds no subcircuit")
        reduced, dropped = reduce(text)
    except (ReduceError, OSError) as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    header = f"* written by scripts/reduce_extracted.py from {source}: fingers merged, {dropped} shorted devices dropped"
    target.write_text(header + "\n" + reduced.rstrip("\n") + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

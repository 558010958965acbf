#!/usr/bin/env python3
"""Merge the parallel units of Magic's extracted DCO into m= lines.

The drawn cell holds about 1,000 separate unit transistors, which made one ngspice point
take about a minute. Units with the same nets and the same sizes and junctions become one
line with m and mult equal, so mismatch is still drawn per unit. Capacitors are copied.
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

MOS_NODES = 4
RESISTOR_NODES = 3


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        raw = raw.split("$", 1)[0]
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_key(fields):
    """(key, fields) with drain and source in a fixed order, junctions swapped with them."""
    name = fields[0]
    params = [field for field in fields[1:] if "=" in field]
    words = [field for field in fields[1:] if "=" not in field]
    if not words:
        raise ValueError(f"{name}: no model")
    *nodes, model = words
    values = OrderedDict(param.split("=", 1) for param in params)
    if "m" in values or "mult" in values:
        raise ValueError(f"{name}: already multiplied")
    if len(nodes) == MOS_NODES and "fet" in model:
        drain, gate, source, body = nodes
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in values and second in values:
                    values[first], values[second] = values[second], values[first]
        nodes = [drain, gate, source, body]
    elif "res" in model:
        if len(nodes) != RESISTOR_NODES:
            raise ValueError(f"{name}: {len(nodes)} nodes on {model}")
    elif len(nodes) != 2:
        raise ValueError(f"{name}: {len(nodes)} nodes on {model}")
    key = (tuple(nodes), model, tuple(values.items()))
    return key


def merge(text, cell):
    out = []
    groups = OrderedDict()
    devices = 0
    capacitors = 0
    ended = False
    for line in logical_lines(text):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            out.append(" ".join([".subckt", cell] + fields[2:]))
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            key = device_key(fields)
            groups.setdefault(key, []).append(fields[0])
            devices += 1
        elif head.startswith("c"):
            if len(fields) != 4:
                raise ValueError(f"unreadable capacitor: {line}")
            out.append(line)
            capacitors += 1
        else:
            raise ValueError(f"unexpected line: {line}")
    if not ended or not out or not out[0].startswith(".subckt"):
        raise ValueError("no complete subcircuit")
    lines = []
    for (nodes, model, values), names in groups.items():
        words = [names[0], *nodes, model] + [f"{k}={v}" for k, v in values]
        if len(names) > 1:
            words += [f"m={len(names)}", f"mult={len(names)}"]
        lines.append(" ".join(words))
    out[1:1] = lines
    if sum(len(names) for names in groups.values()) != devices:
        raise ValueError("units lost in the merge")
    out.append(f".ends {cell}")
    header = [f"* {cell}, extracted by Magic, parallel units merged by layout/merge.py",
              f"* {devices} devices in {len(groups)} lines, {capacitors} capacitors"]
    return "\n".join(header + out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", default="dco")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.extracted).read_text(), args.cell)
    except (OSError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

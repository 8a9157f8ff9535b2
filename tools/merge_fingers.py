"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of the drawn preamplifier as its own transistor. Fingers with the
same model, terminals, width and length are one device with m fingers, which ngspice solves as
one: this writes them so, with mult equal to m, as the schematic has them, so the kit scales
their mismatch alike. Everything else (resistors, capacitors, wiring capacitance) is copied.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\S+$")
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$")


def number(text, line_number):
    """A SPICE number, with its scale suffix."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"line {line_number}: {text} is not a number")
    value, suffix = match.groups()
    return float(value) * SCALE.get(suffix, 1.0)


def parse_mos(fields, line_number):
    if len(fields) < 6:
        raise NetlistError(f"line {line_number}: a transistor needs four nodes and a model")
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"line {line_number}: cannot read {field}")
        key, value = match.groups()
        values[key] = number(value, line_number)
    for key in ("w", "l") + GEOMETRY:
        if key not in values:
            raise NetlistError(f"line {line_number}: {name} has no {key}")
    for key in values:
        if key not in ("w", "l", "m", "mult") + GEOMETRY:
            raise NetlistError(f"line {line_number}: {name} has an unexpected {key}")
    fingers = values.get("m", 1.0)
    # drain and source are interchangeable, so one orientation is kept
    if drain > source:
        drain, source = source, drain
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    key = (model, drain, gate, source, body, values["w"], values["l"])
    return key, fingers, values


def merge(lines):
    """Returns the merged netlist as lines, and the number of transistors before and after."""
    header = []
    groups = OrderedDict()
    others = []
    footer = []
    state = "header"
    before = 0
    for line_number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            (header if state == "header" else others).append(raw.rstrip("\n"))
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {line_number}: continuation lines are not read")
        lower = line.lower()
        if lower.startswith(".subckt"):
            if state != "header":
                raise NetlistError(f"line {line_number}: a second .subckt")
            header.append(line)
            state = "body"
            continue
        if lower.startswith(".ends"):
            if state != "body":
                raise NetlistError(f"line {line_number}: .ends without .subckt")
            footer.append(line)
            state = "end"
            continue
        if state != "body":
            raise NetlistError(f"line {line_number}: {line.split()[0]} outside the subcircuit")
        fields = line.split()
        if fields[0][0] in "Xx" and len(fields) >= 6 and MOS.match(fields[5]):
            key, fingers, values = parse_mos(fields, line_number)
            before += 1
            group = groups.setdefault(key, {"m": 0.0, **{g: 0.0 for g in GEOMETRY}})
            group["m"] += fingers
            for g in GEOMETRY:
                group[g] += values[g] * fingers
        elif fields[0][0] in "XxCcRr":
            others.append(line)
        else:
            raise NetlistError(f"line {line_number}: cannot read {fields[0]}")
    if state != "end":
        raise NetlistError("the netlist has no complete subcircuit")
    if not groups:
        raise NetlistError("the netlist has no transistor")

    merged = []
    for index, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, body, w, l = key
        m = group["m"]
        if abs(m - round(m)) > 1e-9:
            raise NetlistError(f"{model} {drain} {gate} {source}: {m} fingers")
        m = int(round(m))
        geometry = " ".join(f"{g}={group[g] / m:.6g}" for g in GEOMETRY)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} "
                      f"m={m} mult={m} {geometry}")
    return header + merged + others + footer, before, len(merged)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines, before, after = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.output, "w") as handle:
        handle.write("* Generated by tools/merge_fingers.py from " + args.netlist + "\n")
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {before} transistors into {after} devices")


if __name__ == "__main__":
    main()

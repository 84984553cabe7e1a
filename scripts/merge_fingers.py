#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted slice into one kit device each."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

FET_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_fet(number, tokens):
    """(name, [d, g, s, b], model, {parameter: text}) of a kit MOSFET line, or None."""
    plain = [token for token in tokens if "=" not in token]
    if len(plain) != 6 or not FET_MODEL.fullmatch(plain[5]):
        return None
    if plain != tokens[:6]:
        raise NetlistError(f"line {number}: parameters before the model name")
    parameters = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        key = key.lower()
        if not value or key in parameters:
            raise NetlistError(f"line {number}: cannot read parameter {token!r}")
        parameters[key] = value
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"line {number}: {plain[0]} has no w or l")
    if any(key in parameters for key in ("m", "mult", "nf")):
        raise NetlistError(f"line {number}: {plain[0]} is already multiplied; expected one finger a line")
    for key in JUNCTION:
        parameters.setdefault(key, "0")
    return plain[0], [net.lower() for net in plain[1:5]], plain[5], parameters


def number_of(text, number):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"line {number}: {text!r} is not a number") from None


def merge(text):
    """The netlist with parallel fingers merged; returns (netlist, fingers read, devices written, dropped)."""
    out = []
    groups = {}
    order = []
    fingers = 0
    dropped = []
    in_cell = False
    cells = 0
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if in_cell:
                raise NetlistError(f"line {number}: a .subckt inside another")
            in_cell = True
            cells += 1
            out.append(line)
            continue
        if keyword == ".ends":
            if not in_cell:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            in_cell = False
            out.extend(merged_lines(groups, order))
            groups, order = {}, []
            out.append(line)
            continue
        device = parse_fet(number, tokens) if keyword.startswith("x") else None
        if device is None:
            out.append(line)
            continue
        if not in_cell:
            raise NetlistError(f"line {number}: a device outside a subcircuit")
        fingers += 1
        name, (drain, gate, source, bulk), model, parameters = device

        # A device with every terminal on one net carries no current and no charge.
        if drain == gate == source == bulk:
            dropped.append(name)
            continue

        values = {key: number_of(parameters[key], number) for key in JUNCTION}
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION))
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, channel, others)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "gate": gate, "bulk": bulk, "others": others,
                           "fingers": []}
            order.append(key)
        groups[key]["fingers"].append((drain, source, values))
    if in_cell:
        raise NetlistError("the last subcircuit has no .ends")
    if cells == 0:
        raise NetlistError("no subcircuit in the netlist")
    written = sum(1 for line in out if line.split()[:1] and FET_MODEL.search(line))
    return "\n".join(out) + "\n", fingers, written, dropped


def merged_lines(groups, order):
    lines = []
    for key in order:
        group = groups[key]
        fingers = group["fingers"]

        # Fingers drawn the other way round are turned back to the majority's orientation
        # before their junctions are added up.
        drain, source = Counter((d, s) for d, s, _ in fingers).most_common(1)[0][0]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for finger_drain, _, values in fingers:
            for name, value in values.items():
                totals[name if finger_drain == drain else SWAPPED[name]] += value

        count = len(fingers)
        fields = [group["name"], drain, group["gate"], source, group["bulk"], group["model"]]
        fields += [f"{name}={value}" for name, value in group["others"]]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        fields += [f"{name}={totals[name] / count:.9g}" for name in JUNCTION]
        lines.append(" ".join(fields))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's flat netlist of the cell")
    parser.add_argument("--output", "-o", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        netlist, fingers, written, dropped = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by scripts/merge_fingers.py from {args.netlist}: parallel fingers merged\n"
              f"* into one device each (m=N mult=N), shorted dummies dropped; wiring capacitance as extracted\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + netlist)
    print(f"merge_fingers: {fingers} fingers into {written} devices, "
          f"{len(dropped)} shorted dummies dropped ({', '.join(dropped) or 'none'}), written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

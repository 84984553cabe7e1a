#!/usr/bin/env python3
"""Switched capacitance of the clock phases, device by device, for the design notes' power budget."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLICE_NETLISTS = ["netlist/habcom_slice.spice", "netlist/habcom_comparator.spice",
                  "netlist/habcom_srlatch.spice", "netlist/habcom_ladder_unit.spice"]
EXTRACTED = "build/extracted/habcom_slice_merged.spice"
PHASES = ["clk", "clkb", "conn", "connb", "equalise", "equaliseb"]
SLICES = 15
CONVERTER = "netlist/habcom_adc.spice"
VDD = 1.8
FREQUENCY = 200e6

# device groups in the order of the table, with the row that holds each one's size
GROUPS = [
    ("switches and dummies", r"^comp\.M(9|10|15|16)[NP]$", "switch_conductance, kickback"),
    ("M7", r"^comp\.M7[NP]$", "overrange_recovery, hold"),
    ("equaliser", r"^comp\.ME[12][NP]$", "kickback at ff_125 and ss_m40"),
    ("SR latch input stage", r"^latch\.M[SR][14]$", "delay"),
    ("header and footer", r"^comp\.M(19|20)$", "delay"),
]

sys.path.insert(0, str(ROOT / "layout"))
from habcom_slice import flatten, read_subckts, spice_number as number  # noqa: E402


def transistors(paths, top):
    """Flattened transistors of top: (name, model, gate net, w, l in um), nets named as in the top cell."""
    elements, _ = flatten(read_subckts(paths), top)
    return [(element.name, element.model, element.nets[1], element.w, element.l)
            for element in elements.values() if "fet" in element.model]


def wiring(text, nets):
    """Extracted capacitance (F) from each named net to every other net."""
    totals = dict.fromkeys(nets, 0.0)
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0].lower().startswith("c"):
            for net in tokens[1:3]:
                if net in totals:
                    totals[net] += number(tokens[3])
    return totals


def gate_charge(model, length, library, vdd=VDD):
    """Gate charge (C) of one micrometre of width for a swing from 0 to vdd, the channel's terminals at
    the gate's off level, from ngspice's cgg on the kit's typical models."""
    polarity = "p" if "pfet" in model else "n"
    rail = vdd if polarity == "p" else 0.0
    sweep = f"{vdd} 0 -0.01" if polarity == "p" else f"0 {vdd} 0.01"
    deck = f"""gate charge
.lib {library} tt
Vg g 0 {rail}
Vs s 0 {rail}
XM s g s s {model} w=1 l={length}
.control
save @m.xm.m{model}[cgg]
dc vg {sweep}
let c = @m.xm.m{model}[cgg]
let q = mean(c) * {vdd}
print q
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "charge.sp")
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    match = re.search(r"^q\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    if result.returncode or not match:
        raise RuntimeError(f"ngspice gave no gate charge for {model} l={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(match.group(1))


def top_wiring(text, nets):
    """The converter's own wire load on each named net (F), from its Cw_NET lines."""
    loads = {}
    for net in nets:
        match = re.search(rf"^Cw_{net}\s+{net}\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"the converter has no wire load on {net}")
        loads[net] = number(match.group(1))
    return loads


def budget(devices, wires, charge, vdd=VDD):
    """Rows of (group, fF a slice, row) for the phase gates, the wiring and what is left over."""
    rows, used = [], set()
    for group, pattern, row in GROUPS:
        members = [device for device in devices if re.match(pattern, device[0]) and device[2] in PHASES]
        used.update(device[0] for device in members)
        total = sum(device[3] * charge(device[1], device[4]) / vdd for device in members)
        rows.append((group, total * 1e15, row))
    others = [device for device in devices if device[2] in PHASES and device[0] not in used]
    if others:
        names = ", ".join(device[0] for device in others)
        raise ValueError(f"phase gates in no group: {names}")
    for phase in PHASES:
        rows.append((f"{phase} wiring in the slice", wires[phase] * 1e15, "extracted"))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(ROOT / EXTRACTED))
    parser.add_argument("--library", default=None, help="the kit's sky130.lib.spice")
    args = parser.parse_args()

    library = args.library or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                  / "sky130A/libs.tech/combined/sky130.lib.spice")
    devices = transistors([ROOT / path for path in SLICE_NETLISTS], "habcom_slice")
    wires = wiring(Path(args.extracted).read_text(), PHASES)
    cache = {}

    def charge(model, length):
        key = (model, round(length, 3))
        if key not in cache:
            cache[key] = gate_charge(model, length, library)
        return cache[key]

    rows = budget(devices, wires, charge)
    per_pf = VDD ** 2 * FREQUENCY * 1e-12 * 1e3
    print(f"{'item':32} {'fF a slice':>10} {'mW, 15 slices':>14}  row")
    total = 0.0
    for group, femto, row in rows:
        total += femto
        print(f"{group:32} {femto:10.1f} {femto * SLICES * 1e-3 * per_pf:14.3f}  {row}")
    lead = sum(top_wiring((ROOT / CONVERTER).read_text(), PHASES).values()) * 1e15
    print(f"{'leads to the first slice':32} {lead / SLICES:10.1f} {lead * 1e-3 * per_pf:14.3f}  estimate")
    total += lead / SLICES
    print(f"{'total':32} {total:10.1f} {total * SLICES * 1e-3 * per_pf:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

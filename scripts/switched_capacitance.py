#!/usr/bin/env python3
"""Switched capacitance of the clock phases, by device and by phase, and what VDDA feeds in one slice,
for the design notes' power budget."""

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
FIXTURE_NETLISTS = SLICE_NETLISTS + ["netlist/habcom_bias.spice", "netlist/habcom_clock.spice"]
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

# Instant of each phase's rise and fall in a cycle, in the order that the clock block gives them.
# At tt the mid-points of edges of different instants lie 50 ps or more apart (clock bench), and
# they are counted as if they did not overlap.
EDGES = {
    "conn": {"fall": "sample", "rise": "reconnect"},
    "connb": {"rise": "sample", "fall": "reconnect"},
    "clk": {"rise": "latch", "fall": "reset"},
    "clkb": {"fall": "latch", "rise": "reset"},
    "equalise": {"rise": "equalise", "fall": "release"},
    "equaliseb": {"fall": "equalise", "rise": "release"},
}

# What VDDA feeds in one slice: the current that the matched devices draw from the node named
ITEMS = [
    ("tail (M8)", r"^comp\.M8$", "comp.tail"),
    ("loads (M11, M12)", r"^comp\.M1[12]$", "vdd"),
    ("equaliser's draw from cm (ME1, ME2)", r"^comp\.ME[12][NP]$", "comp.cm"),
    ("latch regeneration, header (M20)", r"^comp\.M20$", "vdd"),
    ("SR latch", r"^latch\.", "vdd"),
]
# the VDDA run averages its third and fourth cycles
VDDA_STOP = "21.5n"
VDDA_WINDOW = ("11.5n", "21.5n")

sys.path.insert(0, str(ROOT / "layout"))
from habcom_slice import flatten, read_subckts, spice_number as number  # noqa: E402


def transistors(paths, top):
    """Flattened transistors of top: (name, model, gate net, w, l in um), nets named as in the top cell."""
    elements, _ = flatten(read_subckts(paths), top)
    return [(element.name, element.model, element.nets[1], element.w, element.l)
            for element in elements.values() if "fet" in element.model]


def couplings(text, top="habcom_slice"):
    """Every capacitor of the extracted subcircuit top: (net, net, farad)."""
    found, inside, seen = [], False, False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == top
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(tokens) < 4:
                raise ValueError(f"capacitor without a value: {line.strip()}")
            found.append((tokens[1], tokens[2], number(tokens[3])))
    if not seen:
        raise ValueError(f"no subcircuit {top} in the extracted netlist")
    missing = [phase for phase in PHASES if not any(phase in (a, b) for a, b, _ in found)]
    if missing:
        raise ValueError(f"the extraction has no capacitance on {', '.join(missing)}")
    return found


def weight(phase, other):
    """Times a coupling from phase to other counts against phase's driver.

    A driver draws charge from its supply only while it pulls its net up, C times the rise less the
    other net's move in the same instant. Against a net that holds still (or moves at another
    instant) that is C V once a cycle. Against a phase that falls in the same instant it is 2 C V, so
    a complementary pair costs 4 C V a cycle in all. Two phases that switch at different instants
    each pay C V for their own rise, 2 C V in all, the same as two couplings to a quiet net.
    """
    if other not in EDGES:
        return 1
    instant = EDGES[phase]["rise"]
    if EDGES[other]["fall"] == instant:
        return 2
    if EDGES[other]["rise"] == instant:
        return 0
    return 1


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


def phase_gates(devices):
    """Every device whose gate is a phase, or an error naming those that no group holds."""
    members = [device for device in devices if device[2] in PHASES]
    grouped = {device[0] for device in members for _, pattern, _ in GROUPS if re.match(pattern, device[0])}
    others = [device[0] for device in members if device[0] not in grouped]
    if others:
        raise ValueError(f"phase gates in no group: {', '.join(others)}")
    return members


def budget(devices, charge, vdd=VDD):
    """Rows of (group, fF a slice, row) for the phases' gates."""
    members = phase_gates(devices)
    rows = []
    for group, pattern, row in GROUPS:
        total = sum(device[3] * charge(device[1], device[4]) / vdd
                    for device in members if re.match(pattern, device[0]))
        rows.append((group, total * 1e15, row))
    return rows


def by_phase(devices, capacitors, charge, leads, vdd=VDD):
    """Switched capacitance of each phase in fF a slice, by kind, each coupling counted by weight()."""
    table = {phase: dict.fromkeys(["gates", "other nets", "opposite phase", "other phases", "lead"], 0.0)
             for phase in PHASES}
    for device in phase_gates(devices):
        table[device[2]]["gates"] += device[3] * charge(device[1], device[4]) / vdd * 1e15
    for first, second, farad in capacitors:
        for phase, other in ((first, second), (second, first)):
            if phase not in table:
                continue
            if other not in EDGES:
                column = "other nets"
            elif weight(phase, other) == 2:
                column = "opposite phase"
            else:
                column = "other phases"
            table[phase][column] += weight(phase, other) * farad * 1e15
    for phase in PHASES:
        table[phase]["lead"] = leads[phase] * 1e15 / SLICES
    return table


def vdda_deck(library, cells, devices):
    """One schematic slice in the slice benches' fixture at tt, VIN half an LSB over a mid-scale tap,
    with each device's drain current averaged over two cycles."""
    includes = "\n".join(f".include {ROOT / path}" for path in FIXTURE_NETLISTS)
    instances = [instance(name) for name, _, _ in devices]
    saves = " ".join(f"@m.{path}.m{model}[{quantity}]" for path, (_, model, _) in zip(instances, devices)
                     for quantity in ("id", "vds"))
    measures = "\n".join(f"let drain{k} = {drain_current(path, model)}\n"
                         f"meas tran current{k} avg drain{k} from={VDDA_WINDOW[0]} to={VDDA_WINDOW[1]}"
                         for k, (path, (_, model, _)) in enumerate(zip(instances, devices)))
    return f"""vdda of one slice
.lib {library} tt
.include {cells}
{includes}
.param vdd={VDD} vddd={VDD} vtap=1.2
.temp 27
.include {ROOT / 'benches/clock_drive.inc'}
.include {ROOT / 'benches/slice_fixture.inc'}
Vsrc src 0 {{vtap + 18.75m}}
Rsrc src vin 200
Vtapsrc tapsrc 0 {{vtap}}
Rtap tapsrc tap 3.2k
Vsense vdda vdd_slice 0
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdd_slice 0 habcom_slice
.control
set num_threads=1
save i(vsense) {saves}
tran 10p {VDDA_STOP}
meas tran slice avg i(vsense) from={VDDA_WINDOW[0]} to={VDDA_WINDOW[1]}
{measures}
.endc
.end
"""


def instance(name):
    """ngspice's path to a flattened device of the slice instance xdut."""
    return "xdut." + ".".join("x" + part.lower() for part in name.split("."))


def drain_current(path, model):
    """ngspice expression of the current into a kit device's drain terminal.

    ngspice gives id and vds as an nfet's, whichever terminal conducts as the drain, so id times the
    sign of vds is the current into the drain terminal, and out of it for a pfet.
    """
    device = f"@m.{path}.m{model}"
    polarity = -1 if "pfet" in model else 1
    return f"{polarity} * {device}[id] * (2 * ({device}[vds] ge 0) - 1)"


def item_devices(elements):
    """For each item, its devices as (name, model, sign of the drain terminal's current drawn from the
    item's node)."""
    items = []
    for label, pattern, node in ITEMS:
        members = []
        for element in elements.values():
            if "fet" not in element.model or not re.match(pattern, element.name):
                continue
            drain, _, source, _ = element.nets
            if node in (drain, source):
                members.append((element.name, element.model, 1 if drain == node else -1))
        if not members:
            raise ValueError(f"no device of {label} touches {node}")
        items.append((label, members))
    return items


def read_measures(text, count):
    """The slice's current and the devices' average drain currents that the VDDA run printed."""
    values = dict(re.findall(r"^(slice|current\d+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE))
    names = ["slice"] + [f"current{k}" for k in range(count)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the VDDA run printed no {', '.join(missing[:4])}")
    return float(values["slice"]), [float(values[f"current{k}"]) for k in range(count)]


def vdda_rows(items, slice_current, currents):
    """Rows of (item, A) in the order of ITEMS, then the part of the loads' current not itemised,
    and the slice's whole draw."""
    rows, position = [], 0
    for label, members in items:
        total = sum(sign * currents[position + k] for k, (_, _, sign) in enumerate(members))
        position += len(members)
        rows.append((label, total))
    amounts = dict(rows)
    rows.append(("loads less tail and cm draw",
                 amounts["loads (M11, M12)"] - amounts["tail (M8)"] - amounts["equaliser's draw from cm (ME1, ME2)"]))
    drawn = sum(amounts[label] for label in ("loads (M11, M12)", "latch regeneration, header (M20)", "SR latch"))
    rows.append(("rest (bulk and capacitive currents)", slice_current - drawn))
    rows.append(("slice from its vdd pin", slice_current))
    return rows


def run_vdda(library, cells):
    elements, _ = flatten(read_subckts([ROOT / path for path in SLICE_NETLISTS]), "habcom_slice")
    items = item_devices(elements)
    devices = [device for _, members in items for device in members]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "vdda.sp")
        path.write_text(vdda_deck(library, cells, devices))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode:
        raise RuntimeError(f"the VDDA run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    slice_current, currents = read_measures(result.stdout, len(devices))
    return vdda_rows(items, slice_current, currents)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(ROOT / EXTRACTED))
    parser.add_argument("--library", default=None, help="the kit's sky130.lib.spice")
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = args.library or str(kit / "libs.tech/combined/sky130.lib.spice")
    cells = kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    devices = transistors([ROOT / path for path in SLICE_NETLISTS], "habcom_slice")
    capacitors = couplings(Path(args.extracted).read_text())
    leads = top_wiring((ROOT / CONVERTER).read_text(), PHASES)
    cache = {}

    def charge(model, length):
        key = (model, round(length, 3))
        if key not in cache:
            cache[key] = gate_charge(model, length, library)
        return cache[key]

    per_pf = VDD ** 2 * FREQUENCY * 1e-12 * 1e3

    # phase gates by device group
    print(f"{'phase gates':32} {'fF a slice':>10} {'mW, 15 slices':>14}  row")
    for group, femto, row in budget(devices, charge):
        print(f"{group:32} {femto:10.1f} {femto * SLICES * 1e-3 * per_pf:14.3f}  {row}")

    # by phase, couplings counted by the phases' edges
    print()
    print("fF a slice; another net counts once, the opposite phase of the same edge twice, "
          "a phase switching at another instant once")
    table = by_phase(devices, capacitors, charge, leads)
    columns = ["gates", "other nets", "opposite phase", "other phases", "lead"]
    print(f"{'phase':10}" + "".join(f"{column:>15}" for column in columns) + f"{'total':>10}{'mW, 15 slices':>15}")
    total = 0.0
    for phase in PHASES:
        femto = sum(table[phase].values())
        total += femto
        print(f"{phase:10}" + "".join(f"{table[phase][column]:15.1f}" for column in columns)
              + f"{femto:10.1f}{femto * SLICES * 1e-3 * per_pf:15.3f}")
    print(f"{'total':10}" + " " * 15 * len(columns) + f"{total:10.1f}{total * SLICES * 1e-3 * per_pf:15.3f}")

    # VDDA of one slice
    print()
    print("VDDA, schematic slice in the slice fixture, tt, 27 C, 1.8 V, VIN 18.75 mV over a 1.2 V tap, "
          f"average over {VDDA_WINDOW[0]} to {VDDA_WINDOW[1]}")
    print(f"{'item':40} {'uA':>8} {'mW, 15 slices':>14}")
    for label, ampere in run_vdda(library, cells):
        print(f"{label:40} {ampere * 1e6:8.2f} {ampere * VDD * SLICES * 1e3:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

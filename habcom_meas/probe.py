"""Break the comparator loads' common-mode loop in a slice netlist for a loop-gain probe."""

import re
from dataclasses import dataclass

from .wave import MeasurementError

PROBE_SOURCE = "vloop_probe"
PROBE_CURRENT = "iloop_probe"

# Net names as the schematic (cm) or a flat extraction (xcomp_cm, xcomp/cm) gives them
GATE_NET = re.compile(r"(?:.*[._/])?cm", re.IGNORECASE)
DRAIN_NETS = {
    "a1": re.compile(r"(?:.*[._/])?a1", re.IGNORECASE),
    "a2": re.compile(r"(?:.*[._/])?a2", re.IGNORECASE),
}
FET_MODEL = re.compile(r"(?:.*__)?[np]fet.*|[np]mos.*|[np]ch.*", re.IGNORECASE)


@dataclass
class Probe:
    netlist: str
    cell: str
    path: list
    driver: str
    load: str
    devices: list

    def node(self, top, net):
        return ".".join([top, *self.path, net]).lower()

    def source(self, top, name=PROBE_SOURCE):
        return ".".join([name[0], top, *self.path, name]).lower()


def logical_lines(text):
    """(first physical line index, last index, joined text) for every line, continuations folded in."""
    physical = text.splitlines()
    lines = []
    for number, line in enumerate(physical):
        if line.startswith("+") and lines:
            first, _, joined = lines[-1]
            lines[-1] = (first, number, joined + " " + line[1:])
        else:
            lines.append((number, number, line))
    return physical, lines


def fields(line):
    return line.split(";")[0].split()


def instance_target(tokens):
    """Subcircuit named by an X line: its last token that is not a parameter."""
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[-1].lower() if plain else None


def mosfet(tokens):
    """(drain, gate, source, bulk, model) of a MOSFET line, or None."""
    if not tokens or tokens[0][0].lower() not in "mx":
        return None
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) != 5 or not FET_MODEL.fullmatch(plain[4]):
        return None
    return plain


def insert_probe(text, top="habcom_slice"):
    """Move the gates of the loads onto a new node and put the probe between it and cm.

    The loads are the MOSFETs whose gate is the comparator's cm net: as many on a1 as on a2,
    since a drawn load may come back from extraction as several fingers.
    """
    physical, lines = logical_lines(text)
    cells = {}
    cell = None
    loads = []
    for first, last, line in lines:
        tokens = fields(line)
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(tokens) < 2:
                raise MeasurementError(f"line {first + 1}: a .subckt inside {cell} or without a name")
            cell = tokens[1].lower()
            cells[cell] = {"ends": None, "instances": [], "nets": set(t.lower() for t in tokens[2:])}
            continue
        if keyword == ".ends":
            if cell is None:
                raise MeasurementError(f"line {first + 1}: .ends outside a subcircuit")
            cells[cell]["ends"] = first
            cell = None
            continue
        if cell is None or keyword.startswith("."):
            continue
        plain = [token.lower() for token in tokens[1:] if "=" not in token]
        cells[cell]["nets"].update(plain)
        device = mosfet(tokens)
        if device and GATE_NET.fullmatch(device[1]):
            loads.append((cell, first, last, tokens[0], device))
        elif keyword.startswith("x"):
            target = instance_target(tokens)
            if target:
                cells[cell]["instances"].append((tokens[0].lower(), target))
    if cell is not None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")

    if len(loads) < 2:
        names = ", ".join(load[3] for load in loads) or "none"
        raise MeasurementError(f"expected at least two load devices with their gate on cm, found {len(loads)} ({names})")
    cell = loads[0][0]
    gate = loads[0][4][1].lower()
    if any(load[0] != cell or load[4][1].lower() != gate for load in loads):
        raise MeasurementError("the load devices do not share one gate net in one subcircuit")
    sides = []
    for *_, device in loads:
        found = [side for side, pattern in DRAIN_NETS.items()
                 if pattern.fullmatch(device[0]) or pattern.fullmatch(device[2])]
        if len(found) != 1:
            raise MeasurementError(f"a load device on {device[1]} has neither a1 nor a2 on its drain")
        sides.append(found[0])
    if sorted(set(sides)) != ["a1", "a2"] or sides.count("a1") != sides.count("a2"):
        raise MeasurementError(f"the load devices sit on {', '.join(sides)}, not on a1 and a2 alike")

    one = loads[0][4]
    driver = one[1]
    load = f"{driver}_loop"
    if load.lower() in cells[cell]["nets"]:
        raise MeasurementError(f"net {load} already exists in {cell}")
    path = instance_path(cells, top, cell)

    # gate rewrite, one logical line at a time
    out = list(physical)
    for _, first, last, name, device in loads:
        joined = " ".join([physical[first]] + [line[1:] for line in physical[first + 1:last + 1]])
        tokens = fields(joined)
        gate = [k for k, token in enumerate(tokens) if "=" not in token][2]
        tokens[gate] = load
        out[first] = " ".join(tokens)
        for k in range(first + 1, last + 1):
            out[k] = None

    ends = cells[cell]["ends"]
    probe = [
        "* loop probe",
        f"{PROBE_SOURCE} {load} {driver} DC 0 AC 1",
        f"{PROBE_CURRENT} 0 {driver} DC 0 AC 0",
    ]
    out = out[:ends] + probe + out[ends:]
    netlist = "\n".join(line for line in out if line is not None) + "\n"
    return Probe(netlist, cell, path, driver, load, [load_device[3] for load_device in loads])


def instance_path(cells, top, target):
    """Instance names from the top cell down to target; exactly one such path may exist."""
    if top not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {top}")
    paths = []

    def walk(cell, path, seen):
        if cell == target:
            paths.append(path)
            return
        for instance, child in cells[cell]["instances"]:
            if child in cells and child not in seen:
                walk(child, path + [instance], seen | {child})

    walk(top, [], {top})
    if len(paths) != 1:
        raise MeasurementError(f"{target} is reached from {top} by {len(paths)} instance paths, not one")
    return paths[0]

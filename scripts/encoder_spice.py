#!/usr/bin/env python3
"""Convert the mapped encoder netlist into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b1": "vdd", "1'h1": "vdd", "1'b0": "vss", "1'h0": "vss"}
DEFAULT_PINS = ([f"t{k}" for k in range(1, 16)]
                + ["clk", "rst_n"]
                + [f"d{k}" for k in range(4)]
                + ["vdd", "vss"])

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
RANGE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Return {cell: [pins in .subckt order]} from the kit's SPICE library."""
    pins = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bit_names(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.widths = {}
        self.directions = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        return bit_names(name, self.widths.get(name))


def parse_declaration(module, keyword, body):
    width = None
    match = RANGE.match(body)
    if match:
        width = (int(match.group(1)), int(match.group(2)))
        body = match.group(3)
    for name in (item.strip() for item in body.split(",")):
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"cannot parse declaration '{keyword} {body}'")
        if name in module.widths and module.widths[name] != width:
            raise NetlistError(f"'{name}' is declared with two widths")
        module.widths[name] = width
        if keyword in ("input", "output", "inout"):
            module.directions[name] = keyword


def split_concatenation(expression):
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        return [part.strip() for part in expression[1:-1].split(",")]
    return [expression]


def expand(module, expression):
    """Expand a net expression into a list of bit names, most significant first."""
    bits = []
    for part in split_concatenation(expression):
        if part in CONSTANTS:
            bits.append(part)
            continue
        match = NET.match(part)
        if not match:
            raise NetlistError(f"cannot parse net expression '{part}'")
        name, index = match.group(1), match.group(2)
        if name not in module.widths:
            raise NetlistError(f"net '{name}' is not declared")
        if index is None:
            bits.extend(module.bits(name))
        else:
            bits.append(f"{name}[{index}]")
    return bits


def parse_verilog(path, top):
    text = strip_comments(Path(path).read_text())
    modules = {}
    module = None
    for statement in (item.strip() for item in text.split(";")):
        if not statement:
            continue
        if statement.startswith("endmodule"):
            if module is None:
                raise NetlistError("endmodule without module")
            modules[module.name] = module
            module = None
            statement = statement[len("endmodule"):].strip()
            if not statement:
                continue
        if statement.startswith("module"):
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statement, re.S)
            if not match:
                raise NetlistError(f"cannot parse '{statement[:60]}'")
            module = Module()
            module.name = match.group(1)
            module.ports = [port.strip() for port in match.group(2).split(",") if port.strip()]
            continue
        if module is None:
            raise NetlistError(f"statement outside a module: '{statement[:60]}'")
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "inout", "wire"):
            parse_declaration(module, keyword, statement.split(None, 1)[1])
        elif keyword == "assign":
            match = re.match(r"^assign\s+(.*?)\s*=\s*(.*)$", statement, re.S)
            if not match:
                raise NetlistError(f"cannot parse '{statement[:60]}'")
            module.assigns.append((match.group(1), match.group(2)))
        else:
            match = INSTANCE.match(statement)
            if not match:
                raise NetlistError(f"cannot parse '{statement[:60]}'")
            cell, name, body = match.groups()
            connections = CONNECTION.findall(body)
            leftover = CONNECTION.sub("", body).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"instance '{name}' has positional or odd connections")
            module.instances.append((cell, name, connections))
    if module is not None:
        raise NetlistError(f"module '{module.name}' has no endmodule")
    if top not in modules:
        raise NetlistError(f"module '{top}' not found in {path}")
    return modules[top]


def spice_name(bit):
    """Turn 't[3]' into 't3' and '_12_' into 'n12'."""
    name = bit.lstrip("\\")
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    if re.fullmatch(r"_\d+_", name):
        name = "n" + name.strip("_")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.lower()


class Nets:
    """Union of nets joined by assign statements, with ports and supplies preferred."""

    def __init__(self, preferred):
        self.parent = {}
        self.preferred = preferred

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.preferred and right in self.preferred:
            raise NetlistError(f"assign shorts '{left}' to '{right}'")
        if right in self.preferred:
            left, right = right, left
        self.parent[right] = left


def convert(netlist, cells_spice, top, pins):
    module = parse_verilog(netlist, top)
    cell_pins = read_cell_pins(cells_spice)

    # Port bits and supplies
    port_bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction")
        port_bits.extend(module.bits(port))
    by_spice = {spice_name(bit): bit for bit in port_bits}
    if len(by_spice) != len(port_bits):
        raise NetlistError("two port bits map to one SPICE name")
    expected = set(pins) - {"vdd", "vss"}
    if set(by_spice) != expected or not {"vdd", "vss"} <= set(pins):
        raise NetlistError(f"netlist ports {sorted(by_spice)} do not match "
                           f"the pin list {pins}")

    preferred = set(port_bits) | set(CONSTANTS)
    nets = Nets(preferred)
    for left, right in module.assigns:
        left_bits, right_bits = expand(module, left), expand(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"assign {left} = {right} has mismatched widths")
        for a, b in zip(left_bits, right_bits):
            nets.join(a, b)

    owners = {"vdd": "1'b1", "vss": "1'b0"}

    def node(bit):
        root = nets.find(bit)
        if root in CONSTANTS:
            return CONSTANTS[root]
        name = spice_name(root)
        if owners.setdefault(name, root) != root:
            raise NetlistError(f"nets '{owners[name]}' and '{root}' both map to {name}")
        return name

    # Cell instances
    lines = []
    usage = {}
    for cell, name, connections in module.instances:
        if cell not in cell_pins:
            raise NetlistError(f"cell '{cell}' has no .subckt in {cells_spice}")
        connected = {}
        for pin, expression in connections:
            bits = expand(module, expression) if expression else []
            if len(bits) != 1:
                raise NetlistError(f"pin {name}.{pin} is not connected to exactly one bit")
            connected[pin] = node(bits[0])
        nodes = []
        for pin in cell_pins[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connected:
                nodes.append(connected.pop(pin))
                usage[nodes[-1]] = usage.get(nodes[-1], 0) + 1
            else:
                raise NetlistError(f"pin {name}.{pin} of {cell} is left open")
        if connected:
            raise NetlistError(f"{name} connects pins {sorted(connected)} "
                               f"that {cell} does not have")
        instance = "X" + re.sub(r"^n(\d+)$", r"u\1", spice_name(name))
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    instance_names = [line.split()[0].lower() for line in lines]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances map to one SPICE name")

    # Dangling nets
    for pin in expected:
        if usage.get(pin, 0) == 0:
            raise NetlistError(f"port {pin} is not connected to any cell")
    for net, count in usage.items():
        if net not in expected and net not in ("vdd", "vss") and count < 2:
            raise NetlistError(f"internal net {net} has a single connection")

    header = [
        f"* {top}: generated by scripts/encoder_spice.py from {netlist}. Do not edit.",
        "* The sky130_fd_sc_hd cell subcircuits are not included here and must be",
        "* supplied by the simulator setup.",
        "",
    ]
    body = [f".subckt {top} {' '.join(pins)}"] + lines + [f".ends {top}", ""]
    return "\n".join(header + body), len(lines)


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/encoder/habcom_encoder.v")
    parser.add_argument("--cells", default=os.path.join(
        pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--top", default="habcom_encoder")
    parser.add_argument("--pins", nargs="+", default=DEFAULT_PINS)
    parser.add_argument("--output", default="build/encoder/habcom_encoder.spice")
    args = parser.parse_args()

    if not pdk_root and "--cells" not in sys.argv:
        sys.exit("encoder_spice: PDK_ROOT is not set and --cells was not given")
    try:
        text, count = convert(args.netlist, args.cells, args.top, args.pins)
    except (NetlistError, OSError) as error:
        sys.exit(f"encoder_spice: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"encoder_spice: wrote {count} cells to {args.output}")


if __name__ == "__main__":
    main()

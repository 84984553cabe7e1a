#!/usr/bin/env python3
"""Habcom comparator slice (habcom_slice) and its row of fifteen, drawn with gdstk from the netlists."""

import argparse
import math
import pathlib
import re
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ["netlist/habcom_slice.spice", "netlist/habcom_comparator.spice",
            "netlist/habcom_srlatch.spice", "netlist/habcom_ladder_unit.spice"]
TOP = "habcom_slice"
ROW = "habcom_slice_row"
SLICES = 15

# Placement. Device names are the flattened instance names of the netlists (comp.M1 is Xcomp's XM1),
# so a resize in the netlists needs no edit here. Each row's finger is the largest finger width
# in that row, so the slice keeps its height while devices grow in width.
FINGER = {"tail": 5.0, "input": 12.0, "switch_n": 2.0, "switch_p": 3.2, "loads": 15.0, "latch": 1.68}
INPUT_ORDER = ["comp.M14", "comp.M13", "comp.M17", "comp.M18", "comp.M2", "comp.M1"]
MIRRORED_NETS = [("comp.a1", "comp.a2"), ("outn", "outp"), ("comp.s1", "comp.s2")]
SIDE_PORT = "q"
PITCH_LIMIT = 45.0

# layers
DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
POLY_RES, RPM, BOUNDARY = (66, 13), (86, 20), (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Abutting slices join every port but q and the ladder's ends on full-width tracks (layer, width). The
# phases (4.3 Ohm a slice) and VIN on metal 4 leave metal 3 to the columns that cross them.
PHASES = ["equalise", "shield", "clk", "connb", "shield", "conn", "clkb", "shield", "equaliseb"]
PORT_TRACKS = {"vss": (MET2, 0.3), "vdd": (MET2, 0.3), "vin": (MET4, 1.2), "vbn": (MET2, 0.6),
               **{phase: (MET4, 0.5) for phase in PHASES if phase != "shield"}}
LADDER_PORTS = ("tapl", "taph")

GRID = 0.005

# device geometry (um)
SD = 0.29              # source/drain strip between gates
CONTACT = 0.17         # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
ENDCAP = 0.13
BAR_GAP = 0.25         # diffusion to gate bar
BAR = 0.33
STRAP = 0.26           # met1 strap and stub width
TAP_WIDTH = 0.45
RING_CLEARANCE = 0.4
HEAD = 2.2             # poly resistor head beyond the body
ITEM_GAP = 0.45
RESISTOR_GAP = 1.0
SIDE_GAP = 1.0         # core to side items
STAGGER = 2.6          # R2's body right of R1's, so that R2's pins pass R1's heads

# routing (um)
TRACK = 0.3            # met2 track height
TRACK_GAP = 0.2
METAL4_GAP = 1.0       # between metal 4 tracks, which couple strongly at the minimum spacing
PHASE_GAP = 0.9        # either side of a phase
TRACK_OVERHANG = 0.25
CHANNEL_MARGIN = 0.35
COLUMN = 0.4           # met3 column width
COLUMN_PITCH = 0.8
STACK_CLEARANCE = 0.75 # column centre to a via stack's centre
EDGE_MARGIN = 0.3


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


def ceil_grid(value, step=0.01):
    return math.ceil(round(value / step, 6)) * step


# netlists

@dataclass
class Element:
    name: str
    model: str
    nets: list
    w: float
    l: float

    def __post_init__(self):
        self.kind, self.lvt = "p" if "pfet" in self.model else "n", self.model.endswith("_lvt")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                current = {"ports": tokens[2:], "items": []}
                subckts[tokens[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                current["items"].append(tokens)
    return subckts


def flatten(subckts, top):
    elements = []

    def walk(name, prefix, mapping):
        for tokens in subckts[name]["items"]:
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            positional = [token for token in tokens[1:] if "=" not in token]
            reference, nets = positional[-1], [mapping.get(net, prefix + net) for net in positional[:-1]]
            instance = tokens[0][1:]
            if reference in subckts:
                ports = subckts[reference]["ports"]
                walk(reference, prefix + instance + ".", dict(zip(ports, nets)))
            else:
                if "m" in params or "nf" in params:
                    raise ValueError(f"{prefix}{instance}: draw repeated instances, not m or nf")
                elements.append(Element(prefix + instance, reference, nets,
                                        spice_number(params["w"]), spice_number(params["l"])))

    walk(top, "", {port: port for port in subckts[top]["ports"]})
    return {element.name: element for element in elements}, subckts[top]["ports"]


# drawing

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        import gdstk
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        import gdstk
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def column_of(low, high, size, pitch, margin):
    """Centres of contacts of a given size and pitch that fit between low and high with a margin."""
    room = high - low - 2 * margin
    count = max(1, int(math.floor((room - size) / pitch + 1e-6)) + 1)
    start = low + (high - low - (count - 1) * pitch) / 2
    return [snap(start + k * pitch) for k in range(count)]


@dataclass
class Pin:
    net: str
    x: float
    y: float            # inner end of the stub, inside the item's own met1
    side: str           # "down" to the channel below the row, "up" to the one above


class Item:
    """Something placed in a row. Local x starts at the left of its bounding box, y = 0 at the diffusion's bottom."""
    x0 = y0 = y1 = 0.0
    width = 0.0
    kind = "n"


def contact_strap(canvas, x, y0, y1):
    """licon column, li, mcon column and met1 strap over a diffusion or tap strip from y0 to y1."""
    licons = column_of(y0, y1, CONTACT, LICON_PITCH, 0.06)
    for y in licons:
        canvas.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    if li_high - li_low < 0.4:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 0.2, middle + 0.2
    canvas.rect(LI, x - 0.085, li_low, x + 0.085, li_high)
    mcons = column_of(li_low, li_high, CONTACT, MCON_PITCH, 0.0)
    for y in mcons:
        canvas.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.rect(MET1, x - STRAP / 2, mcons[0] - 0.145, x + STRAP / 2, mcons[-1] + 0.145)
    return mcons[0], mcons[-1]


class Chain(Item):
    """One diffusion with fingers of one gate net; strips names the source/drain net of every strip."""

    def __init__(self, name, strips, gate, l, w, kind, lvt, every_gate=False):
        self.name, self.strips, self.gate, self.every_gate = name, list(strips), gate, every_gate
        self.l, self.w, self.kind, self.lvt = l, w, kind, lvt
        self.margin = 0.18 if lvt else 0.125
        self.diff_length = len(strips) * SD + (len(strips) - 1) * l
        self.x0 = 0.0
        self.width = ceil_grid(self.diff_length + 2 * self.margin)
        self.y0 = -max(self.margin, ENDCAP)
        self.licon_low = w + BAR_GAP + 0.08
        self.y1 = self.licon_low + CONTACT + 0.1

    def gate_x(self, k):
        return SD * (k + 1) + self.l * k + self.l / 2

    def draw(self, canvas, dx, dy):
        left = dx + self.margin
        w, l = self.w, self.l
        fingers = len(self.strips) - 1
        canvas.rect(DIFF, left, dy, left + self.diff_length, dy + w)
        implant = PSDM if self.kind == "p" else NSDM
        canvas.rect(implant, left - 0.125, dy - 0.125, left + self.diff_length + 0.125, dy + w + 0.125)
        if self.lvt:
            canvas.rect(LVTN, left - 0.18, dy - 0.18, left + self.diff_length + 0.18, dy + w + 0.18)
        pins = []

        # gates and their bar
        bar_low, bar_high = dy + w + BAR_GAP, dy + w + BAR_GAP + BAR
        for k in range(fingers):
            x = left + SD * (k + 1) + l * k
            canvas.rect(POLY, x, dy - ENDCAP, x + l, bar_high)
        first, last = snap(left + self.gate_x(0)), snap(left + self.gate_x(fingers - 1))
        reach = max(l / 2, 0.085 + 0.05)
        canvas.rect(POLY, first - reach, bar_low, last + reach, bar_high)
        licon_low = dy + self.licon_low
        for k in range(fingers):
            x = snap(left + self.gate_x(k))
            canvas.rect(LICON, x - 0.085, licon_low, x + 0.085, licon_low + CONTACT)
        li_left, li_right = first - 0.165, last + 0.165
        if li_right - li_left < 0.4:
            li_left, li_right = (first + last) / 2 - 0.2, (first + last) / 2 + 0.2
        canvas.rect(LI, li_left, licon_low, li_right, licon_low + CONTACT)
        canvas.rect(NPC, first - 0.185, licon_low - 0.1, last + 0.185, licon_low + CONTACT + 0.1)
        # a long gate bar on li has kilohms end to end, so a wide capacitor takes a contact at every finger
        for k in range(fingers) if self.every_gate else [fingers // 2]:
            x = snap(left + self.gate_x(k))
            canvas.rect(MCON, x - 0.085, licon_low, x + 0.085, licon_low + CONTACT)
            canvas.rect(MET1, x - STRAP / 2, licon_low - 0.06, x + STRAP / 2, licon_low + CONTACT + 0.06)
            pins.append(Pin(self.gate, x, licon_low - 0.06, "up"))

        # source/drain strips
        for k, net in enumerate(self.strips):
            x = snap(left + k * (SD + l) + SD / 2)
            low, high = contact_strap(canvas, x, dy, dy + w)
            pins.append(Pin(net, x, high + 0.145, "down"))
        return pins


class Tap(Item):
    def __init__(self, kind, height, net):
        self.kind, self.net = kind, net
        self.height = max(height, 0.42)
        self.x0, self.y0, self.y1 = 0.0, -0.125, self.height + 0.125
        self.width = ceil_grid(TAP_WIDTH + 0.25)

    def draw(self, canvas, dx, dy):
        left = dx + 0.125
        canvas.rect(TAP, left, dy, left + TAP_WIDTH, dy + self.height)
        implant = NSDM if self.kind == "p" else PSDM
        canvas.rect(implant, left - 0.125, dy - 0.125, left + TAP_WIDTH + 0.125, dy + self.height + 0.125)
        x = left + TAP_WIDTH / 2
        low, high = contact_strap(canvas, x, dy, dy + self.height)
        return [Pin(self.net, x, high + 0.145, "down")]


class Ring(Item):
    """A p-tap guard ring round a group of items that share one diffusion height."""

    def __init__(self, items, net="vss"):
        self.items, self.net, self.kind = items, net, "n"
        inner_low = min(item.y0 for item in items) - RING_CLEARANCE
        inner_high = max(item.y1 for item in items) + RING_CLEARANCE
        self.inner = (RING_CLEARANCE + TAP_WIDTH + 0.125, inner_low, inner_high)
        self.inside = sum(item.width for item in items) + ITEM_GAP * (len(items) - 1)
        self.x0 = 0.0
        self.width = ceil_grid(2 * (self.inner[0]) + self.inside)
        self.y0 = inner_low - TAP_WIDTH - 0.125
        self.y1 = inner_high + TAP_WIDTH + 0.125

    def draw(self, canvas, dx, dy):
        pins = []
        x = dx + self.inner[0]
        for item in self.items:
            pins += item.draw(canvas, x, dy)
            x += item.width + ITEM_GAP
        outer_left, outer_right = dx + 0.125, dx + self.width - 0.125
        low, high = dy + self.y0 + 0.125, dy + self.y1 - 0.125
        for x0, y0, x1, y1 in ((outer_left, low, outer_right, low + TAP_WIDTH),
                               (outer_left, high - TAP_WIDTH, outer_right, high),
                               (outer_left, low, outer_left + TAP_WIDTH, high),
                               (outer_right - TAP_WIDTH, low, outer_right, high)):
            canvas.rect(TAP, x0, y0, x1, y1)
            canvas.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

        # licons along the middle of the ring, li over them
        half = TAP_WIDTH / 2
        xl, xr, yb, yt = outer_left + half, outer_right - half, low + half, high - half
        for x in column_of(xl + 0.3, xr - 0.3, CONTACT, LICON_PITCH, 0.0):
            for y in (yb, yt):
                canvas.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for y in column_of(yb + 0.3, yt - 0.3, CONTACT, LICON_PITCH, 0.0):
            for x in (xl, xr):
                canvas.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for x0, y0, x1, y1 in ((xl, yb, xr, yb), (xl, yt, xr, yt), (xl, yb, xl, yt), (xr, yb, xr, yt)):
            canvas.rect(LI, x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085)
        for x in (xl, xr):
            canvas.rect(MCON, x - 0.085, yb - 0.085, x + 0.085, yb + 0.085)
            canvas.rect(MET1, x - STRAP / 2, yb - 0.145, x + STRAP / 2, yb + 0.145)
            pins.append(Pin(self.net, x, yb + 0.145, "down"))
        return pins


class Resistors(Item):
    """res_high_po bodies along x, stacked in y: (w, l, left net, right net, left side, right side) each.
    With a stagger, each body starts that far right of the one below, so that the pins of an upper body
    pass the heads of the lower ones on their way down."""

    def __init__(self, bodies, gap=0.6, stagger=0.0):
        self.bodies, self.gap, self.kind, self.stagger = bodies, gap, "n", stagger
        self.length = max(2 * HEAD + body[1] for body in bodies) + stagger * (len(bodies) - 1)
        self.height = sum(body[0] for body in bodies) + gap * (len(bodies) - 1)
        self.extra = max(0.2, ceil_grid((1.27 - self.height) / 2))
        self.x0 = 0.0
        self.width = ceil_grid(self.length + 0.4)
        self.y0, self.y1 = -self.extra, self.height + self.extra

    def draw(self, canvas, dx, dy):
        pins = []
        left = dx + 0.2
        canvas.rect(RPM, left - 0.2, dy - self.extra, left + self.length + 0.2, dy + self.height + self.extra)
        canvas.rect(PSDM, left - 0.11, dy - 0.11, left + self.length + 0.11, dy + self.height + 0.11)
        canvas.rect(NPC, left - 0.095, dy - 0.095, left + self.length + 0.095, dy + self.height + 0.095)
        y = dy
        for k, (w, l, left_net, right_net, left_side, right_side) in enumerate(self.bodies):
            body = 2 * HEAD + l
            start = snap(left + k * self.stagger + (self.length - self.stagger * (len(self.bodies) - 1) - body) / 2)
            canvas.rect(POLY, start, y, start + 2 * HEAD + l, y + w)
            canvas.rect(POLY_RES, start + HEAD, y, start + HEAD + l, y + w)
            for head, net, side in ((start, left_net, left_side), (start + HEAD + l, right_net, right_side)):
                contact = head + 0.12 if head == start else head + 0.08
                for yc in column_of(y, y + w, 0.19, 0.70, 0.08):
                    canvas.rect(LICON, contact, yc - 0.095, contact + 2.0, yc + 0.095)
                canvas.rect(LI, contact - 0.08, y, contact + 2.08, y + w)
                xs = column_of(contact, contact + 2.0, CONTACT, MCON_PITCH, 0.0)
                ys = column_of(y, y + w, CONTACT, MCON_PITCH, 0.03)
                for xc in xs:
                    for yc in ys:
                        canvas.rect(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
                canvas.rect(MET1, xs[0] - 0.145, ys[0] - 0.115, xs[-1] + 0.145, ys[-1] + 0.115)
                end = ys[-1] + 0.115 if side == "down" else ys[0] - 0.115
                pins.append(Pin(net, snap(head + HEAD / 2), end, side))
            y += w + self.gap
        return pins


def finger_split(width, limit):
    count = max(1, math.ceil(width / limit - 1e-9))
    return count, snap(width / count)


def mos(element, limit, parts=1, mirror=False, name=None):
    """A device (or one of its equal parts) as a chain with sources at both ends when it can."""
    drain, gate, source, _ = element.nets
    count, finger = finger_split(element.w / parts, limit)
    strips = [source if k % 2 == 0 else drain for k in range(count + 1)]
    if mirror:
        strips.reverse()
    return Chain(name or element.name, strips, gate, element.l, finger, element.kind, element.lvt)


def interdigitated(first, second, limit):
    """Two devices with a common gate and source as one chain of s d1 s d2 s d2 s d1 s units, so that
    both drains get the same diffusion and the same neighbours."""
    d1, gate, source, _ = first.nets
    d2, gate2, source2, _ = second.nets
    if (gate, source, first.w, first.l, first.model) != (gate2, source2, second.w, second.l, second.model):
        raise ValueError(f"{first.name} and {second.name} must match to be interdigitated")
    units = max(1, math.ceil(first.w / (4 * limit) - 1e-9))
    strips = [source, d1, source, d2, source, d2, source, d1] * units + [source]
    finger = snap(first.w / (4 * units))
    return [Chain(f"{first.name}+{second.name}", strips, gate, first.l, finger, first.kind, first.lvt)]


def dummy(like, finger, net="vss"):
    return Chain("dummy", [net, net], net, like.l, finger, like.kind, like.lvt)


def tap_for(kind, height):
    return Tap(kind, height, "vdd" if kind == "p" else "vss")


@dataclass
class Row:
    """Items in a line. side goes right of the core and left goes left of it, both listed from the core
    outwards. A flipped row is drawn upside down, with its gates below; a row that merges below sends
    its lower pins to the channel above the row beneath, so that both rows' pins share one channel."""
    name: str
    kind: str
    core: list
    side: list = field(default_factory=list)
    left: list = field(default_factory=list)
    flipped: bool = False
    merge_below: bool = False
    placed: list = field(default_factory=list)

    def height(self):
        items = self.core + self.side + self.left
        low, high = min(item.y0 for item in items), max(item.y1 for item in items)
        return (-high, -low) if self.flipped else (low, high)

    def extent(self):
        """Half-width of the core and the widths of the two sides, with their gaps."""
        side = spaced(self.side)[1] + SIDE_GAP if self.side else 0.0
        left = spaced(self.left)[1] + SIDE_GAP if self.left else 0.0
        return spaced(self.core)[1] / 2, left, side


class Flipped:
    """A canvas seen upside down about y = axis; pins change side."""

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, 2 * self.axis - y1, x1, 2 * self.axis - y0)


def draw_row(row, canvas, base):
    pins = []
    target = Flipped(canvas, base) if row.flipped else canvas
    for item, x in row.placed:
        for pin in item.draw(target, x, base):
            if row.flipped:
                pin = Pin(pin.net, pin.x, 2 * base - pin.y, "up" if pin.side == "down" else "down")
            pins.append(pin)
    return pins


def channel_of(rows, k, side):
    if side == "down" and rows[k].merge_below and k > 0:
        return 2 * k - 1
    return 2 * k + (1 if side == "up" else 0)


def spaced(items):
    """Left edges of items laid out in a line, with a resistor's wider gap where one is next to it."""
    positions, x = [], 0.0
    for k, item in enumerate(items):
        if k:
            wide = isinstance(item, Resistors) or isinstance(items[k - 1], Resistors)
            x += RESISTOR_GAP if wide else ITEM_GAP
        positions.append(x)
        x += item.width
    return positions, x


def plan(elements):
    """Rows from bottom to top; each row's core is centred and mirrored about x = 0."""
    used = set()

    def get(name):
        used.add(name)
        return elements[name]

    def present(*names):
        return [get(name) for name in names if name in elements]

    rows = []

    # tap capacitors as two chains between substrate taps, the ladder unit left of them: its ends and the capacitors' gates
    # meet in the channel above, where tapl and taph share one track level
    unit = get("unit.R0")
    ladder = Resistors([(unit.w, unit.l, unit.nets[0], unit.nets[1], "up", "up")])
    caps = [get(name) for name, element in elements.items()
            if "." not in name and element.model.startswith("sky130_fd_pr__nfet")]
    if len({(cap.model, cap.w, cap.l, tuple(cap.nets)) for cap in caps}) != 1:
        raise ValueError("the tap capacitors must be equal to share one diffusion")
    first, half = caps[0], len(caps) // 2
    core = [ladder, tap_for("n", first.w)]
    for count in (half, len(caps) - half):
        core += [Chain("caps", [first.nets[0]] * (count + 1), first.nets[1], first.l, first.w, first.kind, first.lvt,
                       every_gate=True), tap_for("n", first.w)]
    rows.append(Row("caps", "n", core))

    # input group: common centroid, dummies at the ends, guard ring round it, the tail's halves outside.
    # Upside down, so that its gates share the channel above the capacitors with the ladder's ends.
    left = [mos(get(name), FINGER["input"], parts=2, name=name + "a") for name in INPUT_ORDER]
    right = [mos(get(name), FINGER["input"], parts=2, mirror=True, name=name + "b") for name in INPUT_ORDER][::-1]
    end = dummy(get(INPUT_ORDER[0]), left[0].w)
    tails = [mos(get("comp.M8"), FINGER["tail"], parts=2, name="comp.M8a"),
             mos(get("comp.M8"), FINGER["tail"], parts=2, mirror=True, name="comp.M8b")]
    ring = Ring([end] + left + right + [dummy(get(INPUT_ORDER[0]), left[0].w)])
    rows.append(Row("input", "n", [tails[0], ring, tails[1]], flipped=True, merge_below=True))

    # R1/R2 side by side in one staggered item and the a1/a2 capacitors. Their a1/a2 pins reach the
    # channel of the input pair's drains below and the switches' sources above.
    r1, r2 = get("comp.R1"), get("comp.R2")
    resistors = Resistors([(r1.w, r1.l, r1.nets[0], r1.nets[1], "down", "down"),
                           (r2.w, r2.l, r2.nets[1], r2.nets[0], "down", "down")], stagger=STAGGER)
    mc1, mc2 = mos(get("comp.MC1"), FINGER["tail"]), mos(get("comp.MC2"), FINGER["tail"], mirror=True)
    height = mc1.w
    rows.append(Row("resistors", "n", [tap_for("n", height), mc1, resistors, mc2, tap_for("n", height)],
                    merge_below=True))

    # switches, equaliser and the latch's NMOS, with the SR latch's NMOS at the side
    def pairs(names, limit):
        return ([mos(get(a), limit) for a, _ in names],
                [mos(get(b), limit, mirror=True) for _, b in names][::-1])

    def switch_row(kind, names, rail, middle, set_half, reset_half, **flags):
        """M7 is two equal parts in one orientation, so its outp and outn strips are mirror images. The
        SR latch's set half (inputs on outn) goes right of the core and its reset half left of it."""
        finger = FINGER[f"switch_{kind}"]
        left, right = pairs(names, finger)
        rail_devices = ([mos(get(rail), finger, parts=2, name=rail + "a")]
                        + [mos(element, finger, parts=2, name=element.name + part)
                           for element in present(*middle) for part in "ab"]
                        + [mos(get(rail), finger, parts=2, mirror=True, name=rail + "b")])
        halves = [[mos(get("latch." + name), FINGER["latch"]) for name in half] for half in (set_half, reset_half)]
        height = max(chain.w for chain in left + rail_devices)
        side_height = max(chain.w for half in halves for chain in half)
        return Row(f"switch_{kind}", kind,
                   [tap_for(kind, height)] + left + rail_devices + right + [tap_for(kind, height)],
                   halves[0] + [tap_for(kind, side_height)], halves[1] + [tap_for(kind, side_height)], **flags)

    rows.append(switch_row("n", [("comp.ME2N", "comp.ME1N"), ("comp.M15N", "comp.M16N"), ("comp.M9N", "comp.M10N"),
                                 ("comp.M4", "comp.M3")], "comp.M19", ("comp.M7", "comp.M7N"),
                           ["MS3", "MS4", "ML7", "ML8", "MB2"], ["MR3", "MR4", "ML3", "ML4"], merge_below=True))
    # upside down, gates below, so that both switch rows' gates meet in one channel that the phases
    # cross, and the dummies and switches swap places, so that each gate stub meets a stub of its own phase
    rows.append(switch_row("p", [("comp.ME2P", "comp.ME1P"), ("comp.M9P", "comp.M10P"), ("comp.M15P", "comp.M16P"),
                                 ("comp.M6", "comp.M5")], "comp.M20", ("comp.M7P",),
                           ["MS2", "MS1", "ML6", "ML5", "MB1"], ["MR2", "MR1", "ML2", "ML1"],
                           flipped=True, merge_below=True))

    # loads, sharing their drains' channel with the PMOS switches
    loads = interdigitated(get("comp.M11"), get("comp.M12"), FINGER["loads"])
    core = [tap_for("p", loads[0].w)]
    for chain in loads:
        core += [chain, tap_for("p", loads[0].w)]
    rows.append(Row("loads", "p", core, merge_below=True))

    # anything the rows above do not name goes beside the SR latch in the switch row of its kind
    for name in [name for name in elements if name not in used]:
        element = elements[name]
        if not element.model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
            raise ValueError(f"{name} ({element.model}) has no place in the slice")
        row = next(row for row in rows if row.name == f"switch_{element.kind}")
        row.side.insert(-1, mos(element, FINGER["latch"]))
    return rows


# routing

@dataclass
class Column:
    net: str
    x: float
    low: int            # channel index
    high: int           # channel index, channels for the top edge


def separated(below_high, above_low):
    """Two spans on one column position keep apart when a row lies between their channels."""
    return above_low > below_high and (above_low - below_high >= 2 or below_high % 2 == 0 or below_high < 0)


def clash(column, x, low, high):
    if abs(column.x - x) >= COLUMN_PITCH - 1e-9:
        return False
    return not (separated(column.high, low) or separated(high, column.low))


def stub_order(order, pins):
    """Track order (bottom first) in which no stub from the row below crosses a stub of another net
    from the row above: where two such stubs share an x, the lower row's net takes the lower track.
    Only a channel that two rows share has stubs from both sides; elsewhere the order stands."""
    below = [pin for pin in pins if pin.side == "up"]
    above = [pin for pin in pins if pin.side == "down"]
    after = {net: set() for net in order}
    for a in below:
        for b in above:
            if a.net != b.net and abs(a.x - b.x) < STRAP + 0.14:
                after[a.net].add(b.net)
    if not any(after.values()):
        return order
    rank = {net: k for k, net in enumerate(order)}
    waiting = {net: sum(net in later for later in after.values()) for net in order}
    result, ready = [], sorted((net for net in order if not waiting[net]), key=rank.get)
    while ready:
        net = ready.pop(0)
        result.append(net)
        for later in sorted(after[net], key=rank.get):
            waiting[later] -= 1
            if not waiting[later]:
                ready = sorted(ready + [later], key=rank.get)
    if len(result) != len(order):
        raise RuntimeError(f"stubs cross in a shared channel: {sorted(set(order) - set(result))}")
    return result


def build(netlist_paths):
    import gdstk

    subckts = read_subckts(netlist_paths)
    elements, ports = flatten(subckts, TOP)
    rows = plan(elements)

    # x placement: cores centred on 0, side items right of their own row's core and left items left of it
    half = 0.0
    for row in rows:
        positions, total = spaced(row.core)
        start = -snap(total / 2)
        row.placed = [(item, start + x) for item, x in zip(row.core, positions)]
        side_start = snap(ceil_grid(total / 2 + SIDE_GAP))
        positions, _ = spaced(row.side)
        row.placed += [(item, side_start + x) for item, x in zip(row.side, positions)]
        positions, _ = spaced(row.left)
        row.placed += [(item, -side_start - x - item.width) for item, x in zip(row.left, positions)]
        core, left, side = row.extent()
        half = max(half, core + left, core + side)
    width = ceil_grid(2 * (half + EDGE_MARGIN), 0.1)
    if width > PITCH_LIMIT:
        raise ValueError(f"the slice is {width:.2f} um wide, over its pitch of {PITCH_LIMIT} um")
    left_edge, right_edge = -width / 2, width / 2

    # draw the rows on a scratch canvas first, to learn the pins
    scratch = Canvas(gdstk.Cell("scratch"))
    row_pins = [draw_row(row, scratch, 0.0) for row in rows]
    channel_count = 2 * len(rows)
    pins_in = {}
    for k, pins in enumerate(row_pins):
        for pin in pins:
            pins_in.setdefault(pin.net, {}).setdefault(channel_of(rows, k, pin.side), []).append(pin)
    missing_ports = [port for port in ports if port not in pins_in]
    if missing_ports:
        raise ValueError(f"ports without a pin: {missing_ports}")

    def style(net):
        return PORT_TRACKS.get(net, (MET2, TRACK))

    # track order of each channel, bottom first, in groups with a vss shield between groups: the
    # supplies, the ladder's ends, the mirrored pairs nested (a1 s1 s2 a2) so that both members of a
    # pair see the same neighbours, the other quiet nets, VIN and vbn, the latch outputs, the phases
    # in their own order, and the SR latch
    nested = [pair for pair in MIRRORED_NETS if pair != ("outn", "outp")]
    firsts, seconds = [a for a, _ in nested], [b for _, b in nested]
    special = set(PORT_TRACKS) | set(LADDER_PORTS) | set(firsts) | set(seconds) | {"outn", "outp", SIDE_PORT}
    orders = []
    for channel in range(channel_count):
        nets = [net for net in pins_in if channel in pins_in[net]]
        phases = []
        for net in PHASES:
            if net in nets:
                phases += (["shield"] if phases and "shield" in PHASES[PHASES.index(phases[-1]):PHASES.index(net)]
                           else []) + [net]
        groups = [[net for net in ("vss", "vdd") if net in nets],
                  [net for net in LADDER_PORTS if net in nets],
                  [net for net in firsts if net in nets] + [net for net in seconds[::-1] if net in nets],
                  sorted(net for net in nets if net not in special and not net.startswith("latch.")),
                  [net for net in ("vbn",) if net in nets],
                  [net for net in ("vin",) if net in nets],
                  [net for net in ("outn", "outp") if net in nets],
                  phases,
                  sorted(net for net in nets if net.startswith("latch.") or net == SIDE_PORT)]
        order = list(groups[0])
        for members in groups[1:]:
            if members:
                order += (["shield"] if len(order) > len(groups[0]) else []) + members
        order = [f"{net}_{k}" if net.startswith("shield") else net for k, net in enumerate(order)]
        orders.append(stub_order(order, [pin for net in nets for pin in pins_in[net][channel]]))
    shield_channels = [channel for channel, order in enumerate(orders) if any(net.startswith("shield") for net in order)]

    # columns: every net with pins in more than one channel, mirrored pairs first, and q to the top edge
    stacks = {}
    for net, by_channel in pins_in.items():
        if style(net)[0] == MET4:
            for channel, pins in by_channel.items():
                stacks.setdefault(channel, []).extend(pin.x for pin in pins)
    columns = []

    def free(x, low, high):
        if not left_edge + COLUMN < x < right_edge - COLUMN:
            return False
        if any(low <= channel <= high and abs(x - xs) < STACK_CLEARANCE
               for channel, xs_list in stacks.items() for xs in xs_list):
            return False
        return all(not clash(column, x, low, high) for column in columns)

    def candidates(target):
        steps = sorted(range(int(left_edge / COLUMN_PITCH) - 1, int(right_edge / COLUMN_PITCH) + 2),
                       key=lambda k: abs(k * COLUMN_PITCH - target))
        return [snap(k * COLUMN_PITCH) for k in steps]

    def span(net):
        channels = list(pins_in[net]) + (shield_channels if net == "vss" else [])
        return min(channels), max(channels)

    def target(net):
        xs = [pin.x for pins in pins_in[net].values() for pin in pins]
        return sum(xs) / len(xs)

    for a, b in MIRRORED_NETS:
        if a not in pins_in or len(pins_in[a]) < 2:
            continue
        low, high = min(span(a)[0], span(b)[0]), max(span(a)[1], span(b)[1])
        for x in candidates(min(target(a), -2 * COLUMN_PITCH)):
            if x <= -2 * COLUMN_PITCH and free(x, low, high) and free(-x, low, high):
                columns += [Column(a, x, low, high), Column(b, -x, low, high)]
                break
        else:
            raise RuntimeError(f"no mirrored columns for {a}/{b}")
    placed_nets = {column.net for column in columns}
    inner = sorted((net for net in pins_in if net not in placed_nets and net != SIDE_PORT
                    and (len(pins_in[net]) > 1 or (net == "vss" and shield_channels))),
                   key=lambda net: span(net)[0] - span(net)[1])
    for net in inner + [SIDE_PORT]:
        low, high = span(net)
        if net == SIDE_PORT:
            high = channel_count
        for x in candidates(target(net)):
            if free(x, low, high):
                columns.append(Column(net, x, low, high))
                break
        else:
            raise RuntimeError(f"no column for {net}")

    column_of_net = {}
    for column in columns:
        column_of_net.setdefault(column.net, []).append(column)

    def extent(net, channel):
        if net in PORT_TRACKS:
            return left_edge, right_edge
        xs = [pin.x for pin in pins_in[net][channel]]
        for column in column_of_net.get(net, []):
            if column.low <= channel <= column.high:
                xs += [column.x - COLUMN / 2 + 0.1, column.x + COLUMN / 2 - 0.1]
        low, high = min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG
        if net == LADDER_PORTS[0]:
            low = left_edge
        if net == LADDER_PORTS[1]:
            high = right_edge
        return low, high

    # track levels: each net takes the lowest level that its span leaves free
    tracks, shields, levels = {}, [], []
    for channel, order in enumerate(orders):
        # both members of a pair get the same track length unless their tracks are mirror images,
        # because a few tenths of a femtofarad between outp and outn already move the trip point
        spans = {net: extent(net, channel) for net in order if not net.startswith("shield")}
        for a, b in MIRRORED_NETS:
            if a in spans and b in spans:
                (la, ha), (lb, hb) = spans[a], spans[b]
                if abs(la + hb) > 0.01 or abs(ha + lb) > 0.01:
                    spans[a] = spans[b] = (min(la, lb), max(ha, hb))

        placed = []
        for net in order:
            lone = net.startswith("shield")
            low, high = (left_edge, right_edge) if lone else spans[net]
            k = 1 + max([level for level, lo, hi in placed if lo < high + 0.25 and low < hi + 0.25], default=-1)
            if net == LADDER_PORTS[1] and LADDER_PORTS[0] in spans:
                k = tracks[(LADDER_PORTS[0], channel)][0]
                if any(level == k and lo < high + 0.25 and low < hi + 0.25 for level, lo, hi in placed):
                    raise RuntimeError("tapl and taph cannot share a level")
            placed.append((k, low, high))
            if lone:
                shields.append((channel, k, net))
            else:
                tracks[(net, channel)] = (k, low, high)
        styles = [(MET2, 0.0, TRACK_GAP)] * (1 + max((k for k, _, _ in placed), default=-1))
        for (k, _, _), net in zip(placed, order):
            layer, size = style(net)
            gap = PHASE_GAP if net in PHASES else TRACK_GAP
            styles[k] = (layer, max(styles[k][1], size), max(styles[k][2], gap))
        levels.append(styles)

    # y placement: each level as tall as its widest track, metal 4 levels further apart
    def channel_offsets(styles):
        offsets, y, metal4_top = [], CHANNEL_MARGIN, -math.inf
        for k, (layer, size, gap) in enumerate(styles):
            y = y + styles[k - 1][1] / 2 + max(gap, styles[k - 1][2]) + size / 2 if k else y + size / 2
            if layer == MET4:
                y = max(y, metal4_top + METAL4_GAP + size / 2)
                metal4_top = y + size / 2
            offsets.append(y)
        height = (offsets[-1] + styles[-1][1] / 2 + CHANNEL_MARGIN) if styles else 0.0
        return offsets, height

    channel_base, row_base = [0.0] * channel_count, []
    offsets = [channel_offsets(styles)[0] for styles in levels]
    channel_height = [max(0.7, channel_offsets(styles)[1]) for styles in levels]

    y = 0.0
    for k, row in enumerate(rows):
        low, high = row.height()
        channel_base[2 * k] = y
        if not (row.merge_below and k > 0):
            y += channel_height[2 * k]
        row_base.append(y - low)
        y += high - low
        channel_base[2 * k + 1] = y
        y += channel_height[2 * k + 1]
    height = snap(y)

    def level_y(channel, k):
        return snap(channel_base[channel] + offsets[channel][k])

    # draw for real, centred on x = 0, and move to the origin at the end
    cell = gdstk.Cell(TOP)
    canvas = Canvas(cell)
    landings = {}
    for k, row in enumerate(rows):
        for pin in draw_row(row, canvas, row_base[k]):
            channel = channel_of(rows, k, pin.side)
            ty = level_y(channel, tracks[(pin.net, channel)][0])
            canvas.rect(MET1, pin.x - STRAP / 2, pin.y, pin.x + STRAP / 2, ty + (0.16 if pin.side == "up" else -0.16))
            landings.setdefault((pin.net, channel, ty), []).append(pin.x)

    # Stubs of one net that land close together on its track are joined by a met1 bar, and share
    # their via2/via3 stack when the track is on metal 4.
    for (net, channel, ty), xs in landings.items():
        xs = sorted(xs)
        clusters = [[xs[0]]]
        for x in xs[1:]:
            if x - clusters[-1][-1] < 0.8:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for cluster in clusters:
            low, high = cluster[0], cluster[-1]
            canvas.rect(MET1, low - STRAP / 2, ty - 0.16, high + STRAP / 2, ty + 0.16)
            last = None
            for x in cluster:
                if last is None or x - last >= 0.34:
                    canvas.rect(VIA1, x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
                    last = x
            if style(net)[0] == MET4:
                middle = snap((low + high) / 2)
                canvas.rect(MET2, low - 0.19, ty - 0.19, high + 0.19, ty + 0.19)
                canvas.rect(VIA2, middle - 0.1, ty - 0.1, middle + 0.1, ty + 0.1)
                canvas.rect(MET3, min(low, middle - 0.25), ty - 0.25, max(high, middle + 0.25), ty + 0.25)
                canvas.rect(VIA3, middle - 0.1, ty - 0.1, middle + 0.1, ty + 0.1)

    for (net, channel), (k, low, high) in tracks.items():
        layer, size = style(net)
        ty = level_y(channel, k)
        canvas.rect(layer, low, ty - size / 2, high, ty + size / 2)
        if net in PORT_TRACKS or net in LADDER_PORTS:
            canvas.label(layer, net, low + 0.2 if net != LADDER_PORTS[1] else high - 0.2, ty)
    for channel, k, net in shields:
        layer, size = style(net)
        ty = level_y(channel, k)
        canvas.rect(layer, left_edge, ty - size / 2, right_edge, ty + size / 2)

    for column in columns:
        connected = [channel for channel in pins_in.get(column.net, {}) if column.low <= channel <= column.high]
        levels_on = [(level_y(channel, tracks[(column.net, channel)][0]), style(column.net)[0]) for channel in connected]
        if column.net == "vss":
            levels_on += [(level_y(channel, k), style(net)[0]) for channel, k, net in shields
                          if column.low <= channel <= column.high]
        if not levels_on:
            raise RuntimeError(f"column {column.net} reaches no track")
        bottom = min(y for y, _ in levels_on) - 0.2
        top = height if column.high >= channel_count else max(y for y, _ in levels_on) + 0.2
        half_width = COLUMN / 2
        canvas.rect(MET3, column.x - half_width, bottom, column.x + half_width, top)
        for ty, layer in levels_on:
            for xv in column_of(column.x - half_width, column.x + half_width, 0.2, 0.4, 0.065):
                canvas.rect(VIA2 if layer == MET2 else VIA3, xv - 0.1, ty - 0.1, xv + 0.1, ty + 0.1)
        if column.high >= channel_count:
            canvas.label(MET3, column.net, column.x, height - 0.3)

    # n-well over the PMOS rows, to both edges so that neighbouring slices share it
    p_rows = [k for k, row in enumerate(rows) if row.kind == "p"]
    first, last = rows[p_rows[0]], rows[p_rows[-1]]
    canvas.rect(NWELL, left_edge, row_base[p_rows[0]] + first.height()[0] - 0.2,
                right_edge, row_base[p_rows[-1]] + last.height()[1] + 0.2)

    canvas.rect(BOUNDARY, left_edge, 0.0, right_edge, height)
    for polygon in cell.polygons:
        polygon.translate(-left_edge, 0)
    for label in cell.labels:
        label.origin = (snap(label.origin[0] - left_edge), label.origin[1])

    # the row of slices, abutted along the ladder, for the checks at the seams; its ports are the
    # slices' shared nets, the ladder's two ends and every slice's q
    row_cell = gdstk.Cell(ROW)
    for k in range(SLICES):
        row_cell.add(gdstk.Reference(cell, (k * width, 0)))
    renamed = {LADDER_PORTS[0]: [("tap0", 0)], LADDER_PORTS[1]: [(f"tap{SLICES}", SLICES - 1)],
               SIDE_PORT: [(f"q{k + 1}", k) for k in range(SLICES)]}
    for label in cell.labels:
        for text, k in renamed.get(label.text, [(label.text, 0)]):
            row_cell.add(gdstk.Label(text, (k * width + label.origin[0], label.origin[1]),
                                     layer=label.layer, texttype=label.texttype))

    slice_library = gdstk.Library(unit=1e-6, precision=1e-9)
    slice_library.add(cell)
    row_library = gdstk.Library(unit=1e-6, precision=1e-9)
    row_library.add(row_cell, cell)
    return slice_library, row_library, width, height


def render(gds, png):
    """A picture of the drawn slice for the documents (needs the klayout module)."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    colours = {DIFF: 0x2e8b57, TAP: 0x66cdaa, NWELL: 0xdddddd, POLY: 0xd03030, POLY_RES: 0x8b0000,
               LI: 0x9370db, MET1: 0x4169e1, MET2: 0xdaa520, MET3: 0x20b2aa, MET4: 0x8a2be2}
    view.clear_layers()
    for (layer, datatype), colour in colours.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1 if (layer, datatype) in (NWELL, MET2, MET3, MET4) else 0
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(str(png), round(800 * box.width() / box.height()), 800)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/layout/habcom_slice.gds"))
    parser.add_argument("--row", default=str(ROOT / f"build/layout/{ROW}.gds"), help="the row of abutted slices")
    parser.add_argument("--netlist", nargs="*", default=[str(ROOT / path) for path in NETLISTS])
    parser.add_argument("--png", help="render an existing GDS (--out) to this PNG and stop")
    args = parser.parse_args()
    if args.png:
        render(args.out, args.png)
        return
    slice_library, row_library, width, height = build(args.netlist)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    slice_library.write_gds(str(out))
    row_out = pathlib.Path(args.row)
    row_out.parent.mkdir(parents=True, exist_ok=True)
    row_library.write_gds(str(row_out))
    print(f"{out}: {TOP} {width:.2f} x {height:.2f} um; {row_out}: {SLICES} slices at a pitch of {width:.2f} um")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Size the Habcom comparator from the gm/ID tables and compare the proposal with its netlist."""

import argparse
import functools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tables import (CAPACITOR, CAPACITOR_COLUMNS, CORNERS, CSV_COLUMNS,  # noqa: E402
                    DEVICES, FAILURE_MARKERS, REPO_DIR, RESISTOR, RESISTOR_COLUMNS,
                    SCRIPT_DIR, TableError, fill, junction, pdk_library)

DEFAULT_TABLES = REPO_DIR / "build" / "tables"
DEFAULT_NETLIST = REPO_DIR / "netlist" / "habcom_comparator.spice"
SUBCIRCUIT = "habcom_comparator"

TAPS = (0.9375, 1.4625)
TAIL_CURRENT = 50e-6
GAIN_TARGET = 3.0
OFFSET_TARGETS = {"pair": 2.5e-3, "loads": 1.5e-3, "latch": 2.0e-3, "total": 3.5e-3}
HEADROOM_MARGIN = 0.05
NEUTRALISATION_RATIO = 0.73
A1_CAPACITANCE = 30e-15
CAPACITOR_LENGTH = 2.0
PARASITIC_ALLOWANCE = 10e-15
EQUALISE_TIME = 0.3e-9
CONNECT_TAU_LIMIT = 0.2e-9
EQUALISE_RESIDUE = 1e-3

NFET, NLVT, PFET, PLVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
SHORTEST = {NFET: 0.15, NLVT: 0.15, PFET: 0.15, PLVT: 0.35}
NARROWEST = 0.42
PLAN_CONSTANTS = {NFET: 3.4e-3, NLVT: 5.5e-3, PLVT: 10.9e-3}
MC_FILE = "mismatch_mc.csv"
REPRESENTATIVE = {NFET: "xm1", NLVT: "xm9n", PLVT: "xm11"}

# instance, kit device, group in the proposal
COMPARATOR = [
    ("xm8", NFET, "M8"),
    ("xm13", NFET, "M13/M14"), ("xm14", NFET, "M13/M14"),
    ("xm1", NFET, "M1/M2"), ("xm2", NFET, "M1/M2"),
    ("xm17", NFET, "M17/M18"), ("xm18", NFET, "M17/M18"),
    ("xm11", PLVT, "M11/M12"), ("xm12", PLVT, "M11/M12"),
    ("xr1", RESISTOR, "R1/R2"), ("xr2", RESISTOR, "R1/R2"),
    ("xmc1", NFET, "MC1/MC2"), ("xmc2", NFET, "MC1/MC2"),
    ("xm9n", NLVT, "M9/M10 n"), ("xm10n", NLVT, "M9/M10 n"),
    ("xm9p", PLVT, "M9/M10 p"), ("xm10p", PLVT, "M9/M10 p"),
    ("xm15n", NLVT, "M15/M16 n"), ("xm16n", NLVT, "M15/M16 n"),
    ("xm15p", PLVT, "M15/M16 p"), ("xm16p", PLVT, "M15/M16 p"),
    ("xm7n", NLVT, "M7 n"), ("xm7p", PLVT, "M7 p"),
    ("xme1n", NLVT, "ME1/ME2 n"), ("xme2n", NLVT, "ME1/ME2 n"),
    ("xme1p", PLVT, "ME1/ME2 p"), ("xme2p", PLVT, "ME1/ME2 p"),
    ("xm3", NFET, "M3/M4"), ("xm4", NFET, "M3/M4"),
    ("xm5", PLVT, "M5/M6"), ("xm6", PLVT, "M5/M6"),
    ("xm19", NFET, "M19"),
    ("xm20", PFET, "M20"),
]
KIND = {name: device for name, device, _ in COMPARATOR}
GROUPS = {}
for _name, _device, _group in COMPARATOR:
    GROUPS.setdefault(_group, []).append(_name)


class SizingError(RuntimeError):
    pass


# Kit mismatch model

def logical_lines(text):
    """SPICE lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


ASSIGNMENT = re.compile(r"([a-z_][a-z0-9_]*)\s*=(?!=)\s*")


def assignments(text):
    text = text.lower()
    found = list(ASSIGNMENT.finditer(text))
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        values[match.group(1)] = text[match.end():end].strip()
    return values


def parameter_lines(text):
    values = {}
    for line in logical_lines(text):
        if line.lower().startswith(".param"):
            values.update(assignments(line[len(".param"):]))
    return values


def library_section(text, section):
    """Parameters and include files of one .lib section of the kit's library file."""
    inside = False
    params = {}
    includes = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = True
        elif keyword == ".endl" and inside:
            return params, includes
        elif inside and keyword == ".param":
            params.update(assignments(line[len(".param"):]))
        elif inside and keyword == ".include":
            includes.append(words[1].strip("\"'"))
    raise SizingError(f"section {section} not found in the model library")


def device_subcircuit(text, device):
    """Default parameters and the delvto expression of one kit device subcircuit."""
    lines = logical_lines(text)
    name = f"sky130_fd_pr__{device}"
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            break
    else:
        raise SizingError(f"subcircuit {name} not found")
    params = {}
    delvto = None
    for line in lines[index + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".param":
            params.update(assignments(line[len(".param"):]))
        elif keyword.startswith("m"):
            delvto = assignments(line).get("delvto", delvto)
    if delvto is None:
        raise SizingError(f"{name} has no delvto term")
    return params, delvto


class Scope(dict):
    """Lazily evaluated SPICE parameters. Every agauss() call is one independent draw,
    numbered in evaluation order; only the draw numbered `active` returns one sigma."""

    def __init__(self, raw, active=None):
        super().__init__()
        self.raw = raw
        self.active = active
        self.calls = 0
        self.pending = set()

    def agauss(self, nominal, variation, sigmas):
        index = self.calls
        self.calls += 1
        return nominal + (variation / sigmas if index == self.active else 0.0)

    def gauss(self, nominal, relative, sigmas):
        index = self.calls
        self.calls += 1
        return nominal * (1.0 + (relative / sigmas if index == self.active else 0.0))

    def __missing__(self, key):
        functions = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min,
                     "max": max, "agauss": self.agauss, "gauss": self.gauss}
        if key in functions:
            return functions[key]
        if key not in self.raw:
            raise SizingError(f"parameter {key} is not defined")
        if key in self.pending:
            raise SizingError(f"parameter {key} refers to itself")
        self.pending.add(key)
        value = self.evaluate(self.raw[key])
        self.pending.discard(key)
        self[key] = value
        return value

    def evaluate(self, expression):
        text = expression.replace("{", "(").replace("}", ")").replace("^", "**")
        return float(eval(text, {"__builtins__": {}}, self))


def threshold_sigma(raw, delvto):
    """Standard deviation of delvto for one device, over every agauss draw it depends on."""
    base_scope = Scope(raw)
    base = base_scope.evaluate(delvto)
    variance = 0.0
    for index in range(base_scope.calls):
        shifted = Scope(raw, active=index).evaluate(delvto)
        variance += (shifted - base) ** 2
    return math.sqrt(variance)


@dataclass(frozen=True)
class MismatchModel:
    device: str
    raw: tuple
    delvto: str

    def single_sigma(self, width, length):
        raw = dict(self.raw)
        raw.update({"w": repr(float(width)), "l": repr(float(length)),
                    "mult": "1", "nf": "1"})
        return threshold_sigma(raw, self.delvto)

    def avt_pair(self, width, length):
        """Pelgrom constant of a pair at this geometry (V um): sigma(dVT) sqrt(W L)."""
        return math.sqrt(2.0) * self.single_sigma(width, length) * math.sqrt(width * length)

    def pair_sigma(self, width, length):
        return math.sqrt(2.0) * self.single_sigma(width, length)

    def matching_constant(self):
        return float(Scope(dict(self.raw)).evaluate(f"sw_mm_vth0_sky130_fd_pr__{self.device}"))


@functools.lru_cache(maxsize=None)
def read_text(path):
    return Path(path).read_text(errors="replace")


def kit_directory():
    return pdk_library().parent


@functools.lru_cache(maxsize=None)
def mismatch_model(device, directory=None, section="tt_mm"):
    directory = Path(directory) if directory else kit_directory()
    library = read_text(directory / "sky130.lib.spice")
    section_params, includes = library_section(library, section)
    raw = {}
    fet_models = None
    for include in includes:
        name = Path(include).name
        if name.startswith("parameters_fet") or name == "models_global.spice":
            raw.update(parameter_lines(read_text(directory / include)))
        elif name == "models_fet.spice":
            fet_models = directory / include
    if fet_models is None:
        raise SizingError(f"section {section} includes no FET models")
    raw.update(section_params)
    subcircuit_params, delvto = device_subcircuit(read_text(fet_models), device)
    raw.update(subcircuit_params)
    return MismatchModel(device, tuple(sorted(raw.items())), delvto)


def pair_sigma(device, width, length):
    return _pair_sigma(device, round(width, 4), round(length, 4))


@functools.lru_cache(maxsize=None)
def _pair_sigma(device, width, length):
    return mismatch_model(device).pair_sigma(width, length)


# Tables

class OutOfTable(SizingError):
    pass


class Curve:
    COLUMNS = ["VGS_V", "gm_ID_per_V", "gds_ID_per_V", "gmb_ID_per_V", "vth_V",
               "vdsat_V", "cgg_W_F_per_um"]

    def __init__(self, rows, index):
        rows = rows[np.argsort(rows[:, index["VGS_V"]])]
        log_current = np.log(rows[:, index["ID_W_A_per_um"]])
        keep = np.concatenate([[True], np.diff(np.maximum.accumulate(log_current)) > 0])
        rows = rows[keep]
        self.log_current = log_current[keep]
        self.vgs = rows[:, index["VGS_V"]]
        self.columns = {name: rows[:, index[name]] for name in self.COLUMNS}
        self.vth = float(np.median(self.columns["vth_V"]))

    def at(self, axis, value, names=None):
        grid = self.log_current if axis == "current" else self.vgs
        position = math.log(value) if axis == "current" else value
        names = self.COLUMNS + ["ID_W"] if names is None else names
        if axis == "voltage" and position < grid[0] and names == ["ID_W"]:
            # below the sweep the current falls on at the first subthreshold slope
            slope = (self.log_current[1] - self.log_current[0]) / (grid[1] - grid[0])
            return {"ID_W": math.exp(self.log_current[0] + slope * (position - grid[0]))}
        if not grid[0] <= position <= grid[-1]:
            raise OutOfTable(f"{axis} {value:.4g} outside the table")
        point = {}
        for name in names:
            if name == "ID_W":
                point[name] = math.exp(float(np.interp(position, grid, self.log_current)))
            else:
                point[name] = float(np.interp(position, grid, self.columns[name]))
        return point


def read_table(path, columns):
    """Rows of a numeric CSV table with the given header, comment lines skipped."""
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise SizingError(f"{path} is empty")
    if lines[0].split(",") != columns:
        raise SizingError(f"{path} has unexpected columns")
    try:
        rows = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise SizingError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(columns) or not np.all(np.isfinite(rows)):
        raise SizingError(f"{path} holds malformed or non-finite rows")
    return rows


class DeviceTable:
    def __init__(self, path, device, corner):
        self.device = device
        self.corner = corner
        data = read_table(path, CSV_COLUMNS)
        index = {name: position for position, name in enumerate(CSV_COLUMNS)}
        self.lengths = sorted(set(data[:, index["L_um"]].tolist()))
        self.body_biases = sorted(set(data[:, index["VSB_V"]].tolist()))
        if len(self.body_biases) < 3:
            raise SizingError(f"{path} needs three body biases")
        self.curves = {}
        top = CORNERS[corner]["vdd"] if corner in CORNERS else None
        for length in self.lengths:
            for vsb in self.body_biases:
                mask = (data[:, index["L_um"]] == length) & (data[:, index["VSB_V"]] == vsb)
                rows = data[mask]
                if len(rows) < 10 or (top is not None and rows[:, index["VGS_V"]].max() < top - 0.005):
                    raise SizingError(f"{path} is truncated at L = {length:g}, VSB = {vsb:g}")
                self.curves[(length, vsb)] = Curve(rows, index)
        self.cox = max(float(np.max(c.columns["cgg_W_F_per_um"])) / length
                       for (length, _), c in self.curves.items() if length == self.lengths[-1])

    @functools.lru_cache(maxsize=None)
    def _body_fit(self, length):
        """Fit of vth = a + gamma sqrt(phi + VSB) through the tabulated body biases, used
        to carry a curve beyond the last one as a pure threshold shift."""
        biases = np.array(self.body_biases)
        thresholds = np.array([self.curves[(length, b)].vth for b in self.body_biases])
        best = None
        for phi in np.linspace(0.3, 1.5, 121):
            basis = np.column_stack([np.ones_like(biases), np.sqrt(phi + biases)])
            coefficients, *_ = np.linalg.lstsq(basis, thresholds, rcond=None)
            error = float(np.sum((basis @ coefficients - thresholds) ** 2))
            if best is None or error < best[0]:
                best = (error, phi, float(coefficients[1]))
        return best[1], best[2]

    def _body_shift(self, length, vsb):
        phi, gamma = self._body_fit(length)
        return gamma * (math.sqrt(phi + vsb) - math.sqrt(phi + self.body_biases[-1]))

    def _at_length(self, length, axis, value, vsb, names):
        if vsb < -0.05:
            raise OutOfTable(f"forward body bias {vsb:.3f} V")
        vsb = max(vsb, 0.0)
        top = self.body_biases[-1]
        if vsb > top:
            shift = self._body_shift(length, vsb)
            lookup = value - shift if axis == "voltage" else value
            point = self.curves[(length, top)].at(axis, lookup, names)
            for name in ("VGS_V", "vth_V"):
                if name in point:
                    point[name] += shift
            return point
        x = self.body_biases[:3]
        points = [self.curves[(length, b)].at(axis, value, names) for b in x]
        weights = []
        for k in range(3):
            weight = 1.0
            for m in range(3):
                if m != k:
                    weight *= (vsb - x[m]) / (x[k] - x[m])
            weights.append(weight)
        result = {}
        for name in points[0]:
            if name == "ID_W":
                result[name] = math.exp(sum(w * math.log(p[name]) for w, p in zip(weights, points)))
            else:
                result[name] = sum(w * p[name] for w, p in zip(weights, points))
        if axis == "current" and "ID_W" in result:
            result["ID_W"] = value
        return result

    def point(self, axis, value, length, vsb, names=None):
        if length in self.lengths:
            return self._at_length(length, axis, value, vsb, names)
        if not self.lengths[0] < length < self.lengths[-1]:
            raise OutOfTable(f"L = {length} um outside the table")
        upper = next(x for x in self.lengths if x > length)
        lower = max(x for x in self.lengths if x < length)
        fraction = math.log(length / lower) / math.log(upper / lower)
        low = self._at_length(lower, axis, value, vsb, names)
        high = self._at_length(upper, axis, value, vsb, names)
        result = {name: (1 - fraction) * low[name] + fraction * high[name] for name in low}
        if "ID_W" in low:
            result["ID_W"] = math.exp((1 - fraction) * math.log(low["ID_W"])
                                      + fraction * math.log(high["ID_W"]))
        return result

    def at_current(self, density, length, vsb, names=None):
        return self.point("current", density, length, vsb, names)

    def at_voltage(self, vgs, length, vsb, names=None):
        return self.point("voltage", vgs, length, vsb, names)

    def vgs(self, density, length, vsb):
        return self.at_current(density, length, vsb, ["VGS_V"])["VGS_V"]

    def current(self, width, length, vgate, vsource):
        """Saturated drain current with the body at ground."""
        return self.at_voltage(vgate - vsource, length, vsource, ["ID_W"])["ID_W"] * width


class ResistorTable:
    def __init__(self, path, corner):
        self.corner = corner
        rows = read_table(path, RESISTOR_COLUMNS)
        if rows.shape[0] < 2 or not np.all(rows > 0):
            raise SizingError(f"{path} holds malformed rows")
        self.width = float(rows[0, 0])
        # R = head + sheet L fits the kit model exactly, because its end resistance is fixed
        self.sheet, self.head = np.polyfit(rows[:, 1], rows[:, 2], 1)

    def resistance(self, width, length):
        if abs(width - self.width) > 1e-6:
            raise OutOfTable(f"{RESISTOR} tabulated at w = {self.width:g} um only")
        return float(self.head + self.sheet * length)

    def length(self, resistance):
        return float((resistance - self.head) / self.sheet)


class CapacitorTable:
    def __init__(self, path, corner):
        self.corner = corner
        rows = read_table(path, CAPACITOR_COLUMNS)
        self.curves = {length: (rows[rows[:, 0] == length, 1], rows[rows[:, 0] == length, 2])
                       for length in sorted(set(rows[:, 0].tolist()))}

    def capacitance(self, width, length, vgs):
        if length not in self.curves:
            raise OutOfTable(f"MOS capacitor tabulated at L = {sorted(self.curves)} um only")
        vgs_axis, per_width = self.curves[length]
        if not vgs_axis[0] <= vgs <= vgs_axis[-1]:
            raise OutOfTable(f"MOS capacitor at {vgs:.3f} V outside the table")
        return float(np.interp(vgs, vgs_axis, per_width)) * width


def load_tables(directory):
    directory = Path(directory)
    names = [f"{device}_{corner}.csv" for device in DEVICES for corner in CORNERS]
    names += [f"{RESISTOR}_{corner}.csv" for corner in CORNERS]
    names += [f"{CAPACITOR}_moscap_{corner}.csv" for corner in CORNERS]
    missing = [name for name in names if not (directory / name).is_file()]
    if missing:
        raise SizingError(f"tables missing in {directory}: {', '.join(missing)} "
                          "(run make tables)")
    tables = {(device, corner): DeviceTable(directory / f"{device}_{corner}.csv", device, corner)
              for device in DEVICES for corner in CORNERS}
    for corner in CORNERS:
        tables[(RESISTOR, corner)] = ResistorTable(directory / f"{RESISTOR}_{corner}.csv", corner)
        tables[("moscap", corner)] = CapacitorTable(
            directory / f"{CAPACITOR}_moscap_{corner}.csv", corner)
    return tables


# Operating point from the tables

def headroom_pair(a1, s1, vdsat1):
    return a1 - s1 - vdsat1


def headroom_tail(tail, vdsat8):
    return tail - vdsat8


def bisect(function, low, high, steps=30):
    """Root of a function that falls from positive at low to negative at high."""
    if function(low) < 0.0:
        raise OutOfTable("no root above the lower bound")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def source_voltage(table, density, length, vgate):
    """Source voltage at which a saturated device, body at ground, carries this density."""
    return bisect(lambda vs: vgate - vs - table.vgs(density, length, vs), 0.0, vgate)


def stack_current(table, sizes, gate_upper, gate_lower, tail):
    """Current of one side of the input stack with the tail held. M1 is saturated and M13,
    below it, is in triode, taken as its forward minus its reverse saturated current."""
    (w1, l1), (w13, l13) = sizes["xm1"], sizes["xm13"]

    def imbalance(s1):
        lower = table.current(w13, l13, gate_lower, tail) - table.current(w13, l13, gate_lower, s1)
        return table.current(w1, l1, gate_upper, s1) - lower

    s1 = bisect(imbalance, tail, gate_upper)
    return table.current(w1, l1, gate_upper, s1)


@dataclass
class Bias:
    corner: str
    tap: float
    a1: float
    s1: float
    vdsat1: float
    tail: float
    vdsat8: float
    gain: float
    gm_in: float = math.nan
    gm11: float = math.nan
    upper_share: float = math.nan
    tail_current: float = math.nan
    steered: bool = False

    @property
    def pair_margin(self):
        return headroom_pair(self.a1, self.s1, self.vdsat1)

    @property
    def tail_margin(self):
        return headroom_tail(self.tail, self.vdsat8)


def frozen(sizes):
    return tuple(sorted(sizes.items()))


_TABLES = {}


def register(tables):
    _TABLES[id(tables)] = tables
    return id(tables)


@functools.lru_cache(maxsize=None)
def _stack(key, corner, tap, w1, l1, w13, l13):
    nmos = _TABLES[key][(NFET, corner)]
    sizes = {"xm1": (w1, l1), "xm13": (w13, l13)}
    current = TAIL_CURRENT / 2.0
    s1 = source_voltage(nmos, current / w1, l1, tap)
    reverse = nmos.current(w13, l13, tap, s1)
    tail = bisect(lambda t: nmos.current(w13, l13, tap, t) - reverse - current, 0.0, s1)
    upper = nmos.at_current(current / w1, l1, s1)

    step = 1e-3
    upper_gain = (stack_current(nmos, sizes, tap + step, tap, tail)
                  - stack_current(nmos, sizes, tap - step, tap, tail)) / (2 * step)
    lower_gain = (stack_current(nmos, sizes, tap, tap + step, tail)
                  - stack_current(nmos, sizes, tap, tap - step, tail)) / (2 * step)
    return s1, tail, upper, upper_gain, lower_gain


@functools.lru_cache(maxsize=None)
def _bias(key, sizes_key, corner, tap):
    tables = _TABLES[key]
    sizes = dict(sizes_key)
    nmos, pmos = tables[(NFET, corner)], tables[(PLVT, corner)]
    vdd = CORNERS[corner]["vdd"]
    current = TAIL_CURRENT / 2.0
    (w11, l11), (w8, l8) = sizes["xm11"], sizes["xm8"]
    s1, tail, upper, upper_gain, lower_gain = _stack(key, corner, tap, *sizes["xm1"],
                                                     *sizes["xm13"])
    gm_in = upper_gain + lower_gain

    # the loads are diodes for the common mode, because R1/R2 carry no current at balance
    load = _load(key, corner, w11, l11)
    a1 = vdd - load["VGS_V"]
    gm11 = load["gm_ID_per_V"] * current
    conductance = (1.0 / tables[(RESISTOR, corner)].resistance(*sizes["xr1"])
                   + load["gds_ID_per_V"] * current + upper["gds_ID_per_V"] * current)
    vdsat8 = _vdsat(key, corner, w8, l8)
    return Bias(corner=corner, tap=tap, a1=a1, s1=s1, vdsat1=upper["vdsat_V"], tail=tail,
                vdsat8=vdsat8, gain=gm_in / conductance, gm_in=gm_in, gm11=gm11,
                upper_share=upper_gain / gm_in)


@functools.lru_cache(maxsize=None)
def _load(key, corner, width, length):
    return _TABLES[key][(PLVT, corner)].at_current(TAIL_CURRENT / 2.0 / width, length, 0.0)


@functools.lru_cache(maxsize=None)
def _vdsat(key, corner, width, length):
    table = _TABLES[key][(NFET, corner)]
    return table.at_current(TAIL_CURRENT / width, length, 0.0, ["vdsat_V"])["vdsat_V"]


def preamp_bias(key, sizes, corner, tap):
    return _bias(key, frozen(sizes), corner, tap)


def all_biases(key, sizes):
    return [preamp_bias(key, sizes, corner, tap) for corner in CORNERS for tap in TAPS]


# Offset

def latch_point(key, sizes, corner, level):
    """Transconductances and node capacitance of the latch with both nodes at level."""
    tables = _TABLES[key]
    vdd = CORNERS[corner]["vdd"]
    (w3, l3), (w5, l5) = sizes["xm3"], sizes["xm5"]
    nmos = tables[(NFET, corner)].at_voltage(level, l3, 0.0)
    pmos = tables[(PLVT, corner)].at_voltage(vdd - level, l5, 0.0)
    gm3 = nmos["gm_ID_per_V"] * nmos["ID_W"] * w3
    gm5 = pmos["gm_ID_per_V"] * pmos["ID_W"] * w5
    capacitance = (nmos["cgg_W_F_per_um"] * w3 + pmos["cgg_W_F_per_um"] * w5
                   + PARASITIC_ALLOWANCE)
    return gm3, gm5, capacitance


def offset_terms(key, sizes, corner, tap):
    bias = preamp_bias(key, sizes, corner, tap)
    share = bias.upper_share
    pair = math.hypot(share * pair_sigma(NFET, *sizes["xm1"]),
                      (1.0 - share) * pair_sigma(NFET, *sizes["xm13"]))
    loads = bias.gm11 * pair_sigma(PLVT, *sizes["xm11"]) / bias.gm_in
    gm3, gm5, _ = latch_point(key, sizes, corner, bias.a1)
    latch = math.hypot(gm3 * pair_sigma(NFET, *sizes["xm3"]),
                       gm5 * pair_sigma(PLVT, *sizes["xm5"])) / (gm3 + gm5) / bias.gain
    return {"pair": pair, "loads": loads, "latch": latch,
            "total": math.sqrt(pair ** 2 + loads ** 2 + latch ** 2)}


def worst_offsets(key, sizes):
    terms = [offset_terms(key, sizes, corner, tap) for corner in CORNERS for tap in TAPS]
    return {name: max(term[name] for term in terms) for name in OFFSET_TARGETS}


# Speed

def channel_conductance(table, width, vgs, length, vsb):
    """Conductance of a switch at zero VDS, taken as the saturated gm at the same bias.
    This is exact for a square-law device and errs high in resistance otherwise."""
    point = table.at_voltage(vgs, length, vsb)
    return point["gm_ID_per_V"] * point["ID_W"] * width


def latch_tau(key, sizes, corner):
    level = preamp_bias(key, sizes, corner, TAPS[0]).a1
    gm3, gm5, capacitance = latch_point(key, sizes, corner, level)
    return capacitance / (gm3 + gm5)


def connect_resistance(key, sizes, corner):
    tables = _TABLES[key]
    vdd = CORNERS[corner]["vdd"]
    worst = 0.0
    for tap in TAPS:
        level = preamp_bias(key, sizes, corner, tap).a1
        conductance = (channel_conductance(tables[(NLVT, corner)], sizes["xm9n"][0], vdd - level,
                                           sizes["xm9n"][1], level)
                       + channel_conductance(tables[(PLVT, corner)], sizes["xm9p"][0], level,
                                             sizes["xm9p"][1], vdd - level))
        worst = max(worst, 1.0 / conductance)
    return worst


def equalise_time(key, sizes, corner):
    tables = _TABLES[key]
    vdd = CORNERS[corner]["vdd"]
    middle = vdd / 2.0
    conductance = (channel_conductance(tables[(NLVT, corner)], sizes["xm7n"][0], vdd - middle,
                                       sizes["xm7n"][1], middle)
                   + channel_conductance(tables[(PLVT, corner)], sizes["xm7p"][0], middle,
                                         sizes["xm7p"][1], vdd - middle))
    capacitance = latch_point(key, sizes, corner, middle)[2]
    # the two nodes discharge into each other, so each sees half of M7
    return capacitance / (2.0 * conductance) * math.log(vdd / EQUALISE_RESIDUE)


def capacitor_value(key, sizes, corner):
    level = preamp_bias(key, sizes, corner, TAPS[0]).a1
    return _TABLES[key][("moscap", corner)].capacitance(*sizes["xmc1"], level)


def a1_capacitance(key, sizes, corner):
    """MC1 plus the latch node while conn is on, plus the wiring allowance."""
    bias = preamp_bias(key, sizes, corner, TAPS[0])
    return capacitor_value(key, sizes, corner) + latch_point(key, sizes, corner, bias.a1)[2]


def preamp_pole(key, sizes, corner):
    resistance = _TABLES[key][(RESISTOR, corner)].resistance(*sizes["xr1"])
    return 1.0 / (2.0 * math.pi * resistance * a1_capacitance(key, sizes, corner))


# Proposal

def round_up(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def budget_scale():
    """Scale on the three terms so that their root-sum-square meets the total."""
    terms = [OFFSET_TARGETS[name] for name in ("pair", "loads", "latch")]
    return min(1.0, OFFSET_TARGETS["total"] / math.sqrt(sum(t * t for t in terms)))


def with_group(sizes, group, width, length):
    sizes = dict(sizes)
    for name in GROUPS[group]:
        sizes[name] = (round(width, 4), round(length, 4))
    return sizes


def feasible(key, sizes, test):
    try:
        return test(sizes)
    except OutOfTable:
        return False


def tail_for(key, sizes):
    """Narrowest tail at its length with the tail node above vdsat at the lowest tap."""
    length = sizes["xm8"][1]
    for width in np.arange(2.0, 60.01, 1.0):
        trial = with_group(sizes, "M8", width, length)
        if feasible(key, trial, lambda s: all(b.tail_margin >= HEADROOM_MARGIN
                                              for b in all_biases(key, s) if b.tap == TAPS[0])):
            return trial
    return None


def size_input(key, sizes, scale):
    """Narrowest stack, M1 and M13 alike, that meets the pair term and leaves room for a
    tail of at most 60 um, the tail then at its narrowest."""
    length = sizes["xm1"][1]
    for width in np.arange(1.0, 40.01, 0.5):
        trial = with_group(with_group(sizes, "M1/M2", width, length), "M13/M14", width, length)
        if not feasible(key, trial, lambda s: worst_offsets(key, s)["pair"]
                        <= scale * OFFSET_TARGETS["pair"]):
            continue
        trial = tail_for(key, trial)
        if trial is not None:
            return trial
    raise SizingError("no input stack up to 40 um meets the pair term with a tail in saturation")


def size_loads(key, sizes, scale):
    """Smallest load area meeting the load term with M1 out of triode everywhere."""
    best = None
    for length in (0.35, 0.5, 0.75, 0.8, 1.0, 1.5, 2.0):
        for width in np.arange(1.0, 60.01, 0.5):
            trial = with_group(sizes, "M11/M12", width, length)

            def test(s):
                return (worst_offsets(key, s)["loads"] <= scale * OFFSET_TARGETS["loads"]
                        and min(b.pair_margin for b in all_biases(key, s)) >= HEADROOM_MARGIN)

            if feasible(key, trial, test):
                if best is None or width * length < best[0]:
                    best = (width * length, trial)
                break
    if best is None:
        raise SizingError("no load meets its offset term and M1's headroom")
    return best[1]


def size_resistors(key, sizes):
    """Resistor length for the target gain at tt, mean of the two taps."""
    table = _TABLES[key][(RESISTOR, "tt")]
    width = sizes["xr1"][0]
    lengths = []
    for tap in TAPS:
        bias = preamp_bias(key, sizes, "tt", tap)
        load = bias.gm_in / bias.gain - 1.0 / table.resistance(*sizes["xr1"])
        lengths.append(table.length(1.0 / (bias.gm_in / GAIN_TARGET - load)))
    return with_group(sizes, "R1/R2", width, round_up(sum(lengths) / len(lengths), 0.1))


def size_capacitors(key, sizes):
    trial = with_group(sizes, "MC1/MC2", 1.0, CAPACITOR_LENGTH)
    width = round_up(A1_CAPACITANCE / capacitor_value(key, trial, "tt"), 0.1)
    return with_group(sizes, "MC1/MC2", width, CAPACITOR_LENGTH)


def size_latch(key, sizes, scale):
    """Fastest NMOS length whose narrowest width meets the latch term. The PMOS keeps the
    netlist's width ratio and length, because a wider pfet_01v8_lvt only adds offset."""
    best = None
    ratio = sizes["xm5"][0] / sizes["xm3"][0]
    length5 = sizes["xm5"][1]
    for length3 in (0.15, 0.25, 0.3, 0.35, 0.5):
        for width in np.arange(NARROWEST, 20.01, 0.02):
            trial = with_group(with_group(sizes, "M3/M4", width, length3),
                               "M5/M6", round_up(ratio * width, 0.01), length5)
            if feasible(key, trial, lambda s: worst_offsets(key, s)["latch"]
                        <= scale * OFFSET_TARGETS["latch"]):
                tau = max(latch_tau(key, trial, corner) for corner in CORNERS)
                if best is None or tau < best[0]:
                    best = (tau, trial)
                break
    if best is None:
        raise SizingError("no latch up to 20 um meets its offset term")
    # the header and footer keep the netlist's widths, trimmed on the extracted slice's delay bench
    sizes = with_group(best[1], "M19", sizes["xm19"][0], SHORTEST[NFET])
    return with_group(sizes, "M20", sizes["xm20"][0], SHORTEST[PFET])


def size_switches(key, sizes):
    # the dummies are half width, so the switches start at twice the narrowest device
    for width in np.arange(2 * NARROWEST, 10.01, 0.04):
        trial = with_group(with_group(sizes, "M9/M10 n", width, SHORTEST[NLVT]),
                           "M9/M10 p", width, SHORTEST[PLVT])
        if all(connect_resistance(key, trial, c) * latch_point(key, trial, c, 0.9)[2]
               <= CONNECT_TAU_LIMIT for c in CORNERS):
            break
    else:
        raise SizingError("no connect switch up to 10 um settles the latch nodes")
    sizes = trial
    sizes = with_group(sizes, "M15/M16 n", sizes["xm9n"][0] / 2, sizes["xm9n"][1])
    sizes = with_group(sizes, "M15/M16 p", sizes["xm9p"][0] / 2, sizes["xm9p"][1])
    for width in np.arange(NARROWEST, 10.01, 0.02):
        trial = with_group(sizes, "M7 n", width, SHORTEST[NLVT])
        trial = with_group(trial, "M7 p", width / 2, SHORTEST[PLVT])
        if all(equalise_time(key, trial, c) <= EQUALISE_TIME for c in CORNERS):
            break
    else:
        raise SizingError("no equaliser up to 10 um settles within its window")
    sizes = trial
    sizes = with_group(sizes, "ME1/ME2 n", 2 * NARROWEST, SHORTEST[NLVT])
    return with_group(sizes, "ME1/ME2 p", 2 * NARROWEST, SHORTEST[PLVT])


def propose(key, netlist_sizes):
    """Size the blocks in dependency order, starting from the netlist's lengths."""
    scale = budget_scale()
    sizes = dict(netlist_sizes)
    sizes = size_input(key, sizes, scale)
    sizes = size_loads(key, sizes, scale)
    sizes = size_resistors(key, sizes)
    sizes = with_group(sizes, "M17/M18", round_up(NEUTRALISATION_RATIO * sizes["xm1"][0], 0.01),
                       sizes["xm1"][1])
    sizes = size_capacitors(key, sizes)
    sizes = size_latch(key, sizes, scale)
    return size_switches(key, sizes), scale


def reasons(key, sizes):
    biases = all_biases(key, sizes)
    offsets = worst_offsets(key, sizes)
    worst_pair = min(biases, key=lambda b: b.pair_margin)
    worst_tail = min(biases, key=lambda b: b.tail_margin)
    gains = ", ".join(f"{c} {min(b.gain for b in biases if b.corner == c):.2f}" for c in CORNERS)
    switch = max(connect_resistance(key, sizes, c) for c in CORNERS)
    equalise = max(equalise_time(key, sizes, c) for c in CORNERS)
    tau = max(latch_tau(key, sizes, c) for c in CORNERS)
    pole = min(preamp_pole(key, sizes, c) for c in CORNERS)
    return {
        "M8": f"headroom: narrowest at L = {sizes['xm8'][1]:g} leaving "
              f"{worst_tail.tail_margin * 1e3:.0f} mV over vdsat ({worst_tail.corner}, lowest tap); "
              "the bias diode must keep a fifth of its width",
        "M13/M14": "offset area: lower half of the input stack, same size as M1",
        "M1/M2": f"offset area: pair term {offsets['pair'] * 1e3:.2f} mV with M13; "
                 f"{worst_pair.pair_margin * 1e3:.0f} mV out of triode at {worst_pair.corner}",
        "M17/M18": f"kickback: {NEUTRALISATION_RATIO:g} of M1's width at M1's length",
        "M11/M12": f"offset area and headroom: smallest area with the load term "
                   f"{offsets['loads'] * 1e3:.2f} mV and M1 saturated at the highest tap",
        "R1/R2": f"gain: {GAIN_TARGET:g} at tt (worst {gains})",
        "MC1/MC2": f"kickback: {A1_CAPACITANCE * 1e15:.0f} fF at a1; pole {pole * 1e-6:.0f} MHz "
                   "worst corner with the latch node",
        "M9/M10 n": ("minimum drawable: twice the narrowest width, so the dummy can be drawn"
                     if sizes["xm9n"][0] <= 2 * NARROWEST + 1e-6 else
                     f"speed: narrowest that keeps the latch node's time constant under "
                     f"{CONNECT_TAU_LIMIT * 1e9:g} ns") + f"; {switch * 1e-3:.1f} kOhm worst with the PMOS",
        "M9/M10 p": "as the NMOS, shortest pfet_01v8_lvt",
        "M15/M16 n": "dummy: half of the switch at its length",
        "M15/M16 p": "dummy: half of the switch at its length",
        "M7 n": f"speed: narrowest that equalises to {EQUALISE_RESIDUE * 1e3:g} mV within "
                f"{EQUALISE_TIME * 1e9:g} ns with its PMOS half ({equalise * 1e9:.2f} ns worst)",
        "M7 p": "half the NMOS width, so that the latch still ends near cm at ff_125",
        "ME1/ME2 n": "twice the narrowest: the residue after M7 is moved to cm within the window",
        "ME1/ME2 p": "twice the narrowest: the residue after M7 is moved to cm within the window",
        "M3/M4": f"offset area and speed: fastest length whose narrowest width meets the latch "
                 f"term {offsets['latch'] * 1e3:.2f} mV (tau {tau * 1e12:.0f} ps worst)",
        "M5/M6": "offset area: latch PMOS at the netlist's width ratio to M3 and its length",
        "M19": "delay: footer at the shortest length, width trimmed to the delay row's margin",
        "M20": "delay: standard-threshold header at the shortest length, the footer's width",
    }


# Netlist

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match or match.group(2) not in SCALE:
        raise SizingError(f"unparsed number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subcircuit(text, name=SUBCIRCUIT):
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                  and line.split()[1].lower() == name), None)
    if start is None:
        raise SizingError(f"no .subckt {name} in the netlist")
    ports = [word.lower() for word in lines[start].split()[2:]]
    instances = {}
    for line in lines[start + 1:]:
        words = line.split()
        head = words[0].lower()
        if head == ".ends":
            break
        if not head.startswith("x"):
            raise SizingError(f"unparsed netlist line: {line}")
        positional = [w.lower() for w in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in w]
        params = assignments(" ".join(words[1:]))
        if len(positional) < 2 or not positional[-1].startswith("sky130_fd_pr__"):
            raise SizingError(f"{words[0]} is not a kit device: {line}")
        if head in instances:
            raise SizingError(f"{words[0]} appears twice")
        instances[head] = Instance(head, positional[:-1], positional[-1], params)
    else:
        raise SizingError(f"the netlist has no .ends for {name}")
    return ports, instances


def netlist_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"netlist {path} not found")
    ports, instances = read_subcircuit(path.read_text(errors="replace"))
    unknown = [name for name in instances if name not in KIND]
    if unknown:
        raise SizingError(f"the netlist holds devices this script does not size: "
                          f"{', '.join(n.upper() for n in unknown)}")
    missing = [name.upper() for name in KIND if name not in instances]
    if missing:
        raise SizingError(f"the netlist lacks {', '.join(missing)}")
    sizes = {}
    for name, instance in instances.items():
        expected = f"sky130_fd_pr__{KIND[name]}"
        if instance.model != expected:
            raise SizingError(f"{name.upper()} is {instance.model}, expected {expected}")
        terminals = 3 if KIND[name] == RESISTOR else 4
        if len(instance.nodes) != terminals:
            raise SizingError(f"{name.upper()} has {len(instance.nodes)} nodes, expected {terminals}")
        needed = ["w", "l"] if KIND[name] == RESISTOR else ["w", "l", "ad", "as", "pd", "ps"]
        absent = [p for p in needed if p not in instance.params]
        if absent:
            raise SizingError(f"{name.upper()} has no {', '.join(absent)}")
        width, length = number(instance.params["w"]), number(instance.params["l"])
        if width < 0.1 or length < 0.1:
            raise SizingError(f"{name.upper()} sizes must be in um, as the kit expects")
        sizes[name] = (width, length)
    return ports, sizes


# Operating point from the netlist

PORT_DRIVE = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "vbn": "vbn",
              "clk": "0", "clkb": "vdd", "conn": "vdd", "connb": "0",
              "equalise": "0", "equaliseb": "vdd", "outp": "outp", "outn": "outn"}
CHECK_FIELDS = ["a1", "s1", "tail", "vdsat1", "vdsat8", "id8", "d0", "d1"]
STEERED_FIELDS = ["a1", "s1", "vdsat1"]
STEERED_INPUT = (1.5, 1.2)


def check_deck(netlist_path, ports, sizes, corner):
    settings = CORNERS[corner]
    unknown = [port for port in ports if port not in PORT_DRIVE]
    if unknown:
        raise SizingError(f"port {unknown[0]} has no tracking-phase drive")

    def node(name):
        return f"v({name})" if name in ports else f"v(xdut.{name})"

    def parameter(instance, value):
        return f"@m.xdut.{instance}.msky130_fd_pr__{KIND[instance]}[{value}]"

    control = []
    for index, tap in enumerate(TAPS):
        # every op opens a new plot, so each result is printed before the next op
        fields = [("a1", node("a1")), ("s1", node("s1")), ("tail", node("tail")),
                  ("vdsat1", parameter("xm1", "vdsat")), ("vdsat8", parameter("xm8", "vdsat")),
                  ("id8", parameter("xm8", "id")), ("d0", f"{node('a1')} - {node('a2')}")]
        control += [f"alter vinp dc = {tap:.6f}", f"alter vinn dc = {tap:.6f}", "op"]
        control += [f"let t{index}_{name} = {value}" for name, value in fields]
        control.append("print " + " ".join(f"t{index}_{name}" for name, _ in fields))
        control += [f"alter vinp dc = {tap + 0.5e-3:.6f}", f"alter vinn dc = {tap - 0.5e-3:.6f}",
                    "op", f"let t{index}_d1 = {node('a1')} - {node('a2')}", f"print t{index}_d1"]

    # whole tail in M1: VIN at the top of the range, the tap 0.3 V under it
    steered = [("a1", node("a1")), ("s1", node("s1")), ("vdsat1", parameter("xm1", "vdsat"))]
    control += [f"alter vinp dc = {STEERED_INPUT[0]:.6f}", f"alter vinn dc = {STEERED_INPUT[1]:.6f}", "op"]
    control += [f"let steered_{name} = {value}" for name, value in steered]
    control.append("print " + " ".join(f"steered_{name}" for name, _ in steered))

    width, length = sizes["xm8"]
    area, perimeter = junction(width)
    template = (SCRIPT_DIR / "tables_check.sp").read_text()
    return fill(template, {
        "CORNER": corner,
        "LIBRARY": pdk_library(),
        "PROCESS": settings["process"],
        "TEMP": f"{settings['temp']:g}",
        "NETLIST": Path(netlist_path).resolve(),
        "VDD": f"{settings['vdd']:.4f}",
        "TAP": TAPS[0],
        "BIAS": (f"XMbias vbn vbn 0 0 sky130_fd_pr__{NFET} w={width:g} l={length:g} "
                 f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"),
        "INSTANCE": f"XDUT {' '.join(PORT_DRIVE[p] for p in ports)} {SUBCIRCUIT}",
        "CONTROL": "\n".join(control),
    })


def parse_check(text):
    values = {}
    for match in re.finditer(r"^((?:t\d+|steered)_\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise SizingError(f"unparsed ngspice line: {match.group(0)}") from None
    rows = []
    for index, tap in enumerate(TAPS):
        missing = [f for f in CHECK_FIELDS if f"t{index}_{f}" not in values]
        if missing:
            raise SizingError(f"ngspice printed no {missing[0]} for tap {tap}")
        rows.append({f: values[f"t{index}_{f}"] for f in CHECK_FIELDS})
    missing = [f for f in STEERED_FIELDS if f"steered_{f}" not in values]
    if missing:
        raise SizingError(f"ngspice printed no {missing[0]} with the tail steered")
    rows.append({f: values[f"steered_{f}"] for f in STEERED_FIELDS})
    return rows


def simulate_netlist(netlist_path, ports, sizes, run_root):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")

    def run(corner):
        run_dir = Path(run_root) / f"check_{corner}"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        (run_dir / "deck.sp").write_text(check_deck(netlist_path, ports, sizes, corner))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (run_dir / "ngspice.log").write_text(output)
        errors = [line for line in output.splitlines()
                  if line.lower().startswith(("error", "fatal"))
                  or any(marker in line.lower() for marker in FAILURE_MARKERS)]
        if result.returncode != 0 or errors:
            raise SizingError(f"ngspice failed at {corner}: "
                              f"{errors[0] if errors else 'exit status ' + str(result.returncode)}")
        rows = []
        *tap_values, steered = parse_check(result.stdout)
        rows.append(Bias(corner=corner, tap=STEERED_INPUT[0], a1=steered["a1"], s1=steered["s1"],
                         vdsat1=abs(steered["vdsat1"]), tail=math.nan, vdsat8=math.nan,
                         gain=math.nan, steered=True))
        for tap, values in zip(TAPS, tap_values):
            # a1 falls as inp rises, so the gain is taken on a2 - a1
            rows.append(Bias(corner=corner, tap=tap, a1=values["a1"], s1=values["s1"],
                             vdsat1=abs(values["vdsat1"]), tail=values["tail"],
                             vdsat8=abs(values["vdsat8"]), gain=(values["d0"] - values["d1"]) / 1e-3,
                             tail_current=abs(values["id8"])))
        return rows

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, CORNERS))
    return [row for rows in results for row in rows]


# Report

def read_monte_carlo(tables_dir):
    path = Path(tables_dir) / MC_FILE
    if not path.is_file():
        raise SizingError(f"{path} is missing (run make tables)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",")[:4] != ["device", "W_um", "L_um", "pairs"]:
        raise SizingError(f"{path} has unexpected columns")
    samples = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            samples[(fields[0], float(fields[1]), float(fields[2]))] = (float(fields[5]),
                                                                        int(fields[3]))
        except (IndexError, ValueError):
            raise SizingError(f"{path}: unparsed line {line!r}") from None
    return samples


def print_avt(tables_dir, sizes):
    """Kit constants from the parsed model text, checked against the Monte Carlo sample."""
    samples = read_monte_carlo(tables_dir)
    problems = []
    print("Threshold matching from the kit's tt_mm model text (parsed delvto expressions)")
    print("A_VT here is sigma(VT) sqrt(W L) of one device, as the kit and the plan quote it; "
          "a pair's sigma(dVT) is sqrt(2) larger.")
    print(f"{'device':<15}{'A_VT mV um':>11}{'plan':>7}{'pair mV um':>12}{'netlist device':>16}"
          f"{'factor':>8}{'MC geometry':>13}{'MC pair mV':>11}{'model pair mV':>14}{'pairs':>7}")
    for device in DEVICES:
        model = mismatch_model(device)
        constant = model.matching_constant()
        name = REPRESENTATIVE.get(device)
        width, length = sizes[name] if name else (1.0, 1.0)
        factor = model.single_sigma(width, length) * math.sqrt(width * length) / constant
        plan = f"{PLAN_CONSTANTS[device] * 1e3:.1f}" if device in PLAN_CONSTANTS else "-"
        where = f"{name.upper()} {width:g}/{length:g}" if name else "unused"
        rows = sorted((key, value) for key, value in samples.items() if key[0] == device)
        if not rows:
            raise SizingError(f"no Monte Carlo sample of {device}")
        for index, ((_, mc_width, mc_length), (sigma, pairs)) in enumerate(rows):
            predicted = model.pair_sigma(mc_width, mc_length)
            # the sample sigma of n pairs has a relative spread of 1/sqrt(2(n - 1))
            if abs(sigma / predicted - 1.0) > 3.0 / math.sqrt(2 * (pairs - 1)):
                problems.append(f"{device} at {mc_width:g}/{mc_length:g}: Monte Carlo "
                                f"{sigma * 1e3:.2f} mV against the model's {predicted * 1e3:.2f} mV")
            lead = (f"{device:<15}{constant * 1e3:>11.3f}{plan:>7}"
                    f"{math.sqrt(2) * constant * 1e3:>12.2f}{where:>16}{factor:>8.3f}"
                    if index == 0 else " " * 69)
            print(f"{lead}{f'{mc_width:g}/{mc_length:g}':>13}{sigma * 1e3:>11.2f}"
                  f"{predicted * 1e3:>14.2f}{pairs:>7}")
    print("(factor: the subcircuit's geometry multiplier on the constant at the named device; "
          "MC: fixed-seed Monte Carlo of the threshold difference, tables_mc.sp)")
    print()
    return problems


def print_budget(key, netlist, proposal, scale):
    labels = {"pair": "pair M1/M13 against M2/M14", "loads": "loads M11/M12",
              "latch": "latch M3-M6 through the gain", "total": "total (root-sum-square)"}
    worst_netlist, worst_proposal = worst_offsets(key, netlist), worst_offsets(key, proposal)
    typical = offset_terms(key, netlist, "tt", TAPS[0])
    print("Offset budget (sigma, mV)")
    print(f"  {'term':<32}{'target':>8}{'netlist tt':>12}{'netlist worst':>15}{'proposal worst':>16}")
    for name, label in labels.items():
        print(f"  {label:<32}{OFFSET_TARGETS[name] * 1e3:>8.2f}{typical[name] * 1e3:>12.2f}"
              f"{worst_netlist[name] * 1e3:>15.2f}{worst_proposal[name] * 1e3:>16.2f}")
    print(f"  (tt at the lowest tap; worst over corners and taps. R1/R2 carry no current at "
          f"balance and add no offset. The proposal sizes each term to {scale:.3f} of its target "
          f"so that the three meet the total.)")
    print()


def size_text(size):
    return f"{size[0]:.2f}/{size[1]:.2f}"


def print_proposal(key, proposal):
    notes = reasons(key, proposal)
    print("Proposed sizes (W/L um, resistors w/l um)")
    print(f"  {'device':<12}{'type':<16}{'W/L':>12}  reason")
    for group, names in GROUPS.items():
        print(f"  {group:<12}{KIND[names[0]]:<16}{size_text(proposal[names[0]]):>12}  {notes[group]}")
    print()


def print_performance(key, netlist, proposal):
    print("Gain, pole and latch from the tables (netlist / proposal)")
    print(f"  {'corner':<8}{'gain':>14}{'pole MHz':>14}{'latch tau ps':>16}{'connect kOhm':>16}"
          f"{'equalise ns':>15}")
    for corner in CORNERS:
        def pair(function, scale, digits):
            return (f"{function(netlist) * scale:.{digits}f} / "
                    f"{function(proposal) * scale:.{digits}f}")
        gain = pair(lambda s: min(b.gain for b in all_biases(key, s) if b.corner == corner), 1, 2)
        pole = pair(lambda s: preamp_pole(key, s, corner), 1e-6, 0)
        tau = pair(lambda s: latch_tau(key, s, corner), 1e12, 0)
        switch = pair(lambda s: connect_resistance(key, s, corner), 1e-3, 1)
        equalise = pair(lambda s: equalise_time(key, s, corner), 1e9, 2)
        print(f"  {corner:<8}{gain:>14}{pole:>14}{tau:>16}{switch:>16}{equalise:>15}")
    print()


def print_headroom(title, rows):
    print(title)
    print(f"  {'corner':<8}{'tap V':>8}{'a1':>8}{'s1':>8}{'vdsat1':>8}{'a1-s1-vdsat1':>14}"
          f"{'tail':>8}{'vdsat8':>8}{'tail-vdsat8':>13}{'gain':>7}")
    for row in rows:
        print(f"  {row.corner:<8}{row.tap:>8.4f}{row.a1:>8.3f}{row.s1:>8.3f}{row.vdsat1:>8.3f}"
              f"{row.pair_margin:>14.3f}{row.tail:>8.3f}{row.vdsat8:>8.3f}"
              f"{row.tail_margin:>13.3f}{row.gain:>7.2f}")
    print()


def headroom_warnings(rows):
    warnings = []
    for row in rows:
        if row.steered and row.pair_margin <= 0.0:
            warnings.append(f"M1 in triode with the whole tail at {row.corner}, VIN {row.tap:.4f} V")
        if row.steered:
            continue
        if row.tap == max(TAPS) and row.pair_margin <= 0.0:
            warnings.append(f"M1 in triode at {row.corner}, tap {row.tap:.4f} V")
        if row.tap == min(TAPS) and row.tail_margin <= 0.0:
            warnings.append(f"M8 in triode at {row.corner}, tap {row.tap:.4f} V")
    return warnings


def print_check(netlist, proposal):
    print("Netlist against proposal (W/L um)")
    print(f"  {'device':<8}{'type':<16}{'netlist':>12}{'proposal':>12}{'dW':>8}{'dL':>8}")
    for name, device, _ in COMPARATOR:
        (width, length), (new_width, new_length) = netlist[name], proposal[name]
        print(f"  {name[1:].upper():<8}{device:<16}{size_text(netlist[name]):>12}"
              f"{size_text(proposal[name]):>12}{new_width - width:>+8.2f}{new_length - length:>+8.2f}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=DEFAULT_TABLES)
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST,
                        help=f"netlist holding {SUBCIRCUIT}")
    parser.add_argument("--check", action="store_true",
                        help="list every device of the netlist against the proposal")
    parser.add_argument("--no-simulation", action="store_true",
                        help="take the headroom from the tables only")
    args = parser.parse_args(argv)

    try:
        ports, netlist = netlist_sizes(args.netlist)
        tables = load_tables(args.tables)
        key = register(tables)
        problems = print_avt(args.tables, netlist)
        try:
            proposal, scale = propose(key, netlist)
        except SizingError as error:
            # the netlist is still checked; its own sizes stand in for the proposal
            print(f"NOTE: no proposal from the tables: {error}\n")
            proposal, scale = netlist, 1.0
        print_budget(key, netlist, proposal, scale)
        print_proposal(key, proposal)
        print_performance(key, netlist, proposal)

        if args.no_simulation:
            rows = all_biases(key, netlist)
            print_headroom("Headroom of the netlist from the tables (V)", rows)
        else:
            every = simulate_netlist(args.netlist, ports, netlist, args.tables)
            rows = [row for row in every if not row.steered]
            print_headroom(f"Headroom of the netlist from its DC operating point in tracking "
                           f"(ngspice, 50 uA bias diode at M8's size; gain from a 1 mV step)", rows)
            print("  tail current: " + ", ".join(f"{r.corner} {r.tap:.4f} V {r.tail_current * 1e6:.1f} uA"
                                                  for r in rows))
            print()
            steered = [row for row in every if row.steered]
            print_headroom(f"Headroom of M1 with the whole tail in it, VIN {STEERED_INPUT[0]:g} V "
                           f"against {STEERED_INPUT[1]:g} V (ngspice)", steered)
            rows += steered
            print()
        print_headroom("Headroom from the tables, netlist sizes (V)", all_biases(key, netlist))
        print_headroom("Headroom from the tables, proposed sizes (V)", all_biases(key, proposal))
        for warning in headroom_warnings(rows):
            print(f"WARNING: {warning}")
        if args.check:
            print_check(netlist, proposal)
        for problem in problems:
            print(f"FAIL: {problem}")
        return 1 if problems else 0
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

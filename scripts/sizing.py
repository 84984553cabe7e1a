#!/usr/bin/env python3
"""Size the Habcom latched comparator from the gm/ID tables, and check a netlist's headroom.

The proposal treats each side of the stacked input pair (M1 over M13, same gate) as one
device of length L1 + L13: the tail node is where that long device's source must sit to
carry half the tail current, and s1 is where a device of length L1 alone would sit.
"""

import argparse
import functools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tables import (CORNERS, CSV_COLUMNS, DEVICES, REPO_DIR, SCRIPT_DIR,  # noqa: E402
                    TableError, fill, junction, pdk_library)

DEFAULT_TABLES = REPO_DIR / "build" / "tables"

TAPS = (0.9375, 1.4625)
TAIL_CURRENT = 50e-6
GAIN_TARGET = 3.0
INPUT_CAP_LIMIT = 110e-15
OFFSET_TARGETS = {"pair": 2.5e-3, "loads": 1.5e-3, "latch": 2.0e-3, "total": 3.5e-3}
LOAD_AREA_MIN = 16.0
LATCH_PMOS_SHARE = 0.25
NEUTRALISATION_RATIO = 0.73
OVERDRIVE = 5e-3
DECISION_LIMITS = {"tt": 1.0e-9, "ss_m40": 1.6e-9, "ff_125": 1.6e-9}
EQUALISE_TIME = 0.3e-9
HEADROOM_MARGIN = 0.05
SWITCH_RESISTANCE_LIMIT = 1.0e3
PARASITIC_ALLOWANCE = 10e-15
MISMATCH_GEOMETRY = (10.0, 0.5)

NFET, NLVT, PFET, PLVT = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"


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


def kit_directory():
    return pdk_library().parent


@functools.lru_cache(maxsize=None)
def mismatch_model(device, directory=None, section="tt_mm"):
    directory = Path(directory) if directory else kit_directory()
    library = (directory / "sky130.lib.spice").read_text(errors="replace")
    section_params, includes = library_section(library, section)
    raw = {}
    fet_models = None
    for include in includes:
        name = Path(include).name
        if name.startswith("parameters_fet") or name == "models_global.spice":
            raw.update(parameter_lines((directory / include).read_text(errors="replace")))
        elif name == "models_fet.spice":
            fet_models = directory / include
    if fet_models is None:
        raise SizingError(f"section {section} includes no FET models")
    raw.update(section_params)
    subcircuit_params, delvto = device_subcircuit(fet_models.read_text(errors="replace"), device)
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


class DeviceTable:
    def __init__(self, path, device, corner):
        self.device = device
        self.corner = corner
        lines = [line for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
        if not lines:
            raise SizingError(f"{path} is empty")
        header = lines[0].split(",")
        if header != CSV_COLUMNS:
            raise SizingError(f"{path} has unexpected columns")
        try:
            data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
        except ValueError as error:
            raise SizingError(f"{path}: unparsed line ({error})") from None
        if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
            raise SizingError(f"{path} holds malformed or non-finite rows")
        index = {name: position for position, name in enumerate(header)}
        self.lengths = sorted(set(data[:, index["L_um"]].tolist()))
        self.body_biases = sorted(set(data[:, index["VSB_V"]].tolist()))
        if len(self.body_biases) < 3:
            raise SizingError(f"{path} needs three body biases")
        self.curves = {}
        for length in self.lengths:
            for vsb in self.body_biases:
                mask = (data[:, index["L_um"]] == length) & (data[:, index["VSB_V"]] == vsb)
                self.curves[(length, vsb)] = Curve(data[mask], index)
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


def load_tables(directory):
    missing = [f"{device}_{corner}.csv" for device in DEVICES for corner in CORNERS
               if not (Path(directory) / f"{device}_{corner}.csv").is_file()]
    if missing:
        raise SizingError(f"tables missing in {directory}: {', '.join(missing)} "
                          "(run make tables)")
    return {(device, corner): DeviceTable(Path(directory) / f"{device}_{corner}.csv", device, corner)
            for device in DEVICES for corner in CORNERS}


# Design

@dataclass(frozen=True)
class Design:
    w1: float
    l1: float
    l13: float
    w11: float
    l11: float
    w8: float = 10.0
    l8: float = 1.0
    w3: float = 1.0
    l3: float = 0.15
    w_foot: float = 2.0
    l_foot: float = 0.15
    w9n: float = 0.84
    l9n: float = 0.15
    w9p: float = 1.68
    l9p: float = 0.35
    w7: float = 0.84
    l7: float = 0.15

    @property
    def w5(self):
        return round(self.w11 * LATCH_PMOS_SHARE, 3)

    @property
    def l5(self):
        return self.l11

    @property
    def w17(self):
        return round(self.w1 * NEUTRALISATION_RATIO, 2)

    @property
    def l_stack(self):
        return self.l1 + self.l13


def headroom_pair(a1, s1, vdsat1):
    return a1 - s1 - vdsat1


def headroom_tail(tail, vdsat8):
    return tail - vdsat8


def bisect(function, low, high, steps=24):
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


def stack_current(table, design, gate_upper, gate_lower, tail):
    """Current of one side of the stack with the tail held. M1 is saturated; M13 is in
    triode, taken as its forward minus its reverse saturated current."""
    w, l1, l13 = design.w1, design.l1, design.l13

    def imbalance(s1):
        lower = table.current(w, l13, gate_lower, tail) - table.current(w, l13, gate_lower, s1)
        return table.current(w, l1, gate_upper, s1) - lower

    s1 = bisect(imbalance, tail, gate_upper)
    return table.current(w, l1, gate_upper, s1), s1


@dataclass
class InputPoint:
    s1: float
    tail: float
    vdsat1: float
    gm: float
    gds: float
    cgg1: float
    upper_share: float


@functools.lru_cache(maxsize=None)
def _input_point(tables_id, corner, tap, w1, l1, l13):
    table = _TABLES[tables_id][(NFET, corner)]
    design = Design(w1=w1, l1=l1, l13=l13, w11=1.0, l11=1.0)
    current = TAIL_CURRENT / 2.0
    density = current / w1
    s1 = source_voltage(table, density, l1, tap)
    reverse = table.current(w1, l13, tap, s1)
    tail = bisect(lambda t: table.current(w1, l13, tap, t) - reverse - current, 0.0, s1)
    upper = table.at_current(density, l1, s1)

    step = 1e-3
    upper_gain = (stack_current(table, design, tap + step, tap, tail)[0]
                  - stack_current(table, design, tap - step, tap, tail)[0]) / (2 * step)
    lower_gain = (stack_current(table, design, tap, tap + step, tail)[0]
                  - stack_current(table, design, tap, tap - step, tail)[0]) / (2 * step)
    gm = upper_gain + lower_gain
    return InputPoint(s1=s1, tail=tail, vdsat1=upper["vdsat_V"], gm=gm,
                      gds=upper["gds_ID_per_V"] * current, cgg1=upper["cgg_W_F_per_um"] * w1,
                      upper_share=upper_gain / gm)


@dataclass
class LoadPoint:
    a1: float
    vsg: float
    gm11: float
    gm5: float
    gds11: float
    gds5: float


@functools.lru_cache(maxsize=None)
def _load_point(tables_id, corner, w11, l11, w5):
    table = _TABLES[tables_id][(PLVT, corner)]
    current = TAIL_CURRENT / 2.0
    point = table.at_current(current / (w11 + w5), l11, 0.0)
    share = w11 / (w11 + w5)
    vsg = point["VGS_V"]
    return LoadPoint(a1=CORNERS[corner]["vdd"] - vsg, vsg=vsg,
                     gm11=point["gm_ID_per_V"] * current * share,
                     gm5=point["gm_ID_per_V"] * current * (1 - share),
                     gds11=point["gds_ID_per_V"] * current * share,
                     gds5=point["gds_ID_per_V"] * current * (1 - share))


_TABLES = {}


def register(tables):
    key = id(tables)
    _TABLES[key] = tables
    return key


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
    gm_in: float
    gm11: float
    gm5: float
    tail_current: float = math.nan
    conductance: float = math.nan

    @property
    def pair_margin(self):
        return headroom_pair(self.a1, self.s1, self.vdsat1)

    @property
    def tail_margin(self):
        return headroom_tail(self.tail, self.vdsat8)


def preamp_bias(key, design, corner, tap):
    tables = _TABLES[key]
    inputs = _input_point(key, corner, tap, design.w1, design.l1, design.l13)
    load = _load_point(key, corner, design.w11, design.l11, design.w5)
    conductance = load.gm11 + load.gds11 - load.gm5 + load.gds5 + inputs.gds
    gain = inputs.gm / conductance if conductance > 0 else math.inf
    tail = tables[(NFET, corner)].at_current(TAIL_CURRENT / design.w8, design.l8, 0.0)
    return Bias(corner=corner, tap=tap, a1=load.a1, s1=inputs.s1, vdsat1=inputs.vdsat1,
                tail=inputs.tail, vdsat8=tail["vdsat_V"], gain=gain, gm_in=inputs.gm,
                gm11=load.gm11, gm5=load.gm5, conductance=conductance)


def input_capacitance(key, design, corner, tap):
    table = _TABLES[key][(NFET, corner)]
    inputs = _input_point(key, corner, tap, design.w1, design.l1, design.l13)
    # M13 and M17 sit in triode, so they are charged with their whole gate area
    return inputs.cgg1 + table.cox * design.w1 * design.l13 + table.cox * design.w17 * design.l1


def offset_terms(key, design, corner, tap):
    bias = preamp_bias(key, design, corner, tap)
    share = _input_point(key, corner, tap, design.w1, design.l1, design.l13).upper_share
    pair = math.hypot(share * pair_sigma(NFET, design.w1, design.l1),
                      (1 - share) * pair_sigma(NFET, design.w1, design.l13))
    loads = math.hypot(bias.gm11 * pair_sigma(PLVT, design.w11, design.l11),
                       bias.gm5 * pair_sigma(PLVT, design.w5, design.l5)) / bias.gm_in
    latch = pair_sigma(NFET, design.w3, design.l3) / bias.gain
    return {"pair": pair, "loads": loads, "latch": latch,
            "total": math.sqrt(pair ** 2 + loads ** 2 + latch ** 2)}


# Latch and switches

def channel_conductance(table, width, vgs, length, vsb):
    """Conductance of a switch at zero VDS, taken as the saturated gm at the same bias.
    This is exact for a square-law device and errs high in resistance otherwise."""
    point = table.at_voltage(vgs, length, vsb)
    return point["gm_ID_per_V"] * point["ID_W"] * width


def output_capacitance(key, design, corner, vout):
    tables = _TABLES[key]
    vdd = CORNERS[corner]["vdd"]
    nmos = tables[(NFET, corner)].at_voltage(vout, design.l3, 0.0)
    pmos = tables[(PLVT, corner)].at_voltage(vdd - vout, design.l5, 0.0)
    return (nmos["cgg_W_F_per_um"] * design.w3 + pmos["cgg_W_F_per_um"] * design.w5
            + PARASITIC_ALLOWANCE)


def latch_timing(key, design, corner, gain):
    """Regeneration time constant when the footer opens (outputs at the tracking level
    a1) and at the latch's own balance point; the decision estimate takes the slower."""
    tables = _TABLES[key]
    nmos_table, pmos_table = tables[(NFET, corner)], tables[(PLVT, corner)]
    vdd = CORNERS[corner]["vdd"]

    def tau_at(vout):
        nmos = nmos_table.at_voltage(vout, design.l3, 0.0)
        pmos = pmos_table.at_voltage(vdd - vout, design.l5, 0.0)
        gm = (nmos["gm_ID_per_V"] * nmos["ID_W"] * design.w3
              + pmos["gm_ID_per_V"] * pmos["ID_W"] * design.w5)
        return output_capacitance(key, design, corner, vout) / gm

    a1 = _load_point(key, corner, design.w11, design.l11, design.w5).a1
    balance = bisect(lambda v: pmos_table.current(design.w5, design.l5, vdd - v, 0.0)
                     - nmos_table.current(design.w3, design.l3, v, 0.0), 0.05, vdd - 0.05)
    start, steady = tau_at(a1), tau_at(balance)
    tau = max(start, steady)
    decision = tau * math.log((vdd / 2.0) / (gain * OVERDRIVE))
    return {"start": start, "balance": steady, "level": balance, "tau": tau,
            "decision": decision, "capacitance": output_capacitance(key, design, corner, a1)}


def switch_resistance(key, design, corner):
    tables = _TABLES[key]
    vdd = CORNERS[corner]["vdd"]
    a1 = _load_point(key, corner, design.w11, design.l11, design.w5).a1
    conductance = (channel_conductance(tables[(NLVT, corner)], design.w9n, vdd - a1, design.l9n, a1)
                   + channel_conductance(tables[(PLVT, corner)], design.w9p, a1, design.l9p, vdd - a1))
    return 1.0 / conductance


def equaliser_time(key, design, corner):
    tables = _TABLES[key]
    vdd = CORNERS[corner]["vdd"]
    middle = vdd / 2.0
    conductance = channel_conductance(tables[(NLVT, corner)], design.w7, vdd - middle,
                                      design.l7, middle)
    capacitance = output_capacitance(key, design, corner, middle)
    # the two outputs discharge into each other, so each sees half the resistance
    tau = capacitance / (2.0 * conductance)
    return tau * math.log(vdd / 1e-3)


# Search

def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def stack_options(lengths):
    options = []
    for l1 in (0.25, 0.5, 0.75, 1.0):
        for total in lengths:
            if total - l1 >= 0.25 - 1e-9:
                options.append((l1, round(total - l1, 3)))
    return options


@functools.lru_cache(maxsize=None)
def tail_vdsat(key, corner, l8, w8):
    try:
        return _TABLES[key][(NFET, corner)].at_current(TAIL_CURRENT / w8, l8, 0.0, ["vdsat_V"])["vdsat_V"]
    except OutOfTable:
        return math.inf


def size_tail(key, design):
    lowest_tail = {}
    for corner in CORNERS:
        lowest_tail[corner] = min(_input_point(key, corner, tap, design.w1, design.l1,
                                               design.l13).tail for tap in TAPS)
    for l8 in (1.0, 0.5):
        for w8 in range(4, 81):
            if all(tail_vdsat(key, corner, l8, float(w8)) <= lowest_tail[corner] - HEADROOM_MARGIN
                   for corner in CORNERS):
                return replace(design, w8=float(w8), l8=l8)
    raise OutOfTable("no tail device keeps the tail node out of triode")


def size_latch(key, design, gain):
    best = None
    for l3 in (0.15, 0.25, 0.5):
        for w3 in np.arange(0.5, 20.01, 0.25):
            if pair_sigma(NFET, w3, l3) / gain <= OFFSET_TARGETS["latch"]:
                break
        else:
            continue
        trial = replace(design, w3=float(w3), l3=l3, w_foot=float(2 * w3), l_foot=0.15)
        tau = latch_timing(key, trial, "tt", gain)["tau"]
        if best is None or tau < best[0]:
            best = (tau, trial)
    if best is None:
        raise OutOfTable("no latch NMOS meets its offset share")
    return best[1]


def size_switches(key, design):
    for w9n in np.arange(0.84, 10.01, 0.02):
        trial = replace(design, w9n=round(float(w9n), 2), w9p=round(float(2 * w9n), 2))
        if all(switch_resistance(key, trial, corner) <= SWITCH_RESISTANCE_LIMIT
               for corner in CORNERS):
            design = trial
            break
    else:
        raise OutOfTable("no connect switch reaches the resistance limit")
    for w7 in np.arange(0.42, 10.01, 0.02):
        trial = replace(design, w7=round(float(w7), 2))
        if all(equaliser_time(key, trial, corner) <= EQUALISE_TIME for corner in CORNERS):
            return trial
    raise OutOfTable("no equaliser settles within its window")


@dataclass
class Evaluation:
    design: Design
    biases: list
    gain_min: float
    input_cap: float
    offsets: dict
    offset_worst: float
    feasible: bool
    reasons: list


def evaluate(key, design, check_gain=True):
    reasons = []
    biases = [preamp_bias(key, design, corner, tap) for corner in CORNERS for tap in TAPS]
    gain_min = min(b.gain for b in biases)
    input_cap = max(input_capacitance(key, design, corner, tap)
                    for corner in CORNERS for tap in TAPS)
    offsets = offset_terms(key, design, "tt", TAPS[0])
    offset_worst = max(offset_terms(key, design, corner, tap)["total"]
                       for corner in CORNERS for tap in TAPS)
    if min(b.pair_margin for b in biases) < HEADROOM_MARGIN:
        reasons.append("M1 headroom")
    if min(b.tail_margin for b in biases) < HEADROOM_MARGIN:
        reasons.append("tail headroom")
    if input_cap > INPUT_CAP_LIMIT:
        reasons.append("input capacitance")
    if offsets["pair"] > OFFSET_TARGETS["pair"]:
        reasons.append("pair offset")
    if offsets["loads"] > OFFSET_TARGETS["loads"]:
        reasons.append("load offset")
    if check_gain and gain_min < GAIN_TARGET:
        reasons.append("gain")
    return Evaluation(design, biases, gain_min, input_cap, offsets, offset_worst,
                      not reasons, reasons)


def timing_ok(key, design, evaluation):
    for corner in CORNERS:
        gain = min(b.gain for b in evaluation.biases if b.corner == corner)
        if latch_timing(key, design, corner, gain)["decision"] > DECISION_LIMITS[corner]:
            return False
    return True


def search(key):
    lengths = _TABLES[key][(NFET, "tt")].lengths
    load_lengths = [x for x in _TABLES[key][(PLVT, "tt")].lengths if x >= 0.5]
    candidates = []
    for l1, l13 in stack_options(lengths):
        for w1 in np.arange(2.0, 16.01, 1.0):
            for l11 in load_lengths:
                for area in (LOAD_AREA_MIN, 1.25 * LOAD_AREA_MIN, 1.5 * LOAD_AREA_MIN):
                    w11 = round_up(area / l11, 0.04)
                    design = Design(w1=float(w1), l1=l1, l13=l13, w11=w11, l11=l11)
                    try:
                        design = size_tail(key, design)
                        candidates.append(evaluate(key, design, check_gain=False))
                    except OutOfTable:
                        continue
    if not candidates:
        raise SizingError("no candidate could be evaluated from the tables")
    usable = [c for c in candidates if c.feasible]
    meeting_gain = [c for c in usable if c.gain_min >= GAIN_TARGET]
    if meeting_gain:
        ordered = sorted(meeting_gain, key=lambda c: (round(c.input_cap * 1e15), -c.gain_min))
    elif usable:
        ordered = sorted(usable, key=lambda c: -c.gain_min)
    else:
        ordered = sorted(candidates, key=lambda c: -min(min(b.pair_margin for b in c.biases),
                                                        min(b.tail_margin for b in c.biases)))
    chosen = None
    for candidate in ordered:
        try:
            design = size_latch(key, candidate.design, candidate.gain_min)
            design = size_switches(key, design)
        except OutOfTable:
            continue
        evaluation = evaluate(key, design)
        if timing_ok(key, design, evaluation):
            chosen = evaluation
            break
        if chosen is None:
            chosen = evaluation
    if chosen is None:
        raise SizingError("no candidate admits a latch and switches")
    return chosen, len(candidates), len(usable), len(meeting_gain)


# Report

def millivolts(value):
    return f"{value * 1e3:7.1f}"


def print_avt(tables_dir):
    print("Threshold matching (A_VT = sigma(VT1 - VT2) sqrt(W L), from the kit's tt_mm model)")
    print(f"{'device':<15}{'kit constant':>14}{'A_VT at 10/0.5':>16}{'A_VT at 4/1':>13}"
          f"{'A_VT at 1/0.35':>16}{'Monte-Carlo 4/1':>17}{'Monte-Carlo 1/0.35':>20}")
    measured = {}
    mc_path = Path(tables_dir) / "mismatch_mc.csv"
    problems = []
    if mc_path.is_file():
        for line in mc_path.read_text().splitlines()[2:]:
            fields = line.split(",")
            measured[(fields[0], float(fields[1]), float(fields[2]))] = (float(fields[6]), int(fields[3]))
    else:
        problems.append(f"Monte-Carlo cross-check not available: {mc_path} is missing (run make tables)")
    for device in DEVICES:
        model = mismatch_model(device)
        values = [model.avt_pair(*MISMATCH_GEOMETRY), model.avt_pair(4.0, 1.0),
                  model.avt_pair(1.0, 0.35)]
        cells = []
        for (width, length), predicted in zip([(4.0, 1.0), (1.0, 0.35)], values[1:]):
            sample = measured.get((device, width, length))
            if sample is None:
                cells.append("not run")
                continue
            avt, pairs = sample
            cells.append(f"{avt * 1e3:.2f}")
            # the sample sigma of n pairs has a relative spread of 1/sqrt(2(n-1))
            if abs(avt / predicted - 1.0) > 3.0 / math.sqrt(2 * (pairs - 1)):
                problems.append(f"{device} at {width:g}/{length:g}: Monte-Carlo {avt * 1e3:.2f} "
                                f"against model {predicted * 1e3:.2f} mV um")
        print(f"{device:<15}{model.matching_constant() * 1e3:>14.3f}{values[0] * 1e3:>16.2f}"
              f"{values[1] * 1e3:>13.2f}{values[2] * 1e3:>16.2f}{cells[0]:>17}{cells[1]:>20}")
    print("(kit constant: sigma of one device times sqrt(W L), mV um; the others in mV um)")
    print()
    return problems


def device_rows(key, evaluation):
    design = evaluation.design
    biases = evaluation.biases
    worst_pair = min(biases, key=lambda b: b.pair_margin)
    worst_tail = min(biases, key=lambda b: b.tail_margin)
    tt = next(b for b in biases if b.corner == "tt")
    gm_id = tt.gm_in / (TAIL_CURRENT / 2.0)
    switch = max(switch_resistance(key, design, corner) for corner in CORNERS)
    equalise = max(equaliser_time(key, design, corner) for corner in CORNERS)
    return [
        ("M8", NFET, design.w8, design.l8,
         f"50 uA tail; narrowest width leaving {worst_tail.tail_margin * 1e3:.0f} mV over vdsat "
         f"({worst_tail.corner}, {worst_tail.tap:.4f} V)"),
        ("M13/M14", NFET, design.w1, design.l13,
         f"lower stack device in triode; stack gm/ID {gm_id:.1f} at tt"),
        ("M1/M2", NFET, design.w1, design.l1,
         f"upper input device; {worst_pair.pair_margin * 1e3:.0f} mV out of triode at "
         f"{worst_pair.corner}, {worst_pair.tap:.4f} V"),
        ("M11/M12", PLVT, design.w11, design.l11,
         f"diode load of {design.w11 * design.l11:.0f} um2, long for a low gm/ID and a high gain"),
        ("M5/M6", PLVT, design.w5, design.l5, "latch PMOS, a quarter of M11 at M11's length"),
        ("M3/M4", NFET, design.w3, design.l3,
         "latch NMOS; fastest length whose smallest width meets the latch offset share"),
        ("Mfoot", NFET, design.w_foot, design.l_foot, "footer, twice M3 so nlat stays near ground"),
        ("M9/M10 n", NLVT, design.w9n, design.l9n,
         f"connect gate with the PMOS below, {switch * 1e-3:.2f} kOhm worst case"),
        ("M9/M10 p", PLVT, design.w9p, design.l9p, "connect gate PMOS, twice the NMOS width"),
        ("M15/M16 n", NLVT, round(design.w9n / 2, 3), design.l9n, "dummy, half of the connect NMOS"),
        ("M15/M16 p", PLVT, round(design.w9p / 2, 3), design.l9p, "dummy, half of the connect PMOS"),
        ("M7", NLVT, design.w7, design.l7,
         f"equaliser; outputs within 1 mV after {equalise * 1e9:.2f} ns worst case"),
        ("M17/M18", NFET, design.w17, design.l1, "neutralisation, 0.73 of M1 at M1's length"),
    ]


def print_proposal(key, evaluation, counts):
    design = evaluation.design
    total, usable, meeting = counts
    print(f"Search: {total} candidates evaluated, {usable} meet headroom, capacitance and "
          f"offset, {meeting} of those also reach a gain of {GAIN_TARGET:g}")
    print()
    print("Proposed sizes")
    print(f"{'device':<11}{'type':<15}{'W um':>7}{'L um':>7}  reason")
    for name, device, width, length, reason in device_rows(key, evaluation):
        print(f"{name:<11}{device:<15}{width:>7.2f}{length:>7.2f}  {reason}")
    print()

    offsets = evaluation.offsets
    print("Offset budget at tt, lowest tap (sigma, mV)")
    labels = {"pair": "input stack M1/M13 against M2/M14", "loads": "loads M11/M12 and M5/M6",
              "latch": "latch M3/M4 through the preamplifier", "total": "total"}
    for term in ("pair", "loads", "latch", "total"):
        print(f"  {labels[term]:<40}{millivolts(offsets[term])}   target {OFFSET_TARGETS[term] * 1e3:.1f}")
    print(f"  {'worst total over corners and taps':<40}{millivolts(evaluation.offset_worst)}")
    print()

    print(f"Input capacitance, worst corner and tap: {evaluation.input_cap * 1e15:.1f} fF "
          f"(limit {INPUT_CAP_LIMIT * 1e15:.0f} fF; Miller charge on Cgd of M1 excluded)")
    print()
    print("Preamplifier gain gm1 / (gm11 - gm5 + conductances)")
    print(f"{'corner':<8}" + "".join(f"{'tap ' + format(t, '.4f'):>14}" for t in TAPS))
    for corner in CORNERS:
        gains = [b.gain for b in evaluation.biases if b.corner == corner]
        print(f"{corner:<8}" + "".join(f"{g:>14.2f}" for g in gains))
    print()

    print("Latch regeneration (tau when the footer opens and at the balance point)")
    print(f"{'corner':<8}{'tau start ps':>14}{'tau balance ps':>16}{'balance V':>11}{'C out fF':>10}"
          f"{'decision ns':>13}{'switch kOhm':>13}{'equalise ns':>13}")
    for corner in CORNERS:
        gain = min(b.gain for b in evaluation.biases if b.corner == corner)
        timing = latch_timing(key, design, corner, gain)
        print(f"{corner:<8}{timing['start'] * 1e12:>14.1f}{timing['balance'] * 1e12:>16.1f}"
              f"{timing['level']:>11.3f}{timing['capacitance'] * 1e15:>10.1f}"
              f"{timing['decision'] * 1e9:>13.3f}"
              f"{switch_resistance(key, design, corner) * 1e-3:>13.2f}"
              f"{equaliser_time(key, design, corner) * 1e9:>13.3f}")
    print(f"(decision = slower tau x ln((vdd/2) / (gain x {OVERDRIVE * 1e3:g} mV)); output capacitance "
          f"includes a {PARASITIC_ALLOWANCE * 1e15:g} fF allowance for junctions and wiring)")
    print()
    print_headroom("Headroom from the tables (V)", evaluation.biases)


def print_headroom(title, rows):
    print(title)
    print(f"{'corner':<8}{'tap':>8}{'a1':>8}{'s1':>8}{'vdsat1':>8}{'a1-s1-vdsat1':>14}"
          f"{'tail':>8}{'vdsat8':>8}{'tail-vdsat8':>13}{'gain':>7}")
    for row in rows:
        print(f"{row.corner:<8}{row.tap:>8.4f}{row.a1:>8.3f}{row.s1:>8.3f}{row.vdsat1:>8.3f}"
              f"{row.pair_margin:>14.3f}{row.tail:>8.3f}{row.vdsat8:>8.3f}"
              f"{row.tail_margin:>13.3f}{row.gain:>7.2f}")
    print()


def print_gain_shortfall(key, evaluation):
    """Say what it would take when diode loads cannot give the gain."""
    design = evaluation.design
    print(f"The gain of {GAIN_TARGET:g} is not met with diode loads (worst {evaluation.gain_min:.2f}).")
    worst = min(evaluation.biases, key=lambda b: b.gain)
    cut = worst.conductance - worst.gm_in / GAIN_TARGET
    total_width = design.w11 + design.w5
    gm_per_width = (worst.gm11 + worst.gm5) / total_width
    # moving width from a diode to a cross-coupled device keeps the density, so a1 stays
    cross_width = round_up(cut / (2.0 * gm_per_width), 0.02)
    diode_width = design.w11 - cross_width
    gm_diode = gm_per_width * diode_width
    gm_cross = gm_per_width * cross_width
    loads = math.sqrt((gm_diode * pair_sigma(PLVT, diode_width, design.l11)) ** 2
                      + (worst.gm5 * pair_sigma(PLVT, design.w5, design.l5)) ** 2
                      + (gm_cross * pair_sigma(PLVT, cross_width, design.l11)) ** 2) / worst.gm_in
    print(f"At {worst.corner}, tap {worst.tap:.4f} V: gm1 = {worst.gm_in * 1e6:.1f} uS and "
          f"the load conductance is {worst.conductance * 1e6:.1f} uS, so the load must lose "
          f"{cut * 1e6:.1f} uS.")
    print(f"Smallest change: split each diode into a {diode_width:.2f}/{design.l11:g} um diode and a "
          f"{cross_width:.2f}/{design.l11:g} um cross-coupled pfet_01v8_lvt beside it. The total "
          f"width and current density stay the same, so a1 and the headroom do not move; the "
          f"load offset term becomes {loads * 1e3:.2f} mV.")
    print()


# Netlist

PORTS = ["vdd", "vss", "inp", "inn", "vbn", "clk", "conn", "connb", "eq", "outp", "outn"]


def netlist_lines(design):
    def line(name, device, drain, gate, source, body, width, length):
        area, perimeter = junction(width)
        return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} "
                f"l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    d = design
    return [
        f"* Habcom comparator, table-based proposal (generated by scripts/sizing.py)",
        f".subckt habcom_comparator_proposal {' '.join(PORTS)}",
        line("M8", NFET, "tail", "vbn", "vss", "vss", d.w8, d.l8),
        line("M13", NFET, "s1", "inp", "tail", "vss", d.w1, d.l13),
        line("M14", NFET, "s2", "inn", "tail", "vss", d.w1, d.l13),
        line("M1", NFET, "a1", "inp", "s1", "vss", d.w1, d.l1),
        line("M2", NFET, "a2", "inn", "s2", "vss", d.w1, d.l1),
        line("M17", NFET, "s2", "inp", "s2", "vss", d.w17, d.l1),
        line("M18", NFET, "s1", "inn", "s1", "vss", d.w17, d.l1),
        line("M11", PLVT, "a1", "a1", "vdd", "vdd", d.w11, d.l11),
        line("M12", PLVT, "a2", "a2", "vdd", "vdd", d.w11, d.l11),
        line("M5", PLVT, "outp", "outn", "vdd", "vdd", d.w5, d.l5),
        line("M6", PLVT, "outn", "outp", "vdd", "vdd", d.w5, d.l5),
        line("M3", NFET, "outp", "outn", "nlat", "vss", d.w3, d.l3),
        line("M4", NFET, "outn", "outp", "nlat", "vss", d.w3, d.l3),
        line("Mfoot", NFET, "nlat", "clk", "vss", "vss", d.w_foot, d.l_foot),
        line("M9N", NLVT, "a1", "conn", "outn", "vss", d.w9n, d.l9n),
        line("M9P", PLVT, "a1", "connb", "outn", "vdd", d.w9p, d.l9p),
        line("M10N", NLVT, "a2", "conn", "outp", "vss", d.w9n, d.l9n),
        line("M10P", PLVT, "a2", "connb", "outp", "vdd", d.w9p, d.l9p),
        line("M15N", NLVT, "a1", "connb", "a1", "vss", d.w9n / 2, d.l9n),
        line("M15P", PLVT, "a1", "conn", "a1", "vdd", d.w9p / 2, d.l9p),
        line("M16N", NLVT, "a2", "connb", "a2", "vss", d.w9n / 2, d.l9n),
        line("M16P", PLVT, "a2", "conn", "a2", "vdd", d.w9p / 2, d.l9p),
        line("M7", NLVT, "outp", "eq", "outn", "vss", d.w7, d.l7),
        ".ends habcom_comparator_proposal",
    ]


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_subcircuit(text, name=None):
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and (name is None or words[1].lower() == name.lower()):
            start = index
            break
    if start is None:
        raise SizingError("no matching .subckt in the netlist")
    header = lines[start].split()
    ports = [w.lower() for w in header[2:] if "=" not in w]
    instances = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower().startswith(".ends"):
            break
        if not words[0].lower().startswith("x"):
            continue
        text = " ".join(words[1:])
        params = {k: v for k, v in assignments(text).items()}
        positional = [w for w in re.sub(r"\s*=\s*", "=", text).split() if "=" not in w]
        model = positional[-1].lower()
        instances[words[0].lower()] = Instance(words[0].lower(), [n.lower() for n in positional[:-1]],
                                               model, params)
    return header[1], ports, instances


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text.strip())
    if not match:
        raise SizingError(f"unparsed number {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise SizingError(f"unparsed number {text!r}")
    return float(match.group(1)) * scale[suffix]


def size_of(instances, name):
    instance = instances.get(name)
    if instance is None:
        raise SizingError(f"the netlist has no {name.upper()}")
    try:
        return number(instance.params["w"]), number(instance.params["l"]), instance
    except KeyError:
        raise SizingError(f"{name.upper()} has no w or l") from None


PORT_DRIVE = {
    "vdd": "vdd", "vss": "0", "gnd": "0", "inp": "inp", "inn": "inn", "vbn": "vbn",
    "clk": "0", "clkb": "vdd", "clk_b": "vdd", "nclk": "vdd",
    "conn": "vdd", "connb": "0", "conn_b": "0", "nconn": "0",
    "eq": "0", "eqb": "vdd", "eq_b": "vdd", "neq": "vdd",
}
PORT_FREE = {"outp", "outn", "a1", "a2", "s1", "s2", "tail", "nlat", "out", "outb"}


def check_deck(netlist_path, subckt, ports, w8, l8, corner, devices):
    settings = CORNERS[corner]
    connections = []
    for port in ports:
        if port in PORT_DRIVE:
            connections.append(PORT_DRIVE[port])
        elif port in PORT_FREE:
            connections.append(port)
        else:
            raise SizingError(f"port {port} has no tracking-phase drive")

    def node(name):
        return f"v({name})" if name in ports else f"v(xdut.{name})"

    def parameter(instance, value):
        return f"@m.xdut.{instance}.msky130_fd_pr__{devices[instance]}[{value}]"

    area, perimeter = junction(w8)
    control = []
    for index, tap in enumerate(TAPS):
        # every op opens a new plot, so each result is printed before the next op
        first = [("a1", node("a1")), ("s1", node("s1")), ("tail", node("tail")),
                 ("vdsat1", parameter("xm1", "vdsat")), ("vdsat8", parameter("xm8", "vdsat")),
                 ("id8", parameter("xm8", "id")), ("d0", f"{node('a1')} - {node('a2')}")]
        control += [f"alter vinp dc = {tap:.6f}", f"alter vinn dc = {tap:.6f}", "op"]
        control += [f"let t{index}_{name} = {value}" for name, value in first]
        control.append("print " + " ".join(f"t{index}_{name}" for name, _ in first))
        control += [f"alter vinp dc = {tap + 0.5e-3:.6f}", f"alter vinn dc = {tap - 0.5e-3:.6f}", "op",
                    f"let t{index}_d1 = {node('a1')} - {node('a2')}", f"print t{index}_d1"]
    template = (SCRIPT_DIR / "tables_check.sp").read_text()
    return fill(template, {
        "CORNER": corner,
        "LIBRARY": pdk_library(),
        "PROCESS": settings["process"],
        "TEMP": f"{settings['temp']:g}",
        "NETLIST": Path(netlist_path).resolve(),
        "VDD": f"{settings['vdd']:.4f}",
        "TAP": TAPS[0],
        "BIAS": (f"XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={w8:g} l={l8:g} "
                 f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"),
        "INSTANCE": f"XDUT {' '.join(connections)} {subckt}",
        "CONTROL": "\n".join(control),
    })


CHECK_FIELDS = ["a1", "s1", "tail", "vdsat1", "vdsat8", "id8", "d0", "d1"]


def parse_check(text):
    values = {}
    for match in re.finditer(r"^(t\d+_\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    rows = []
    for index, tap in enumerate(TAPS):
        missing = [f for f in CHECK_FIELDS if f"t{index}_{f}" not in values]
        if missing:
            raise SizingError(f"ngspice printed no {missing[0]} for tap {tap}")
        rows.append({f: values[f"t{index}_{f}"] for f in CHECK_FIELDS})
    return rows


def run_check(netlist_path, run_root, subckt_name=None):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise SizingError(f"netlist {netlist_path} not found")
    subckt, ports, instances = read_subcircuit(netlist_path.read_text(), subckt_name)
    w8, l8, _ = size_of(instances, "xm8")
    devices = {}
    for name in ("xm1", "xm8"):
        if name not in instances:
            raise SizingError(f"the netlist has no {name.upper()}")
        model = instances[name].model
        if not model.startswith("sky130_fd_pr__"):
            raise SizingError(f"{name.upper()} is not a kit device")
        devices[name] = model[len("sky130_fd_pr__"):]
    if w8 < 0.1 or l8 < 0.1:
        raise SizingError("XM8 sizes must be given in um, as the kit expects")

    def run(corner):
        run_dir = Path(run_root) / f"check_{corner}"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        (run_dir / "deck.sp").write_text(check_deck(netlist_path, subckt, ports, w8, l8,
                                                    corner, devices))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir,
                                capture_output=True, text=True)
        (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lower().startswith(("error", "fatal"))
                  or "could not find a valid modelname" in line]
        if result.returncode != 0 or errors:
            raise SizingError(f"ngspice failed at {corner}: "
                              f"{errors[0] if errors else 'exit status ' + str(result.returncode)}")
        rows = []
        for tap, values in zip(TAPS, parse_check(result.stdout)):
            # a1 falls as inp rises, so the gain is taken on a2 - a1
            rows.append(Bias(corner=corner, tap=tap, a1=values["a1"], s1=values["s1"],
                             vdsat1=abs(values["vdsat1"]), tail=values["tail"],
                             vdsat8=abs(values["vdsat8"]),
                             gain=(values["d0"] - values["d1"]) / 1e-3,
                             gm_in=math.nan, gm11=math.nan, gm5=math.nan,
                             tail_current=abs(values["id8"])))
        return rows

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, CORNERS))
    return [row for rows in results for row in rows]


def design_from_netlist(path, subckt_name=None):
    _, _, instances = read_subcircuit(Path(path).read_text(), subckt_name)
    w1, l1, _ = size_of(instances, "xm1")
    _, l13, _ = size_of(instances, "xm13")
    w11, l11, _ = size_of(instances, "xm11")
    w8, l8, _ = size_of(instances, "xm8")
    w5, l5, _ = size_of(instances, "xm5")
    design = Design(w1=w1, l1=l1, l13=l13, w11=w11, l11=l11, w8=w8, l8=l8)
    if abs(w5 - design.w5) > 1e-3 or abs(l5 - l11) > 1e-6:
        raise SizingError("M5 is not a quarter of M11 at M11's length")
    return design


def set_gain_target(value):
    global GAIN_TARGET
    GAIN_TARGET = value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", type=Path, default=DEFAULT_TABLES)
    parser.add_argument("--write-netlist", type=Path,
                        help="write the proposal as a subcircuit to this file")
    parser.add_argument("--netlist", type=Path, help="comparator subcircuit to check")
    parser.add_argument("--subckt", help="subcircuit name in --netlist (default: the first)")
    parser.add_argument("--check", action="store_true",
                        help="simulate the tracking-phase operating point of --netlist")
    parser.add_argument("--gain-target", type=float, default=GAIN_TARGET)
    args = parser.parse_args(argv)
    set_gain_target(args.gain_target)

    if args.check != bool(args.netlist):
        parser.error("--check and --netlist go together")

    try:
        if args.check:
            rows = run_check(args.netlist, args.tables, args.subckt)
            print(f"Tracking-phase operating point of {args.netlist} (ngspice, one run per corner)")
            print_headroom("Headroom from simulation (V); gain from a 1 mV differential step", rows)
            currents = ", ".join(f"{r.corner} {r.tap:.4f} V: {r.tail_current * 1e6:.1f} uA"
                                 for r in rows)
            print(f"Tail current: {currents}")
            failed = [r for r in rows if r.pair_margin <= 0 or r.tail_margin <= 0]
            for row in failed:
                print(f"FAIL: headroom at {row.corner}, tap {row.tap:.4f}")
            try:
                key = register(load_tables(args.tables))
                design = design_from_netlist(args.netlist, args.subckt)
                print_headroom("Headroom from the tables for the same sizes (V)",
                               [preamp_bias(key, design, c, t) for c in CORNERS for t in TAPS])
            except SizingError as error:
                print(f"table estimate not made: {error}")
            print("check: " + ("failed" if failed else "all headroom positive"))
            return 1 if failed else 0

        tables = load_tables(args.tables)
        key = register(tables)
        problems = print_avt(args.tables)
        evaluation, *counts = search(key)
        print_proposal(key, evaluation, counts)
        if evaluation.gain_min < GAIN_TARGET:
            print_gain_shortfall(key, evaluation)
        if not evaluation.feasible:
            problems.append("the proposal misses: " + ", ".join(evaluation.reasons))
        for corner in CORNERS:
            gain = min(b.gain for b in evaluation.biases if b.corner == corner)
            decision = latch_timing(key, evaluation.design, corner, gain)["decision"]
            if decision > DECISION_LIMITS[corner]:
                problems.append(f"decision at {corner} estimated at {decision * 1e9:.2f} ns")
        if args.write_netlist:
            args.write_netlist.parent.mkdir(parents=True, exist_ok=True)
            args.write_netlist.write_text("\n".join(netlist_lines(evaluation.design)) + "\n")
            print(f"wrote {args.write_netlist}")
        for problem in problems:
            print(f"FAIL: {problem}")
        return 1 if problems else 0
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

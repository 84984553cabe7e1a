#!/usr/bin/env python3
"""Build the gm/ID and delay tables and the threshold mismatch sample for Habcom."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

SCRIPT_DIR = Path(__file__).resolve().parent
REPO_DIR = SCRIPT_DIR.parent
DEFAULT_OUT = REPO_DIR / "build" / "tables"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27.0},
    "ss_m40": {"process": "ss", "vdd": 1.71, "temp": -40.0},
    "ff_125": {"process": "ff", "vdd": 1.89, "temp": 125.0},
}

DEVICES = {
    "nfet_01v8": {"polarity": "n"},
    "nfet_01v8_lvt": {"polarity": "n"},
    "pfet_01v8": {"polarity": "p"},
    "pfet_01v8_lvt": {"polarity": "p"},
}

TABLE_WIDTH = 10.0
TABLE_LENGTHS = [0.15, 0.25, 0.3, 0.35, 0.5, 0.75, 1.0, 2.0]
BODY_BIASES = [0.0, 0.3, 0.6]
VGS_STEP = 0.01

# The kit has no pfet_01v8_lvt model below L = 0.35 um, so that device gets 0.35 um
# as its shortest length instead of 0.15 and 0.25.
SHORTEST_LENGTH = {"pfet_01v8_lvt": 0.35}

DEVICE_PARAMETERS = ["id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg"]

CSV_COLUMNS = [
    "L_um", "VSB_V", "VGS_V", "ID_W_A_per_um", "gm_ID_per_V", "gds_ID_per_V",
    "gmb_ID_per_V", "vth_V", "vdsat_V", "cgg_W_F_per_um", "fT_Hz", "delay_s",
]

RESISTOR = "res_high_po"
RESISTOR_WIDTH = 0.69
RESISTOR_LENGTHS = [2.0, 5.0, 10.0, 20.0]
RESISTOR_STEP = 0.1

RESISTOR_COLUMNS = ["W_um", "L_um", "R_ohm"]

# MOS capacitors sit at VDS = 0, where cgg differs from the swept devices' at VDS = vdd/2
CAPACITOR = "nfet_01v8"
CAPACITOR_LENGTHS = [1.0, 2.0, 4.0]
CAPACITOR_COLUMNS = ["L_um", "VGS_V", "cgg_W_F_per_um"]

MISMATCH_SEED = 20240
MISMATCH_PAIRS = 200
MISMATCH_GEOMETRIES = [(4.0, 1.0), (1.0, 0.35)]


FAILURE_MARKERS = ("could not find a valid modelname", "no such vector", "aborted",
                   "singular matrix", "timestep too small", "unknown subckt")


class TableError(RuntimeError):
    pass


def pdk_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"model library not found: {library}")
    return library


def lengths_for(device):
    shortest = SHORTEST_LENGTH.get(device)
    if shortest is None:
        return list(TABLE_LENGTHS)
    return [shortest] + [length for length in TABLE_LENGTHS if length > shortest]


def junction(width):
    """Single-finger junction area and perimeter (um2, um) for a device of this width."""
    area = width * 0.29
    perimeter = 2.0 * (width + 0.29)
    return area, perimeter


def device_line(name, device, drain, gate, source, body, width, length):
    area, perimeter = junction(width)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def inner(name, device, parameter):
    return f"@m.x{name}.msky130_fd_pr__{device}[{parameter}]".lower()


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("@m.", ""):
        raise TableError("template placeholder left unfilled")
    return text


# Table deck

def table_instances(devices):
    """Instance names and biases, one per device, length and body bias."""
    instances = []
    for device in devices:
        for length_index, length in enumerate(lengths_for(device)):
            for body_index, vsb in enumerate(BODY_BIASES):
                name = f"{device.replace('_', '')}_{length_index}_{body_index}"
                instances.append({"name": name, "device": device, "length": length,
                                  "vsb": vsb, "body_index": body_index})
    return instances


def table_deck(corner, devices, output_name):
    settings = CORNERS[corner]
    vds = settings["vdd"] / 2.0
    body_lines = []
    for index, vsb in enumerate(BODY_BIASES):
        body_lines.append(f"vbody_n{index} bn{index} 0 {-vsb:g}")
        body_lines.append(f"vbody_p{index} bp{index} 0 {vsb:g}")

    instances = table_instances(devices)
    device_lines = []
    saves = []
    writes = []
    for instance in instances:
        device = instance["device"]
        if DEVICES[device]["polarity"] == "n":
            nodes = ("dn", "g", "0", f"bn{instance['body_index']}")
        else:
            nodes = ("dp", "gneg", "0", f"bp{instance['body_index']}")
        device_lines.append(device_line(instance["name"], device, *nodes,
                                        TABLE_WIDTH, instance["length"]))
        vectors = [inner(instance["name"], device, p) for p in DEVICE_PARAMETERS]
        saves.append("save " + " ".join(vectors))
        writes.append(f"wrdata {output_name}_{instance['name']}.dat " + " ".join(vectors))

    # each resistor sits near the a1 level with 0.1 V across it
    resistor_lines = [f"vres_top rtop 0 {0.65 * settings['vdd']:.4f}",
                      f"vres_bottom rbottom 0 {0.65 * settings['vdd'] - RESISTOR_STEP:.4f}"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        resistor_lines.append(f"vsense{index} rtop r{index} 0")
        resistor_lines.append(f"XR{index} r{index} rbottom 0 sky130_fd_pr__{RESISTOR} "
                              f"w={RESISTOR_WIDTH:g} l={length:g}")
    for index, length in enumerate(CAPACITOR_LENGTHS):
        device_lines.append(device_line(f"cap{index}", CAPACITOR, "0", "g", "0", "0",
                                        TABLE_WIDTH, length))
    capacitors = " ".join(inner(f"cap{index}", CAPACITOR, "cgg")
                          for index in range(len(CAPACITOR_LENGTHS)))
    saves.append(f"save {capacitors}")
    writes.append(f"wrdata {output_name}_capacitors.dat {capacitors}")
    currents = " ".join(f"i(vsense{index})" for index in range(len(RESISTOR_LENGTHS)))
    saves.append(f"save {currents}")
    writes.append(f"wrdata {output_name}_resistors.dat {currents}")

    template = (SCRIPT_DIR / "tables_deck.sp").read_text()
    deck = fill(template, {
        "DEVICE_LIST": ", ".join(devices),
        "CORNER": corner,
        "LIBRARY": pdk_library(),
        "PROCESS": settings["process"],
        "TEMP": f"{settings['temp']:g}",
        "VDS": f"{vds:.4f}",
        "VDD": f"{settings['vdd']:.4f}",
        "BODY_SOURCES": "\n".join(body_lines),
        "DEVICES": "\n".join(device_lines),
        "RESISTORS": "\n".join(resistor_lines),
        "SAVES": "\n".join(saves),
        "WRITES": "\n".join(writes),
    })
    return deck, instances


def read_wrdata(path, expected_columns):
    if not path.is_file():
        raise TableError(f"ngspice wrote no data file {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path.name}: unparsed line ({error})") from None
    if data.shape[1] != expected_columns:
        raise TableError(f"{path.name}: {data.shape[1]} columns, expected {expected_columns}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path.name}: non-finite values")
    return data


def table_rows(run_dir, output_name, instances, vdd):
    expected_points = int(round(vdd / VGS_STEP)) + 1
    rows = {}
    for instance in instances:
        data = read_wrdata(run_dir / f"{output_name}_{instance['name']}.dat",
                           1 + len(DEVICE_PARAMETERS))
        if data.shape[0] != expected_points:
            raise TableError(f"{instance['name']}: {data.shape[0]} sweep points, "
                             f"expected {expected_points}")
        vgs = data[:, 0]
        values = dict(zip(DEVICE_PARAMETERS, np.abs(data[:, 1:]).T))
        current = values["id"]
        if np.any(current <= 0.0) or np.any(values["cgg"] <= 0.0):
            raise TableError(f"{instance['name']}: zero current or gate capacitance")
        gm = values["gm"]
        block = np.column_stack([
            np.full_like(vgs, instance["length"]),
            np.full_like(vgs, instance["vsb"]),
            vgs,
            current / TABLE_WIDTH,
            gm / current,
            values["gds"] / current,
            values["gmbs"] / current,
            values["vth"],
            values["vdsat"],
            values["cgg"] / TABLE_WIDTH,
            gm / (2.0 * math.pi * values["cgg"]),
            values["cgg"] / np.maximum(gm, 1e-30),
        ])
        rows.setdefault(instance["device"], []).append(block)
    return {device: np.vstack(blocks) for device, blocks in rows.items()}


def resistor_rows(run_dir, output_name):
    data = read_wrdata(run_dir / f"{output_name}_resistors.dat", 1 + len(RESISTOR_LENGTHS))
    currents = np.abs(data[0, 1:])
    if np.any(currents <= 0.0):
        raise TableError("a resistor carried no current")
    return [(RESISTOR_WIDTH, length, RESISTOR_STEP / current)
            for length, current in zip(RESISTOR_LENGTHS, currents)]


def capacitor_rows(run_dir, output_name, vdd):
    data = read_wrdata(run_dir / f"{output_name}_capacitors.dat", 1 + len(CAPACITOR_LENGTHS))
    if data.shape[0] != int(round(vdd / VGS_STEP)) + 1 or np.any(data[:, 1:] <= 0.0):
        raise TableError("capacitor sweep is short or has no capacitance")
    return [(length, vgs, cgg / TABLE_WIDTH) for index, length in enumerate(CAPACITOR_LENGTHS)
            for vgs, cgg in zip(data[:, 0], data[:, 1 + index])]


def write_csv(path, description, columns, rows, formats):
    with open(path, "w") as handle:
        handle.write(f"# generated by scripts/tables.py with ngspice from the sky130A models: {description}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(format(value, style) for value, style in zip(row, formats)) + "\n")


def conditions(corner):
    settings = CORNERS[corner]
    return f"{corner} ({settings['process']}, {settings['vdd']:.2f} V, {settings['temp']:g} C)"


def write_capacitors(path, corner, rows):
    description = (f"{CAPACITOR} as a capacitor (drain, source and body at 0) at {conditions(corner)}, "
                   f"W = {TABLE_WIDTH:g} um")
    write_csv(path, description, CAPACITOR_COLUMNS, rows, ["g", ".4g", ".6g"])


def write_resistors(path, corner, rows):
    vdd = CORNERS[corner]["vdd"]
    description = f"{RESISTOR} at {conditions(corner)}, {RESISTOR_STEP:g} V across it near {0.65 * vdd:.2f} V"
    write_csv(path, description, RESISTOR_COLUMNS, rows, ["g", "g", ".6g"])


def write_table(path, device, corner, table):
    vdd = CORNERS[corner]["vdd"]
    description = (f"{device} at {conditions(corner)}, W = {TABLE_WIDTH:g} um, |VDS| = {vdd / 2:.3f} V, "
                   f"voltages and currents as magnitudes")
    write_csv(path, description, CSV_COLUMNS, table, [".6g"] * len(CSV_COLUMNS))


# Mismatch deck

def mismatch_deck(seed, device, width, length):
    """One deck per device and geometry, because ngspice set-up time grows faster than
    linearly with the number of mismatch instances."""
    polarity = DEVICES[device]["polarity"]
    nodes = ("dn", "g", "0", "0") if polarity == "n" else ("dp", "gneg", "0", "0")
    names = [f"{device.replace('_', '')}_{pair}{side}"
             for pair in range(MISMATCH_PAIRS) for side in ("a", "b")]
    device_lines = [device_line(name, device, *nodes, width, length) for name in names]
    vectors = " ".join(inner(name, device, "vth") for name in names)

    template = (SCRIPT_DIR / "tables_mc.sp").read_text()
    return fill(template, {
        "DEVICE_LIST": f"{device} W = {width:g} um L = {length:g} um",
        "SEED": seed,
        "LIBRARY": pdk_library(),
        "DEVICES": "\n".join(device_lines),
        "WRITES": f"wrdata mismatch.dat {vectors}",
    })


def mismatch_sigma(path):
    if not path.is_file():
        raise TableError(f"ngspice wrote no data file {path.name}")
    try:
        numbers = np.loadtxt(path, skiprows=1, ndmin=2).ravel()
    except ValueError as error:
        raise TableError(f"{path.name}: unparsed line ({error})") from None
    vth = np.abs(numbers[1:])
    if vth.size != 2 * MISMATCH_PAIRS or not np.all(np.isfinite(vth)):
        raise TableError(f"{path.name}: expected {2 * MISMATCH_PAIRS} thresholds")
    delta = vth[0::2] - vth[1::2]
    return float(np.std(delta, ddof=1))


def write_mismatch(path, rows, seed):
    with open(path, "w") as handle:
        handle.write(f"# generated by scripts/tables.py with ngspice, sky130A tt_mm at 27 C, "
                     f"seeds from {seed}: sigma of the threshold difference of a pair\n")
        handle.write("device,W_um,L_um,pairs,seed,sigma_dvth_V,avt_pair_V_um\n")
        for row in rows:
            handle.write("{device},{width:g},{length:g},{pairs},{seed},{sigma:.6g},{avt:.6g}\n"
                         .format(**row))


# Runs

def run_ngspice(run_dir, deck_name):
    log = run_dir / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal"))
                or any(marker in line.lower() for marker in FAILURE_MARKERS)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise TableError(f"ngspice failed in {run_dir}: {detail}")


def build_corner(corner, out_dir):
    for device in DEVICES:
        (out_dir / f"{device}_{corner}.csv").unlink(missing_ok=True)
    resistor_path = out_dir / f"{RESISTOR}_{corner}.csv"
    resistor_path.unlink(missing_ok=True)
    capacitor_path = out_dir / f"{CAPACITOR}_moscap_{corner}.csv"
    capacitor_path.unlink(missing_ok=True)
    run_dir = out_dir / f"run_{corner}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    output_name = "sweep"
    deck, instances = table_deck(corner, list(DEVICES), output_name)
    (run_dir / "deck.sp").write_text(deck)
    run_ngspice(run_dir, "deck.sp")
    tables = table_rows(run_dir, output_name, instances, CORNERS[corner]["vdd"])
    written = []
    for device, table in tables.items():
        path = out_dir / f"{device}_{corner}.csv"
        write_table(path, device, corner, table)
        written.append(path)
    write_resistors(resistor_path, corner, resistor_rows(run_dir, output_name))
    written.append(resistor_path)
    write_capacitors(capacitor_path, corner,
                     capacitor_rows(run_dir, output_name, CORNERS[corner]["vdd"]))
    written.append(capacitor_path)
    return written


def build_mismatch(out_dir, seed, device, width, length):
    run_dir = out_dir / f"run_mismatch_{device}_{width:g}x{length:g}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(mismatch_deck(seed, device, width, length))
    run_ngspice(run_dir, "deck.sp")
    sigma = mismatch_sigma(run_dir / "mismatch.dat")
    return {"device": device, "width": width, "length": length, "pairs": MISMATCH_PAIRS,
            "seed": seed, "sigma": sigma, "avt": sigma * math.sqrt(width * length)}


def display(path):
    path = Path(path).resolve()
    return path.relative_to(REPO_DIR) if path.is_relative_to(REPO_DIR) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seed", type=int, default=MISMATCH_SEED)
    parser.add_argument("--no-mismatch", action="store_true",
                        help="skip the Monte-Carlo threshold sample")
    args = parser.parse_args(argv)

    corners = [c for c in args.corners.split(",") if c]
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if shutil.which("ngspice") is None:
        print("tables: ngspice not found on PATH", file=sys.stderr)
        return 1
    try:
        pdk_library()
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    jobs = [(build_corner, (corner, args.out)) for corner in corners]
    mismatch_jobs = []
    if not args.no_mismatch:
        for device in DEVICES:
            for width, length in MISMATCH_GEOMETRIES:
                seed = args.seed + len(mismatch_jobs)
                mismatch_jobs.append((build_mismatch, (args.out, seed, device, width, length)))

    failures = 0
    mismatch_rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs + mismatch_jobs]
        for index, future in enumerate(futures):
            try:
                result = future.result()
            except TableError as error:
                print(f"tables: {error}", file=sys.stderr)
                failures += 1
                continue
            if index < len(jobs):
                for path in result:
                    print(f"wrote {display(path)}")
            else:
                mismatch_rows.append(result)

    if mismatch_jobs:
        path = args.out / "mismatch_mc.csv"
        if len(mismatch_rows) == len(mismatch_jobs):
            write_mismatch(path, mismatch_rows, args.seed)
            print(f"wrote {display(path)}")
        elif path.exists():
            path.unlink()
    jobs += mismatch_jobs

    print(f"tables: {len(jobs) - failures} of {len(jobs)} runs done in "
          f"{time.monotonic() - start:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

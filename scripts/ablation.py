#!/usr/bin/env python3
"""Kickback ablation of the comparator slice, run through signoff sim on a scratch configuration."""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ablation"
NETLIST = ROOT / "netlist"
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "habcom.limits.toml"
PROJECT = ROOT / "signoff" / "habcom.toml"
CONFIG = BUILD / "ablation.toml"

TAPS = (0.9375, 1.4625)
WIDTH_RATIOS = (0.6, 0.73, 0.85, 1.0)
SLOTS = 2
PHASES = ["conn", "connb", "equalise", "equaliseb"]

# The track phase of the last whole cycle, between the CLK source's falling (68.5 ns) and rising (71 ns)
# edges. The phases lag the source at every corner, so the window holds the reconnection after clk falls
# and ends before conn opens ahead of the next rising edge.
SWING_START = "68.5n"
SWING_STOP = "71n"

GENERATED = "* written by scripts/ablation.py from netlist/{source}\n"
JUNCTION_RULE = "ad = as = 0.29 w, pd = ps = 2 w + 0.58"


class AblationError(Exception):
    pass


@dataclass
class Variant:
    bench: str
    about: str
    slice_subckt: str = "habcom_slice"
    comparator_subckt: str = "habcom_comparator"
    neutral_width: float | None = None
    phases: list = field(default_factory=lambda: list(PHASES))
    swing: bool = True
    includes: dict = field(default_factory=dict)


# Netlist reading

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise AblationError(f"cannot read {path}: {error.strerror or error}") from None


def device_params(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def device_line(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise AblationError(f"{name} appears {len(lines)} times in the comparator netlist")
    return lines[0]


def junctions(w):
    return {"ad": 0.29 * w, "as": 0.29 * w, "pd": 2 * w + 0.58, "ps": 2 * w + 0.58}


def number_text(value):
    return f"{round(value, 6):g}"


def design_widths():
    text = read(NETLIST / "habcom_comparator.spice")
    if JUNCTION_RULE not in text:
        raise AblationError(f"the comparator netlist no longer states the junction rule '{JUNCTION_RULE}'")
    m1 = float(device_params(device_line(text, "XM1"))["w"])
    neutral = []
    for name in ("XM17", "XM18"):
        params = device_params(device_line(text, name))
        w = float(params["w"])
        for key, value in junctions(w).items():
            if abs(float(params[key]) - value) > 1e-6:
                raise AblationError(f"{name} has {key}={params[key]}, the junction rule gives {value:g}")
        neutral.append(w)
    if neutral[0] != neutral[1]:
        raise AblationError(f"M17 and M18 differ in width ({neutral[0]:g} and {neutral[1]:g})")
    return m1, neutral[0]


# Variant netlists

def rename_subckt(text, old, new):
    renamed, count = re.subn(rf"^(\.subckt|\.ends)\s+{old}\b", rf"\1 {new}", text, flags=re.M)
    if count != 2:
        raise AblationError(f"expected one .subckt and one .ends of {old}, found {count} lines")
    return renamed


def slice_netlist(slice_subckt, comparator_subckt):
    text = rename_subckt(read(NETLIST / "habcom_slice.spice"), "habcom_slice", slice_subckt)
    text, count = re.subn(r"^(Xcomp\s.*\s)habcom_comparator\s*$", rf"\g<1>{comparator_subckt}", text, flags=re.M)
    if count != 1:
        raise AblationError("the slice netlist has no single Xcomp instance of habcom_comparator")
    return text


def neutral_netlist(subckt, w):
    text = rename_subckt(read(NETLIST / "habcom_comparator.spice"), "habcom_comparator", subckt)
    values = {"w": number_text(w)} | {key: number_text(value) for key, value in junctions(w).items()}
    lines = []
    for line in text.splitlines():
        if line.split()[:1] in (["XM17"], ["XM18"]):
            for key, value in values.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Variant decks

def deck_text(variant, deck_path):
    source = read(BENCHES / "kickback.sp")
    lines = source.splitlines()
    out = [f"Habcom kickback ablation, {variant.about}"]

    dut_lines = 0
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = (BENCHES / words[1]).resolve()
            target = variant.includes.get(target.name, target)
            line = f".include {os.path.relpath(target, deck_path.parent)}"
        elif words[:1] == ["Xdut"]:
            ports = words[1:-1]
            if len(ports) != 13 or ports[5:9] != PHASES or words[-1] != "habcom_slice":
                raise AblationError(f"unexpected slice instance in the kickback bench: {line}")
            ports[5:9] = variant.phases
            line = " ".join(["Xdut", *ports, variant.slice_subckt])
            dut_lines += 1
        elif not variant.swing and words[:2] == ["let", "acm"]:
            continue
        elif not variant.swing and words[:1] == ["wrdata"]:
            kept = [word for word in words if word != "acm" and not word.startswith("v(xdut.xcomp.")]
            line = " ".join(kept)
        out.append(line)
    if dut_lines != 1:
        raise AblationError("the kickback bench has no single Xdut line")
    return "\n".join(out) + "\n"


def variants(m1, design_width):
    full = Variant("ablation_full", "full circuit as designed")
    baseline = Variant(
        "ablation_baseline", "conventional comparator in the slice",
        slice_subckt="habcom_slice_baseline", comparator_subckt="habcom_comparator_baseline", swing=False,
    )
    simultaneous = Variant(
        "ablation_simultaneous", "conn and equalise tied to the reset phase",
        phases=["clkb", "clk", "clkb", "clk"],
    )
    full.neutral_width = design_width
    simultaneous.neutral_width = design_width
    neutral = {}
    for ratio in WIDTH_RATIOS:
        w = round(ratio * m1, 6)
        if abs(w - design_width) < 1e-9:
            neutral[ratio] = full
            continue
        tag = "w" + number_text(w).replace(".", "p")
        neutral[ratio] = Variant(
            f"ablation_neutral_{tag}", f"M17/M18 at w = {number_text(w)} um",
            slice_subckt=f"habcom_slice_{tag}", comparator_subckt=f"habcom_comparator_{tag}", neutral_width=w,
        )
    design_ratio = round(design_width / m1, 6)
    neutral.setdefault(design_ratio, full)
    return full, baseline, simultaneous, dict(sorted(neutral.items())), design_ratio


def write_variant(variant):
    netlists = BUILD / "netlist"
    benches = BUILD / "benches"

    if variant.comparator_subckt == "habcom_comparator_baseline":
        variant.includes["habcom_comparator.spice"] = NETLIST / "habcom_comparator_baseline.spice"
    elif variant.comparator_subckt != "habcom_comparator":
        path = netlists / f"{variant.comparator_subckt}.spice"
        path.write_text(GENERATED.format(source="habcom_comparator.spice")
                        + neutral_netlist(variant.comparator_subckt, variant.neutral_width))
        variant.includes["habcom_comparator.spice"] = path
    if variant.slice_subckt != "habcom_slice":
        path = netlists / f"{variant.slice_subckt}.spice"
        path.write_text(GENERATED.format(source="habcom_slice.spice")
                        + slice_netlist(variant.slice_subckt, variant.comparator_subckt))
        variant.includes["habcom_slice.spice"] = path

    deck = benches / f"{variant.bench}.sp"
    deck.write_text(deck_text(variant, deck))
    return deck


# Scratch configuration

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise AblationError(f"cannot write {value!r} to TOML")


def kickback_post():
    with open(PROJECT, "rb") as handle:
        project = tomllib.load(handle)
    posts = [bench.get("post") for bench in project.get("bench", []) if bench.get("name") == "kickback"]
    if len(posts) != 1 or not posts[0]:
        raise AblationError(f"{PROJECT.relative_to(ROOT)} has no single kickback bench with a post command")

    # The project's post also prints the a1/a2 swing, which the baseline has no nodes for; keep
    # only the kickback measurement and add the swing per variant below.
    return posts[0].split("&&")[0].strip()


def write_config(decks):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    post = kickback_post()

    lines = [
        "# scratch configuration of scripts/ablation.py, rewritten on every run",
        f"kind = {toml_value(limits['kind'])}",
        f"kit = {toml_value(limits['kit'])}",
    ]
    if "models" in limits:
        lines.append("")
        lines.append("[models]")
        lines += [f"{key} = {toml_value(value)}" for key, value in limits["models"].items()]
    for corner in limits["corner"]:
        lines.append("")
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    for variant, deck in decks:
        command = post
        if variant.swing:
            command += (
                f" && python3 -m habcom_meas swing $SIGNOFF_DIR/kickback.dat --signal acm"
                f" --start {SWING_START} --stop {SWING_STOP} --name acm_swing_mv"
            )
        lines += [
            "",
            "[[bench]]",
            f"name = {toml_value(variant.bench)}",
            f"deck = {toml_value(str(deck.relative_to(ROOT)))}",
            f"post = {toml_value(command)}",
        ]
    CONFIG.write_text("\n".join(lines) + "\n")


# Runs

RESULT = re.compile(r"(\S+) (\S+) vtap=(\S+): (.*)")


@dataclass
class Job:
    variant: Variant
    corners: list
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    @property
    def out(self):
        return BUILD / "runs" / self.variant.bench

    @property
    def names(self):
        return ["input_mv", "tap_mv"] + (["acm_swing_mv"] if self.variant.swing else [])


def netlist_lines(text):
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def subckt_block(lines, name):
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        return None
    end = next((i for i in range(starts[0], len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    return None if end is None else lines[starts[0]:end + 1]


def check_run_deck(job, corner, tap):
    """The netlists and the slice instance that ngspice read are the variant's own."""
    variant = job.variant
    path = job.out / "spec" / variant.bench / f"{corner}_vtap_{tap:g}" / "run.sp"
    where = f"{variant.bench} {corner} vtap={tap:g}"
    if not path.is_file():
        return [f"{where}: no {path.relative_to(ROOT)}"]
    lines = netlist_lines(read(path))
    errors = []

    if f".param vtap={tap:g}" not in lines:
        errors.append(f"{where}: run.sp does not set vtap={tap:g}")
    duts = [line.split() for line in lines if line.split()[0].lower() == "xdut"]
    if len(duts) != 1 or duts[0][-1] != variant.slice_subckt or duts[0][6:10] != variant.phases:
        errors.append(f"{where}: run.sp has no Xdut of {variant.slice_subckt} on {' '.join(variant.phases)}")

    files = {
        variant.slice_subckt: variant.includes.get("habcom_slice.spice", NETLIST / "habcom_slice.spice"),
        variant.comparator_subckt: variant.includes.get("habcom_comparator.spice", NETLIST / "habcom_comparator.spice"),
    }
    for subckt, source in files.items():
        if subckt_block(lines, subckt) != netlist_lines(read(source)):
            errors.append(f"{where}: run.sp's {subckt} differs from {source.relative_to(ROOT)}")
    return errors


def run(job):
    command = [
        "signoff", "sim", str(CONFIG.relative_to(ROOT)), job.variant.bench,
        "--corner", ",".join(job.corners), "--at", "vtap=" + ",".join(f"{tap:g}" for tap in TAPS),
        "-j", "1", "--out", str(job.out.relative_to(ROOT)),
    ]
    log = BUILD / "runs" / f"{job.variant.bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(done.stdout)
    if done.returncode:
        job.errors.append(f"{job.variant.bench}: signoff sim exited {done.returncode}, see {log.relative_to(ROOT)}")

    for line in done.stdout.splitlines():
        match = RESULT.fullmatch(line.strip())
        if not match or match.group(1) != job.variant.bench:
            continue
        corner, tap = match.group(2), float(match.group(3))
        for item in match.group(4).split(","):
            name, _, value = item.strip().partition("=")
            try:
                job.figures[(corner, tap, name)] = float(value)
            except ValueError:
                job.errors.append(f"{job.variant.bench} {corner} vtap={tap:g}: unreadable figure {item.strip()!r}")

    for corner in job.corners:
        for tap in TAPS:
            for name in job.names:
                value = job.figures.get((corner, tap, name))
                if value is None or not math.isfinite(value):
                    job.errors.append(f"{job.variant.bench} {corner} vtap={tap:g}: no {name}")
            job.errors += check_run_deck(job, corner, tap)


def run_all(jobs):
    pending = sorted(jobs, key=lambda job: -len(job.corners))
    lock = threading.Lock()

    # every job is a different bench, so two slots never share a run folder
    def slot():
        while True:
            with lock:
                if not pending:
                    return
                job = pending.pop(0)
            print(f"ablation: {job.variant.bench} at {', '.join(job.corners)}", file=sys.stderr, flush=True)
            try:
                run(job)
            except (AblationError, OSError) as error:
                job.errors.append(f"{job.variant.bench}: {error}")

    threads = [threading.Thread(target=slot) for _ in range(SLOTS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


# Tables

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)) for line in [header, *rows]]
    return "\n".join(lines)


def mv(value):
    return f"{value:.3f}"


def ratio(top, bottom):
    return f"{top / bottom:.2f}" if bottom > 0 else "inf"


def report(full, baseline, simultaneous, neutral, design_ratio):
    def figure(job, corner, tap, name):
        return job.figures[(corner, tap, name)]

    print("Kickback ablation of the comparator slice, peak disturbance in mV")
    print()
    print("1. Conventional comparator (baseline) against the full circuit, tt")
    rows = []
    for tap in TAPS:
        row = [f"{tap:g}"]
        for name in ("input_mv", "tap_mv"):
            designed, conventional = figure(full, "tt", tap, name), figure(baseline, "tt", tap, name)
            row += [mv(conventional), mv(designed), ratio(conventional, designed)]
        rows.append(row)
    print(table(
        ["vtap", "input base", "input full", "base/full", "tap base", "tap full", "base/full"], rows))
    print()

    print("2. Delayed conn (full circuit) against conn and equalise on the reset phase (R5)")
    print(f"   acm swing: peak-to-peak of (a1 + a2)/2 from {SWING_START}s to {SWING_STOP}s, after a falling clk edge")
    rows = []
    for corner in simultaneous.corners:
        for tap in TAPS:
            row = [corner, f"{tap:g}"]
            for name in ("input_mv", "tap_mv", "acm_swing_mv"):
                delayed, tied = figure(full, corner, tap, name), figure(simultaneous, corner, tap, name)
                row += [mv(delayed), mv(tied), ratio(tied, delayed)]
            rows.append(row)
    print(table(
        ["corner", "vtap", "input delayed", "input tied", "tied/delayed", "tap delayed", "tap tied",
         "tied/delayed", "acm delayed", "acm tied", "tied/delayed"], rows))
    print()

    print("3. Width of M17/M18 against M1's (R11)")
    rows = []
    worst = {}
    for share, job in neutral.items():
        for corner in job.corners:
            if corner not in ("tt", "ss_m40"):
                continue
            values = [figure(job, corner, tap, name) for name in ("input_mv", "tap_mv") for tap in TAPS]
            if corner == "tt":
                worst[share] = max(values)
            mark = "netlist" if abs(share - design_ratio) < 1e-9 else ""
            rows.append([f"{share:g}", number_text(job.variant.neutral_width), corner, *map(mv, values),
                         mv(max(values)), mark])
    print(table(
        ["ratio", "w um", "corner", *(f"input {tap:g}" for tap in TAPS), *(f"tap {tap:g}" for tap in TAPS),
         "worst", ""], rows))
    best = min(worst, key=worst.get)
    print(f"Netlist ratio: {design_ratio:g}. Lowest worst case at tt: ratio {best:g} ({mv(worst[best])} mV).")


def main():
    m1, design_width = design_widths()
    full, baseline, simultaneous, neutral, design_ratio = variants(m1, design_width)
    unique = {variant.bench: variant for variant in [full, baseline, simultaneous, *neutral.values()]}
    for folder in (BUILD / "netlist", BUILD / "benches"):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    decks = [(variant, write_variant(variant)) for variant in unique.values()]
    write_config(decks)

    corners = {
        full.bench: ["tt", "ss_m40", "ff_125"],
        baseline.bench: ["tt"],
        simultaneous.bench: ["tt", "ff_125"],
    }
    jobs = {bench: Job(variant, corners.get(bench, ["tt", "ss_m40"])) for bench, variant in unique.items()}
    run_all(list(jobs.values()))

    errors = [error for job in jobs.values() for error in job.errors]
    if errors:
        for error in errors:
            print(f"ablation: {error}", file=sys.stderr)
        sys.exit(1)
    report(jobs[full.bench], jobs[baseline.bench], jobs[simultaneous.bench],
           {share: jobs[variant.bench] for share, variant in neutral.items()}, design_ratio)


if __name__ == "__main__":
    try:
        main()
    except AblationError as error:
        print(f"ablation: {error}", file=sys.stderr)
        sys.exit(1)

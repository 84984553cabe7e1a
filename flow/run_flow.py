#!/usr/bin/env python3
"""Run the encoder through the stock OpenROAD flow and print its sign-off figures."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "habcom_encoder"
PLATFORM = "sky130hd"
VARIANT = "base"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / DESIGN / "final_timing.tcl"
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^slack (setup|hold) (\w+) (\S+)$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\S+?)\.?$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class FlowError(Exception):
    pass


def read_slacks(text):
    """Worst setup and hold slack over both corners from the final timing report."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"slack at an unknown corner: {line.strip()!r}")
        # OpenSTA gives an unconstrained path a slack of 1e30.
        if not NUMBER.fullmatch(value) or abs(float(value)) >= 1e3:
            raise FlowError(f"slack is not a finite number: {line.strip()!r}")
        if (check, corner) in found:
            raise FlowError(f"{check} slack at the {corner} corner is reported twice")
        found[check, corner] = float(value)

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (check, corner) not in found]
        if missing:
            raise FlowError(f"no {check} slack at the {' and '.join(missing)} corner")
        worst[check] = min(found[check, corner] for corner in CORNERS)
    return worst["setup"], worst["hold"]


def read_violations(text):
    """Violations left by the detailed router: its count after the last iteration."""
    counts = []
    for line in text.splitlines():
        match = VIOLATIONS_LINE.search(line.strip())
        if match:
            if not match.group(1).isdigit():
                raise FlowError(f"violation count is not a number: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    return counts[-1]


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} ended with {result.returncode}; see {log}")


def flow_variables(make, names, env):
    """Values that the flow gives its own variables, so that timing reads the same files."""
    result = subprocess.run([*make, "-s", *(f"print-{name}" for name in names)],
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise FlowError(f"the flow cannot print its variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names and value.strip():
            values[name] = value.strip()
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def flow(work, settings):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # Every run starts empty, because the flow's make rules do not follow the SDC or the config.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs where TMPDIR is a long path. A calling make's flags stay out of the flow's own make.
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", *settings]

    # Place and route
    run([*make, "finish"], work / "flow.log", env, work)

    # Final timing
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    timing_env = dict(env, RESULTS_DIR=str(results),
                      **flow_variables(make, ["SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"], env))
    report = work / "final_timing.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
        report, timing_env, work)

    setup, hold = read_slacks(read_file(report))
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    violations = read_violations(read_file(logs / "5_2_route.log"))
    return setup, hold, violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="extra flow variable, for trials")
    args = parser.parse_args()
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    start = time.monotonic()
    try:
        setup, hold, violations = flow(work, args.set)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"run time: {time.monotonic() - start:.1f} s wall, "
              f"{used.ru_utime + used.ru_stime:.1f} s CPU with the tools")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"reports in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

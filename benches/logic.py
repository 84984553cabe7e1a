#!/usr/bin/env python3
"""Encoder logic inside the converter model, in Icarus: every code and bubble, then reset."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "habcom_adc_model.sv", ROOT / "rtl" / "habcom_encoder.sv"]

# name: (bench, figures that its log must print once each)
BENCHES = {
    "logic": (ROOT / "model" / "habcom_logic_tb.sv", ["checks", "failures"]),
    "reset": (ROOT / "model" / "habcom_reset_tb.sv", ["reset_checks", "reset_unknowns"]),
}

# An ideal converter. Both benches force the thermometer lines, so these values only have to
# let the model run.
PARAMETERS = {
    "source_ohm": 200,
    "input_farad": 1.7e-12,
    "unit_ohm": 200,
    "tap_farad": 5e-12,
    "coupling_farad": 3e-14,
    "aperture_ps": 330,
    "reconnect_ps": 1200,
    "chain_ps": 560,
    "resolve_t0_ps": 750,
    "resolve_tau_ps": 10,
    "vin_start": 1.2,
}
for slice_index in range(1, 16):
    PARAMETERS.update({
        f"trip{slice_index}": 0.9 + slice_index * 0.0375,
        f"gain{slice_index}": 3,
        f"swing{slice_index}": 0.3,
        f"tau_track{slice_index}_ps": 750,
        f"tau_open{slice_index}_ps": 600,
        f"share{slice_index}": 0.85,
        f"tau_latch{slice_index}_ps": 420,
    })


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Return {name: count} for lines 'name = N', each present exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"'{name} = N' appears {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"cannot read '{name} = {found[0]}'")
        figures[name] = int(found[0])
    return figures


def check_log(text, names):
    """Read a bench log's figures, and reject one that failed in a way its counts miss."""
    if re.search(r"^(FATAL|ERROR)", text, re.M):
        raise BenchError("the run stopped on an error")
    figures = read_figures(text, names)
    counted = [name for name in names if name in ("failures", "reset_unknowns")]
    if re.search(r"^FAIL", text, re.M) and not any(figures[name] for name in counted):
        raise BenchError("a FAIL line in a run that counts no failure")
    checks = [name for name in names if name.endswith("checks")]
    if any(figures[name] == 0 for name in checks):
        raise BenchError("the run made no checks")
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(" ".join(map(str, command)) + "\n" + log)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log_name}")
    return log


def simulate(folder, name):
    bench, names = BENCHES[name]
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", str(image), str(bench),
         *map(str, SOURCES)],
        folder, f"{name}_iverilog.log")
    plusargs = [f"+{key}={value:.9g}" for key, value in PARAMETERS.items()]
    log = run([tool("vvp"), "-n", str(image), *plusargs], folder, f"{name}.log")
    try:
        return check_log(log, names)
    except BenchError as error:
        raise BenchError(f"{name}.log: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder when not under signoff")
    args = parser.parse_args()

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logic = simulate(folder, "logic")
        reset = simulate(folder, "reset")
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime

    print(f"failures = {logic['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"checks = {logic['checks'] + reset['reset_checks']}")
    print(f"CPU time of both runs: {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Phase margin of the comparator loads' common-mode loop, tracking and regeneration."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from habcom_meas.loop import probe_margin, worst_margin  # noqa: E402
from habcom_meas.probe import PROBE_CURRENT, PROBE_SOURCE, insert_probe  # noqa: E402
from habcom_meas.wave import MeasurementError  # noqa: E402

TOP = "xdut"
SWEEP = "dec 40 1k 100g"

# CLK pin level and the phase levels that the clock block must then hold
POINTS = {
    "tracking": {"clk_pin": 0, "clk": 0, "conn": 1, "equalise": 0},
    "regeneration": {"clk_pin": 1, "clk": 1, "conn": 0, "equalise": 0},
}

LEVEL_LINE = re.compile(r"^phase (\w+) = (\S+)$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)

DECK = """\
Habcom stability: loads' common-mode loop by Tian's probe, {point}
.include {header}
.include {cells}
.include {root}/netlist/habcom_bias.spice
.include {root}/netlist/habcom_clock.spice
.include {standard_cells}
.include {root}/benches/slice_fixture.inc

* CLK pin held {state} through the kit inverters
Vclksrc clk_src 0 {clk_level}
Xclkdrv1 clk_src 0 0 vddd vddd clk_src_b sky130_fd_sc_hd__inv_2
Xclkdrv2 clk_src_b 0 0 vddd vddd clk_pin sky130_fd_sc_hd__inv_4

* input and tap both at the tap voltage, through the converter's 200 Ohm and mid-ladder 1.6 kOhm
Vsrc src 0 {vtap}
Rsrc src vin 200
Vtapsrc tapsrc 0 {vtap}
Rtap tapsrc tap 1.6k
Xdut vin tap_open tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice

.control
set num_threads=1
op
let phase_clk = v(clk)
let phase_conn = v(conn)
let phase_equalise = v(equalise)
echo "phase clk = $&phase_clk"
echo "phase conn = $&phase_conn"
echo "phase equalise = $&phase_equalise"
set wr_singlescale
set wr_vecnames
ac {sweep}
wrdata {point}_voltage.dat {driver} {load}
alter @{source}[acmag] = 0
alter @{current}[acmag] = 1
ac {sweep}
wrdata {point}_current.dat i({source})
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def check_phases(log, expected, vddd, point):
    levels = {name: float(value) for name, value in LEVEL_LINE.findall(log)}
    for phase in ("clk", "conn", "equalise"):
        if phase not in levels:
            raise MeasurementError(f"{point}: the operating point did not report {phase}")
        level = levels[phase] / vddd
        if abs(level - expected[phase]) > 0.1:
            raise MeasurementError(f"{point}: {phase} sits at {levels[phase]:.3g} V, not at the {point} level")


def run_point(point, expected, probe, folder, header, cells, vtap, vddd):
    deck = folder / f"stability_{point}.sp"
    deck.write_text(DECK.format(
        point=point,
        header=header,
        cells=cells,
        root=ROOT,
        standard_cells=Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        state="high" if expected["clk_pin"] else "low",
        clk_level="{vddd}" if expected["clk_pin"] else "0",
        vtap=vtap,
        sweep=SWEEP,
        driver=probe.node(TOP, probe.driver),
        load=probe.node(TOP, probe.load),
        source=probe.source(TOP, PROBE_SOURCE),
        current=probe.source(TOP, PROBE_CURRENT),
    ))
    voltage_file = folder / f"{point}_voltage.dat"
    current_file = folder / f"{point}_current.dat"
    for stale in (voltage_file, current_file):
        stale.unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"stability_{point}.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        raise MeasurementError(f"{point}: ngspice failed (exit {result.returncode}), see stability_{point}.log")
    check_phases(log, expected, vddd, point)
    return probe_margin(
        voltage_file, current_file,
        probe.node(TOP, probe.driver), probe.node(TOP, probe.load), f"i({probe.source(TOP, PROBE_SOURCE)})",
    )


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        vtap = float(environment("SIGNOFF_VTAP"))
        vddd = float(environment("SIGNOFF_VDDD"))
        source = Path(environment("SIGNOFF_NETLIST"))
        try:
            text = source.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {source}: {error.strerror or error}") from None
        probe = insert_probe(text)
        cells = folder / "stability_cells.spice"
        cells.write_text(probe.netlist)

        margins = {
            point: run_point(point, expected, probe, folder, header, cells, vtap, vddd)
            for point, expected in POINTS.items()
        }
        _, worst = worst_margin(margins)
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    for point, margin in margins.items():
        print(f"{point}_margin_deg = {margin.degrees:.6g}")
        print(f"{point}_loop_gain_db = {20 * math.log10(margin.dc_gain):.6g}")
        if margin.crossover is not None:
            print(f"{point}_crossover_mhz = {margin.crossover / 1e6:.6g}")
    print(f"phase_margin_deg = {worst.degrees:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

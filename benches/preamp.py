#!/usr/bin/env python3
"""Study outside CI: the preamplifier of the extracted slice as one equation, a1 itemised.

The slice is held in its tracking phase (clk low, conn high, equaliser off) at tap 8 with nominal
devices. Three analyses on the same operating point:

- VIN's small signal to a2 - a1 gives the gain A0 and the pole, A(s) = A0 / (1 + s / wp);
- a differential test current into a1 and a2 gives the output resistance R and the capacitance
  C = 1 / (wp R) that the pole sees at each side, and the same with conn low gives C without the
  latch;
- a DC sweep of VIN over the full scale gives the saturated swing of a2 - a1 on either side of the
  tap, the swing that each decision's preamplifier recovers from.

a1's capacitance is then itemised: its extracted wiring (every capacitor of the merged extraction
on the net), MC1's gate from its operating point, the latch that the closed switches add, and the
rest, which is the devices on a1 (M1, M11, R1, the switches and their dummies).
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from habcom_meas.reader import spice_number  # noqa: E402
from habcom_meas.wave import MeasurementError  # noqa: E402
from model_blocks import environment, run_deck  # noqa: E402

TAP = 8
A1 = "xcomp_a1"
# MC1, the capacitor on a1, as the merged extraction names it: gate on a1, every other terminal on vss
MC1_PATTERN = re.compile(r"^(X\S+)\s+vss\s+xcomp_a1\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\s", re.MULTILINE)


def deck(connected, analysis, data, vectors, drive="vin"):
    """The slice in tracking at tap TAP, with its switches closed or open.

    drive is "vin" for VIN's small signal, or "test" for 1 A into a1 and out of a2.
    """
    vdd = "{vdd}"
    conn, connb = (vdd, "0") if connected else ("0", vdd)
    vin_ac, test_ac = ("1", "0") if drive == "vin" else ("0", "1")
    return "\n".join([
        "Habcom preamplifier: the slice held in tracking",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/netlist/habcom_bias.spice",
        "Vdda vdda 0 {vdd}",
        "Iibias vdda ibias 10u",
        "Xbias ibias vbn 0 habcom_bias",
        ".param lsb = {(vrefp - vrefn) / 16}",
        f"Vtap tap 0 {{vrefn + {TAP} * lsb}}",
        f"Vtapl tapl 0 {{vrefn + {TAP - 1} * lsb}}",
        f"Vin vin 0 DC {{vrefn + {TAP} * lsb}} AC {vin_ac}",
        "Vclk clk 0 0",
        f"Vclkb clkb 0 {vdd}",
        f"Vconn conn 0 {conn}",
        f"Vconnb connb 0 {connb}",
        "Veq equalise 0 0",
        f"Veqb equaliseb 0 {vdd}",
        "Xs vin tapl tap clk clkb conn connb equalise equaliseb vbn q vdda 0 habcom_slice",
        "Cq q 0 2.5f",
        f"Itest1 0 xs.xcomp_a1 DC 0 AC {test_ac}",
        f"Itest2 xs.xcomp_a2 0 DC 0 AC {test_ac}",
        ".control",
        "set num_threads=1",
        *analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {vectors}",
        ".endc",
        ".end",
        "",
    ])


def read_columns(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    return {name: np.array([float(row[k]) for row in rows]) for k, name in enumerate(names)}


def pole(frequency, magnitude):
    """Low-frequency value and the -3 dB frequency of a one-pole response."""
    low = magnitude[0]
    below = np.flatnonzero(magnitude < low / np.sqrt(2))
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB")
    k = below[0]
    f = np.exp(np.interp(np.log(low / np.sqrt(2)), np.log(magnitude[[k, k - 1]]), np.log(frequency[[k, k - 1]])))
    return low, f


def wiring_farad(netlist, net):
    """Every capacitor of the merged extraction with a terminal on net."""
    total = 0.0
    inside = False
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt habcom_slice"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("C"):
            parts = line.split()
            if net in parts[1:3]:
                total += spice_number(parts[3])
    if total <= 0:
        raise MeasurementError(f"the merged extraction has no capacitor on {net}")
    return total


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        ac = ["ac dec 40 1meg 100g", "let out = mag(v(xs.xcomp_a2) - v(xs.xcomp_a1))"]
        gain = read_columns(run_deck(deck(True, ac, "gain.dat", "out"), "gain", folder))
        low_gain, gain_pole = pole(gain["frequency"], gain["out"])
        sides = {}
        for connected in (True, False):
            name = "closed" if connected else "open"
            columns = read_columns(run_deck(deck(connected, ac, f"{name}.dat", "out", drive="test"),
                                            name, folder))
            # 1 A into a1 and out of a2: a1 - a2 is twice one side's impedance
            resistance, side_pole = pole(columns["frequency"], columns["out"] / 2)
            sides[name] = (resistance, side_pole, 1 / (2 * np.pi * side_pole * resistance))
        span = f"dc Vin {environment('SIGNOFF_VREFN')} {environment('SIGNOFF_VREFP')} 1m"
        sweep = read_columns(run_deck(deck(True, [span, "let out = v(xs.xcomp_a2) - v(xs.xcomp_a1)"],
                                           "swing.dat", "out"), "swing", folder))
        match = MC1_PATTERN.search(netlist.read_text())
        if not match:
            raise MeasurementError("the merged extraction has no MC1 (an nfet with its gate alone on a1)")
        device = f"@m.xs.{match.group(1).lower()}.msky130_fd_pr__nfet_01v8[cgg]"
        op = read_columns(run_deck(deck(True, ["op", f"let cmc1 = {device}"],
                                        "op.dat", "cmc1"), "op", folder))
        mc1 = float(op["cmc1"][0])
        wiring = wiring_farad(netlist, A1)
    except (MeasurementError, KeyError) as error:
        print(f"preamp: {error}", file=sys.stderr)
        return 1

    closed, opened = sides["closed"], sides["open"]
    latch = closed[2] - opened[2]
    devices = opened[2] - wiring - mc1
    out = sweep["out"]
    print(f"gain = {low_gain:.4g}")
    print(f"pole_mhz = {gain_pole / 1e6:.4g}")
    print(f"side_ohm = {closed[0]:.4g}")
    print(f"transconductance_us = {low_gain / closed[0] * 1e6:.4g}")
    print(f"a1_ff = {closed[2] * 1e15:.4g}")
    print(f"a1_wiring_ff = {wiring * 1e15:.4g}")
    print(f"a1_mc1_ff = {mc1 * 1e15:.4g}")
    print(f"a1_latch_ff = {latch * 1e15:.4g}")
    print(f"a1_devices_ff = {devices * 1e15:.4g}")
    print(f"a1_open_ff = {opened[2] * 1e15:.4g}")
    print(f"swing_high_mv = {out.max() * 1e3:.4g}")
    print(f"swing_low_mv = {out.min() * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

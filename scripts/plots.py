#!/usr/bin/env python3
"""Datasheet plots from the data of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habcom_meas.reader import read_wrdata  # noqa: E402
from habcom_meas.transfer import codes_from_bits, sample_record  # noqa: E402


def kickback_plot(path, output, label):
    record = read_wrdata(path)
    t = record.time * 1e9
    window = (t >= 45) & (t <= 60)
    vin = (record.column("v(vin)") - record.column("v(src)")) * 1e3
    tap = (record.column("v(tap)") - record.column("v(tapsrc)")) * 1e3
    clk = record.column("v(clk)")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t[window], vin[window], label="input gate")
    top.plot(t[window], tap[window], label="ladder tap")
    top.axhline(3, color="grey", linestyle=":", linewidth=0.8)
    top.axhline(-3, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("disturbance (mV)")
    top.set_title(f"Kickback at tt, highest tap, 8 kOhm sources\n{label}", fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(t[window], clk[window], color="black", linewidth=0.8)
    bottom.set_ylabel("clk (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ramp_plot(path, output, label, vdd):
    record = read_wrdata(path)
    t = record.time
    levels, times = sample_record(t, record.column("v(xadc.clk)"), record.column("v(src)"), vdd,
                                  20e-9, 1298e-9, 5e-9, 1, 2.5e-9)
    bits = [record.column(f"v(d{k})") for k in range(4)]
    codes = codes_from_bits(t, bits, times, vdd)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.step(levels, codes, where="post", linewidth=1.0, label="D[3:0]")
    taps = 0.9 + 0.0375 * np.arange(1, 16)
    axis.plot(taps, np.arange(1, 16), "o", markersize=3, color="grey", label="ideal transitions (taps)")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("output code")
    axis.set_title(f"Whole converter at tt, ramp over 256 cycles\n{label}", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/habcom/spec", help="spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run = Path(args.run)
    out = Path(args.out)
    kickback_plot(run / "kickback" / "tt_vtap_1.4625" / "kickback.dat", out / "kickback_tt.png", args.label)
    ramp_plot(run / "ramp" / "tt" / "ramp.dat", out / "ramp_tt.png", args.label, 1.8)
    return 0


if __name__ == "__main__":
    sys.exit(main())

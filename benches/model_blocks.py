"""Block runs on the extracted slice that the converter model is fitted from."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from habcom_meas.fit import (agreeing_decisions, input_capacitance, ladder_coupling, latch_track_fit,
                             preamp_fit, resolve_fit, switch_timing)
from habcom_meas.reader import read_wrdata, spice_number
from habcom_meas.transfer import sample_record, trip_point
from habcom_meas.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SLICES = 15
SINE_TAPS = (4, 8, 12)
DELAY_TAP = 8
# the ladder's resistance at its middle tap, eight units of 400 Ohm on either side
LADDER_MIDDLE_OHM = 1600

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)

# Phase loads of the clock block in the converter, a slice at a time (fF): each phase's gate charge on
# the kit's typical models (make switched-capacitance) and its wiring in the extracted slice
PHASE_LOAD_FF = {"clk": 11.7, "clkb": 23.3, "conn": 22.3, "connb": 25.6, "equalise": 13.2, "equaliseb": 19.1}
PHASES = "clk clkb conn connb equalise equaliseb"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def corner():
    """The run folder, the supply and the ladder's ends that signoff gives a command bench."""
    return (Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD")),
            float(environment("SIGNOFF_VREFN")), float(environment("SIGNOFF_VREFP")))


def standard_cells():
    return Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def includes(header=None):
    """The corner's models (signoff's header, or another header given), the extracted slice and the
    other blocks."""
    return "\n".join([
        f".include {header or environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/netlist/habcom_ladder_unit.spice",
        f".include {ROOT}/netlist/habcom_bias.spice",
        f".include {ROOT}/netlist/habcom_clock.spice",
        f".include {standard_cells()}",
        f".include {ROOT}/benches/clock_drive.inc",
    ])


# a converter deck's includes of the slice's schematic files, which signoff's extracted netlist replaces
SLICE_FILES = {"habcom_slice.spice", "habcom_comparator.spice", "habcom_srlatch.spice"}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def converter_deck(deck):
    """A converter deck with signoff's models and extracted slice in place of the schematic files."""
    lines = [deck.read_text().splitlines()[0],
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {standard_cells()}"]
    for line in deck.read_text().splitlines()[1:]:
        match = INCLUDE.match(line)
        if match:
            path = (deck.parent / match.group(1)).resolve()
            if path.name in SLICE_FILES:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def fixture(other_slices):
    """Supplies, bias and clock block, with the phase and vbn loads of the slices not in the deck."""
    lines = [
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Iibias vdda ibias 10u",
        "Xbias ibias vbn 0 habcom_bias",
        f"Xclock clk_pin {PHASES} vddd 0 habcom_clock",
        "* each net's lead to the first slice, as in the converter",
    ]
    for phase in PHASES.split() + ["vbn"]:
        lines.append(f"Cw_{phase} {phase} 0 12f")
    if other_slices:
        lines.append(f"* gates and wiring of the {other_slices} slices left out")
        for phase, load in PHASE_LOAD_FF.items():
            lines.append(f"Cl_{phase} {phase} 0 {load * other_slices:.4g}f")
        lines.append(f"XTL vdda vbn 0 0 sky130_fd_pr__nfet_01v8 w={18.4 * other_slices:.4g} l=1 "
                     f"ad={5.336 * other_slices:.4g} as={5.336 * other_slices:.4g} "
                     f"pd={37.38 * other_slices:.4g} ps={37.38 * other_slices:.4g}")
    return "\n".join(lines)


def output_load(name, gate=True):
    """A thermometer line's load: one encoder gate and its 10 fF of wire.

    Where only the decision is read, the gate's 2.5 fF of input capacitance stands in for it,
    which keeps fifteen kit cells out of the trip-point deck.
    """
    if gate:
        load = f"Xload_{name} vddd {name} 0 0 0 vddd vddd load_{name} sky130_fd_sc_hd__maj3_1"
    else:
        load = f"Cgate_{name} {name} 0 2.5f"
    return f"{load}\nCw_{name} {name} 0 10f"


TRIP_EDGE = 6.5e-9
# overdrives about the delay slice's own trip point, alternating in sign so that every decision
# follows the opposite one, from 40 mV down to 0.3 mV (V)
RESOLVE_PATTERN = (40e-3, -40e-3, 12e-3, -12e-3, 4e-3, -4e-3, 1.2e-3, -1.2e-3, 0.5e-3, -0.5e-3, 0.3e-3, -0.3e-3)


def trips_deck(first_edge=TRIP_EDGE, header=None, data="trips.dat", resolve_data="resolve.dat"):
    """Fifteen slices on the ladder, each input on its own staircase through 200 Ohm.

    A first pass of 6 mV steps from -24 to +24 mV brackets each trip point, and a second pass of
    1 mV steps from 1 mV below each bracket to 1 mV above it is written out. The sample at the
    edge near first_edge + 5k reads start + k step. A slice that is never low in its first pass, or
    still low at +24 mV, has its window moved by 48 mV and its first pass runs once more; it must
    then decide low and then high, which checks its polarity.

    A third pass steps the slice at DELAY_TAP through RESOLVE_PATTERN about its own trip point from
    the second pass, read by code density, so that the latch's resolution is fitted against the
    overdrive that this sample's slice really sees. The other slices are held 64 mV from their taps,
    on the side that VIN near the delay slice's tap puts them in the converter, so that
    only the delay slice decides slowly. The same run keeps the same mismatch draw.
    """
    slices = range(1, SLICES + 1)
    lines = [
        "Habcom model trip points: fifteen slices on the ladder, each input on its own staircase",
        includes(header),
        fixture(0),
        "Vrefp vrefp 0 {vrefp}",
        "Vrefn vrefn 0 {vrefn}",
        ".param lsb = {(vrefp - vrefn) / 16}",
        ".param sweep_step = 6m",
        f".param sweep_t0 = {first_edge * 1e9:.4g}n",
        ".param resolve_gain = 0",
        "Xtop tap15 vrefp 0 habcom_ladder_unit",
    ]
    for k in slices:
        low = "vrefn" if k == 1 else f"tap{k - 1}"
        level = f"vrefn + {k} * lsb + start{k}"
        stair = f"stair{k}" if k == DELAY_TAP else f"src{k}"
        lines += [
            f".param start{k} = -24m",
            f"Vsrc{k} {stair} 0 PWL(0 {{{level} - sweep_step / 5n * sweep_t0}} "
            f"190n {{{level} + sweep_step / 5n * (190n - sweep_t0)}})",
            f"Rsrc{k} src{k} vin{k} 200",
            f"Cw_vin{k} vin{k} 0 6f",
            f"Xslice{k} vin{k} {low} tap{k} {PHASES} vbn q{k} vdda 0 habcom_slice",
            output_load(f"q{k}", gate=False),
        ]

    # the resolve pass's overdrives, changing 0.5 ns after each sampling edge
    points = [f"0 {{resolve_gain * {RESOLVE_PATTERN[0]}}}"]
    for cycle, (before, after) in enumerate(zip(RESOLVE_PATTERN, RESOLVE_PATTERN[1:])):
        change = first_edge + 0.5e-9 + 5e-9 * cycle
        points.append(f"{change * 1e9:.4g}n {{resolve_gain * {before}}} "
                      f"{(change + 0.1e-9) * 1e9:.4g}n {{resolve_gain * {after}}}")
    lines.append(f"Vpattern src{DELAY_TAP} stair{DELAY_TAP} PWL(" + " ".join(points) + ")")

    outputs = " ".join(f"v(q{k})" for k in slices)
    sources = " ".join(f"v(src{k})" for k in slices)
    control = [
        ".control",
        "set num_threads=1",
        f"save v(clk) v(vdda) {outputs} {sources}",
        f"tran 100p {(first_edge + 45.5e-9) * 1e9:.4g}n",
        f"linearize v(vdda) {outputs}",
        "set failed = 0",
        "set moved = 0",
    ]

    def bracket(k, last_try):
        """Read slice k's first pass: its last low decision and the high one after it bracket the trip
        point. A slice that is never low, or low at the end, has its window moved by 48 mV and runs
        once more. A slice with wide hysteresis can then still sit at the edge of the moved window,
        and the second pass looks just past that edge."""
        lines = [
            "let last_low = -1",
            "let j = 0",
            "while j < 9",
            f"  let read_index = ({(first_edge + 4.5e-9) * 1e9:.4g}n + 5n * j) / (time[1] - time[0])",
            f"  if v(q{k})[read_index] < v(vdda)[read_index] / 2",
            "    let last_low = j",
            "  end",
            "  let j = j + 1",
            "end",
            f"if {'last_low > -2' if last_try else 'last_low > -1 & last_low < 8'}",
            f"  let fine_start = $coarse{k} + 6m * last_low - 1m",
            f"  set start{k}_now = $&fine_start",
            f"  alterparam start{k} = $&fine_start",
        ]
        if not last_try:
            lines += [
                "else",
                "  if last_low < 0",
                f"    let window = $coarse{k} - 48m",
                "  else",
                f"    let window = $coarse{k} + 48m",
                "  end",
                f"  set coarse{k} = $&window",
                f"  alterparam start{k} = $&window",
                f"  set moved{k} = 1",
                "  set moved = 1",
                "end",
            ]
        else:
            lines += [
                "else",
                f"  echo \"trip: slice {k} is not low and then high over a 6 mV staircase from $coarse{k} "
                "(last low decision $&last_low)\"",
                "  set failed = 1",
                "end",
            ]
        return lines

    for k in slices:
        control += [f"set coarse{k} = -24m", f"set moved{k} = 0"] + bracket(k, last_try=False)
    control += [
        "if $moved eq 1",
        "  echo \"trip: a slice's trip point lies outside -24 to +24 mV, so its first pass runs again\"",
        "  reset",
        f"  tran 100p {(first_edge + 45.5e-9) * 1e9:.4g}n",
        f"  linearize v(vdda) {outputs}",
        "end",
    ]
    for k in slices:
        control += [f"if $moved{k} eq 1"] + ["  " + line for line in bracket(k, last_try=True)] + ["end"]
    control += [
        "if $failed eq 0",
        "  alterparam sweep_step = 1m",
        "  reset",
        f"  tran 100p {(first_edge + 46.5e-9) * 1e9:.4g}n",
        "end",
    ]

    # The comparator's hysteresis depends on the step it comes from, so a 1 mV staircase can trip
    # outside the bracket that 6 mV steps found. A slice whose nine decisions are all alike has
    # its window moved by 6 mV, once.
    control += [
        "set retry = 0",
        "if $failed eq 0",
        "  set fine_plot = $curplot",
        f"  linearize v(vdda) {outputs}",
        "end",
    ]
    for k in slices:
        control += [
            "if $failed eq 0",
            "  let highs = 0",
            "  let j = 0",
            "  while j < 9",
            f"    let read_index = ({(first_edge + 4.5e-9) * 1e9:.4g}n + 5n * j) / (time[1] - time[0])",
            f"    if v(q{k})[read_index] > v(vdda)[read_index] / 2",
            "      let highs = highs + 1",
            "    end",
            "    let j = j + 1",
            "  end",
            "  if highs eq 9",
            f"    let moved = $start{k}_now - 6m",
            f"    alterparam start{k} = $&moved",
            f"    set start{k}_now = $&moved",
            "    set retry = 1",
            "  end",
            "  if highs eq 0",
            f"    let moved = $start{k}_now + 6m",
            f"    alterparam start{k} = $&moved",
            f"    set start{k}_now = $&moved",
            "    set retry = 1",
            "  end",
            "end",
        ]
    control += [
        "if $retry eq 1",
        "  echo \"trip: a 1 mV staircase missed its bracket, so it runs again\"",
        "  reset",
        f"  tran 100p {(first_edge + 46.5e-9) * 1e9:.4g}n",
        "end",
        "if $failed eq 0",
        "  if $retry eq 0",
        "    setplot $fine_plot",
        "  end",
        "end",
        "if $failed eq 0",
        "  set wr_singlescale",
        "  set wr_vecnames",
        f"  wrdata {data} v(clk) v(vdda) {sources} {outputs}",
        f"  linearize v(vdda) v(q{DELAY_TAP})",
        "  let lows = 0",
        "  let j = 0",
        "  while j < 9",
        f"    let read_index = ({(first_edge + 4.5e-9) * 1e9:.4g}n + 5n * j) / (time[1] - time[0])",
        f"    if v(q{DELAY_TAP})[read_index] < v(vdda)[read_index] / 2",
        "      let lows = lows + 1",
        "    end",
        "    let j = j + 1",
        "  end",
        f"  let resolve_start = $start{DELAY_TAP}_now + (lows - 0.5) * 1m",
        f"  alterparam start{DELAY_TAP} = $&resolve_start",
        *[f"  alterparam start{k} = {'64m' if k < DELAY_TAP else '-64m'}" for k in slices if k != DELAY_TAP],
        "  alterparam sweep_step = 0",
        "  alterparam resolve_gain = 1",
        "  reset",
        f"  tran 100p {(first_edge + 5e-9 * len(RESOLVE_PATTERN) + 1e-9) * 1e9:.4g}n",
        f"  wrdata {resolve_data} v(clk) v(vdda) v(src{DELAY_TAP}) v(q{DELAY_TAP})",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def dynamics_deck():
    """Slices at taps 4, 8 and 12 under a full-scale sine.

    The sine comes through 1 kOhm, fifteen thirds of the converter's 200 Ohm, so that VIN's pole
    is the converter's. Each tap hangs from its own source through the ladder's resistance at
    its middle, with the unit's far end held one LSB below, so that the unit, the
    tap capacitance and the coupling from VIN can all be read off the tap.
    """
    lines = [
        "Habcom model dynamics: slices at taps 4, 8 and 12 under an 89 MHz sine",
        includes(),
        fixture(SLICES - len(SINE_TAPS)),
        ".param lsb = {(vrefp - vrefn) / 16}",
        ".param fin = {200meg * 4 / 9}",
        "Vsine sine 0 SIN({(vrefp + vrefn) / 2} {(vrefp - vrefn) / 2} {fin} 0 0 0)",
        "Rsine sine vin 1k",
        f"Cw_vin vin 0 {6 * len(SINE_TAPS)}f",
    ]
    for k in SINE_TAPS:
        lines += [
            f"Vtapl{k} tapl{k} 0 {{vrefn + {k - 1} * lsb}}",
            f"Vtaph{k} taph{k} 0 {{vrefn + {k} * lsb}}",
            f"Rtaph{k} taph{k} tap{k} {LADDER_MIDDLE_OHM}",
            f"Xs{k} vin tapl{k} tap{k} {PHASES} vbn q{k} vdda 0 habcom_slice",
            output_load(f"q{k}"),
        ]

    vectors = ["v(sine)", "v(vin)", "v(clk_pin)", "v(clk)", "v(conn)", "v(vdda)"]
    for k in SINE_TAPS:
        vectors += [f"v(tap{k})", f"v(q{k})", f"v(xs{k}.xcomp_a1)", f"v(xs{k}.xcomp_a2)",
                    f"v(xs{k}.outp)", f"v(xs{k}.outn)"]
    control = [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        "tran 20p 61n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dynamics.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def run_deck(text, name, folder):
    """Run one deck in the folder; the data file it writes must then exist."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    deck.write_text(text)
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        raise MeasurementError(f"{name}: ngspice failed (exit {result.returncode}), see {name}.log")
    if not data.is_file():
        tail = "\n".join(log.splitlines()[-5:])
        raise MeasurementError(f"{name}: ngspice wrote no {data.name}:\n{tail}")
    return data


def print_fit(parameters, figures, prefix=""):
    """Every fitted parameter, as a line that signoff does not take for a figure, then the fit's figures."""
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def measure(folder, arguments, what):
    """Run one of the project's waveform measurements in folder and return what it printed."""
    result = subprocess.run([sys.executable, "-m", "habcom_meas", *arguments], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the {what} measurement failed:\n{result.stderr}")
    return result.stdout


def netlist_capacitance(name):
    """A wire load of the converter's top level, in farad."""
    text = (ROOT / "netlist" / "habcom_adc.spice").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"the converter netlist has no {name}")
    return spice_number(match.group(1))


def interpolate(taps, values):
    """A parameter at every slice, linear in the tap index between the fitted slices."""
    return list(np.interp(np.arange(1, SLICES + 1), taps, values))


def slice_trip(record, k, vdd):
    """Slice k's trip point from the trip deck's second pass."""
    levels, times = sample_record(record.column("time"), record.column("v(clk)"), record.column(f"v(src{k})"),
                                  vdd, TRIP_EDGE - 1.5e-9, TRIP_EDGE + 41.5e-9, 5e-9, 0, 4.5e-9)
    decisions = (np.interp(times, record.column("time"), record.column(f"v(q{k})")) > vdd / 2).astype(int)
    return trip_point(levels, decisions, polarity=False)


def delay_slice_resolve(path, trip, vdd):
    """The latch's resolution, t0 + tau ln(1 mV / overdrive), from the trip deck's third pass, each
    overdrive referred to the slice's own trip point."""
    record = read_wrdata(path)
    return resolve_fit(record.column("time"), record.column("v(clk)"), record.column(f"v(q{DELAY_TAP})"),
                       record.column(f"v(src{DELAY_TAP})") - trip, vdd, TRIP_EDGE - 1e-9,
                       TRIP_EDGE + 5e-9 * len(RESOLVE_PATTERN) + 1e-9)


MC_MM_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def nominal_resolve(folder, vdd):
    """The latch's resolution with nominal devices at this corner, for comparison with a sample's.

    The same trip deck as the sample's, on signoff's header with the kit's mismatch switched off
    (MC_MM_SWITCH = 0): the nominal fit that the ramp and sine_taps benches make at this corner. A
    trip deck with the delay slice alone, its phases loaded by the others' lumped share, read a
    time constant 28% longer at ss_m40 with nominal devices (design notes, the latch's fit), so
    the reference runs the whole deck.
    """
    folder = Path(folder)
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if len(MC_MM_SWITCH.findall(text)) != 1:
        raise MeasurementError("signoff's header does not set MC_MM_SWITCH once, so no nominal header can be made")
    header = folder / "header_nominal.spice"
    header.write_text(MC_MM_SWITCH.sub(".param MC_MM_SWITCH=0", text))
    deck = trips_deck(header=header, data="trips_nominal.dat", resolve_data="resolve_nominal.dat")
    record = read_wrdata(run_deck(deck, "trips_nominal", folder))
    return delay_slice_resolve(folder / "resolve_nominal.dat", slice_trip(record, DELAY_TAP, vdd), vdd)


def fit_model(folder, vdd, vrefn, vrefp):
    """Run the block decks in folder and fit every parameter of the converter model.

    Returns the parameters as plusarg names and values, and the fit's own figures.
    """
    folder = Path(folder)
    lsb = (vrefp - vrefn) / 16
    frequency = 200e6 * 4 / 9
    start, stop = 15e-9, 60e-9

    record = read_wrdata(run_deck(trips_deck(), "trips", folder))
    trips = [slice_trip(record, k, vdd) for k in range(1, SLICES + 1)]

    record = read_wrdata(run_deck(dynamics_deck(), "dynamics", folder))
    t = record.column("time")
    column = record.column
    timing = switch_timing(t, column("v(clk_pin)"), column("v(clk)"), column("v(conn)"), vdd, start, stop)
    slice_farad = (input_capacitance(t, column("v(sine)"), column("v(vin)"), 1e3, frequency, start, stop)
                   - 6e-15 * len(SINE_TAPS)) / len(SINE_TAPS)
    couplings, preamps, latches, agreement = [], [], [], [0, 0]
    for k in SINE_TAPS:
        couplings.append(ladder_coupling(t, column("v(vin)"), column(f"v(tap{k})"), vrefn + k * lsb,
                                         vrefn + (k - 1) * lsb, LADDER_MIDDLE_OHM, frequency, start, stop))
        output = column(f"v(xs{k}.xcomp_a2)") - column(f"v(xs{k}.xcomp_a1)")
        preamps.append(preamp_fit(t, column("v(vin)") - column(f"v(tap{k})"), output, column("v(conn)"),
                                  vdd, start, stop))
        latch = column(f"v(xs{k}.outp)") - column(f"v(xs{k}.outn)")
        latches.append(latch_track_fit(t, output, latch, column("v(conn)"), vdd, start, stop))
        agree, cycles = agreeing_decisions(t, latch, column(f"v(q{k})"), column("v(clk_pin)"), vdd,
                                           timing.aperture, start, stop)
        agreement[0] += agree
        agreement[1] += cycles
    resolve = delay_slice_resolve(folder / "resolve.dat", trips[DELAY_TAP - 1], vdd)

    parameters = {
        "source_ohm": 200.0,
        "input_farad": SLICES * slice_farad + netlist_capacitance("Cw_vin"),
        "unit_ohm": float(np.mean([c.unit_ohm for c in couplings])),
        "tap_farad": float(np.mean([c.tap_farad for c in couplings])),
        "coupling_farad": float(np.mean([c.coupling_farad for c in couplings])),
        "aperture_ps": timing.aperture * 1e12,
        "reconnect_ps": timing.reconnect * 1e12,
        "chain_ps": timing.chain * 1e12,
        "pin_delay_ps": timing.pin * 1e12,
        "resolve_t0_ps": resolve.t0 * 1e12,
        "resolve_tau_ps": resolve.tau * 1e12,
    }
    fields = {
        "gain": [p.gain for p in preamps],
        "swing": [p.swing for p in preamps],
        "tau_track{}_ps": [p.tau_track * 1e12 for p in preamps],
        "tau_open{}_ps": [p.tau_open * 1e12 for p in preamps],
        "share": [p.share for p in preamps],
        "tau_latch{}_ps": [latch.tau * 1e12 for latch in latches],
    }
    for name, values in fields.items():
        for k, value in enumerate(interpolate(SINE_TAPS, values), start=1):
            parameters[name.format(k) if "{}" in name else f"{name}{k}"] = float(value)
    for k, level in enumerate(trips, start=1):
        parameters[f"trip{k}"] = level

    figures = {
        "slice_input_ff": slice_farad * 1e15,
        "decisions_agreeing": agreement[0],
        "decisions_fitted": agreement[1],
        "resolve_cycles": resolve.points,
        "resolve_t0_ps": resolve.t0 * 1e12,
        "resolve_tau_ps": resolve.tau * 1e12,
        "worst_trip_offset_mv": max(abs(level - (vrefn + k * lsb)) for k, level in enumerate(trips, start=1)) * 1e3,
    }
    for k, preamp in zip(SINE_TAPS, preamps):
        figures[f"preamp{k}_rms_error_mv"] = preamp.rms_error * 1e3
        figures[f"preamp{k}_offset_mv"] = preamp.offset * 1e3
    for k, latch in zip(SINE_TAPS, latches):
        figures[f"latch{k}_rms_error_mv"] = latch.rms_error * 1e3
    return parameters, figures

import pytest

from habcom_meas import MeasurementError
from habcom_meas.probe import insert_probe

COMPARATOR = """\
.subckt habcom_comparator inp inn vbn outp outn vdd vss
XM8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
XM1 a1 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
XM2 a2 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
XM11 a1 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8
XM12 a2 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8
XR1 a1 cm vss sky130_fd_pr__res_high_po w=0.35 l=10
XR2 a2 cm vss sky130_fd_pr__res_high_po w=0.35 l=10
XME1N outp outn cm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends habcom_comparator
"""

SLICE = """\
.subckt habcom_slice vin taph vbn q vdd vss
Xcomp vin taph vbn outp outn vdd vss habcom_comparator
Xlatch outp outn q vdd vss habcom_srlatch
.ends habcom_slice
.subckt habcom_srlatch s r q vdd vss
XM1 q s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends habcom_srlatch
"""

# Flat and renumbered, with continuation lines, as an extraction writes it
EXTRACTED = """\
* extracted
.subckt habcom_slice vin taph vbn q vdd vss
X0 xcomp_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
X1 vdd xcomp_cm xcomp_a2 vdd
+ sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8
X2 xcomp_a1 xcomp_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=30 l=0.8
X3 xcomp_a1 xcomp_cm vss sky130_fd_pr__res_high_po w=0.35 l=10
C0 xcomp_cm vss 2.1f
.ends
"""


def test_schematic_loads_move_to_the_probe_node():
    probe = insert_probe(COMPARATOR + SLICE)
    assert (probe.cell, probe.path, probe.driver, probe.load) == ("habcom_comparator", ["xcomp"], "cm", "cm_loop")
    assert probe.devices == ["XM11", "XM12"]
    lines = probe.netlist.splitlines()
    assert "XM11 a1 cm_loop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8" in lines
    assert "XM12 a2 cm_loop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8" in lines
    assert "XR1 a1 cm vss sky130_fd_pr__res_high_po w=0.35 l=10" in lines
    assert "XME1N outp outn cm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" in lines
    ends = lines.index(".ends habcom_comparator")
    assert lines[ends - 2:ends] == ["vloop_probe cm_loop cm DC 0 AC 1", "iloop_probe 0 cm DC 0 AC 0"]
    assert probe.node("xdut", probe.driver) == "xdut.xcomp.cm"
    assert probe.source("xdut") == "v.xdut.xcomp.vloop_probe"


def test_extracted_loads_are_found_on_either_diffusion():
    probe = insert_probe(EXTRACTED)
    assert (probe.cell, probe.path, probe.driver, probe.load) == ("habcom_slice", [], "xcomp_cm", "xcomp_cm_loop")
    lines = probe.netlist.splitlines()
    assert "X1 vdd xcomp_cm_loop xcomp_a2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8" in lines
    assert "X2 xcomp_a1 xcomp_cm_loop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8" in lines
    assert not any(line.startswith("+") for line in lines)
    assert "C0 xcomp_cm vss 2.1f" in lines
    assert probe.node("xdut", probe.load) == "xdut.xcomp_cm_loop"
    assert probe.source("xdut", "iloop_probe") == "i.xdut.iloop_probe"


def test_fingered_loads_all_move():
    fingers = EXTRACTED.replace("C0 xcomp_cm", "X4 xcomp_a2 xcomp_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8\n"
                                "X5 vdd xcomp_cm xcomp_a1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.8\nC0 xcomp_cm")
    probe = insert_probe(fingers)
    assert probe.devices == ["X1", "X2", "X4", "X5"]
    assert sum("xcomp_cm_loop" in line for line in probe.netlist.splitlines()) == 5


@pytest.mark.parametrize("change, message", [
    (("XM12 a2 cm vdd", "XM12 a2 other vdd"), "found 1"),
    (("XR2 a2 cm vss", "XM13 a2 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1\nXR2 a2 cm vss"), "not on a1 and a2 alike"),
    (("XM12 a2 cm vdd", "XM12 a1 cm vdd"), "not on a1 and a2 alike"),
    (("XM12 a2 cm vdd", "XM12 tail cm vdd"), "neither a1 nor a2"),
    ((".ends habcom_comparator\n", ""), "inside habcom_comparator"),
    ((".ends habcom_srlatch\n", ""), "no .ends"),
    (("XR1 a1 cm vss", "XR1 a1 cm_loop vss"), "already exists"),
    (("Xcomp vin", "Xother vin taph vbn outp outn vdd vss habcom_comparator\nXcomp vin"), "2 instance paths"),
    ((".subckt habcom_slice", ".subckt other_slice"), "no subcircuit habcom_slice"),
])
def test_unexpected_netlists_fail(change, message):
    old, new = change
    text = COMPARATOR + SLICE
    assert old in text
    with pytest.raises(MeasurementError, match=message):
        insert_probe(text.replace(old, new, 1))


def test_empty_netlist_fails():
    with pytest.raises(MeasurementError, match="found 0"):
        insert_probe("")

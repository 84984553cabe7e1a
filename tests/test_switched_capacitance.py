import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import switched_capacitance as budget  # noqa: E402

NETLIST = """* a comparator with one device of each group
.subckt habcom_slice clk clkb conn connb equalise equaliseb vss
Xcomp clk clkb conn connb equalise equaliseb vss habcom_comparator
Xlatch clkb vss habcom_srlatch
.ends
.subckt habcom_comparator clk clkb conn connb equalise equaliseb vss
XM9N a1 conn outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM15P a1 conn a1 vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XM7N outp equalise outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XME1P outp equaliseb cm vss sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35
XM19 nlat clk vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
XM1 a1 inp s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25
.ends
.subckt habcom_srlatch clkb vss
XMS1 setp clkb vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
"""

EXTRACTED = """.subckt habcom_slice clk clkb conn connb equalise equaliseb vss
Cw0 clk vss 10f
Cw1 clk conn 2f
Cw2 conn vss 3f
.ends
"""


def charge(model, length):
    # 1.8 fC a micrometre of width at every length, so each group reads its summed width in fF
    return 1e-15 * 1.8


def slice_devices(folder, netlist):
    path = folder / "slice.spice"
    path.write_text(netlist)
    return budget.transistors([path], "habcom_slice")


def test_groups_and_wiring(tmp_path):
    devices = slice_devices(tmp_path, NETLIST)
    wires = budget.wiring(EXTRACTED, budget.PHASES)
    rows = {name: value for name, value, _ in budget.budget(devices, wires, charge)}
    assert rows["switches and dummies"] == pytest.approx(3.0)
    assert rows["M7"] == pytest.approx(3.0)
    assert rows["equaliser"] == pytest.approx(1.4)
    assert rows["SR latch input stage"] == pytest.approx(1.68)
    assert rows["header and footer"] == pytest.approx(9.0)
    assert rows["clk wiring in the slice"] == pytest.approx(12.0)
    assert rows["conn wiring in the slice"] == pytest.approx(5.0)
    assert rows["clkb wiring in the slice"] == 0.0


def test_phase_gate_in_no_group_fails(tmp_path):
    devices = slice_devices(tmp_path, NETLIST.replace("XM1 a1 inp s1", "XM1 a1 conn s1"))
    with pytest.raises(ValueError, match="comp.M1"):
        budget.budget(devices, budget.wiring(EXTRACTED, budget.PHASES), charge)


def test_garbled_width_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        slice_devices(tmp_path, NETLIST.replace("w=2 l=0.15", "w=two l=0.15"))


def test_top_wiring_reads_each_phase():
    text = "\n".join(f"Cw_{net} {net} vss {k + 1}f" for k, net in enumerate(budget.PHASES))
    loads = budget.top_wiring(text, budget.PHASES)
    assert loads["clk"] == pytest.approx(1e-15)
    assert loads["equaliseb"] == pytest.approx(6e-15)
    with pytest.raises(ValueError, match="connb"):
        budget.top_wiring(text.replace("Cw_connb", "Cx_connb"), budget.PHASES)

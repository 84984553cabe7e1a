import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import switched_capacitance as budget  # noqa: E402

NETLIST = """* a comparator with one device of each group
.subckt habcom_slice clk clkb conn connb equalise equaliseb vdd vss
Xcomp clk clkb conn connb equalise equaliseb vdd vss habcom_comparator
Xlatch clkb vdd vss habcom_srlatch
.ends
.subckt habcom_comparator clk clkb conn connb equalise equaliseb vdd vss
XM9N a1 conn outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM15P a1 conn a1 vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XM7N outp equalise outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
XME1P outp equaliseb cm vss sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35
XME1N outp equalise cm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XM19 nlat clk vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
XM20 platch clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XM1 a1 inp s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25
XM8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
XM11 a1 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.6
.ends
.subckt habcom_srlatch clkb vdd vss
XMS1 setp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
"""

# each coupling of one rule on its own net pair
EXTRACTED = """.subckt habcom_slice clk clkb conn connb equalise equaliseb vss
Cw0 clk vss 10f
Cw1 clk clkb 2f
Cw2 clk conn 3f
Cw3 conn q 1f
Cw4 connb vss 1f
Cw5 equalise equaliseb 0.5f
.ends
"""

LEADS = {phase: 15e-15 for phase in budget.PHASES}


def charge(model, length):
    # 1.8 fC a micrometre of width at every length, so each group reads its summed width in fF
    return 1e-15 * 1.8


def slice_devices(folder, netlist):
    path = folder / "slice.spice"
    path.write_text(netlist)
    return budget.transistors([path], "habcom_slice")


def slice_elements(folder, netlist):
    path = folder / "slice.spice"
    path.write_text(netlist)
    elements, _ = budget.flatten(budget.read_subckts([path]), "habcom_slice")
    return elements


def test_groups(tmp_path):
    devices = slice_devices(tmp_path, NETLIST)
    rows = {name: value for name, value, _ in budget.budget(devices, charge)}
    assert rows["switches and dummies"] == pytest.approx(3.0)
    assert rows["M7"] == pytest.approx(3.0)
    assert rows["equaliser"] == pytest.approx(3.08)
    assert rows["SR latch input stage"] == pytest.approx(1.68)
    assert rows["header and footer"] == pytest.approx(13.0)


def test_weights_of_each_rule():
    for phase, opposite in [("clk", "clkb"), ("conn", "connb"), ("equalise", "equaliseb")]:
        assert budget.weight(phase, opposite) == 2
        assert budget.weight(opposite, phase) == 2
    assert budget.weight("clk", "conn") + budget.weight("conn", "clk") == 2
    assert budget.weight("equaliseb", "clkb") == 1
    for quiet in ["vss", "vdd", "vbn", "taph", "vin"]:
        assert budget.weight("connb", quiet) == 1


def test_phases_rising_together_cost_nothing(monkeypatch):
    edges = dict(budget.EDGES, equalise={"rise": "latch", "fall": "reset"})
    monkeypatch.setattr(budget, "EDGES", edges)
    assert budget.weight("clk", "equalise") == 0
    assert budget.weight("equalise", "clk") == 0
    assert budget.weight("equalise", "clkb") == 2


def test_table_by_phase(tmp_path):
    devices = slice_devices(tmp_path, NETLIST)
    table = budget.by_phase(devices, budget.couplings(EXTRACTED), charge, LEADS)
    assert table["clk"] == pytest.approx({"gates": 9.0, "other nets": 10.0, "opposite phase": 4.0,
                                          "other phases": 3.0, "lead": 1.0})
    assert table["clkb"] == pytest.approx({"gates": 5.68, "other nets": 0.0, "opposite phase": 4.0,
                                           "other phases": 0.0, "lead": 1.0})
    assert table["conn"] == pytest.approx({"gates": 3.0, "other nets": 1.0, "opposite phase": 0.0,
                                           "other phases": 3.0, "lead": 1.0})
    assert table["connb"]["other nets"] == pytest.approx(1.0)
    assert table["equalise"]["opposite phase"] == pytest.approx(1.0)
    assert table["equaliseb"]["opposite phase"] == pytest.approx(1.0)


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError, match="not a number"):
        budget.couplings(EXTRACTED.replace("3f", "3x"))
    with pytest.raises(ValueError, match="without a value"):
        budget.couplings(EXTRACTED.replace("Cw4 connb vss 1f", "Cw4 connb vss"))


def test_missing_extraction_fails():
    with pytest.raises(ValueError, match="no subcircuit habcom_slice"):
        budget.couplings(EXTRACTED.replace("habcom_slice", "habcom_other"))
    with pytest.raises(ValueError, match="connb"):
        budget.couplings(EXTRACTED.replace("Cw4 connb vss 1f\n", ""))


def test_phase_gate_in_no_group_fails(tmp_path):
    devices = slice_devices(tmp_path, NETLIST.replace("XM1 a1 inp s1", "XM1 a1 conn s1"))
    with pytest.raises(ValueError, match="comp.M1"):
        budget.budget(devices, charge)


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


def test_items_take_the_terminal_at_their_node(tmp_path):
    items = dict(budget.item_devices(slice_elements(tmp_path, NETLIST)))
    assert items["tail (M8)"] == [("comp.M8", "sky130_fd_pr__nfet_01v8", 1)]
    assert items["loads (M11, M12)"] == [("comp.M11", "sky130_fd_pr__pfet_01v8_lvt", -1)]
    assert sorted(items["equaliser's draw from cm (ME1, ME2)"]) == [
        ("comp.ME1N", "sky130_fd_pr__nfet_01v8_lvt", -1), ("comp.ME1P", "sky130_fd_pr__pfet_01v8_lvt", -1)]
    assert items["latch regeneration, header (M20)"] == [("comp.M20", "sky130_fd_pr__pfet_01v8", -1)]
    assert items["SR latch"] == [("latch.MS1", "sky130_fd_pr__pfet_01v8", -1)]


def test_item_without_its_device_fails(tmp_path):
    with pytest.raises(ValueError, match="header"):
        budget.item_devices(slice_elements(tmp_path, NETLIST.replace("XM20 platch clkb vdd", "XM20 platch clkb vss")))


def test_vdda_rows():
    items = [("tail (M8)", [("comp.M8", "n", 1)]),
             ("loads (M11, M12)", [("comp.M11", "p", -1), ("comp.M12", "p", -1)]),
             ("equaliser's draw from cm (ME1, ME2)", [("comp.ME1N", "n", -1), ("comp.ME1P", "p", -1)]),
             ("latch regeneration, header (M20)", [("comp.M20", "p", -1)]),
             ("SR latch", [("latch.MS1", "p", -1)])]
    currents = [50e-6, -28e-6, -27e-6, -2e-6, 1e-6, -10e-6, -3e-6]
    rows = dict(budget.vdda_rows(items, 70e-6, currents))
    assert rows["tail (M8)"] == pytest.approx(50e-6)
    assert rows["loads (M11, M12)"] == pytest.approx(55e-6)
    assert rows["equaliser's draw from cm (ME1, ME2)"] == pytest.approx(1e-6)
    assert rows["latch regeneration, header (M20)"] == pytest.approx(10e-6)
    assert rows["SR latch"] == pytest.approx(3e-6)
    assert rows["loads less tail and cm draw"] == pytest.approx(4e-6)
    assert rows["rest (bulk and capacitive currents)"] == pytest.approx(2e-6)
    assert rows["slice from its vdd pin"] == pytest.approx(70e-6)


def test_missing_or_garbled_measure_fails():
    text = "slice = 7.0e-05 from= 1e-08 to= 2e-08\ncurrent0 = 5.2e-05\ncurrent1 = 2.7e-05\n"
    assert budget.read_measures(text, 2) == (pytest.approx(7e-5), [pytest.approx(5.2e-5), pytest.approx(2.7e-5)])
    with pytest.raises(ValueError, match="current1"):
        budget.read_measures(text.replace("current1 = 2.7e-05", "current1 = failed"), 2)
    with pytest.raises(ValueError, match="current2"):
        budget.read_measures(text, 3)


def test_drain_current_sign_in_ngspice(tmp_path):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    # each device's drain reaches its bias through a sense source, forward and reverse for each polarity
    cases = [("xnf", "sky130_fd_pr__nfet_01v8", "1.8", "0", "vdd", "0"),
             ("xnr", "sky130_fd_pr__nfet_01v8", "0", "0.9", "vdd", "0"),
             ("xpf", "sky130_fd_pr__pfet_01v8", "0", "1.8", "0", "vdd"),
             ("xpr", "sky130_fd_pr__pfet_01v8", "1.8", "0.9", "0", "vdd")]
    lines = [f".lib {library} tt", "Vdd vdd 0 1.8"]
    for name, model, drain, source, gate, bulk in cases:
        lines += [f"Vd{name} d{name} 0 {drain}", f"Vs{name} s{name} 0 {source}",
                  f"Vsense{name} d{name} n{name} 0", f"{name} n{name} {gate} s{name} {bulk} {model} w=1 l=0.15"]
    lines += [".control", "op"]
    for name, model, *_ in cases:
        lines += [f"let drain{name} = {budget.drain_current(name, model)}", f"print drain{name} i(vsense{name})"]
    lines += [".endc", ".end"]
    deck = tmp_path / "sign.sp"
    deck.write_text("drain current sign\n" + "\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.startswith(("drain", "i(vsense"))]
    assert len(values) == 8, result.stdout[-2000:]
    for expression, sensed in zip(values[0::2], values[1::2]):
        assert abs(sensed) > 1e-5
        assert expression == pytest.approx(sensed, rel=1e-3)

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

# Flat, one finger a line, as Magic writes it
EXTRACTED = """\
* habcom_slice, extracted by Magic
.subckt habcom_slice vin taph a1 s1 vdd vss
X0 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.25
X1 s1 vin a1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X2 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16
+ ps=8.58 w=4 l=0.25
X3 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=0.25
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.25
X5 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.29 as=0 ps=0 w=9 l=5.4
X6 vss taph vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.61 pd=18.58 as=0 ps=0 w=9 l=5.4
X7 a1 s1 vss sky130_fd_pr__res_high_po_0p69 l=11.8
C0 a1 vss 2.5e-15
C1 vin s1 1.25e-16
.ends
"""


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            plain = [token for token in tokens if "=" not in token]
            found[plain[0]] = (plain[1:], {key: float(value) for key, value in parameters.items()})
    return found


def test_parallel_fingers_become_one_device():
    netlist, fingers, written, dropped = merge(EXTRACTED)
    merged = devices(netlist)
    terminals, parameters = merged["X0"]
    assert terminals[:5] == ["a1", "vin", "s1", "vss", "sky130_fd_pr__nfet_01v8"]
    assert parameters["m"] == 3 and parameters["mult"] == 3
    assert parameters["w"] == 4 and parameters["l"] == 0.25
    assert (fingers, written, dropped) == (7, 3, ["X4"])


def test_swapped_finger_turned_back_before_its_junctions_add():
    merged = devices(merge(EXTRACTED)[0])
    _, parameters = merged["X0"]
    # X1 has its drain on s1: its ad belongs to the source side
    assert parameters["ad"] * 3 == pytest.approx(1.16 + 0.58 + 0.58)
    assert parameters["as"] * 3 == pytest.approx(0.58 + 0.58 + 1.16)
    assert parameters["pd"] * 3 == pytest.approx(8.58 + 4.29 + 4.29)
    assert parameters["ps"] * 3 == pytest.approx(4.29 + 4.29 + 8.58)


def test_junction_totals_follow_the_orientation_of_the_majority():
    text = EXTRACTED.replace("X0 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29",
                             "X0 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=3.0 pd=8.58 as=0.58 ps=4.29")
    terminals, parameters = devices(merge(text)[0])["X0"]
    assert terminals[:3] == ["a1", "vin", "s1"]
    assert parameters["ad"] * 3 == pytest.approx(3.0 + 0.58 + 0.58)
    assert parameters["as"] * 3 == pytest.approx(0.58 + 0.58 + 1.16)


def test_other_width_stays_apart():
    merged = devices(merge(EXTRACTED)[0])
    _, parameters = merged["X3"]
    assert parameters["w"] == 2 and "m" not in parameters


def test_capacitors_and_resistors_kept_as_extracted():
    netlist = merge(EXTRACTED)[0]
    assert "C0 a1 vss 2.5e-15" in netlist and "C1 vin s1 1.25e-16" in netlist
    assert "X7 a1 s1 vss sky130_fd_pr__res_high_po_0p69 l=11.8" in netlist
    capacitance = [float(line.split()[3]) for line in netlist.splitlines() if line.startswith("C")]
    assert sum(capacitance) == pytest.approx(2.5e-15 + 1.25e-16)


def test_capacitor_fingers_with_drain_on_source():
    _, parameters = devices(merge(EXTRACTED)[0])["X5"]
    assert parameters["m"] == 2
    assert parameters["ad"] * 2 == pytest.approx(1.305 + 2.61)
    assert parameters["as"] == 0


def test_gate_on_a_different_net_is_not_merged():
    text = EXTRACTED.replace("X2 a1 vin s1", "X2 a1 taph s1")
    merged = devices(merge(text)[0])
    assert merged["X0"][1]["m"] == 2
    assert "m" not in merged["X2"][1]


def test_multiplied_input_refused():
    text = EXTRACTED.replace("w=9 l=5.4\nX6", "w=9 l=5.4 m=2\nX6")
    with pytest.raises(NetlistError, match="already multiplied"):
        merge(text)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
    ("+ w=1\n" + EXTRACTED, "continuation"),
    ("* nothing\n", "no subcircuit"),
    (EXTRACTED.replace("ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2", "ad=x pd=4.29 as=0.58 ps=4.29 w=2"), "not a number"),
    (EXTRACTED.replace("X3 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=0.25",
                       "X3 a1 vin s1 vss sky130_fd_pr__nfet_01v8 ad=0.58"), "no w or l"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text)


def test_command_writes_and_reports(tmp_path, capsys):
    source = tmp_path / "slice.spice"
    source.write_text(EXTRACTED)
    output = tmp_path / "merged" / "slice.spice"
    assert merge_fingers.main([str(source), "--output", str(output)]) == 0
    assert output.read_text().startswith("* Generated by scripts/merge_fingers.py")
    assert "7 fingers into 3 devices, 1 shorted dummies dropped (X4)" in capsys.readouterr().out


def test_command_fails_on_missing_file(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--output", str(tmp_path / "out.spice")]) == 1

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import sizing  # noqa: E402
import tables  # noqa: E402

CASES = REPO / "tests" / "cases"


# Kit mismatch model

def test_single_draw_sigma():
    raw = {"k": "2e-3", "w": "4", "l": "1"}
    assert sizing.threshold_sigma(raw, "{k*agauss(0,1.0,1)/sqrt(w*l)}") == pytest.approx(1e-3)


def test_independent_draws_add_in_quadrature():
    raw = {"a": "3e-3", "b": "4e-3"}
    sigma = sizing.threshold_sigma(raw, "a*agauss(0,1,1) + b*agauss(0,2,2)")
    assert sigma == pytest.approx(5e-3)


def test_draw_shared_through_a_parameter():
    raw = {"x": "{agauss(0,1,1)}"}
    assert sizing.threshold_sigma(raw, "2*x + x") == pytest.approx(3.0)


def test_nfet_geometry_factor_scales_the_mismatch():
    model = sizing.mismatch_model("nfet_01v8", directory=CASES / "mismatch_kit")
    width, length = 10.0, 0.5
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
    expected = math.sqrt(2) * 4e-3 * factor
    assert model.avt_pair(width, length) == pytest.approx(expected, rel=1e-9)
    assert model.matching_constant() == pytest.approx(4e-3)


def test_pfet_lvt_mismatch_outside_geometry_factor():
    model = sizing.mismatch_model("pfet_01v8_lvt", directory=CASES / "mismatch_kit")
    for width, length in [(10.0, 0.5), (1.0, 0.35)]:
        assert model.avt_pair(width, length) == pytest.approx(math.sqrt(2) * 1e-2, rel=1e-9)


def test_missing_device_is_an_error():
    with pytest.raises(sizing.SizingError):
        sizing.mismatch_model("nfet_01v8_lvt", directory=CASES / "mismatch_kit")


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(tables.TableError):
        tables.pdk_library()


# Headroom arithmetic

def test_headroom_known_case():
    assert sizing.headroom_pair(a1=0.70, s1=0.58, vdsat1=0.06) == pytest.approx(0.06)
    assert sizing.headroom_tail(tail=0.12, vdsat8=0.07) == pytest.approx(0.05)


def test_bias_margins_sign():
    bias = sizing.Bias(corner="ss_m40", tap=1.4625, a1=0.60, s1=0.58, vdsat1=0.06,
                       tail=0.55, vdsat8=0.07, gain=3.0)
    assert bias.pair_margin == pytest.approx(-0.04)
    assert bias.tail_margin == pytest.approx(0.48)
    assert sizing.headroom_warnings([bias]) == ["M1 in triode at ss_m40, tap 1.4625 V"]


def test_budget_scale_meets_the_total():
    scale = sizing.budget_scale()
    terms = [scale * sizing.OFFSET_TARGETS[name] for name in ("pair", "loads", "latch")]
    assert math.sqrt(sum(t * t for t in terms)) == pytest.approx(sizing.OFFSET_TARGETS["total"])


# Tables

def synthetic_table(path, vgs_top=1.8):
    """Exponential device: ID/W = 1e-7 exp((VGS - vth) / 0.04), vth = 0.5 + 0.2 VSB."""
    with open(path, "w") as handle:
        handle.write("# synthetic table written by test_sizing.py\n")
        handle.write(",".join(tables.CSV_COLUMNS) + "\n")
        for length in (0.5, 1.0):
            for vsb in (0.0, 0.3, 0.6):
                vth = 0.5 + 0.2 * vsb
                for vgs in np.arange(0.0, vgs_top + 1e-4, 0.01):
                    current = 1e-7 * math.exp(min(vgs - vth, 0.5) / 0.04) * (1 + vgs)
                    row = [length, vsb, vgs, current, 25.0, 0.1, 5.0, vth, 0.08,
                           1e-15 * length, 1e9, 1e-10]
                    handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def test_table_lookup_within_and_beyond_the_body_biases(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    synthetic_table(path)
    table = sizing.DeviceTable(path, "nfet_01v8", "tt")
    assert table.vgs(1.5e-7, 0.5, 0.0) == pytest.approx(0.5, abs=2e-3)
    assert table.vgs(1.5e-7, 0.5, 0.45) == pytest.approx(0.59, abs=3e-3)
    # a linear body effect is extrapolated with the fitted square-root law, near enough
    assert table.vgs(1.5e-7, 0.5, 0.8) == pytest.approx(0.66, abs=0.01)
    assert table.at_voltage(0.5, 1.0, 0.0)["ID_W"] == pytest.approx(1.5e-7, rel=1e-3)


def test_source_voltage_of_a_follower(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    synthetic_table(path)
    table = sizing.DeviceTable(path, "nfet_01v8", "tt")
    # VG - VS = 0.5 + 0.2 VS at 1.5e-7, so VS = (0.9 - 0.5) / 1.2
    assert sizing.source_voltage(table, 1.5e-7, 0.5, 0.9) == pytest.approx(0.4 / 1.2, abs=3e-3)


def test_missing_tables_fail_clearly(tmp_path):
    with pytest.raises(sizing.SizingError, match="tables missing.*make tables"):
        sizing.load_tables(tmp_path)
    assert sizing.main(["--tables", str(tmp_path), "--no-simulation"]) == 2


def test_malformed_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(",".join(tables.CSV_COLUMNS) + "\n0.5,0,0.1,nan\n")
    with pytest.raises(sizing.SizingError):
        sizing.DeviceTable(path, "nfet_01v8", "tt")


def test_table_cut_mid_line_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    synthetic_table(path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit(",", 3)[0] + "\n")
    with pytest.raises(sizing.SizingError, match="unparsed|malformed"):
        sizing.DeviceTable(path, "nfet_01v8", "tt")


def test_table_cut_between_lines_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    synthetic_table(path, vgs_top=1.2)
    with pytest.raises(sizing.SizingError, match="truncated"):
        sizing.DeviceTable(path, "nfet_01v8", "tt")


def test_resistor_table_fit(tmp_path):
    path = tmp_path / "res_high_po_tt.csv"
    rows = [f"0.35,{length:g},{700 + 1000 * length:g}" for length in (2, 5, 10)]
    path.write_text("# synthetic\n" + ",".join(tables.RESISTOR_COLUMNS) + "\n" + "\n".join(rows))
    table = sizing.ResistorTable(path, "tt")
    assert table.resistance(0.35, 8.0) == pytest.approx(8700.0)
    assert table.length(10700.0) == pytest.approx(10.0)
    with pytest.raises(sizing.OutOfTable):
        table.resistance(0.69, 8.0)


def test_monte_carlo_file_required(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_monte_carlo(tmp_path)


# Netlist reader

def test_netlist_sizes_of_the_comparator():
    ports, sizes = sizing.netlist_sizes(REPO / "netlist" / "habcom_comparator.spice")
    assert ports[:2] == ["inp", "inn"]
    assert set(sizes) == set(sizing.KIND)
    assert sizes["xm1"] == (24.0, 0.25)
    assert sizes["xr1"] == (0.69, 11.8)


def write_netlist(path, extra="", drop=None, ends=True):
    text = (REPO / "netlist" / "habcom_comparator.spice").read_text()
    lines = [line for line in text.splitlines()
             if drop is None or not line.lower().startswith(drop)]
    if not ends:
        lines = [line for line in lines if not line.lower().startswith(".ends")]
    if extra:
        lines.insert(lines.index(next(l for l in lines if l.lower().startswith("xm8"))) + 1, extra)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    ({"extra": "XM99 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1"}, "does not size"),
    ({"extra": "garbage line here"}, "unparsed"),
    ({"extra": "XM98 a b c d w=1 l=1"}, "not a kit device"),
    ({"drop": "xm20 "}, "lacks XM20"),
    ({"ends": False}, "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = write_netlist(tmp_path / "comparator.spice", **change)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.netlist_sizes(path)


def test_wrong_flavour_fails(tmp_path):
    path = tmp_path / "comparator.spice"
    text = (REPO / "netlist" / "habcom_comparator.spice").read_text()
    path.write_text(text.replace("a1 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt",
                                 "a1 cm vdd vdd sky130_fd_pr__pfet_01v8"))
    with pytest.raises(sizing.SizingError, match="expected sky130_fd_pr__pfet_01v8_lvt"):
        sizing.netlist_sizes(path)


def test_sizes_not_in_microns_fail(tmp_path):
    path = tmp_path / "comparator.spice"
    text = (REPO / "netlist" / "habcom_comparator.spice").read_text()
    tail = re.search(r"^XM8 .*$", text, re.MULTILINE).group(0)
    garbled = re.sub(r" w=([0-9.]+) l=([0-9.]+) ", r" w=\1u l=\2u ", tail)
    assert garbled != tail
    path.write_text(text.replace(tail, garbled))
    with pytest.raises(sizing.SizingError, match="um"):
        sizing.netlist_sizes(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.netlist_sizes(tmp_path / "none.spice")
    assert sizing.main(["--netlist", str(tmp_path / "none.spice"), "--check"]) == 2


def test_numbers():
    assert sizing.number("10") == 10.0
    assert sizing.number("0.35") == pytest.approx(0.35)
    assert sizing.number("2.9e-1") == pytest.approx(0.29)
    assert sizing.number("10k") == pytest.approx(1e4)
    with pytest.raises(sizing.SizingError):
        sizing.number("1..2")


# Operating point output

def test_parse_check_output():
    text = "\n".join(f"t{i}_{field} = {0.1 * (n + 1):.3e}"
                     for i in range(2) for n, field in enumerate(sizing.CHECK_FIELDS))
    text += "\nsteered_a1 = 7.0e-01\nsteered_s1 = 5.5e-01\nsteered_vdsat1 = 8.0e-02"
    rows = sizing.parse_check(text)
    assert rows[1]["s1"] == pytest.approx(0.2)
    assert rows[2] == {"a1": pytest.approx(0.7), "s1": pytest.approx(0.55), "vdsat1": pytest.approx(0.08)}


def test_parse_check_without_the_steered_point_fails():
    text = "\n".join(f"t{i}_{field} = 1.0e-01" for i in range(2) for field in sizing.CHECK_FIELDS)
    with pytest.raises(sizing.SizingError, match="steered"):
        sizing.parse_check(text)


def test_parse_check_missing_value_fails():
    with pytest.raises(sizing.SizingError, match="printed no"):
        sizing.parse_check("t0_a1 = 9.0e-01\n")


def test_parse_check_garbled_value_fails():
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.parse_check("t0_a1 = 9.0e-0x1\n")

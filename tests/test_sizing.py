import math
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
                       tail=0.55, vdsat8=0.07, gain=3.0, gm_in=1.0, gm11=0.2, gm5=0.05)
    assert bias.pair_margin < 0
    assert bias.tail_margin > 0


# Tables

def synthetic_table(path):
    """Exponential device: ID/W = 1e-7 exp((VGS - vth) / 0.04), vth = 0.5 + 0.2 VSB."""
    with open(path, "w") as handle:
        handle.write("# synthetic table written by test_sizing.py\n")
        handle.write(",".join(tables.CSV_COLUMNS) + "\n")
        for length in (0.5, 1.0):
            for vsb in (0.0, 0.3, 0.6):
                vth = 0.5 + 0.2 * vsb
                for vgs in np.arange(0.0, 1.0001, 0.01):
                    current = 1e-7 * math.exp((vgs - vth) / 0.04)
                    row = [length, vsb, vgs, current, 25.0, 0.1, 5.0, vth, 0.08,
                           1e-15 * length, 1e9, 1e-10]
                    handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def test_table_lookup_within_and_beyond_the_body_biases(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    synthetic_table(path)
    table = sizing.DeviceTable(path, "nfet_01v8", "tt")
    assert table.vgs(1e-7, 0.5, 0.0) == pytest.approx(0.5, abs=1e-3)
    assert table.vgs(1e-7, 0.5, 0.45) == pytest.approx(0.59, abs=2e-3)
    # a linear body effect is extrapolated with the fitted square-root law, near enough
    assert table.vgs(1e-7, 0.5, 0.8) == pytest.approx(0.66, abs=0.01)
    assert table.at_voltage(0.5, 1.0, 0.0)["ID_W"] == pytest.approx(1e-7, rel=1e-3)


def test_source_voltage_of_a_follower(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    synthetic_table(path)
    table = sizing.DeviceTable(path, "nfet_01v8", "tt")
    # VG - VS = 0.5 + 0.2 VS at threshold current, so VS = (0.9 - 0.5) / 1.2
    assert sizing.source_voltage(table, 1e-7, 0.5, 0.9) == pytest.approx(0.4 / 1.2, abs=2e-3)


def test_missing_tables_fail_clearly(tmp_path):
    with pytest.raises(sizing.SizingError, match="tables missing.*make tables"):
        sizing.load_tables(tmp_path)
    assert sizing.main(["--tables", str(tmp_path)]) == 2


def test_malformed_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(",".join(tables.CSV_COLUMNS) + "\n0.5,0,0.1,nan\n")
    with pytest.raises(sizing.SizingError):
        sizing.DeviceTable(path, "nfet_01v8", "tt")


def test_built_tables_present():
    directory = sizing.DEFAULT_TABLES
    missing = [f"{device}_{corner}.csv" for device in tables.DEVICES for corner in tables.CORNERS
               if not (directory / f"{device}_{corner}.csv").is_file()]
    assert not missing, f"run make tables first; missing in {directory}: {', '.join(missing)}"
    table = sizing.DeviceTable(directory / "nfet_01v8_tt.csv", "nfet_01v8", "tt")
    assert table.lengths == tables.TABLE_LENGTHS
    assert table.body_biases == tables.BODY_BIASES


# Netlist and check output

def test_netlist_round_trip():
    design = sizing.Design(w1=6.0, l1=0.5, l13=0.5, w11=8.0, l11=2.0, w8=30.0, l8=1.0)
    text = "\n".join(sizing.netlist_lines(design))
    name, ports, instances = sizing.read_subcircuit(text)
    assert name == "habcom_comparator_proposal"
    assert ports == sizing.PORTS
    assert instances["xm1"].nodes == ["a1", "inp", "s1", "vss"]
    assert sizing.size_of(instances, "xm8")[:2] == (30.0, 1.0)
    assert sizing.size_of(instances, "xm5")[:2] == (2.0, 2.0)


def test_parse_check_output():
    text = "\n".join(f"t{i}_{field} = {0.1 * (n + 1):.3e}"
                     for i in range(2) for n, field in enumerate(sizing.CHECK_FIELDS))
    rows = sizing.parse_check(text)
    assert rows[1]["s1"] == pytest.approx(0.2)


def test_parse_check_missing_value_fails():
    with pytest.raises(sizing.SizingError, match="printed no"):
        sizing.parse_check("t0_a1 = 9.0e-01\n")

"""Reading of the encoder flow's final timing report and router log."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError, read_file, read_slacks, read_violations  # noqa: E402


def case(name):
    return read_file(CASES / name)


def test_slacks_read_back():
    setup, hold = read_slacks(case("final_timing.log"))
    assert setup == pytest.approx(-0.6032)
    assert hold == pytest.approx(0.4851)


def test_worst_corner_in_either_order():
    # slow setup and fast hold are the worse ones here, fast setup and slow hold in the other case
    assert read_slacks(case("final_timing.log")) == (pytest.approx(-0.6032), pytest.approx(0.4851))
    assert read_slacks(case("final_timing_swapped.log")) == (pytest.approx(-0.2150), pytest.approx(0.0410))


def test_lines_in_reverse_order():
    lines = case("final_timing.log").splitlines()
    assert read_slacks("\n".join(reversed(lines))) == read_slacks("\n".join(lines))


@pytest.mark.parametrize(
    "name", ["final_timing_no_fast.log", "final_timing_garbled.log", "final_timing_unconstrained.log"]
)
def test_incomplete_timing_fails(name):
    with pytest.raises(FlowError):
        read_slacks(case(name))


def test_empty_timing_fails():
    with pytest.raises(FlowError):
        read_slacks("")


def test_repeated_slack_fails():
    text = case("final_timing.log") + "slack setup slow 0.1000\n"
    with pytest.raises(FlowError):
        read_slacks(text)


def test_violations_after_last_iteration():
    assert read_violations(case("route.log")) == 0
    assert read_violations(case("route_left.log")) == 3


@pytest.mark.parametrize("name", ["route_no_count.log", "route_garbled.log"])
def test_bad_router_log_fails(name):
    with pytest.raises(FlowError):
        read_violations(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_file(tmp_path / "final_timing.log")


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setattr(sys, "argv", ["run_flow.py", "--work", str(tmp_path / "work")])
    assert run_flow.main() != 0
    printed = capsys.readouterr().out
    assert "slack_ns" not in printed
    assert "route_violations" not in printed

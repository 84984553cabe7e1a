"""Figures read back from the logic benches' logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

LOGIC = logic.BENCHES["logic"][1]
RESET = logic.BENCHES["reset"][1]


def read(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("case, names, figures", [
    ("logic_pass.log", LOGIC, {"checks": 613, "failures": 0}),
    ("logic_failing.log", LOGIC, {"checks": 613, "failures": 2}),
    ("reset_pass.log", RESET, {"reset_checks": 2, "reset_unknowns": 0}),
    ("reset_unknown.log", RESET, {"reset_checks": 2, "reset_unknowns": 4}),
])
def test_figures_read_back(case, names, figures):
    assert logic.check_log(read(case), names) == figures


@pytest.mark.parametrize("case, names, message", [
    ("logic_no_failures.log", LOGIC, "'failures = N' appears 0 times"),
    ("logic_garbled.log", LOGIC, "cannot read 'failures = x'"),
    ("logic_twice.log", LOGIC, "appears 2 times"),
    ("logic_uncounted.log", LOGIC, "counts no failure"),
    ("logic_fatal.log", LOGIC, "stopped on an error"),
    ("reset_no_checks.log", RESET, "no checks"),
    ("logic_pass.log", RESET, "'reset_checks = N' appears 0 times"),
])
def test_bad_logs_fail(case, names, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.check_log(read(case), names)


@pytest.mark.parametrize("line", ["failures = 1.5", "failures = -1", "failures =", "failures = 2 3"])
def test_figure_must_be_a_count(line):
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.read_figures(f"checks = 5\n{line}\n", ["failures"])


def test_figure_line_is_whole():
    with pytest.raises(logic.BenchError, match="appears 0 times"):
        logic.read_figures("old_failures = 0\nfailures_seen = 0\n", ["failures"])


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "SIGNOFF_DIR" in captured.err

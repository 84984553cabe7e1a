import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import offset_study  # noqa: E402


def write_runs(folder, pairs, where="ff_125_vtap_0.9375"):
    for k, (rising, falling) in enumerate(pairs, start=1):
        run = folder / f"{where}_sample_{k}"
        run.mkdir()
        (run / "post.log").write_text(f"rising_mv = {rising}\nfalling_mv = {falling}\n")


def test_offset_and_hysteresis_apart(tmp_path):
    write_runs(tmp_path, [(3.0, -1.0), (5.0, 1.0), (1.0, -3.0)])
    pairs = offset_study.collect(tmp_path)["ff_125_vtap_0.9375"]
    figures = offset_study.statistics(pairs)
    assert figures["offset_mean_mv"] == pytest.approx(1.0)
    assert figures["offset_sigma_mv"] == pytest.approx(2.0)
    assert figures["offset_rms_mv"] == pytest.approx(np.sqrt((1 + 9 + 1) / 3))
    assert figures["hysteresis_mean_mv"] == pytest.approx(4.0)
    assert figures["rising_mean_mv"] == pytest.approx(3.0)


def test_hysteresis_sign_follows_the_direction(tmp_path):
    write_runs(tmp_path, [(-1.0, 3.0), (1.0, 4.0)])
    figures = offset_study.statistics(offset_study.collect(tmp_path)["ff_125_vtap_0.9375"])
    assert figures["hysteresis_least_mv"] == pytest.approx(-4.0)
    assert figures["hysteresis_greatest_mv"] == pytest.approx(-3.0)


def test_failed_or_garbled_runs_fail(tmp_path):
    write_runs(tmp_path, [(1.0, 0.0), (2.0, 0.0)])
    (tmp_path / "ff_125_vtap_0.9375_sample_2" / "post.log").unlink()
    with pytest.raises(offset_study.StudyError, match="no post.log"):
        offset_study.collect(tmp_path)
    (tmp_path / "ff_125_vtap_0.9375_sample_2" / "post.log").write_text("rising_mv = x\n")
    with pytest.raises(offset_study.StudyError, match="not a number"):
        offset_study.collect(tmp_path)
    assert offset_study.main([str(tmp_path / "none")]) == 1


def test_one_sample_is_not_a_statistic(tmp_path):
    write_runs(tmp_path, [(1.0, 0.0)])
    with pytest.raises(offset_study.StudyError, match="at least two"):
        offset_study.statistics(offset_study.collect(tmp_path)["ff_125_vtap_0.9375"])

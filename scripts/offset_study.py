#!/usr/bin/env python3
"""Offset, hysteresis and their statistics from the up-and-down staircase's mismatch runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
SAMPLE = re.compile(r"(?P<where>.+)_sample_(?P<sample>\d+)")


class StudyError(Exception):
    pass


def read_figures(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise StudyError(f"{path}:{number}: not a NAME = VALUE line")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise StudyError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return figures


def collect(folder, rising="rising_mv", falling="falling_mv"):
    """{where: (rising, falling) arrays over the samples} from the runs under folder."""
    groups = {}
    for run in sorted(Path(folder).iterdir()):
        match = SAMPLE.fullmatch(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "post.log"
        if not log.is_file():
            raise StudyError(f"{run.name}: no post.log, so the run failed")
        figures = read_figures(log)
        if rising not in figures or falling not in figures:
            raise StudyError(f"{run.name}: {rising} or {falling} is missing")
        groups.setdefault(match.group("where"), []).append((figures[rising], figures[falling]))
    if not groups:
        raise StudyError(f"{folder}: no sample runs")
    return {where: np.array(pairs) for where, pairs in groups.items()}


def statistics(pairs):
    """Offset as the middle of the two trip points, hysteresis as their distance."""
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] < 2:
        raise StudyError("statistics need two trip points from at least two samples")
    offset = pairs.mean(axis=1)
    hysteresis = pairs[:, 0] - pairs[:, 1]
    return {
        "samples": pairs.shape[0],
        "offset_sigma_mv": float(offset.std(ddof=1)),
        "offset_mean_mv": float(offset.mean()),
        "offset_rms_mv": float(np.sqrt(np.mean(offset ** 2))),
        "rising_sigma_mv": float(pairs[:, 0].std(ddof=1)),
        "rising_mean_mv": float(pairs[:, 0].mean()),
        "hysteresis_mean_mv": float(hysteresis.mean()),
        "hysteresis_least_mv": float(hysteresis.min()),
        "hysteresis_greatest_mv": float(hysteresis.max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's run folder, holding one folder a sample")
    parser.add_argument("--label", default="", help="printed before each line, for example the corner")
    args = parser.parse_args(argv)
    try:
        groups = collect(args.folder)
        for where, pairs in sorted(groups.items()):
            figures = statistics(pairs)
            text = ", ".join(f"{name}={value:.4g}" for name, value in figures.items())
            print(f"{args.label}{where}: {text}")
    except (StudyError, OSError) as error:
        print(f"offset_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

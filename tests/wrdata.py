"""Synthetic records in the layout that ngspice's wrdata writes (wr_singlescale, wr_vecnames)."""

import numpy as np


def write_wrdata(path, t, columns):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path

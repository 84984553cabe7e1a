"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import re
from decimal import Decimal
from pathlib import Path

import numpy as np

from .wave import MeasurementError, as_time

# Scale in decimal so that 30n reads as the same double as 3.0e-08 in a wrdata file,
# which a window ending at the last time point depends on.
SCALES = {
    suffix: Decimal(10) ** exponent
    for suffix, exponent in {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}.items()
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

# Anything but digits, signs, points, exponents and blanks rules out nan, inf and 1_000
# before float() sees them.
FOREIGN = re.compile(r"[^0-9eE+\-.\s]")


def spice_number(text):
    """Parse a number with an optional SPICE scale suffix (40n, 1.5meg)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = Decimal(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return float(value)


class Record:
    """The columns of one wrdata file, looked up by ngspice vector name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def column(self, name):
        found = [index for index, known in enumerate(self.names) if known.lower() == name.lower()]
        if not found:
            raise MeasurementError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        if len(found) > 1:
            raise MeasurementError(f"{self.path}: column {name!r} appears {len(found)} times")
        return self.data[:, found[0]]

    def value(self, token):
        """A constant if token reads as a number, else the column of that name."""
        try:
            return spice_number(token)
        except ValueError:
            return self.column(token)


def read_lines(path):
    """Lines of a text file, trailing blank lines dropped; a missing or binary file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    return text.rstrip().splitlines()


def read_wrdata(path):
    path = Path(path)
    lines = read_lines(path)
    if not lines:
        raise MeasurementError(f"{path}: the file is empty")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasurementError(f"{path}: the first line is not a header starting with time (set wr_vecnames)")
    body = lines[1:]
    if not body:
        raise MeasurementError(f"{path}: the header has no rows below it")

    rows = []
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            if FOREIGN.search(line):
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasurementError(f"{path}:{row + 2}: a value is out of range")
    try:
        as_time(data[:, 0])
    except MeasurementError as error:
        steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
        where = f":{int(steps[0]) + 3}" if steps.size else ""
        raise MeasurementError(f"{path}{where}: {error}") from None
    return Record(path, names, data)


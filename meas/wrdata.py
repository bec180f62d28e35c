"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class DataError(ValueError):
    pass


def read(path):
    """Return {name: [floats]} from a wrdata file; the first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise DataError(f"{path}: repeated column name in {names}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise DataError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(data, name):
    if name not in data:
        raise DataError(f"no column {name!r}; have {sorted(data)}")
    return data[name]

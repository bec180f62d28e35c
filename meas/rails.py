"""Rail excursions: how far any node goes above the supply or below ground.

Reads an ngspice rawfile (ascii or binary, one transient plot) written with every node saved,
and prints, over a time window, the worst excursion above v(supply) and below ground over all
node voltages, with the node that makes each:

    rail_above_v = 0.05     (max over nodes and time of v(node) - v(supply))
    rail_below_v = 0.12     (max over nodes and time of -v(node))

Device-internal nodes (names with '#') are left out: they are the models' own nodes (gate and
bulk resistor networks), not nets of the circuit.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wrdata import DataError


def read_raw(path):
    """Return (names, array[points, variables]) of the first plot of an ngspice rawfile."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such rawfile")
    blob = path.read_bytes()
    # the header is text up to a 'Binary:' or 'Values:' line; only that part is split into lines
    marks = [at for at in (blob.find(b"\nBinary:\n"), blob.find(b"\nValues:\n")) if at >= 0]
    end = min(marks) + 1 if marks else len(blob)
    names, count, points = [], None, None
    lines = iter(blob[:end].split(b"\n"))
    for line in lines:
        text = line.decode("latin-1").strip()
        key = text.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            count = int(text.split(":", 1)[1])
        elif key == "no. points":
            points = int(text.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise DataError(f"{path}: 'Variables:' before 'No. Variables:'")
            for _ in range(count):
                field = next(lines, b"")
                parts = field.decode("latin-1").split()
                if len(parts) < 3:
                    raise DataError(f"{path}: garbled or missing variable line {field!r}")
                names.append(parts[1])
    if not marks or count is None or points is None or len(names) != count:
        raise DataError(f"{path}: not an ngspice rawfile (no header or no data section)")
    binary = blob.startswith(b"Binary:", end)
    offset = blob.index(b"\n", end) + 1
    if binary:
        if len(blob) - offset < 8 * count * points:
            raise DataError(f"{path}: binary data cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset)
        data = data.reshape(points, count)
    else:
        fields = blob[offset:].decode("latin-1").split()
        if len(fields) < points * (count + 1):
            raise DataError(f"{path}: ascii data cut short")
        try:
            table = np.array([float(v.split(",")[0]) for v in fields[:points * (count + 1)]])
        except ValueError as error:
            raise DataError(f"{path}: {error}") from None
        table = table.reshape(points, count + 1)
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise DataError(f"{path}: ascii point numbers out of order")
        data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: data holds nan or inf")
    return names, data


def excursions(names, data, supply="v(vdd)", start=None, stop=None):
    """(above, above_node, below, below_node) over node voltages between start and stop."""
    lower = [name.lower() for name in names]
    if lower[0] != "time":
        raise DataError(f"the first variable is {names[0]!r}, not time")
    if supply not in lower:
        raise DataError(f"no {supply} in the record")
    time = data[:, 0]
    keep = np.ones(len(time), dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise DataError(f"fewer than two points between {start} and {stop}")
    rail = data[keep, lower.index(supply)]
    nodes = [i for i, name in enumerate(lower)
             if name.startswith("v(") and "#" not in name and name != supply]
    if not nodes:
        raise DataError("no node voltages in the record")
    above, above_node, below, below_node = -np.inf, None, -np.inf, None
    for i in nodes:
        wave = data[keep, i]
        up = float(np.max(wave - rail))
        down = float(np.max(-wave))
        if up > above:
            above, above_node = up, names[i]
        if down > below:
            below, below_node = down, names[i]
    return above, above_node, below, below_node


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--start", type=float, default=None)
    parser.add_argument("--stop", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        names, data = read_raw(args.raw)
        above, above_node, below, below_node = excursions(names, data, args.supply.lower(),
                                                          args.start, args.stop)
    except DataError as error:
        print(f"rails: {error}")
        return 1
    print(f"rail_above_v = {above:.4f}")
    print(f"rail_below_v = {below:.4f}")
    print(f"worst above the supply: {above_node}; worst below ground: {below_node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

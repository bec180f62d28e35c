"""Settling error of int1_cds at the end of phi2 (bench settle)."""

import os
import sys
from pathlib import Path

from meas import wrdata
from meas.wave import falling_edges, rising_edges, value_at
from meas.wrdata import DataError

GUARD = 10e-9        # before the falling edge of ph2e, which opens first
HELD = 100e-9        # before ph2e rises: still in phi1, ahead of the non-overlap gap
MIN_STEP = 0.1       # V; a smaller step means the transfer did not happen
MIN_RATIO = 5        # copy b's phi2 must be this much longer than copy a's


def first_transfer(time, rst, ph2e):
    """Rising and falling time of the first ph2e after the release of rst_r."""
    releases = falling_edges(time, rst, max(rst) / 2)
    if not releases:
        raise DataError("rst_r is never released")
    level = max(ph2e) / 2
    if level < 0.5:
        raise DataError("ph2e never goes high")
    rises = [t for t in rising_edges(time, ph2e, level) if t > releases[0]]
    if not rises:
        raise DataError("no phi2 after release")
    falls = [t for t in falling_edges(time, ph2e, level) if t > rises[0]]
    if not falls:
        raise DataError("the phi2 after release never ends")
    return rises[0], falls[0]


def settle_error(data):
    """Error of copy a at the end of phi2 against copy b, in % of the step, and the values."""
    time = wrdata.column(data, "time")
    rst = wrdata.column(data, "rst")
    rise_a, fall_a = first_transfer(time, rst, wrdata.column(data, "ph2e_a"))
    rise_b, fall_b = first_transfer(time, rst, wrdata.column(data, "ph2e_b"))
    if fall_b - rise_b < MIN_RATIO * (fall_a - rise_a):
        raise DataError("copy b's phi2 is not longer than copy a's")
    x1_a = wrdata.column(data, "x1_a")
    x1_b = wrdata.column(data, "x1_b")
    start = value_at(time, x1_b, rise_b - HELD)
    end_a = value_at(time, x1_a, fall_a - GUARD)
    end_b = value_at(time, x1_b, fall_b - GUARD)
    step = end_b - start
    if abs(step) < MIN_STEP:
        raise DataError(f"x1 step of {step:.4g} V")
    return 100 * abs(end_a - end_b) / abs(step), start, end_a, end_b


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    error, start, end_a, end_b = settle_error(wrdata.read(Path(folder) / "settle.txt"))
    print(f"settle: x1 {start:.6f} V before the transfer, {end_a:.6f} V at the end of phi2, "
          f"{end_b:.6f} V settled")
    print(f"err_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)

"""Common-mode recovery run: the OTA input common mode of int1 at the end of each phi2."""

import argparse
import os
import sys
from pathlib import Path

from meas import wrdata
from meas.wave import falling_edges, value_at

LEAD = 50e-9          # sample this long before phi2 ends
LIMIT = 0.05          # V


def errors(data, first_plus, first_minus):
    """Input common-mode error against VDD/2 at the end of every phi2 of the running clock."""
    time = wrdata.column(data, "time")
    phase = wrdata.column(data, "v(ph2)")
    supply = wrdata.column(data, "v(vdd)")
    plus, minus = wrdata.column(data, first_plus), wrdata.column(data, first_minus)
    edges = falling_edges(time, phase, supply[-1] / 2)
    result = []
    for edge in edges:
        when = edge - LEAD
        if when < time[0]:
            continue
        common = (value_at(time, plus, when) + value_at(time, minus, when)) / 2
        result.append(common - value_at(time, supply, when) / 2)
    if len(result) < 2:
        raise wrdata.DataError(f"phi2 ended only {len(result)} times in the record")
    return result


def recovery(error, limit=LIMIT):
    """Clocks until the error stays within limit for good, or None if it never does."""
    last_out = None
    for index, value in enumerate(error):
        if abs(value) > limit:
            last_out = index
    if last_out is None:
        return 0
    if last_out == len(error) - 1:
        return None
    return last_out + 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None)
    args = parser.parse_args(argv)
    path = args.data or Path(os.environ["SIGNOFF_DIR"]) / "cmrec.txt"
    data = wrdata.read(path)
    status = 0
    for start in ("high", "low"):
        error = errors(data, f"v(x{start}.vgp)", f"v(x{start}.vgn)")
        clocks = recovery(error)
        print(f"start at {start} rail: first error {error[0] * 1e3:.1f} mV, last {error[-1] * 1e3:.2f} mV "
              f"after {len(error)} clocks")
        if clocks is None:
            print(f"error: from the {start} rail the input common mode never came within 50 mV")
            status = 1
        else:
            print(f"recovery_clocks = {clocks}")
        print(f"cm_err_mv = {error[-1] * 1e3:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Count bench: ones counts of the sequencer's windows, checked against y counted from the waveforms."""

import argparse
import math
import os
import sys
from pathlib import Path

from meas import wrdata
from meas.wave import falling_edges, mean, rising_edges, value_at

FIRST_COUNTED = 3      # posedges after the one that drops mod_rst
WINDOW = 128
COUNT_BITS = [f"v(count{bit})" for bit in range(7, -1, -1)]
WIN_BITS = ["v(win1)", "v(win0)"]


def bits_at(time, data, names, when, threshold):
    value = 0
    for name in names:
        value = 2 * value + (value_at(time, wrdata.column(data, name), when) > threshold)
    return value


def logic_threshold(data):
    """Half of vddd at the end of the record, where the digital signals are read."""
    threshold = wrdata.column(data, "v(vddd)")[-1] / 2
    if threshold <= 0.2:
        raise wrdata.DataError(f"vddd is {2 * threshold:g} V at the end of the record")
    return threshold


def first_counted(clock, release):
    """Index of the first counted posedge: FIRST_COUNTED after the one at which mod_rst was dropped."""
    dropped = [index for index, edge in enumerate(clock) if edge <= release]
    if not dropped:
        raise wrdata.DataError("no clock edge before the release of mod_rst")
    return dropped[-1] + FIRST_COUNTED


def last_run(data):
    """(time, threshold, clk's rising crossings, the last release of mod_rst) of a one-window record."""
    time = wrdata.column(data, "time")
    threshold = logic_threshold(data)
    clock = rising_edges(time, wrdata.column(data, "v(clk)"), threshold)
    releases = falling_edges(time, wrdata.column(data, "v(mod_rst)"), threshold)
    if not releases:
        raise wrdata.DataError("mod_rst is never released")
    return time, threshold, clock, releases[-1]


def y_delays(data):
    """Delays of y's changes in a one-window record, in seconds: (run, reset).

    run: each change of y (v(yd) crossing vddd/2 either way) after the last release of mod_rst,
    from the last rising crossing of clk before it, up to the clk fall at which the modulator
    takes mod_rst again. reset: each change after that fall, from the last falling crossing of clk
    before it (the modulator clears y when it takes its reset). The run must hold a change; the
    reset may hold none.
    """
    time, threshold, clock, release = last_run(data)
    falls = falling_edges(time, wrdata.column(data, "v(clk)"), threshold)
    again = [edge for edge in rising_edges(time, wrdata.column(data, "v(mod_rst)"), threshold) if edge > release]
    taken = min([edge for edge in falls if again and edge > again[0]], default=math.inf)
    y = wrdata.column(data, "v(yd)")
    changes = sorted(edge for edge in rising_edges(time, y, threshold) + falling_edges(time, y, threshold)
                     if edge > release)
    run = [change for change in changes if change < taken]
    if not run:
        raise wrdata.DataError("y does not change after the release of mod_rst")
    return _since(run, clock, "rising"), _since([change for change in changes if change >= taken], falls, "falling")


def _since(changes, edges, kind):
    delays = []
    for change in changes:
        before = [edge for edge in edges if edge < change]
        if not before:
            raise wrdata.DataError(f"y changes at {change:g} s with no {kind} clk before it")
        delays.append(change - before[-1])
    return delays


def windows(data, inputs):
    """One dict a window that the sequencer reported with valid.

    inputs maps a window number to its input u (full scale = 1). Each window's y is counted
    over the 128 posedges that start 3 posedges after the one at which mod_rst was dropped.
    """
    time = wrdata.column(data, "time")
    threshold = logic_threshold(data)
    clock = rising_edges(time, wrdata.column(data, "v(clk)"), threshold)
    if len(clock) < WINDOW + FIRST_COUNTED + 2:
        raise wrdata.DataError(f"only {len(clock)} clock edges in the record")
    releases = falling_edges(time, wrdata.column(data, "v(mod_rst)"), threshold)
    y = wrdata.column(data, "v(yd)")
    valid = wrdata.column(data, "v(valid)")
    supply = wrdata.column(data, "i(vsupply)")

    results = []
    previous_valid = False
    for index, edge in enumerate(clock):
        now_valid = value_at(time, valid, edge) > threshold
        if now_valid and not previous_valid:
            results.append(_window(time, data, clock, index, releases, y, supply, threshold, inputs))
        previous_valid = now_valid
    if not results:
        raise wrdata.DataError("the sequencer reported no window (valid never rose)")
    return results


def _window(time, data, clock, index, releases, y, supply, threshold, inputs):
    edge = clock[index]
    reported = bits_at(time, data, COUNT_BITS, edge, threshold)
    number = bits_at(time, data, WIN_BITS, edge, threshold)
    if number not in inputs:
        raise wrdata.DataError(f"window {number} has no input given")
    before = [release for release in releases if release < edge]
    if not before:
        raise wrdata.DataError(f"window {number}: no mod_rst release before its valid")
    first = first_counted(clock, before[-1])
    last = first + WINDOW - 1
    if last >= index:
        raise wrdata.DataError(f"window {number}: valid came before its 128th decision")
    ones = sum(value_at(time, y, clock[k]) > threshold for k in range(first, last + 1))
    current = mean(time, supply, clock[first], clock[last])
    ideal = 64 * (1 + inputs[number])
    return {
        "window": number,
        "count": reported,
        "counted": ones,
        "ideal": ideal,
        "error": reported - ideal,
        "idd_ua": -current * 1e6,
    }


def selected_window(data):
    """The window the deck asked for, written as the voltage of v(wsel)."""
    level = wrdata.column(data, "v(wsel)")[-1]
    number = round(level)
    if abs(level - number) > 0.01 or number not in (0, 1, 2, 3):
        raise wrdata.DataError(f"v(wsel) = {level:g} names no window")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/count.txt)")
    parser.add_argument("--input", action="append", default=[], metavar="WIN=U",
                        help="input of a window as a share of full scale, e.g. 3=0.25")
    args = parser.parse_args(argv)
    inputs = {0: 0.0, 1: 0.5, 2: -0.5}
    for item in args.input:
        number, value = item.split("=")
        inputs[int(number)] = float(value)
    path = args.data or Path(os.environ["SIGNOFF_DIR"]) / "count.txt"

    data = wrdata.read(path)
    asked = selected_window(data)
    results = windows(data, inputs)
    failed = False
    for result in results:
        print(f"window {result['window']}: sequencer count {result['count']}, counted in ngspice "
              f"{result['counted']}, ideal {result['ideal']:g}")
        if result["count"] != result["counted"]:
            print(f"error: window {result['window']}: the sequencer's count differs from y counted in ngspice")
            failed = True
    if [result["window"] for result in results] != [asked]:
        print(f"error: windows reported {[r['window'] for r in results]}, the run asked for window {asked}")
        failed = True
    if failed:
        return 1
    result, = results
    print(f"err_counts = {result['error']:g}")
    print(f"idd_ua = {result['idd_ua']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Synthetic wrdata records with known answers for the measurement tests."""

PERIOD = 4e-6
EDGE = 5e-9


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def count_record(path, windows, vddd=1.2, clocks=None, supply_ua=50.0, late=0.3e-6, asked=None, y_late=None,
                 reset=None):
    """A count-bench record.

    windows: list of dicts with keys release (posedge index k at which mod_rst is dropped),
    ones (set of posedge indices at which y is high), number, count (what the sequencer reports),
    valid (posedge index after which valid is high for one clock). asked is the window the deck
    selects (v(wsel)); by default the first window's number.
    Digital outputs change `late` after a posedge; y is sampled at the posedges. y_late(k), where
    given, is when y changes after posedge k instead (its edge crosses vddd/2 EDGE/2 later).
    reset = (k, delay), where given, sets mod_rst again after posedge k until the end, and y is
    cleared `delay` after the clk fall of that period (crossing vddd/2 EDGE/2 later).
    """
    clocks = clocks or max(window["valid"] for window in windows) + 4
    high_y = set().union(*(window["ones"] for window in windows))
    times, columns = [], {name: [] for name in
                          ["v(clk)", "v(vddd)", "v(mod_rst)", "v(yd)", "v(valid)",
                           *[f"v(count{bit})" for bit in range(7, -1, -1)], "v(win1)", "v(win0)",
                           "v(wsel)", "i(vsupply)"]}
    asked = windows[0]["number"] if asked is None else asked

    def state(k):
        """Outputs held from just after posedge k to just after posedge k+1."""
        rst = any(w["release"] - 8 <= k < w["release"] for w in windows) or (reset is not None and k >= reset[0])
        shown = [w for w in windows if w["valid"] <= k]
        last = shown[-1] if shown else {"count": 0, "number": 0}
        valid = any(w["valid"] == k for w in windows)
        return rst, valid, last["count"], last["number"]

    for k in range(clocks):
        start = k * PERIOD
        late_y = late if y_late is None else y_late(k)
        points = sorted({start - EDGE / 2, start + EDGE / 2, start + late, start + late + EDGE,
                         start + late_y, start + late_y + EDGE,
                         start + PERIOD / 2 - EDGE / 2, start + PERIOD / 2 + EDGE / 2})
        if reset is not None and k == reset[0]:
            points = sorted({*points, start + PERIOD / 2 + reset[1], start + PERIOD / 2 + reset[1] + EDGE})
        cleared = None if reset is None else reset[0] * PERIOD + PERIOD / 2 + reset[1] + EDGE
        for when in points:
            if when < 0:
                continue
            phase = when - start
            clk = 1.0 if EDGE / 2 - 1e-15 <= phase < PERIOD / 2 else 0.0
            if phase < 0:
                clk = 0.0
            # a point written at start + late + EDGE is after the change, whatever the rounding
            settled = phase >= late + EDGE - 1e-15
            rst, valid, count, number = state(k if settled else k - 1)
            # y as sampled at posedge k was set after posedge k-1
            y = 1.0 if (k + (1 if phase >= late_y + EDGE - 1e-15 else 0)) in high_y else 0.0
            if cleared is not None and when >= cleared - 1e-15:
                y = 0.0
            times.append(when)
            columns["v(clk)"].append(clk * vddd)
            columns["v(vddd)"].append(vddd)
            columns["v(mod_rst)"].append(vddd if rst else 0.0)
            columns["v(yd)"].append(vddd * y)
            columns["v(valid)"].append(vddd if valid else 0.0)
            for bit in range(8):
                columns[f"v(count{bit})"].append(vddd * ((count >> bit) & 1))
            columns["v(win1)"].append(vddd * ((number >> 1) & 1))
            columns["v(win0)"].append(vddd * (number & 1))
            columns["v(wsel)"].append(float(asked))
            columns["i(vsupply)"].append(-supply_ua * 1e-6)
    write(path, {"time": times, **columns})

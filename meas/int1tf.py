"""Transfer of int1_cds: x1 step per clock against the input (bench int1tf).

Each level starts from a release of rst_r. x1 is read at a fixed point of every phi1 from
the release until rst_r is high again. The first transfer after the release is left out:
until a phi2 has run, x1 shows what Chold held through the reset, not Cint's charge. The
transfers after it must be even in number with balanced DAC decisions, so that their mean
step per clock is the input's part alone. A straight line through the mean steps against
vip - vin gives the gain (against the designed b1 = a1 = Cin1/Cint1), the offset and the
bow, the largest distance of a level from that line.
"""

import argparse
import os
import sys
from pathlib import Path

from meas import wrdata
from meas.wave import falling_edges, rising_edges, value_at
from meas.wrdata import DataError

B1 = 0.2                # Cin1 / Cint1 = 4 Cu / 20 Cu, the designed a1 = b1
SAMPLE_DELAY = 1.75e-6  # after the rising edge of ph1, late in the held phase
PRIME = 1               # transfers after the release that are left out
EARLY = 100e-9          # rst_r falls just after ph1 rises
HELD = 1e-3             # V: the input may move this much within a level
MIN_LEVELS = 3
MIN_SPAN = 0.5          # of full scale, between the lowest and highest level
MIN_VDD = 1.0


class Level:
    def __init__(self, release, vid, vdd, x1, decisions):
        self.release = release
        self.vid = vid                  # vip - vin, V
        self.vdd = vdd
        self.x1 = x1                    # x1 in the phi1 after the left-out transfers, V
        self.decisions = decisions      # +1 for y high in each measured transfer
        self.transfers = len(x1) - 1
        self.step = (x1[-1] - x1[0]) / self.transfers

    @property
    def u(self):
        return self.vid / self.vdd


def levels(data):
    """The levels of a record, in time order."""
    time = wrdata.column(data, "time")
    rst = wrdata.column(data, "rst")
    ph1 = wrdata.column(data, "ph1")
    x1 = wrdata.column(data, "x1")
    vid = wrdata.column(data, "vid")
    vdd = wrdata.column(data, "vsup")
    y = wrdata.column(data, "y")
    top = max(vdd)
    if top < MIN_VDD:
        raise DataError(f"the supply never exceeds {MIN_VDD} V")
    if max(ph1) < top / 2:
        raise DataError("ph1 never goes high")
    if max(rst) < top / 2:
        raise DataError("rst_r never goes high")
    releases = falling_edges(time, rst, top / 2)
    if not releases:
        raise DataError("rst_r is never released")
    rises = rising_edges(time, ph1, top / 2)
    falls = falling_edges(time, ph1, top / 2)

    result = []
    for release in releases:
        reads, ends = [], []
        for rise in (t for t in rises if t >= release - EARLY):
            when = rise + SAMPLE_DELAY
            if when > time[-1] or value_at(time, rst, when) > top / 2:
                break
            following = [t for t in falls if t > rise]
            if not following or following[0] <= when:
                raise DataError(f"phi1 from {rise:g} s ends before its reading")
            reads.append(when)
            ends.append(following[0])
        transfers = len(reads) - 1 - PRIME
        if transfers < 2 or transfers % 2:
            raise DataError(f"level released at {release:g} s: {max(transfers, 0)} transfers "
                            f"after the first {PRIME}, need an even number of at least 2")
        reads, ends = reads[PRIME:], ends[PRIME:]
        decisions = []
        for index in range(transfers):
            nexts = [t for t in rises if t > ends[index]]
            middle = (ends[index] + nexts[0]) / 2
            high = value_at(time, y, middle) > value_at(time, vdd, middle) / 2
            decisions.append(1 if high else -1)
        if sum(decisions) != 0:
            raise DataError(f"level released at {release:g} s: decisions {decisions} "
                            "do not cancel")
        inputs = [value_at(time, vid, when) for when in reads]
        if max(inputs) - min(inputs) > HELD:
            raise DataError(f"level released at {release:g} s: the input moves by "
                            f"{(max(inputs) - min(inputs)) * 1e3:.3g} mV")
        supply = sum(value_at(time, vdd, when) for when in reads) / len(reads)
        if supply < MIN_VDD:
            raise DataError(f"level released at {release:g} s: supply {supply:.3g} V")
        result.append(Level(release, sum(inputs) / len(inputs), supply,
                            [value_at(time, x1, when) for when in reads], decisions))
    return result


def fit(found):
    """Least-squares line step = gain * vid + intercept over the levels."""
    if len(found) < MIN_LEVELS:
        raise DataError(f"{len(found)} levels, need {MIN_LEVELS}")
    us = [level.u for level in found]
    if max(us) - min(us) < MIN_SPAN:
        raise DataError(f"levels span {max(us) - min(us):.3g} of full scale, "
                        f"need {MIN_SPAN}")
    xs = [level.vid for level in found]
    ys = [level.step for level in found]
    count = len(xs)
    mx, my = sum(xs) / count, sum(ys) / count
    sxx = sum((x - mx) ** 2 for x in xs)
    gain = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    intercept = my - gain * mx
    if not gain > 0:
        raise DataError(f"x1 does not rise with the input: slope {gain:.4g}")
    residuals = [y - (gain * x + intercept) for x, y in zip(xs, ys)]
    return gain, intercept, residuals


def figures(found):
    """gain_err_pct, offset_mv (input), bow_mv (input), bow_x1_mv (x1 per clock); residuals; slope."""
    gain, intercept, residuals = fit(found)
    worst = max(abs(value) for value in residuals)
    return {
        "gain_err_pct": 100 * (gain / B1 - 1),
        "offset_mv": 1e3 * intercept / gain,
        "bow_mv": 1e3 * worst / gain,
        "bow_x1_mv": 1e3 * worst,
    }, residuals, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", default=None, help="wrdata file (default $SIGNOFF_DIR/int1tf.txt)")
    args = parser.parse_args(argv)
    if args.data:
        path = Path(args.data)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise DataError("SIGNOFF_DIR is not set and no --data given")
        path = Path(folder) / "int1tf.txt"
    found = levels(wrdata.read(path))
    values, residuals, gain = figures(found)
    for level, residual in sorted(zip(found, residuals), key=lambda pair: pair[0].u):
        print(f"int1tf: u = {level.u:+.4f}, vid = {level.vid:+.5f} V, {level.transfers} transfers, "
              f"step {level.step * 1e3:+.4f} mV a clock, off the line by {residual * 1e3:+.4f} mV "
              f"({residual / gain * 1e3:+.4f} mV at the input)")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DataError as error:
        print(f"int1tf: {error}", file=sys.stderr)
        sys.exit(1)

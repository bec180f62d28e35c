"""Input offset of int1_cds from the drift of x1 (bench offset)."""

import os
import sys
from pathlib import Path

from meas import wrdata
from meas.wave import falling_edges, rising_edges, value_at
from meas.wrdata import DataError

CINT_OVER_CIN = 5.0        # Cint1 = 20 Cu, Cin1 = 4 Cu
SAMPLE_DELAY = 1.75e-6     # after the rising edge of ph1, late in the held phase
FIRST, LAST = 4, 12        # cycles after release whose means are compared: on 87 runs of the
                           # bench to cycle 23 the offset from cycles 4 and 12 lay within
                           # 0.010 mV of that from 4 and 20 (rms 0.0025, mean 0.0001)
PERIOD = 4                 # clocks of the DAC pattern 0110, over which x1 returns


def samples(data):
    """x1 at a fixed point of every phi1 from the release on; index k = transfers done."""
    time = wrdata.column(data, "time")
    rst = wrdata.column(data, "rst")
    ph1 = wrdata.column(data, "ph1")
    x1 = wrdata.column(data, "x1")
    level = max(ph1) / 2
    if level < 0.5:
        raise DataError("ph1 never goes high")
    releases = falling_edges(time, rst, max(rst) / 2)
    if not releases:
        raise DataError("rst_r is never released")
    release = releases[0]
    rises = [t for t in rising_edges(time, ph1, level) if t >= release - 100e-9]
    falls = falling_edges(time, ph1, level)
    result = []
    for rise in rises:
        when = rise + SAMPLE_DELAY
        following = [t for t in falls if t > rise]
        if (following and following[0] <= when) or time[-1] < when:
            break
        result.append(value_at(time, x1, when))
    if len(result) < LAST + PERIOD:
        raise DataError(f"{len(result)} phi1 samples after release, need {LAST + PERIOD}")
    return result


def pattern_mean(x, start):
    if len(x) < start + PERIOD:
        raise DataError(f"no x1 samples for cycles {start} to {start + PERIOD - 1}")
    return sum(x[start:start + PERIOD]) / PERIOD


def offset_mv(x):
    """Offset at the modulator input in mV, from x1 samples; positive acts as vip > vin."""
    drift = (pattern_mean(x, LAST) - pattern_mean(x, FIRST)) / (LAST - FIRST)
    return drift * CINT_OVER_CIN * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    x = samples(wrdata.read(Path(folder) / "offset.txt"))
    print(f"offset: x1 first sample {x[0]:.6f} V, last {x[-1]:.6f} V, {len(x)} samples")
    print(f"offset: mean of x1 {pattern_mean(x, FIRST):.6f} V from cycle {FIRST}, "
          f"{pattern_mean(x, LAST):.6f} V from cycle {LAST}")
    print(f"vos_mv = {offset_mv(x):.6g}")


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)

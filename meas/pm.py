"""Phase margin of loop gains written by the pm benches as NAME_re and NAME_im columns."""

import argparse
import cmath
import math
import os
from pathlib import Path

from meas import wrdata

IN_BAND_PHASE_LIMIT_DEG = 45.0   # at the peak of |T| the loop must be negative feedback


def unwrapped_phase_deg(values, start):
    """Phases in degrees, continuous in both directions from index start, which keeps its principal value."""
    principal = [math.degrees(cmath.phase(value)) for value in values]
    phases = list(principal)
    for step in (1, -1):
        k = start + step
        while 0 <= k < len(values):
            phase = principal[k]
            while phase - phases[k - step] > 180.0:
                phase -= 360.0
            while phase - phases[k - step] < -180.0:
                phase += 360.0
            phases[k] = phase
            k += step
    return phases


def margin(frequency, gain):
    """Worst phase margin over the unity-gain crossings of one loop gain T (closed loop 1/(1 + T)).

    The phase is taken as 0 near the peak of |T|, so a crossing below the band (a loop gain with a
    zero at DC) counts its lead the same way as a crossing above the band counts its lag.
    Returns (pm_deg, crossing_hz, peak_gain).
    """
    if len(frequency) != len(gain) or len(frequency) < 3:
        raise wrdata.DataError("loop gain needs at least three points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise wrdata.DataError("frequencies must rise")
    magnitude = [abs(value) for value in gain]
    peak = max(range(len(gain)), key=lambda k: magnitude[k])
    if magnitude[peak] <= 1.0:
        raise wrdata.DataError(f"|T| peaks at {magnitude[peak]:.3g}: no gain to cross")
    phase = unwrapped_phase_deg(gain, peak)
    if abs(phase[peak]) > IN_BAND_PHASE_LIMIT_DEG:
        raise wrdata.DataError(f"T has phase {phase[peak]:.1f} deg at its peak, {frequency[peak]:g} Hz: "
                               "not negative feedback")
    if magnitude[-1] >= 1.0:
        raise wrdata.DataError(f"|T| never falls to 1 below {frequency[-1]:g} Hz")
    worst = None
    for k in range(len(gain) - 1):
        above, below = magnitude[k] - 1.0, magnitude[k + 1] - 1.0
        if above == 0.0 or above * below < 0.0:
            low, high = math.log(magnitude[k]), math.log(magnitude[k + 1])
            share = low / (low - high)
            crossing = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
            pm = 180.0 - abs(phase[k] + share * (phase[k + 1] - phase[k]))
            if worst is None or pm < worst[0]:
                worst = (pm, crossing)
    return worst[0], worst[1], magnitude[peak]


def loops(data):
    """{name: complex loop gain list} for every NAME_re column that has its NAME_im."""
    names = sorted(name[:-3] for name in data if name.endswith("_re"))
    if not names:
        raise wrdata.DataError(f"no loop-gain columns in {sorted(data)}")
    return {name: [complex(re, im) for re, im in zip(wrdata.column(data, name + "_re"),
                                                     wrdata.column(data, name + "_im"))]
            for name in names}


def report(path):
    data = wrdata.read(path)
    frequency = wrdata.column(data, "frequency")
    lines = []
    for name, gain in loops(data).items():
        pm, crossing, peak_gain = margin(frequency, gain)
        lines.append(f"{name}: worst unity-gain crossing at {crossing / 1e6:.3f} MHz, "
                     f"peak |T| {20 * math.log10(peak_gain):.1f} dB")
        lines.append(f"pm_deg = {pm:.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="loop.txt", help="wrdata file in $SIGNOFF_DIR")
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.file
    for line in report(path):
        print(line)


if __name__ == "__main__":
    main()

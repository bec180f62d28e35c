"""Phase margin of the loop gains that the pm benches write.

Two kinds of record, told apart by their scale column:

- frequency: an .ac bench writes each loop gain T as NAME_re and NAME_im columns.
- time: a transient bench holds a clock phase and injects a multi-tone at the loop break: first a
  differential voltage in series with the break (where column NAME_win is 1), then a differential
  current into the drive side of the break (where NAME_win is 2). Shared columns: v_drive and v_return,
  the differential voltages on the drive and the return side of the break; i_inject, the injected
  differential current; i_back, the part of it that flows through the series source into the return
  side; out_cm_err, the common mode of the return side less vcm. Each window spans a whole number of
  periods of every tone. Tian's double injection gives T from the two:
  Tv = -V_return/V_drive, Ti = I_back/(I_inject - I_back), T = (Tv Ti - 1)/(Tv + Ti + 2).

Prints, for every loop, its worst unity-gain crossing and `pm_deg = number`.
"""

import argparse
import cmath
import math
import os
from pathlib import Path

from meas import wrdata
from meas.wave import mean

IN_BAND_PHASE_LIMIT_DEG = 45.0   # at the peak of |T| the loop must be negative feedback
TONE_PEAK_PHASE_DEG = -90.0      # the tones lie above the dominant pole, where a negative loop lags 90 deg
FFT_POINTS = 4096                # uniform samples a window, interpolated from the simulator's time points
TONE_LEVEL = 0.25                # a voltage tone is a bin with at least this share of the strongest bin
TONE_FLOOR = 1e-3                # each current tone carries at least this share of the largest one
MIN_TONES = 8
SAMPLES_PER_PERIOD = 10          # simulator time points a period of the highest tone, at least
MAX_CM_ERROR_V = 0.2             # return-side common mode against vcm, as the CMFB holds it
MAX_DIFFERENTIAL_V = 0.4         # the held state sits near zero differential output
MAX_LENGTH_MISMATCH = 1e-6       # the two windows of a loop have the same length
MARKER_TOLERANCE = 1e-6          # a window marker inside its window is its code to this much
MAX_LEAK = 0.01                  # stimulus between its tones, against its smallest tone: whole periods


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


def margin(frequency, gain, peak_phase_deg=0.0):
    """Worst phase margin over the unity-gain crossings of one loop gain T (closed loop 1/(1 + T)).

    The phase is taken as peak_phase_deg near the peak of |T|: 0 where the record reaches down into the
    flat part of |T|, -90 where it starts above the dominant pole. A crossing below the band (a loop gain
    with a zero at DC) counts its lead the same way as a crossing above the band counts its lag.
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
    if abs(phase[peak] - peak_phase_deg) > IN_BAND_PHASE_LIMIT_DEG:
        raise wrdata.DataError(f"T has phase {phase[peak]:.1f} deg at its peak, {frequency[peak]:g} Hz, "
                               f"not near {peak_phase_deg:g} deg: not negative feedback")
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


# ---- transient records: tones at a held loop break ----

def fft(values):
    """Discrete Fourier transform sum_n x[n] exp(-2 pi j k n / N) of a list whose length is a power of two."""
    count = len(values)
    if count & (count - 1):
        raise ValueError("FFT length must be a power of two")
    bits = count.bit_length() - 1
    result = [0j] * count
    for index, value in enumerate(values):
        result[int(format(index, f"0{bits}b")[::-1], 2) if bits else 0] = complex(value)
    size = 2
    while size <= count:
        step = cmath.exp(-2j * math.pi / size)
        for start in range(0, count, size):
            twiddle = 1 + 0j
            for k in range(size // 2):
                even, odd = result[start + k], twiddle * result[start + k + size // 2]
                result[start + k], result[start + k + size // 2] = even + odd, even - odd
                twiddle *= step
        size *= 2
    return result


def window(time, marker, code, name):
    """(first, last) index of the one unbroken run of samples where marker is code.

    The deck ramps its marker between codes outside the windows, so only whole codes count.
    """
    inside = [k for k, value in enumerate(marker) if abs(value - code) < MARKER_TOLERANCE]
    if not inside:
        raise wrdata.DataError(f"{name}: no window {code}")
    first, last = inside[0], inside[-1]
    if last - first + 1 != len(inside):
        raise wrdata.DataError(f"{name}: window {code} is broken into pieces")
    if not time[last] > time[first]:
        raise wrdata.DataError(f"{name}: window {code} has no length")
    return first, last


def uniform(time, wave, first, last, points=FFT_POINTS):
    """points + 1 samples of wave, linearly interpolated, evenly from time[first] to time[last]."""
    start, stop = time[first], time[last]
    samples, k = [], first
    for n in range(points + 1):
        when = start + (stop - start) * n / points
        while k + 1 < last and time[k + 1] <= when:
            k += 1
        span = time[k + 1] - time[k]
        share = 0.0 if span <= 0 else min(1.0, max(0.0, (when - time[k]) / span))
        samples.append(wave[k] + share * (wave[k + 1] - wave[k]))
    return samples


def spectrum(samples):
    """Complex amplitudes of bins 0 .. N/2 of N + 1 samples spanning one period, drift removed.

    The line through the first and last sample is subtracted: a periodic wave has equal ends, so this
    takes out a linear drift of the held state and nothing else.
    """
    points = len(samples) - 1
    drift = samples[-1] - samples[0]
    flat = [value - drift * n / points for n, value in enumerate(samples[:-1])]
    return [2 * value / points for value in fft(flat)[:points // 2 + 1]]


def tian(tv, ti):
    """Loop gain from the voltage and the current return ratios of one break."""
    return (tv * ti - 1) / (tv + ti + 2)


def tone_loop(data, name):
    """(frequency list, T list, notes) of loop name from its two tone windows."""
    time = wrdata.column(data, "time")
    marker = wrdata.column(data, name + "_win")
    drive, back = wrdata.column(data, "v_drive"), wrdata.column(data, "v_return")
    injected, returned = wrdata.column(data, "i_inject"), wrdata.column(data, "i_back")
    cm_error = wrdata.column(data, "out_cm_err")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise wrdata.DataError("time must rise")

    v_first, v_last = window(time, marker, 1, name)
    i_first, i_last = window(time, marker, 2, name)
    length = time[v_last] - time[v_first]
    if abs(time[i_last] - time[i_first] - length) > MAX_LENGTH_MISMATCH * length:
        raise wrdata.DataError(f"{name}: the voltage and current windows differ in length")
    notes = []
    for label, first, last in (("voltage", v_first, v_last), ("current", i_first, i_last)):
        cm = mean(time, cm_error, time[first], time[last])
        differential = mean(time, back, time[first], time[last])
        if abs(cm) > MAX_CM_ERROR_V:
            raise wrdata.DataError(f"{name}, {label} window: output common mode {cm * 1e3:.0f} mV from vcm")
        if abs(differential) > MAX_DIFFERENTIAL_V:
            raise wrdata.DataError(f"{name}, {label} window: differential output {differential * 1e3:.0f} mV")
        notes.append(f"{label} window {time[first] * 1e6:.3f} to {time[last] * 1e6:.3f} us: output CM "
                     f"{cm * 1e3:+.1f} mV from vcm, differential {differential * 1e3:+.1f} mV")

    def amplitudes(wave, first, last):
        return spectrum(uniform(time, wave, first, last))

    d = amplitudes(drive, v_first, v_last)
    r = amplitudes(back, v_first, v_last)
    stimulus = [dk - rk for dk, rk in zip(d, r)]
    strongest = max(abs(value) for value in stimulus[1:])
    if strongest <= 0:
        raise wrdata.DataError(f"{name}: no voltage tones")
    bins = [k for k in range(1, len(stimulus)) if abs(stimulus[k]) >= TONE_LEVEL * strongest]
    if len(bins) < MIN_TONES:
        raise wrdata.DataError(f"{name}: {len(bins)} voltage tones, at least {MIN_TONES} needed")
    for first, last in ((v_first, v_last), (i_first, i_last)):
        if last - first < SAMPLES_PER_PERIOD * bins[-1]:
            raise wrdata.DataError(f"{name}: {last - first} time points a window for tones up to bin "
                                   f"{bins[-1]}: the simulator's step is too coarse")
    i_in = amplitudes(injected, i_first, i_last)
    i_back = amplitudes(returned, i_first, i_last)
    largest = max(abs(i_in[k]) for k in bins)
    if largest <= 0 or any(abs(i_in[k]) < TONE_FLOOR * largest for k in bins):
        raise wrdata.DataError(f"{name}: the current window lacks some of the voltage window's tones")
    for label, wave in (("voltage", stimulus), ("current", i_in)):
        smallest = min(abs(wave[k]) for k in bins)
        leak = max(abs(wave[k]) for k in range(1, bins[-1]) if k not in bins)
        if leak > MAX_LEAK * smallest:
            raise wrdata.DataError(f"{name}: the {label} stimulus leaks {leak / smallest:.2g} of its smallest "
                                   "tone between the tones: the window is not a whole number of periods")
    frequency, gain = [], []
    for k in bins:
        tv = -r[k] / d[k]
        ti = i_back[k] / (i_in[k] - i_back[k])
        frequency.append(k / length)
        gain.append(tian(tv, ti))
    notes.append(f"{len(bins)} tones from {frequency[0] / 1e6:.3f} to {frequency[-1] / 1e6:.3f} MHz")
    return frequency, gain, notes


def tone_loops(data):
    names = sorted(name[:-4] for name in data if name.endswith("_win"))
    if not names:
        raise wrdata.DataError(f"no loop windows (NAME_win) in {sorted(data)}")
    return {name: tone_loop(data, name) for name in names}


def report(path):
    data = wrdata.read(path)
    lines = []
    if "time" in data:
        for name, (frequency, gain, notes) in tone_loops(data).items():
            pm, crossing, peak_gain = margin(frequency, gain, TONE_PEAK_PHASE_DEG)
            lines.extend(f"{name}: {note}" for note in notes)
            lines.append(f"{name}: worst unity-gain crossing at {crossing / 1e6:.3f} MHz, "
                         f"|T| {20 * math.log10(peak_gain):.1f} dB at {frequency[0] / 1e6:.3f} MHz")
            lines.append(f"pm_deg = {pm:.2f}")
        return lines
    frequency = wrdata.column(data, "frequency")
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

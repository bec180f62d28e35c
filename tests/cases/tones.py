"""Synthetic transient pm records: a loop broken at one point, tones injected as a held bench does.

The loop is a transconductance G(s) from the drive side d of the break into the return side r, with
admittance Yd on d and Yr on r (the OTA's output), so its loop gain is T = G/(Yd + Yr). A voltage vs in
series (v_d - v_r = vs) gives v_d = vs Yr/(Yd + Yr + G); a current i into d with the break shorted gives
v = i/(Yd + Yr + G) and a current (G + Yr) v through the short into r.
"""

import cmath
import math
import random

from tests.cases.records import write

F0 = 400e3
WINDOW = 1 / F0
BINS = [1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 17, 21, 26, 32, 40, 50, 62, 80, 100]
CD = 3e-12          # drive-side load
CR = 0.3e-12        # return-side (OTA output) capacitance
RO = 2e6            # return-side (OTA output) resistance
GM = 2 * math.pi * 5e6 * (CD + CR)   # crossing near 5 MHz


def admittances(f, pole2, gm=GM):
    s = 2j * math.pi * f
    return s * CD, 1 / RO + s * CR, gm / (1 + s / (2 * math.pi * pole2))


def loop_gain(f, pole2, gm=GM):
    yd, yr, g = admittances(f, pole2, gm)
    return g / (yd + yr)


def exact_margin(pole2, gm=GM):
    low, high = 1e5, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, pole2, gm)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    return 180 - abs(math.degrees(cmath.phase(loop_gain(crossing, pole2, gm)))), crossing


def responses(pole2, gm=GM, amplitude=2e-3, current=50e-9):
    """Per tone: (k, vs, v_drive, v_return, i_inject, i_back) as complex amplitudes."""
    rng = random.Random(3)
    rows = []
    for k in BINS:
        yd, yr, g = admittances(k * F0, pole2, gm)
        vs = cmath.rect(amplitude, rng.uniform(0, 2 * math.pi))
        vd = vs * yr / (yd + yr + g)
        ii = cmath.rect(current * max(k, 10) / 10, rng.uniform(0, 2 * math.pi))
        v = ii / (yd + yr + g)
        rows.append((k, vd, vd - vs, ii, (g + yr) * v))
    return rows


def wave(tones, index, t):
    return sum((row[index] * cmath.exp(2j * math.pi * row[0] * F0 * t)).real for row in tones)


def record(path, loops, step=2e-9, cm_error=0.02, differential=3e-3, drift=1e-6 / 1e-6,
           current_drift=0.05e-9 / 1e-6, windows=None, drop=None, coarse=1.0):
    """Write a pm record with one pair of windows a loop.

    loops: {name: (pole2 or None, start)}: voltage window from start, current window 1 us after it
    ends, each WINDOW long; pole2 None gives a loop of the opposite sign. windows overrides the
    (voltage, current) window spans of a loop by name. drop leaves a column out.
    """
    spans = {}
    for name, (pole2, start) in loops.items():
        spans[name] = (windows or {}).get(name, ((start, start + WINDOW),
                                                 (start + WINDOW + 1e-6, start + 2 * WINDOW + 1e-6)))
    edges = sorted({edge for pair in spans.values() for span in pair for edge in span})
    stop = edges[-1] + 1e-6
    rng = random.Random(5)
    times, t = [], 0.0
    while t < stop:
        times.append(t)
        t += step * coarse * rng.uniform(0.6, 1.4)
    times = sorted(set(times) | set(edges))
    tones = {name: responses(pole2 if pole2 else 1e12, GM if pole2 else -GM)
             for name, (pole2, _) in loops.items()}

    columns = {name: [] for name in ["time", "v_drive", "v_return", "i_inject", "i_back", "out_cm_err"]}
    for name in loops:
        columns[name + "_win"] = []
    for t in times:
        vd = vr = differential + drift * t
        ii, ib = 0.0, 0.1e-9 + current_drift * t
        for name, ((v_start, v_stop), (i_start, i_stop)) in spans.items():
            if v_start <= t <= v_stop:
                vd += wave(tones[name], 1, t)
                vr += wave(tones[name], 2, t)
            if i_start <= t <= i_stop:
                ii += wave(tones[name], 3, t)
                ib += wave(tones[name], 4, t)
        columns["time"].append(t)
        columns["v_drive"].append(vd)
        columns["v_return"].append(vr)
        columns["i_inject"].append(ii)
        columns["i_back"].append(ib)
        columns["out_cm_err"].append(cm_error)
        for name, ((v_start, v_stop), (i_start, i_stop)) in spans.items():
            marker = 0.0
            if v_start <= t <= v_stop:
                marker = 1.0
            elif i_start <= t <= i_stop:
                marker = 2.0
            elif v_start - 1e-9 < t < v_start or v_stop < t < v_stop + 1e-9:
                marker = 0.5
            columns[name + "_win"].append(marker)
    if drop:
        del columns[drop]
    write(path, columns)

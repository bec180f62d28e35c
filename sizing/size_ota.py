#!/usr/bin/env python3
"""Sizes of ota_fc and bias from the gm/ID tables and the current, gain and bandwidth budgets."""

import argparse
import csv
import math
from pathlib import Path

# budgets (int1 OTA, tt unless noted)
IBIAS1 = 2e-6             # from the bias block
TAIL_RATIO = 10           # tail = 10 x ibias
BRANCH = 8e-6             # cascode branch, about I_T/2 so neither side cuts off when slewing
LOAD_PHI2 = 5e-12         # per side in phi2
BETA_PHI2 = 0.68          # Cint1 5p over the n0 island, Ccds 2p over vg strays
GBW_BETA_MIN = 1.5e6      # at slow
SLEW_CHARGE = 5.6e-12     # C per side moved in the worst transfer
A0_MIN_DB = 70.0
SLOW_BIAS_RATIO = 0.66    # beta multiplier current, slow over tt (bias bench)
BOLTZMANN_OVER_Q = 8.617e-5

# (name, device, L in um, current per device, target gm/ID)
CHOICES = [
    ("input pair XM1/XM2", "nmos", 1.0, TAIL_RATIO * IBIAS1 / 2, 15.0),
    ("folding sources XMP1/XMP2", "pmos", 2.0, TAIL_RATIO * IBIAS1 / 2 + BRANCH, 7.5),
    ("PMOS cascodes XMPC1/XMPC2", "pmos", 1.0, BRANCH, 13.5),
    ("NMOS cascodes XMNC1/XMNC2", "nmos", 1.0, BRANCH, 15.0),
    ("sinks XMN1/XMN2", "nmos", 2.0, BRANCH, 10.0),
    ("tail XMT", "nmos", 2.0, TAIL_RATIO * IBIAS1, 10.0),
]


def load(folder):
    rows = []
    for device in ("nmos", "pmos"):
        path = Path(folder) / f"gmid_{device}.csv"
        with open(path) as handle:
            for row in csv.DictReader(handle):
                rows.append({key: (value if key in ("corner", "device") else float(value))
                             for key, value in row.items()})
    return rows


def curve(rows, device, corner, length):
    points = [row for row in rows if row["device"] == device and row["corner"] == corner
              and abs(row["l_um"] - length) < 1e-9]
    if not points:
        raise SystemExit(f"no table for {device} {corner} L={length}u")
    points.sort(key=lambda row: row["vgs"])
    peak = max(range(len(points)), key=lambda k: points[k]["gm_id"])
    return points[peak:]   # above the gm/ID peak gm/ID falls monotonically with current density


def at_gm_id(points, target):
    for lower, upper in zip(points, points[1:]):
        if upper["gm_id"] <= target <= lower["gm_id"]:
            share = (lower["gm_id"] - target) / (lower["gm_id"] - upper["gm_id"])
            return {key: lower[key] + share * (upper[key] - lower[key])
                    for key in ("id_w_a_um", "gm_gds", "vgs", "vdsat_v", "vth_v")}
    raise SystemExit(f"gm/ID {target} is outside the table")


def at_density(points, density):
    for lower, upper in zip(points, points[1:]):
        if lower["id_w_a_um"] <= density <= upper["id_w_a_um"]:
            share = (density - lower["id_w_a_um"]) / (upper["id_w_a_um"] - lower["id_w_a_um"])
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in ("gm_id", "gm_gds", "vgs")}
    raise SystemExit(f"current density {density:g} A/um is outside the table")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing")
    arguments = parser.parse_args()
    rows = load(arguments.tables)

    print("ota_fc, int1 bias (int2 runs the same sizes at a quarter of the current)")
    print(f"{'device':28s} {'L/um':>5s} {'I/uA':>6s} {'gm/ID':>6s} {'W/um':>6s} {'Vgs':>5s} {'Vdsat':>5s} {'gm/gds':>7s}")
    sizes = {}
    for name, device, length, current, target in CHOICES:
        point = at_gm_id(curve(rows, device, "tt", length), target)
        width = current / point["id_w_a_um"]
        sizes[name] = (device, length, width, current)
        print(f"{name:28s} {length:5.1f} {current * 1e6:6.1f} {target:6.1f} {width:6.1f} "
              f"{point['vgs']:5.2f} {point['vdsat_v']:5.2f} {point['gm_gds']:7.0f}")

    # gain: input gm times the NMOS-side cascode output resistance (the PMOS side is far higher)
    _, length_in, width_in, current_in = sizes["input pair XM1/XM2"]
    input_tt = at_density(curve(rows, "nmos", "tt", length_in), current_in / width_in)
    gm = input_tt["gm_id"] * current_in
    cascode = at_gm_id(curve(rows, "nmos", "tt", 1.0), 15.0)
    sink = at_gm_id(curve(rows, "nmos", "tt", 2.0), 10.0)
    rout = cascode["gm_gds"] * sink["gm_gds"] / (10.0 * BRANCH)
    a0_db = 20 * math.log10(gm * rout)
    print(f"A0 about {a0_db:.0f} dB (budget >= {A0_MIN_DB:.0f})")

    # bandwidth and slew at slow: bias current falls to SLOW_BIAS_RATIO
    input_ss = at_density(curve(rows, "nmos", "ss", length_in), SLOW_BIAS_RATIO * current_in / width_in)
    gm_slow = input_ss["gm_id"] * SLOW_BIAS_RATIO * current_in
    gbw_beta = BETA_PHI2 * gm_slow / (2 * math.pi * LOAD_PHI2)
    slew = SLEW_CHARGE / (SLOW_BIAS_RATIO * TAIL_RATIO * IBIAS1 / 2)
    print(f"beta*GBW in phi2 at slow about {gbw_beta / 1e6:.2f} MHz (budget >= {GBW_BETA_MIN / 1e6:.1f})")
    print(f"tail {TAIL_RATIO * IBIAS1 * 1e6:.0f} uA at tt, {SLOW_BIAS_RATIO * TAIL_RATIO * IBIAS1 * 1e6:.1f} uA at slow; "
          f"slew of {SLEW_CHARGE * 1e12:.1f} pC a side {slew * 1e6:.2f} us at slow")
    supply = 2 * sizes["folding sources XMP1/XMP2"][3] + IBIAS1 * (1 + 1 + 0.5 + 0.5)
    print(f"supply about {supply * 1e6:.0f} uA with the bias branches (budget <= 50)")

    # bias: beta multiplier in weak inversion, K = 8, 1 uA core
    core = 1e-6
    points = curve(rows, "nmos", "tt", 2.0)
    slope = max(point["gm_id"] for point in points)
    thermal = BOLTZMANN_OVER_Q * 300.15
    factor = 1 / (slope * thermal)
    resistance = factor * thermal * math.log(8) / core
    print(f"bias: n about {factor:.2f}, R about {resistance / 1e3:.0f} kohm for {core * 1e6:.0f} uA with K = 8 "
          "(trimmed to 65 kohm in simulation, where the pair is not fully in weak inversion)")


if __name__ == "__main__":
    main()

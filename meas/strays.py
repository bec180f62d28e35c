"""p/n difference of the extracted stray capacitance on int1_cds's sensitive nets (DR-3).

Reads the extracted netlist (build/extracted/int1_cds.spice, written by `signoff extract`, or any
signoff pex output of the same cell) and sums, for each net, every capacitor that has the net on one
plate and another net on the other. The devices (MOS junctions, cap_cmim) are left out: they are the
schematic's and equal on both halves. Pieces of one net that an RC extraction splits (NET__1, ...)
count as the net. Prints the totals and, for each pair, dc_NAME_ff = C(p) - C(n).

    python3 -m meas.strays [build/extracted/int1_cds.spice]
"""

import os
import re
import sys
from pathlib import Path

from meas.wrdata import DataError

CELL = "int1_cds"
DEFAULT = Path("build/extracted") / f"{CELL}.spice"
# name: (p net, n net), as in the schematic
PAIRS = {"n0": ("n0p", "n0n"), "vg": ("vgp", "vgn"), "int": ("intp", "intn"), "bi": ("bip", "bin")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


def value(text):
    """A SPICE number such as 1.5e-15, 2.3f or 4.7fF, in farads."""
    match = NUMBER.match(text.strip())
    if not match:
        raise DataError(f"not a capacitance: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def net(name):
    return re.sub(r"__\d+$", "", name.lower())


def lines(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DataError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def totals(text, cell=CELL):
    """{net: total stray capacitance in F} over the capacitors inside .subckt cell."""
    inside, seen, found = False, False, {}
    for line in lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == cell
            seen = seen or inside
            if inside:
                for port in words[2:]:
                    found.setdefault(net(port), 0.0)
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c"):
            if len(words) < 4:
                raise DataError(f"capacitor without a value: {line!r}")
            a, b = net(words[1]), net(words[2])
            farads = value(words[3].split("=")[-1])
            if farads < 0:
                raise DataError(f"negative capacitance: {line!r}")
            found.setdefault(a, 0.0)
            found.setdefault(b, 0.0)
            if a != b:
                found[a] += farads
                found[b] += farads
        elif inside and key[0] in "xmrdq":
            for node in words[1:]:
                if "=" not in node:
                    found.setdefault(net(node), 0.0)
    if not seen:
        raise DataError(f"no .subckt {cell} in the netlist")
    if not any(found.values()):
        raise DataError(f"{cell} holds no capacitor: not an extracted netlist")
    return found


def differences(found):
    """{name: (C(p), C(n)) in fF} for PAIRS; each net must be in the netlist."""
    result = {}
    for name, (p, n) in PAIRS.items():
        for one in (p, n):
            if one not in found:
                raise DataError(f"net {one} is not in the netlist")
        result[name] = (found[p] * 1e15, found[n] * 1e15)
    return result


def report(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such netlist")
    out = []
    for name, (p, n) in differences(totals(path.read_text(errors="replace"))).items():
        pn, nn = PAIRS[name]
        out.append(f"{name}: {pn} {p:.3f} fF, {nn} {n:.3f} fF")
        out.append(f"dc_{name}_ff = {p - n:.4f}")
    return out


def default_path():
    """Inside a signoff run, the cells that the run simulated; else the netlist of `signoff extract`."""
    run = os.environ.get("SIGNOFF_DIR")
    return Path(run) / "cells.spice" if run else DEFAULT


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        print("\n".join(report(argv[0] if argv else default_path())))
    except DataError as problem:
        print(f"strays: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

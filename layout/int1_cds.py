#!/usr/bin/env python3
"""Layout of int1_cds, the CDS first integrator, written to build/gds/int1_cds.gds.

The kit's PCells (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, ptap1, ntap1) are made by KLayout one at a time
(layout/pcell.py) and placed here with gdstk. The devices and their nets are read from the schematic
(spice/int1_cds.spice with ota_fc and dac1b), so the drawing and the LVS reference are the same netlist.

Floorplan, from the bottom: the NMOS row over its substrate tie, with the CMFB capacitors stacked at its
ends; channel 1; the PMOS row under its NWell tie; channel 2; the 8 x 10 cap_cmim array in a ring of shorted
dummies tied to vdd. The p half lies at x < 0 and the n half is its mirror image; devices shared by both
halves sit on the axis, and the p and n units of every capacitor share one centroid, the array's centre.
Wires are straight: Metal2 stubs run vertically from the pins of the NMOS row up to their net's Metal3 track
in channel 1, and from the PMOS row down (landing in Metal4) or up to channel 2; drops run from the
capacitor plates down in Metal3 under the array and in Metal4 into channel 2. Bottom plates are Metal5, top
plates TopMetal1, brought out on a tab to a Metal5 island. Channel 2 carries each p/n pair between vdd
shields and crosses the pair over at the axis, so that each net of a pair meets the same load.
"""

import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "int1_cds"
SCHEMATICS = [ROOT / "spice" / name for name in ("int1_cds.spice", "ota_fc.spice", "dac1b.spice")]
CACHE = ROOT / "build" / "layout" / "pcells"
OUT = ROOT / "build" / "gds" / f"{CELL}.gds"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, PSD, TGO = (125, 0), (126, 0), (31, 0), (14, 0), (44, 0)
TEXT = 25                # label purpose of the metals
VIA = 0.19               # Via1 to Via4, square
END = 0.145              # half a via and its 0.05 end-cap enclosure
WIRE = 0.2               # Metal2 to Metal4 wires
PITCH = 0.5              # Metal3 tracks, 0.3 apart
GAP_MOS, GAP_CAP = 0.6, 1.5  # between devices; GAP_CAP between capacitors

UNIT = 12.9              # array unit, 250 fF
PX, PY = 14.7, 16.3      # array pitch: Metal5 plates 0.6 apart; TopMetal1 tab, 1.64 clear of the next row
ISLAND_Y = -1.21         # TopVia1 centre below the unit, on a Metal5 island 0.3 clear of the plate
TAB = 1.64               # TopMetal1 tab width


# ---------------------------------------------------------------------------------------------- netlist

def read_subckts(paths):
    """{name: (ports, [(instance, nodes, model, params)])}, names in lower case."""
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            if not raw.strip() or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = subckts[words[1].lower()] = ([w.lower() for w in words[2:]], [])
            elif key == ".ends":
                current = None
            elif current is not None and key[0] in "rclvi":
                raise ValueError(f"{path.name}: {words[0]} is an ideal element, which can't be drawn")
            elif current is not None and not key.startswith("."):
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current[1].append((words[0], [n.lower() for n in plain[:-1]], plain[-1].lower(), params))
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    """{device: (model, [nets], params)} with inner nets named path.net."""
    ports, elements = subckts[name]
    nets = nets or {port: port for port in ports}
    found = {}
    for instance, nodes, model, params in elements:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model][0], mapped))
            found.update(flatten(subckts, model, f"{prefix}{instance}.", inner))
        else:
            found[prefix + instance] = (model, mapped, params)
    return found


# ---------------------------------------------------------------------------------------------- PCells

LIBRARY = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
TOP = LIBRARY.new_cell(CELL)
_PCELLS = {}
CHANNEL1 = {}             # net: track y in channel 1, for inspection


def pcell(kind, **params):
    """The kit's PCell as a gdstk cell, made by KLayout once and kept in build/layout/pcells."""
    name = kind + "_" + "_".join(f"{k}{v}" for k, v in params.items()).replace(".", "p")
    if name in _PCELLS:
        return _PCELLS[name]
    path = CACHE / f"{name}.gds"
    if not path.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).parent / "pcell.py"), "-rd", f"pcell={kind}",
                        "-rd", f"name={name}", "-rd", "params=" + ";".join(f"{k}={v}" for k, v in params.items()),
                        "-rd", f"out={path}"], env=env, check=True)
    cell = gdstk.read_gds(str(path)).cells[0]
    cell.remove(*cell.labels)          # net names come only from the top cell's labels
    LIBRARY.add(cell)
    _PCELLS[name] = cell
    return cell


def box(cell, layer):
    """Bounding box (x1, y1, x2, y2) of a layer in a cell."""
    corners = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (min(a[0] for a, _ in corners), min(a[1] for a, _ in corners),
            max(b[0] for _, b in corners), max(b[1] for _, b in corners))


def snap(value, grid=0.01):
    return round(value / grid) * grid


def rect(layer, x1, y1, x2, y2, cell=None):
    (cell or TOP).add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                                      layer=layer[0], datatype=layer[1]))


def via(layer, x, y):
    rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(layer, text, x, y):
    TOP.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


# ---------------------------------------------------------------------------------------------- devices

class Device:
    """One schematic device drawn from its PCell. Local y grows away from the pads' edge (the 'edge');
    a device faces up (pads above, toward y+) or down. pins: [(local x, local y, net)] where the stubs start."""

    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets = name, model, nets
        self.mirror, self.up, self.x0, self.edge, self.level, self.pitch = False, True, 0.0, 0.0, 0, 0.0
        if model == "cap_cmim":
            self.cell = pcell("cmim", w=params["w"], l=params["l"])
            self.size = float(params["w"].rstrip("u"))
            self.xmin, self.xmax = -0.6, self.size + 0.6
            self.height = self.size + 1.55             # local y of the edge: the island's top lies 0.37 past it
            self.pitch = self.size + 3.3               # of a stack: tab 1.64 clear of the next TopMetal1
            self.stacked(0)
        else:
            kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
            self.cell = pcell(kind, w=params["w"], l=params["l"], ng=params.get("ng", "1"))
            ax1, ay1, ax2, ay2 = box(self.cell, ACTIV)
            assert (ax1, ay1) == (0, 0), name
            self.xmin, self.xmax, self.height = 0.0, ax2, ay2
            strips = sorted((p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == METAL1),
                            key=lambda b: b[0][0])
            gates = sorted((p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == GATPOLY),
                           key=lambda b: b[0][0])
            drain, gate, source, bulk = nets
            assert bulk == ("vss" if kind == "nmosHV" else "vdd"), f"{name}: bulk {bulk}"
            self.strips = [((a[0] + b[0]) / 2, source if k % 2 == 0 else drain) for k, (a, b) in enumerate(strips)]
            self.gates = [(a[0], b[0]) for a, b in gates]
            assert len(self.strips) == len(self.gates) + 1, name
            w = self.height
            self.pins = [(x, w - 0.245, net) for x, net in self.strips]
            self.pins += [((g1 + g2) / 2, w + 0.22, gate) for g1, g2 in self.gates]

    def stacked(self, level):
        """Level 0 is the capacitor nearest the channel; the stubs of those behind it pass beside its pins."""
        self.level, s = level, self.size
        self.top_x, self.bottom_x = 1.2 + 1.2 * level, s - 2.8 + 1.0 * level
        top, bottom = self.nets
        self.pins = [(self.top_x, s + 1.775, top), (self.bottom_x, s + 0.3, bottom)]

    @property
    def width(self):
        return self.xmax - self.xmin

    def X(self, x):
        return self.x0 + (self.xmax - x if self.mirror else x - self.xmin)

    def Y(self, y):
        shift = self.level * self.pitch
        return self.edge + (y - self.height - shift if self.up else self.height + shift - y)

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.X(x1), self.Y(y1), self.X(x2), self.Y(y2))

    def via(self, layer, x, y):
        via(layer, self.X(x), self.Y(y))

    def draw(self):
        rotation = math.pi if self.mirror else 0.0
        reflect = self.mirror != (not self.up)
        origin = (self.X(0.0), self.Y(0.0))
        TOP.add(gdstk.Reference(self.cell, origin, rotation=rotation, x_reflection=reflect))
        if self.model == "cap_cmim":
            self.draw_cap()
            return
        w = self.height
        for g1, g2 in self.gates:               # gate contact past the active edge
            gx = (g1 + g2) / 2
            self.rect(GATPOLY, g1, w + 0.10, g2, w + 0.37)
            self.rect(CONT, gx - 0.08, w + 0.14, gx + 0.08, w + 0.30)
            self.rect(METAL1, gx - 0.145, w + 0.05, gx + 0.145, w + 0.39)
            self.via(VIA1, gx, w + 0.22)
        for x, _ in self.strips:                # source and drain landing
            self.rect(METAL1, x - 0.105, w - 0.39, x + 0.105, w - 0.10)
            self.via(VIA1, x, w - 0.245)

    def draw_cap(self):
        s, tx = self.size, self.top_x
        self.rect(TOPMETAL1, tx - TAB / 2, s - 1.0, tx + TAB / 2, s + 1.84)
        self.rect(METAL5, tx - 0.31, s + 0.9, tx + 0.31, s + 1.92)
        self.rect(TOPVIA1, tx - 0.21, s + 1.0, tx + 0.21, s + 1.42)
        for x, y, _ in self.pins:               # Metal5 down to the Metal2 stub
            stack(self.X(x), self.Y(y))

    def stub_points(self):
        return [(self.X(x), self.Y(y), net) for x, y, net in self.pins]


def stack(x, y):
    """Vias from Metal5 down to Metal2 at one point, with Metal4 and Metal3 landings."""
    via(VIA4, x, y)
    rect(METAL4, x - END, y - 0.25, x + END, y + 0.25)
    via(VIA3, x, y)
    rect(METAL3, x - END, y - 0.25, x + END, y + 0.25)
    via(VIA2, x, y)


# ---------------------------------------------------------------------------------------------- placement

def place_row(devices, center, pairs, edge, up):
    """center = (left, axis, right): the axis device centred on x = 0, the shared devices of left and right
    laid outward beside it; then each (p, n) pair outward from both ends alike, p at x < 0, n mirrored."""
    def gap(a, b):
        return GAP_CAP if a.model == b.model == "cap_cmim" else GAP_MOS

    left_names, axis, right_names = center
    mid = devices[axis]
    mid.x0, mid.edge, mid.up = snap(-mid.width / 2, 0.005), edge, up
    mid.mirror = mid.strips[0][1].endswith("n")           # the p net's strip to the left of the axis
    row, lo, hi = [mid], mid.x0, mid.x0 + mid.width
    last = mid
    for name in left_names:
        dev = devices[name]
        lo -= gap(last, dev) + dev.width
        dev.x0, dev.edge, dev.up, last = lo, edge, up, dev
        row.append(dev)
    last = mid
    for name in right_names:
        dev = devices[name]
        hi += gap(last, dev)
        dev.x0, dev.edge, dev.up, last = hi, edge, up, dev
        hi += dev.width
        row.append(dev)
    left, last = snap(min(lo, -hi)), None
    for pair in pairs:
        stack = pair if isinstance(pair, list) else [pair]     # a list: capacitors stacked away from the channel
        first = devices[stack[0][0]]
        left -= (gap(last, first) if last else GAP_MOS) + first.width
        for level, (p, n) in enumerate(stack):
            dp, dn = devices[p], devices[n]
            if len(stack) > 1:
                dp.stacked(level)
                dn.stacked(level)
            dp.x0, dp.edge, dp.up, dp.mirror = left, edge, up, False
            dn.x0, dn.edge, dn.up, dn.mirror = -left - dn.width, edge, up, True
            row += [dp, dn]
        last = first
    return row


# ---------------------------------------------------------------------------------------------- channels

def assign_tracks(spans, mirror):
    """{net: track index} for {net: (x1, x2)}. A p net and its mirror share a track when they don't overlap;
    otherwise the pair takes two tracks side by side. Nets are taken by their left ends (left-edge packing)."""
    used, tracks, done = [], {}, set()

    def fits(t, span):
        return all(span[0] > b + 0.5 or span[1] < a - 0.5 for a, b in used[t]) if t < len(used) else True

    def take(t, net):
        while len(used) <= t:
            used.append([])
        used[t].append(spans[net])
        tracks[net] = t

    for net in sorted(spans, key=lambda n: (min(spans[n][0], spans.get(mirror.get(n, n), spans[n])[0]), n)):
        if net in done:
            continue
        other = mirror.get(net, net)
        group = [net] + ([other] if other != net and other in spans else [])
        done.update(group)
        if len(group) == 2 and (spans[net][1] < spans[other][0] - 0.5 or spans[other][1] < spans[net][0] - 0.5):
            t = next(t for t in range(len(used) + 1) if fits(t, spans[net]) and fits(t, spans[other]))
            take(t, net)
            take(t, other)
            continue
        for member in group:
            take(next(t for t in range(len(used) + 1) if fits(t, spans[member])), member)
    return tracks


def route_channel(below, above, y0, mirror):
    """Metal3 tracks from y0 up, one a net where p and n overlap, for the Metal2 stubs from below and the
    Metal4 drops from above [(x, y, net)]. Returns {net: track y} and the top track's y."""
    xs = {}
    for x, _, net in below + above:
        xs.setdefault(net, []).append(x)
    spans = {net: (min(v) - END, max(max(v) + END, min(v) - END + 0.8)) for net, v in xs.items()}
    tracks = assign_tracks(spans, mirror)
    ys = {net: y0 + PITCH * t for net, t in tracks.items()}
    for net, (x1, x2) in spans.items():
        rect(METAL3, x1, ys[net] - WIRE / 2, x2, ys[net] + WIRE / 2)
    for x, _, net in below:
        via(VIA2, x, ys[net])
    for x, _, net in above:
        via(VIA3, x, ys[net])
    return ys, y0 + PITCH * max(tracks.values())


TWIST = 0.8               # the pairs of channel 2 cross over the axis between x = -TWIST and TWIST


def route_twisted(below, above, y0, pairs):
    """Channel 2: each (p, n) pair on two Metal3 tracks between vdd shield tracks. The p net runs on the lower
    track left of the axis and on the upper one right of it, the n net the other way, so that each net meets
    the same neighbours, stubs and drops as its mirror image. Over the axis the p net crosses in Metal4 on the
    upper track's line and the n net in Metal2 on the lower one's, which keeps their loads alike.
    Returns (track y of a net at x, shield ys, top track y)."""
    at, shields, y = {}, [y0], y0
    xs = {}
    for x, _, net in below + above:
        xs.setdefault(net, []).append(x)
    t = TWIST
    for p, n in pairs:
        low, high = y + PITCH, y + 2 * PITCH
        y = high + PITCH
        shields.append(y)
        at[p, True], at[p, False], at[n, True], at[n, False] = low, high, high, low
        for net in (p, n):
            assert min(xs[net]) < -2.0 and max(xs[net]) > 2.0, f"{net} does not reach both halves"
        track = lambda yy, x1, x2: rect(METAL3, x1, yy - WIRE / 2, x2, yy + WIRE / 2)
        track(low, min(xs[p]) - END, -t + END)       # p: lower track left, Metal4 over the axis
        via(VIA3, -t, low)
        rect(METAL4, -t - WIRE / 2, low - END, -t + WIRE / 2, high + WIRE / 2)
        rect(METAL4, -t - WIRE / 2, high - WIRE / 2, t + END, high + WIRE / 2)
        via(VIA3, t, high)
        track(high, t - END, max(xs[p]) + END)
        track(high, min(xs[n]) - END, -t + END)      # n: upper track left, Metal2 under the axis
        via(VIA2, -t, high)
        rect(METAL2, -t - WIRE / 2, low - WIRE / 2, -t + WIRE / 2, high + END)
        rect(METAL2, -t - WIRE / 2, low - WIRE / 2, t + END, low + WIRE / 2)
        via(VIA2, t, low)
        track(low, t - END, max(xs[n]) + END)
    for x, _, net in below:
        via(VIA2, x, at[net, x < 0])
    for x, _, net in above:
        via(VIA3, x, at[net, x < 0])
    return (lambda net, x: at[net, x < 0]), shields, y


def stub(x, ys, layer=METAL2):
    rect(layer, x - WIRE / 2, min(ys) - END, x + WIRE / 2, max(ys) + END)


# ---------------------------------------------------------------------------------------------- array

# Units in the p half's left-even slots, column c = 0..3 of the 8, rows 0, 2, ..., 8; the p half's other 20 units
# are their point reflection through the array's centre, and the n half is the mirror image of the p half, so
# every capacitor of either half has its centroid at the array's centre.
LEFT_EVEN = {0: ["cint"] * 5, 1: ["cint"] * 5,
             2: ["cfb", "ccds", "ch3", "ccds", "cin"],
             3: ["cin", "ccds", "ch4", "ccds", "cfb"]}
PLATES = {"cin": ("n0{}", "bi{}"), "cfb": ("n0{}", "b{}"), "ccds": ("vg{}", "n0{}"),
          "cint": ("int{}", "o1{}"), "ch3": ("h3{}", "o1{}"), "ch4": ("h4{}", "o1{}")}
COLS, ROWS = 8, 10


def array_units():
    """{(column, row): (top net, bottom net)} for the 80 units."""
    units = {}
    for c in range(COLS):
        for r in range(ROWS):
            p_slot = (c < 4) == (r % 2 == 0)            # p holds the left half of even rows, the right of odd
            cm, half = (c, "p") if p_slot else (COLS - 1 - c, "n")   # the p unit that this one is, or mirrors
            kind = LEFT_EVEN[cm][r // 2] if cm < 4 and r % 2 == 0 else LEFT_EVEN[COLS - 1 - cm][(ROWS - 1 - r) // 2]
            top, bottom = PLATES[kind]
            units[c, r] = (top.format(half), bottom.format(half))
    return units


def unit_x(c):
    return (c - COLS / 2) * PX + (PX - UNIT) / 2


def array_plan():
    """[(column, row, top net, bottom net, tab x, bottom-plate via x)]: each net of a column has its own Metal4
    drop at a fixed x under the column; the right four columns are the mirror image of the left four."""
    units = array_units()
    mirror = {f"{a}{h}": f"{a}{'n' if h == 'p' else 'p'}" for a in ("n0", "bi", "b", "vg", "int", "o1", "h3", "h4")
              for h in "pn"}
    plan = []
    for c in range(COLS // 2):
        nets = sorted({n for r in range(ROWS) for n in units[c, r]}, key=lambda n: (n[-1], n[:-1]))
        offsets = {n: snap(1.1 + k * (UNIT - 2.2) / (len(nets) - 1)) for k, n in enumerate(nets)}
        for r in range(ROWS):
            top, bottom = units[c, r]
            plan.append((c, r, top, bottom, unit_x(c) + offsets[top], unit_x(c) + offsets[bottom]))
            top, bottom = units[COLS - 1 - c, r]
            plan.append((COLS - 1 - c, r, top, bottom, -(unit_x(c) + offsets[mirror[top]]),
                         -(unit_x(c) + offsets[mirror[bottom]])))
    return plan


def array_drops(y_base):
    """Metal4 drops [(x, y of the highest via, net)] of the array whose dummy row starts at y_base."""
    highest = {}
    for c, r, top, bottom, tab, bx in array_plan():
        y = y_base + (r + 1) * PY
        for x, yv, net in ((tab, y - 1.775, top), (bx, y - 0.3, bottom)):
            highest[x, net] = max(highest.get((x, net), -1e9), yv)
    return [(x, y, net) for (x, net), y in sorted(highest.items())]


def draw_array(y_base, unit):
    """Units and a ring of shorted dummies from y_base; returns the point where the ring is tied to vdd."""
    for c, r, top, bottom, tab, bx in array_plan():
        y = y_base + (r + 1) * PY
        draw_unit(unit, unit_x(c), y, tab)
        for x, yv in ((tab, y - 1.775), (bx, y - 0.3)):     # Metal5 to the Metal3 drop
            via(VIA4, x, yv)
            rect(METAL4, x - WIRE / 2, yv - 0.36, x + WIRE / 2, yv + 0.36)
            via(VIA3, x, yv)
    ring = [(c, r) for c in range(-1, COLS + 1) for r in (-1, ROWS)] + \
           [(c, r) for c in (-1, COLS) for r in range(ROWS)]
    for c, r in ring:                            # shorted dummies, joined in Metal5
        x, y = unit_x(c), y_base + (r + 1) * PY
        draw_unit(unit, x, y, x + UNIT / 2)
        rect(METAL5, x + UNIT / 2 - 0.31, y - 1.0, x + UNIT / 2 + 0.31, y - 0.5)
        if (c + 1, r) in ring:
            rect(METAL5, x + UNIT, y + 1.0, x + PX, y + 3.0)
        if (c, r + 1) in ring:                   # on the outer edge, so that both sides are alike
            bx = x + 0.5 if c < 0 else x + UNIT - 2.5
            rect(METAL5, bx, y + UNIT, bx + 2.0, y + PY)
    return unit_x(-1) + UNIT / 2, y_base - 1.775


def draw_unit(unit, x, y, tab):
    TOP.add(gdstk.Reference(unit, (x, y)))
    rect(TOPMETAL1, tab - TAB / 2, y + ISLAND_Y - 0.63, tab + TAB / 2, y + 1.0)
    rect(METAL5, tab - 0.31, y - 1.92, tab + 0.31, y - 0.9)
    rect(TOPVIA1, tab - 0.21, y + ISLAND_Y - 0.21, tab + 0.21, y + ISLAND_Y + 0.21)


# ---------------------------------------------------------------------------------------------- the cell

O, C, A, B, D = "XOTA.xcore.", "XOTA.xcmfb.", "XOTA.xcmfb.xbanka.", "XOTA.xcmfb.xbankb.", "XDAC."


# (p device, n device) outward from the centre devices
ROW0_CENTER = ([O + "XMB1", O + "XMT", O + "XMB6"], "XMns3", [O + "XM0", O + "XMK", O + "XMKD", O + "XMB3"])
ROW0_PAIRS = [(O + "XM2", O + "XM1"), (O + "XMN1", O + "XMN2"), (O + "XMNC1", O + "XMNC2"),
              ("XMnh3vp", "XMnh3vn"), ("XMnh4vp", "XMnh4vn"), ("XMns2p", "XMns2n"), ("XMns4p", "XMns4n"),
              ("XMnrp", "XMnrn"), ("XMns1p", "XMns1n"), ("XMh4sp", "XMh4sn"),
              (D + "XMnp1", D + "XMnn1"), (D + "XMnc_bp", D + "XMnc_bn"), (D + "XMnd_bp", D + "XMnd_bn"),
              (A + "xsop.XMN", A + "xson.XMN"), (A + "xsrp.XMN", A + "xsrn.XMN"), (A + "XMSP", A + "XMSN"),
              (A + "XMRP", A + "XMRN"), (B + "xsop.XMN", B + "xson.XMN"), (B + "xsrp.XMN", B + "xsrn.XMN"),
              (B + "XMSP", B + "XMSN"), (B + "XMRP", B + "XMRN"),
              [(C + "XCCP", C + "XCCN"), (A + "XCSP", A + "XCSN"), (B + "XCSP", B + "XCSN")]]
ROW1_CENTER = ([O + "XMB7A", O + "XMB2"], "XMps3", [O + "XMB7B", O + "XMB4", O + "XMB5"])
ROW1_PAIRS = [(O + "XMP1", O + "XMP2"), (O + "XMPC1", O + "XMPC2"), ("XMph3vp", "XMph3vn"),
              ("XMph4vp", "XMph4vn"), ("XMps2p", "XMps2n"), ("XMps4p", "XMps4n"), ("XMprp", "XMprn"),
              ("XMps1p", "XMps1n"), ("XMh3dp", "XMh3dn"), (D + "XMpp1", D + "XMpn1"),
              (D + "XMpc_bp", D + "XMpc_bn"), (D + "XMpu_bp", D + "XMpu_bn"),
              (A + "xsop.XMP", A + "xson.XMP"), (A + "xsrp.XMP", A + "xsrn.XMP"),
              (B + "xsop.XMP", B + "xson.XMP"), (B + "xsrp.XMP", B + "xsrn.XMP")]
PORTS_ON_M1 = {"vdd", "vss"}
CH2_PAIRS = [("bip", "bin"), ("bp", "bn"), ("n0p", "n0n"), ("vgp", "vgn"), ("h3p", "h3n"), ("h4p", "h4n"),
             ("intp", "intn"), ("o1p", "o1n")]


def build():
    subckts = read_subckts(SCHEMATICS)
    flat = flatten(subckts, CELL)
    ports = subckts[CELL][0]
    devices = {name: Device(name, model, nets, params) for name, (model, nets, params) in flat.items()
               if not (model == "cap_cmim" and params["w"] == f"{UNIT:g}u")}
    # the array's units must be the schematic's
    wanted = sorted(tuple(nets) for model, nets, params in flat.values()
                    if model == "cap_cmim" and params["w"] == f"{UNIT:g}u")
    assert wanted == sorted(array_units().values()), "the array does not hold the schematic's units"
    unit = pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")

    centre = [ROW0_CENTER[1], ROW1_CENTER[1]] + [n for c in (ROW0_CENTER, ROW1_CENTER) for n in c[0] + c[2]]
    pairs0 = [one for pair in ROW0_PAIRS for one in (pair if isinstance(pair, list) else [pair])]
    pairs1 = ROW1_PAIRS
    placed = set(centre) | {n for pair in pairs0 + pairs1 for n in pair}
    assert placed == set(devices), f"placed but not in the schematic: {placed - set(devices)}; " \
                                   f"not placed: {set(devices) - placed}"
    mirror = {}
    for p, n in pairs0 + pairs1:
        dp, dn = devices[p], devices[n]
        for a, b in zip(dp.nets, dn.nets):
            if a != b:
                mirror[a], mirror[b] = b, a
    for name in centre:
        for a in devices[name].nets:
            mirror.setdefault(a, a)

    # x placement; y follows from the channels' heights
    row0 = place_row(devices, ROW0_CENTER, ROW0_PAIRS, 0.0, True)
    row1 = place_row(devices, ROW1_CENTER, pairs1, 0.0, False)
    pins0 = [p for d in row0 for p in d.stub_points()]
    array_nets = {n for pair in array_units().values() for n in pair}
    nets1 = {net for d in row1 for _, _, net in d.stub_points()}
    assert array_nets <= nets1, f"no pin in the PMOS row carries {array_nets - nets1} to channel 2"
    ch1_nets = ({net for _, _, net in pins0} | nets1) - array_nets - {"vdd", "vss"}
    ch1_nets |= {net for _, _, net in pins0} & array_nets

    # channel 1: Metal2 up from the NMOS row, Metal4 down from the PMOS row
    top0 = 0.39
    up0 = [p for p in pins0 if p[2] in ch1_nets]
    down1 = [p for d in row1 for p in d.stub_points() if p[2] in ch1_nets]
    ys1, top1 = route_channel(up0, down1, top0 + 0.9, mirror)
    CHANNEL1.update(ys1)
    landing1 = top1 + 0.9                                 # Metal2-to-Metal4 stacks of the PMOS row's pins
    edge1 = landing1 + 0.9
    for d in row1:
        d.edge = edge1
    pins1 = [p for d in row1 for p in d.stub_points()]
    tall1 = max(d.height for d in row1)
    rail1 = edge1 + tall1 + 1.5                           # NWell tie, vdd

    # channel 2: Metal2 up from the PMOS row, Metal4 down from the array, between vdd shields
    centre1 = {ROW1_CENTER[1], *ROW1_CENTER[0], *ROW1_CENTER[2]}
    up1 = [p for d in row1 if d.name not in centre1 for p in d.stub_points() if p[2] in array_nets]
    drops = array_drops(0.0)
    ch2_y0 = rail1 + 1.5
    track2, shields, top2 = route_twisted(up1, drops, ch2_y0, CH2_PAIRS)
    ring_x = unit_x(-1) + UNIT / 2                   # the dummy ring's ties, one a side
    x_lo = min([x for x, _, _ in up1 + drops] + [ring_x]) - 1.5
    x_hi = -x_lo
    for y in shields:
        rect(METAL3, x_lo, y - WIRE / 2, x_hi, y + WIRE / 2)
    for x in (x_lo + 0.3, x_hi - 0.3):               # shields to the NWell tie's rail
        for y in shields:
            via(VIA2, x, y)
        stub(x, [rail1, shields[-1]])
        via(VIA1, x, rail1)
    y_array = top2 + 2.5
    ring_tie = draw_array(y_array, unit)
    for x in (ring_x, -ring_x):                       # the dummy ring to the top vdd shield
        via(VIA4, x, ring_tie[1])
        stub(x, [ring_tie[1], shields[-1]], METAL4)
        via(VIA3, x, shields[-1])
    y_switch = y_array - 1.0                          # the drops run in Metal3 under the array, Metal4 below
    for x, y, net in array_drops(y_array):
        stub(x, [y, y_switch], METAL3)
        via(VIA3, x, y_switch)
        stub(x, [y_switch, track2(net, x)], METAL4)

    # devices and their stubs
    for d in row0 + row1:
        d.draw()
    rail0 = min(d.edge - d.height for d in row0 if d.model != "cap_cmim") - 1.2
    for x, y, net in pins0:
        stub(x, [y, rail0 if net == "vss" else ys1[net]])
        if net == "vss":
            via(VIA1, x, rail0)
    for x, y, net in pins1:
        ends = [y]
        if net == "vdd":
            ends.append(rail1)
            via(VIA1, x, rail1)
        if net in ch1_nets:
            ends.append(landing1)
            via(VIA2, x, landing1)
            rect(METAL3, x - WIRE / 2, landing1 - 0.36, x + WIRE / 2, landing1 + 0.36)
            via(VIA3, x, landing1)
            stub(x, [landing1, ys1[net]], METAL4)
        if net in array_nets and (x, y, net) in up1:
            ends.append(track2(net, x))
        stub(x, ends)

    # taps, wells, implants
    mos0 = [d for d in row0 if d.model != "cap_cmim"]
    x1 = min(min(d.X(d.xmin), d.X(d.xmax)) for d in mos0) - 0.5
    x2 = max(max(d.X(d.xmin), d.X(d.xmax)) for d in mos0) + 0.5
    tap0 = pcell("ptap1", w=f"{x2 - x1:.2f}u", l="0.6u")
    TOP.add(gdstk.Reference(tap0, (x1, rail0 - 0.3)))
    rect(METAL1, x1, rail0 - 0.3, x2, rail0 + 0.3)
    rect(TGO, x1 - 0.7, rail0 - 1.0, x2 + 0.7, top0 + 0.7)
    label(METAL1, "vss", x1 + 0.5, rail0)
    p1, p2 = min(min(d.X(d.xmin), d.X(d.xmax)) for d in row1), max(max(d.X(d.xmin), d.X(d.xmax)) for d in row1)
    tap1 = pcell("ntap1", w=f"{p2 - p1 + 1.0:.2f}u", l="1.5u")
    TOP.add(gdstk.Reference(tap1, (p1 - 0.5, rail1 - 0.75)))
    rect(METAL1, min(p1 - 0.5, x_lo), rail1 - 0.3, max(p2 + 0.5, x_hi), rail1 + 0.3)
    rect(NWELL, p1 - 1.2, edge1 - 0.8, p2 + 1.2, rail1 + 1.5)
    rect(TGO, p1 - 1.2, edge1 - 0.8, p2 + 1.2, rail1 + 1.5)
    rect(PSD, p1 - 0.3, edge1 - 0.45, p2 + 0.3, edge1 + tall1 + 0.45)
    label(METAL1, "vdd", p1, rail1)

    # port labels on their tracks
    for port in ports:
        if port in PORTS_ON_M1:
            continue
        xs = [x for x, _, n in pins0 + pins1 if n == port]
        label(METAL3, port, min(xs), ys1[port] if port in ys1 else track2(port, min(xs)))
    return devices


def main():
    build()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LIBRARY.write_gds(str(OUT), timestamp=datetime.datetime(2026, 1, 1))   # the same bytes every build
    (x1, y1), (x2, y2) = TOP.bounding_box()
    print(f"wrote {OUT.relative_to(ROOT)}: {x2 - x1:.1f} x {y2 - y1:.1f} um")


if __name__ == "__main__":
    sys.exit(main())

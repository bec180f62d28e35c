"""Figures of the routed sequencer, read from the reports of the ORFS flow.

    setup_slack_ns = worst setup slack over the slow and fast corners
    hold_slack_ns  = worst hold slack over the slow and fast corners
    violations     = routing DRC + antenna + max slew + max capacitance + max fanout violations
                     + errors of the kit's KLayout DRC deck other than its density rules

The slack of each corner comes from reports/6_corners.rpt (flow/corners.tcl, after extraction),
the DRC count from reports/5_route_drc.rpt and the detailed router's last count in its log, the
antenna count from the route log, the electrical counts from reports/6_finish.rpt, and the KLayout
errors from reports/6_drc.lyrdb. The deck's density rules are global or per 800 x 800 um of chip,
so on a block they are printed apart and not counted.
"""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# ns per unit of the time unit that OpenSTA reports in
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}


class ReportError(ValueError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def read_corners(text, corners=CORNERS):
    """Return {corner: (setup_ns, hold_ns)} from the per-corner slack report."""
    scale = None
    slacks = {}
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    for line in text.splitlines():
        if not line.strip():
            continue
        unit = re.fullmatch(r"\s*time unit\s+(\S+)\s*", line)
        row = re.fullmatch(rf"\s*corner\s+(\S+)\s+setup\s+{number}\s+hold\s+{number}\s*", line)
        if unit:
            if unit.group(1) not in TIME_UNITS:
                raise ReportError(f"unknown time unit {unit.group(1)!r}")
            scale = TIME_UNITS[unit.group(1)]
        elif row:
            if scale is None:
                raise ReportError("corner slack before the time unit")
            corner = row.group(1)
            if corner in slacks:
                raise ReportError(f"corner {corner} reported twice")
            setup, hold = float(row.group(2)), float(row.group(3))
            # OpenSTA gives about 1e30 when no path is constrained
            if abs(setup) >= 1e29 or abs(hold) >= 1e29:
                raise ReportError(f"corner {corner}: no constrained path")
            slacks[corner] = (setup * scale, hold * scale)
        else:
            raise ReportError(f"unparsed line in the corner report: {line!r}")
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"no slack for corner(s) {', '.join(missing)}")
    return {corner: slacks[corner] for corner in corners}


def read_route_drc(text):
    """Count the violations in the detailed router's DRC report (empty when clean)."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if re.match(r"\s*violation type:", line))
    if lines and count == 0:
        raise ReportError("DRC report is not empty but lists no 'violation type:'")
    return count


def read_route_log(text):
    """Return (last DRC count of the detailed router, last antenna net count) from its log."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise ReportError("route log has no final DRC count (DRT-0199)")
    if not antenna:
        raise ReportError("route log has no antenna check (ANT-0002)")
    return int(drc[-1]), int(antenna[-1])


def read_finish(text):
    """Return the max slew, max capacitance and max fanout violation counts of the final report."""
    counts = {}
    for kind in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {kind} violation count (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"final report has {len(found)} 'max {kind} violation count' lines")
        counts[kind] = int(found[0])
    return counts


def read_klayout_drc(text):
    """Return ({rule: errors} outside the density rules, {rule: errors} of the density rules)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("KLayout DRC report has no categories or items")
    density = {}
    for category in root.find("categories").iter("category"):
        name = category.findtext("name", "").strip()
        words = category.findtext("description", "").lower()
        density[name] = "density" in words or "coverage ratio" in words
    other, dense = {}, {}
    for item in root.find("items").iter("item"):
        name = item.findtext("category", "").strip().strip("'")
        if name not in density:
            raise ReportError(f"KLayout DRC item of unknown rule {name!r}")
        multiplicity = int(item.findtext("multiplicity", "1") or 1)
        errors = dense if density[name] else other
        errors[name] = errors.get(name, 0) + multiplicity
    return other, dense


def figures(reports, logs, corners=CORNERS):
    """All figures of one flow run, from its reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    slacks = read_corners(_text(reports / "6_corners.rpt"), corners)
    drc_report = read_route_drc(_text(reports / "5_route_drc.rpt"))
    drc_log, antenna = read_route_log(_text(logs / "5_2_route.log"))
    if drc_report != drc_log:
        raise ReportError(f"DRC report lists {drc_report} violations, the route log {drc_log}")
    electrical = read_finish(_text(reports / "6_finish.rpt"))
    klayout, density = read_klayout_drc(_text(reports / "6_drc.lyrdb"))
    breakdown = {"drc": drc_report, "antenna": antenna, **electrical,
                 "klayout": sum(klayout.values())}
    return {
        "corners": slacks,
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "violations": sum(breakdown.values()),
        "breakdown": breakdown,
        "klayout_rules": klayout,
        "density_rules": density,
    }


def report(result):
    """The printed figures: per-corner detail first, then the judged name = number lines."""
    lines = []
    for corner, (setup, hold) in result["corners"].items():
        lines.append(f"corner {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    lines.append("violations by kind: " + ", ".join(
        f"{kind} {count}" for kind, count in result["breakdown"].items()))
    if result["klayout_rules"]:
        lines.append("KLayout rules broken: " + ", ".join(
            f"{rule} {count}" for rule, count in sorted(result["klayout_rules"].items())))
    density = result["density_rules"]
    lines.append(f"KLayout density rules (chip level, not counted): {sum(density.values())}"
                 + (" (" + ", ".join(sorted(density)) + ")" if density else ""))
    lines.append(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    lines.append(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    lines.append(f"violations = {result['violations']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reports", help="ORFS reports folder of the run")
    parser.add_argument("logs", help="ORFS logs folder of the run")
    args = parser.parse_args(argv)
    try:
        result = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"meas.flow: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

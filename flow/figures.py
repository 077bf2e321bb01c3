"""Reads the flow's reports and the per-corner OpenSTA logs, and prints the figures of the flow bench.

python3 flow/figures.py ORFS_WORK STA_LOG...
"""
import json
import math
import re
import sys
from pathlib import Path

DESIGN = Path("sky130hd/ovarc_cal/base")
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "drv_violations")


def fail(message):
    raise SystemExit(f"flow figures: {message}")


def read_count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        fail(f"{where} is not a count: {value!r}")
    return value


def route_counts(work):
    path = work / "logs" / DESIGN / "5_2_route.json"
    if not path.is_file():
        fail(f"{path} is missing")
    metrics = json.loads(path.read_text())
    counts = {}
    for name, key in (("route_drc", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets"),
                      ("antenna_pins", "detailedroute__antenna__violating__pins")):
        if key not in metrics:
            fail(f"{path} has no {key}")
        counts[name] = read_count(metrics[key], f"{path}: {key}")
    return counts


def klayout_count(work):
    path = work / "reports" / DESIGN / "6_drc_count.rpt"
    if not path.is_file():
        fail(f"{path} is missing")
    text = path.read_text().strip()
    if not text.isdigit():
        fail(f"{path} does not hold a count: {text!r}")
    return int(text)


def sta_figures(path):
    if not Path(path).is_file():
        fail(f"{path} is missing")
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in STA_FIGURES:
            if match[1] in figures:
                fail(f"{path}: {match[1]} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(f"{path}: unreadable line {line!r}")
            figures[match[1]] = value
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    return figures


def main():
    if len(sys.argv) < 3:
        fail("usage: figures.py ORFS_WORK STA_LOG...")
    work = Path(sys.argv[1])
    counts = route_counts(work)
    counts["klayout_drc"] = klayout_count(work)

    corners = {}
    for log in sys.argv[2:]:
        corner = Path(log).stem.removeprefix("sta_")
        corners[corner] = sta_figures(log)
        counts[f"drv_{corner}"] = int(corners[corner]["drv_violations"])

    for name, count in counts.items():
        print(f"{name} = {count}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.3f}")


main()

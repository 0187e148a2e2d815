import json
import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")

# a corner with no constrained path reports a slack of about 1e30
LARGEST_SLACK = 1e3

ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)


class ReportError(ValueError):
    pass


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def read_corners(path):
    """Worst slack in ns for each (corner, max or min) from lines 'corner NAME max|min SLACK'."""
    slacks = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] != "corner" or fields[2] not in DELAYS:
            raise ReportError(f"{path}:{number}: garbled line {line.strip()!r}")
        try:
            slack = float(fields[3])
        except ValueError:
            raise ReportError(f"{path}:{number}: slack {fields[3]!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK:
            raise ReportError(f"{path}:{number}: slack {fields[3]} means no constrained path")
        key = (fields[1], fields[2])
        if key in slacks:
            raise ReportError(f"{path}:{number}: {fields[1]} {fields[2]} given twice")
        slacks[key] = slack
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in DELAYS if (corner, delay) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[(corner, delay)] for delay in DELAYS)


def read_route(path):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count {key}")
        counts[key] = value
    return counts


def read_drc(path):
    """Markers in KLayout's report database."""
    try:
        root = ElementTree.fromstring(_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ReportError(f"{path}: no categories or items, the check did not finish")
    return len(items.findall("item"))

# ---------------------------------------------------------------------------
# reports.py  readers for the stock OpenROAD flow's reports
# ---------------------------------------------------------------------------
import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(RuntimeError):
    pass


def read_text(path):
    """The text of a report; raises ReportError when it is missing or unreadable."""
    path = Path(path)
    try:
        return path.read_text(errors="strict")
    except FileNotFoundError:
        raise ReportError(f"{path}: report missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: report unreadable ({error})") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


# ---------------------------------------------------------------------------
# Detailed router
# ---------------------------------------------------------------------------

def route_violations(text, where="route DRC report"):
    """Violations listed in the router's DRC report, which is empty when clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"{where}, line {number}: unparsed line {line!r}")
    return count


DRT_TOTAL = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")


def _last_count(pattern, text, where, line_name, count_name):
    """The count of the last line that pattern matches; the line must be there."""
    counts = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not counts:
        raise ReportError(f"{where}: no '{line_name}' line")
    value = _number(counts[-1], where)
    if value != int(value) or value < 0:
        raise ReportError(f"{where}: {count_name} {counts[-1]!r} is not a count")
    return int(value)


def route_log_violations(text, where="route log"):
    """The router's own count after its last iteration."""
    return _last_count(DRT_TOTAL, text, where, "Number of violations", "violation count")


# ---------------------------------------------------------------------------
# Antenna checker
# ---------------------------------------------------------------------------

ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
ANTENNA_NET  = re.compile(r"^Net:?\s+\S")


def antenna_log_nets(text, where="route log"):
    """Nets that the last antenna check of the routing step found in violation."""
    return _last_count(ANTENNA_NETS, text, where, "Found N net violations", "net count")


def antenna_report_nets(text, where="antenna report"):
    """Nets listed in the antenna report, which is empty when clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    nets = sum(1 for line in lines if ANTENNA_NET.match(line))
    if lines and nets == 0:
        raise ReportError(f"{where}: unparsed line {lines[0]!r}")
    return nets


# ---------------------------------------------------------------------------
# KLayout deck on the final GDS
# ---------------------------------------------------------------------------

# Whole-layout density and coverage rules, which the deck words alike
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


def klayout_markers(text, where="KLayout DRC report"):
    """Markers of the deck's rules, split into (layout rules, density rules)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{where}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{where}: root element {root.tag!r}, not report-database")

    rules = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            rules[name.strip()] = category.findtext("description") or ""
    if not rules:
        raise ReportError(f"{where}: no rule categories, so the deck did not run")

    items = root.find("items")
    if items is None:
        raise ReportError(f"{where}: no items list")
    layout, density = 0, 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise ReportError(f"{where}: marker of unknown rule {name!r}")
        if DENSITY_RULE.search(rules[name]):
            density += 1
        else:
            layout += 1
    return layout, density


# ---------------------------------------------------------------------------
# Timing, one report per corner
# ---------------------------------------------------------------------------

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(text, corner, kind, where=None):
    """Worst slack of one section ('max' for setup, 'min' for hold) of a corner's report."""
    where = where or f"{corner} timing report"
    title = f"finish {corner} report_checks -path_delay {kind}"
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == title)
    except StopIteration:
        raise ReportError(f"{where}: no section '{title}'") from None

    slacks, corners = [], set()
    for line in lines[start + 1:]:
        if line.startswith("finish "):
            break
        if "No paths found" in line:
            raise ReportError(f"{where}: '{title}' found no path")
        if line.startswith("Corner:"):
            corners.add(line.split(":", 1)[1].strip())
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{where}: unparsed slack line {line!r}")
        value = _number(match.group(1), where)
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{where}: slack {value} marked {match.group(2)}")
        slacks.append(value)

    if not slacks:
        raise ReportError(f"{where}: '{title}' holds no slack")
    if corners != {corner}:
        raise ReportError(f"{where}: paths of corners {sorted(corners)}, not {corner}")
    return min(slacks)


def worst_of(values):
    """The (corner, value) with the least value of a {corner: value} dict."""
    if not values:
        raise ReportError("no corner to judge")
    return min(values.items(), key=lambda entry: entry[1])


# ---------------------------------------------------------------------------
# Flow metrics
# ---------------------------------------------------------------------------

def metric(text, name, where="metrics"):
    """One number from the flow's JSON metrics of a step."""
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: not JSON ({error})") from None
    if not isinstance(record, dict) or name not in record:
        raise ReportError(f"{where}: no metric {name}")
    value = record[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: metric {name} is {value!r}, not a number")
    return _number(str(value), where)

# Flow report parsing

import re

SECTION = re.compile(r"^report: (\w[\w ]*)$")
TIME_UNIT = re.compile(r"^\s*time 1(ps|ns)$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
POWER_UNIT = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \((\w+)\)$")
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")

NS_PER_UNIT = {"ps": 1e-3, "ns": 1.0}
PHYSICAL_ONLY = ("Fill cell", "Tap cell")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("the corner report has no end marker, so it was cut off")
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"the corner report has no '{name}' section")
    return found[name]


def only_match(lines, pattern, what):
    matches = [match for match in map(pattern.match, lines) if match]
    if len(matches) != 1:
        raise ReportError(f"{what}: {len(matches)} matching lines where one was expected")
    return matches[0]


def ns_per_unit(lines):
    match = only_match(lines, TIME_UNIT, "time unit")
    return NS_PER_UNIT[match.group(1)]


def worst_slack_ns(lines, kind, scale):
    match = only_match(lines, WORST_SLACK, f"worst {kind} slack")
    if match.group(1) != kind:
        raise ReportError(f"worst {kind} slack: the line gives the {match.group(1)} slack")
    return number(match.group(2), f"worst {kind} slack") * scale


def design_area_um2(lines):
    match = only_match(lines, DESIGN_AREA, "design area")
    return number(match.group(1), "design area")


def cell_count(lines):
    counts = {}
    for line in lines:
        match = CELL_ROW.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise ReportError("cell usage: no Total row")
    return counts["Total"] - sum(counts.get(name, 0) for name in PHYSICAL_ONLY)


def power_mw(lines):
    unit = only_match(lines, POWER_UNIT, "power unit").group(1)
    if unit != "Watts":
        raise ReportError(f"power unit: the report gives {unit}, not Watts")
    match = only_match(lines, POWER_TOTAL, "total power")
    return number(match.group(4), "total power") * 1e3


def corner_figures(text):
    found = sections(text)
    scale = ns_per_unit(section(found, "units"))
    return {
        "setup_slack_ns": worst_slack_ns(section(found, "setup"), "max", scale),
        "hold_slack_ns": worst_slack_ns(section(found, "hold"), "min", scale),
        "area_um2": design_area_um2(section(found, "area")),
        "cell_count": cell_count(section(found, "instances")),
        "power_mw": power_mw(section(found, "power")),
    }


def route_violations(log_text):
    lines = log_text.splitlines()
    if not any(ROUTE_DONE.match(line) for line in lines):
        raise ReportError("the detailed-route log does not say that routing completed")
    counts = [match.group(1) for match in map(ROUTE_VIOLATIONS.match, lines) if match]
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"detailed-route violations: '{last}' is not a count")
    return int(last)


def worst_corner(values):
    if not values:
        raise ReportError("no corner to pick the worst of")
    corner = min(values, key=values.get)
    return corner, values[corner]

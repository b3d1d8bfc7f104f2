import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "sensor_ctrl"
CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / DESIGN / "base"

CORNER_REPORT = Path("reports") / STAGE / "6_corners.rpt"
ROUTE_METRICS = Path("logs") / STAGE / "5_2_route.json"
FINAL_METRICS = Path("logs") / STAGE / "6_report.json"
DRC_REPORT = Path("drc") / "6_final_sensor_ctrl_full.lyrdb"

SECTION = re.compile(r"^CORNER (\S+) (max|min)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CHECKS = {"max": "setup", "min": "hold"}

# Chip-level fill rules set a global density or the coverage of 800 x 800 um windows.
# The slit density of wide metal is not one of them and counts as an error.
DENSITY_RULE = re.compile(r"\bglobal \S+ density\b|\bcoverage ratio for any\b", re.IGNORECASE)


class ReportError(Exception):
    pass


# TIMING
def corner_slacks(text):
    """Worst setup and hold slack of each corner from the report of the final stage."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line)
        if match:
            corner, check = match[1], CHECKS[match[2]]
            if (corner, check) in sections:
                raise ReportError(f"corner report: {corner} {check} appears twice")
            current = sections[(corner, check)] = {"slacks": [], "paths": 0, "corner": corner}
            continue
        if current is None:
            if line.strip():
                raise ReportError(f"corner report line {number}: text before the first corner")
            continue
        match = PATH_CORNER.match(line)
        if match:
            if match[1] != current["corner"]:
                raise ReportError(f"corner report line {number}: a path of {current['corner']} is timed at {match[1]}")
            current["paths"] += 1
        elif "No paths" in line:
            raise ReportError(f"corner report line {number}: no path for {current['corner']}")
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"corner report line {number}: unreadable slack {line.strip()!r}")
            slack = float(match[1])
            if (match[2] == "VIOLATED") != (slack < 0):
                raise ReportError(f"corner report line {number}: {slack} marked {match[2]}")
            current["slacks"].append(slack)

    result = {}
    for (corner, check), section in sections.items():
        if corner not in CORNERS:
            raise ReportError(f"corner report: unknown corner {corner}")
        if not section["slacks"]:
            raise ReportError(f"corner report: no path for {corner} {check}")
        if section["paths"] != len(section["slacks"]):
            raise ReportError(f"corner report: {corner} {check} has paths without a corner")
        result.setdefault(corner, {})[check] = min(section["slacks"])
    for corner in CORNERS:
        for check in CHECKS.values():
            if check not in result.get(corner, {}):
                raise ReportError(f"corner report: {corner} {check} is missing")
    return result


def worst_slack(slacks, check):
    return min(slacks[corner][check] for corner in CORNERS)


# METRICS
def _metric(metrics, name, file_name):
    if name not in metrics:
        raise ReportError(f"{file_name}: no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{file_name}: {name} is not a number: {value!r}")
    return value


def _count(metrics, name, file_name):
    value = _metric(metrics, name, file_name)
    if value < 0 or value != int(value):
        raise ReportError(f"{file_name}: {name} is not a count: {value!r}")
    return int(value)


def route_violations(metrics):
    """Routing DRC violations and antenna-violating nets after detailed routing."""
    return {
        "route_drc": _count(metrics, "detailedroute__route__drc_errors", ROUTE_METRICS.name),
        "antenna": _count(metrics, "detailedroute__antenna__violating__nets", ROUTE_METRICS.name),
    }


def final_figures(metrics):
    """Cell count, flip-flop count, areas and electrical violations of the final design."""
    name = FINAL_METRICS.name
    figures = {
        "cells": _count(metrics, "finish__design__instance__count", name),
        "flip_flops": _count(metrics, "finish__design__instance__count__class:sequential_cell", name),
        "cell_area_um2": float(_metric(metrics, "finish__design__instance__area", name)),
        "die_area_um2": float(_metric(metrics, "finish__design__die__area", name)),
        "electrical_violations": sum(_count(metrics, f"finish__timing__drv__{limit}", name)
                                     for limit in ("max_slew", "max_cap", "max_fanout")),
    }
    if not 0 < figures["flip_flops"] <= figures["cells"]:
        raise ReportError(f"{name}: {figures['flip_flops']} flip-flops among {figures['cells']} cells")
    if not 0 < figures["cell_area_um2"] <= figures["die_area_um2"]:
        raise ReportError(f"{name}: cell area {figures['cell_area_um2']} on a die of {figures['die_area_um2']}")
    return figures


# KLAYOUT DRC
def drc_markers(text, top_cell=DESIGN):
    """Markers per rule of a KLayout report database, split into other rules and density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"DRC report: root element is {root.tag}")
    if root.findtext("top-cell") != top_cell:
        raise ReportError(f"DRC report: top cell is {root.findtext('top-cell')!r}, not {top_cell}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise ReportError("DRC report: no categories or no items")

    descriptions = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ReportError("DRC report: a rule without a name")
        descriptions[name] = category.findtext("description") or ""
    if not descriptions:
        raise ReportError("DRC report: no rules")

    errors, density = {}, {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in descriptions:
            raise ReportError(f"DRC report: marker of unknown rule {rule!r}")
        tally = density if DENSITY_RULE.search(descriptions[rule]) else errors
        try:
            multiplicity = int(item.findtext("multiplicity") or 1)
        except ValueError:
            raise ReportError(f"DRC report: marker of {rule} with multiplicity {item.findtext('multiplicity')!r}") from None
        tally[rule] = tally.get(rule, 0) + multiplicity
    return errors, density


# FIGURES
def figures(work):
    """Every figure of one flow run, from the reports in its work folder."""
    work = Path(work)
    try:
        slacks = corner_slacks((work / CORNER_REPORT).read_text())
        route = route_violations(json.loads((work / ROUTE_METRICS).read_text()))
        final = final_figures(json.loads((work / FINAL_METRICS).read_text()))
        errors, density = drc_markers((work / DRC_REPORT).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(str(error)) from None
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics: {error}") from None

    klayout = sum(errors.values())
    result = {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": route["route_drc"] + route["antenna"] + klayout,
        "route_drc_violations": route["route_drc"],
        "antenna_violations": route["antenna"],
        "klayout_drc_errors": klayout,
        "density_markers": sum(density.values()),
    }
    for corner in CORNERS:
        for check in CHECKS.values():
            result[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    result.update(final)
    return result, errors, density


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pecan_listen.flow WORK", file=sys.stderr)
        return 2
    try:
        result, errors, density = figures(argv[0])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for rule, count in sorted(errors.items()):
        print(f"DRC error {rule}: {count}")
    if density:
        print("density rules, not counted: " + ", ".join(f"{rule} ({count})" for rule, count in sorted(density.items())))
    for name, value in result.items():
        if name.endswith("area_um2"):
            print(f"{name} = {value:.1f}")
        elif isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

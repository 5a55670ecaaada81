#!/usr/bin/env python3
import json
import math
import re
import xml.etree.ElementTree as ElementTree

from spicedata import DataError, Parser, locate, read_lines, run

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def slack(name, corner):
    """Worst setup and hold slack (ns) of one corner's OpenSTA log."""
    path, lines = read_lines(name)
    if not lines:
        raise DataError(f"{path} is empty")
    corners = [line.split()[1] for line in lines if re.match(r"corner \S+\s*$", line)]
    if corners != [corner]:
        raise DataError(f"{path}: expected one line 'corner {corner}', found {corners or 'none'}")
    found = {}
    for line in lines:
        words = line.split()
        if words[:2] != ["worst", "slack"]:
            continue
        if len(words) != 4 or words[2] not in ("max", "min"):
            raise DataError(f"{path}: unreadable line '{line.strip()}'")
        kind, text = words[2:]
        if kind in found:
            raise DataError(f"{path}: two lines of worst slack {kind}")
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}: worst slack {kind} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}: worst slack {kind} is {text}, so no path is constrained")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise DataError(f"{path}: no line 'worst slack {kind}'")
    return found["max"], found["min"]


def route_violations(name):
    """Detailed-route DRC errors plus nets that break the antenna rule, from the flow's metrics."""
    path = locate(name)
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise DataError(f"{path}: not a table of metrics")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DataError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def drc_violations(name):
    """Markers in a KLayout report database, each counted with its multiplicity."""
    path = locate(name)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise DataError(f"{path}: not a KLayout report database ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DataError(f"{path}: not a KLayout report database (no categories or items)")
    if len(root.find("categories")) == 0:
        raise DataError(f"{path}: the report lists no rule, so the deck did not run")
    markers = 0
    for item in root.findall("items/item"):
        text = item.findtext("multiplicity", "1")
        if not text.strip().isdigit():
            raise DataError(f"{path}: multiplicity '{text}' of a marker is not a count")
        markers += int(text)
    return markers


def measure(argv):
    parser = Parser(prog="flow_figures.py")
    parser.add_argument("--slow", required=True, help="OpenSTA log of the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log of the fast corner")
    parser.add_argument("--route", required=True, help="metrics of the detailed route (JSON)")
    parser.add_argument("--drc", required=True, help="KLayout report database of the DRC run")
    args = parser.parse_args(argv)

    setup_slow, hold_slow = slack(args.slow, "slow")
    setup_fast, hold_fast = slack(args.fast, "fast")
    route = route_violations(args.route)
    drc = drc_violations(args.drc)
    return [
        ("violations", route + drc),
        ("slack_slow_ns", min(setup_slow, hold_slow)),
        ("slack_fast_ns", min(setup_fast, hold_fast)),
        ("route_violations", route),
        ("drc_violations", drc),
        ("setup_slow_ns", setup_slow),
        ("hold_slow_ns", hold_slow),
        ("setup_fast_ns", setup_fast),
        ("hold_fast_ns", hold_fast),
    ]


if __name__ == "__main__":
    run(measure)

#!/usr/bin/env python3
# Controller flow figures

import argparse
import math
import re
import sys
from pathlib import Path

SECTIONS = ("worst paths", "register path", "clock to therm")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, source):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise ReportError(f"{source}: no line matches {pattern!r}")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its report and its log."""
    listed = sum(1 for line in read(drc_report).splitlines()
                 if re.match(r"\s*violation type:", line))
    logged = last_count(read(route_log), r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        route_log)
    if listed != logged:
        raise ReportError(f"{drc_report} lists {listed} violations, {route_log} counts {logged}")
    return listed


def antenna_violations(antenna_report, route_log):
    """Nets that break the antenna rule after routing."""
    report = read(antenna_report)
    nets = last_count(read(route_log), r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", route_log)
    if (nets == 0) != (not report.strip()):
        raise ReportError(f"{antenna_report} and the {nets} net violations of {route_log} disagree")
    return nets


def number(token, source):
    try:
        value = float(token)
    except ValueError:
        raise ReportError(f"{source}: {token!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e3:
        raise ReportError(f"{source}: {token} is not a timed figure")
    return value


def session(sta_log):
    """Split one OpenSTA session into its head and its marked sections."""
    text = read(sta_log)
    for line in text.splitlines():
        if line.startswith("Error"):
            raise ReportError(f"{sta_log}: {line}")
    parts = re.split(r"^== (.+?)\s*$", text, flags=re.MULTILINE)
    names = parts[1::2]
    if names != list(SECTIONS):
        raise ReportError(f"{sta_log}: sections {names}, expected {list(SECTIONS)}")
    return parts[0], dict(zip(names, parts[2::2]))


def check_annotation(head, sta_log):
    """Check that the parasitics reached every driver but the tie cells."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\s*$", head, flags=re.MULTILINE)
    if not match:
        raise ReportError(f"{sta_log}: no parasitic annotation report")
    listed = head[match.end():].splitlines()[1:int(match.group(1)) + 1]
    untied = [pin.strip() for pin in listed if not re.search(r"/(HI|LO)$", pin.strip())]
    if len(listed) != int(match.group(1)) or untied:
        raise ReportError(f"{sta_log}: drivers without parasitics: {' '.join(untied) or 'list cut short'}")


def paths(section, sta_log):
    """Parse every path of a report: type, endpoint, clock edges, arrival, required and slack."""
    found = []
    for block in section.split("Startpoint:")[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, flags=re.MULTILINE)
        endpoint = re.search(r"^Endpoint: (\S+)", block, flags=re.MULTILINE)
        slack = re.search(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", block, flags=re.MULTILINE)
        if not kind or not endpoint or not slack:
            raise ReportError(f"{sta_log}: a path without its type, endpoint or slack")
        edges = [number(m.group(1), sta_log) for m in re.finditer(
            r"^\s*(?:\S+\s+)*?(\S+)\s+clock \S+ \((?:rise|fall) edge\)\s*$", block, flags=re.MULTILINE)]
        arrival = re.search(r"^\s*(\S+)\s+data arrival time\s*$", block, flags=re.MULTILINE)
        required = re.search(r"^\s*(\S+)\s+data required time\s*$", block, flags=re.MULTILINE)
        found.append({
            "type": kind.group(1), "endpoint": endpoint.group(1), "edges": edges,
            "arrival": number(arrival.group(1), sta_log) if arrival else None,
            "required": number(required.group(1), sta_log) if required else None,
            "slack": number(slack.group(1), sta_log)})
    return found


def worst_slacks(sta_log):
    """Worst setup and hold slack of one OpenSTA session, in ns."""
    head, sections = session(sta_log)
    check_annotation(head, sta_log)

    # Take the worst path of each type, then check OpenSTA's own figure
    text = sections["worst paths"]
    found = paths(text, sta_log)
    slacks = {}
    for kind in ("max", "min"):
        kind_slacks = [path["slack"] for path in found if path["type"] == kind]
        if not kind_slacks:
            raise ReportError(f"{sta_log}: no {kind} path reported")
        slacks[kind] = min(kind_slacks)
        stated = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.MULTILINE)
        if len(stated) != 1:
            raise ReportError(f"{sta_log}: {len(stated)} 'worst slack {kind}' lines")
        if abs(number(stated[0], sta_log) - slacks[kind]) > 1e-4:
            raise ReportError(f"{sta_log}: worst slack {kind} {stated[0]} is not the worst path's")
    return slacks["max"], slacks["min"]


def single_timed_path(sta_log, name):
    """The one max path of a section, its figures checked against each other."""
    _, sections = session(sta_log)
    found = paths(sections[name], sta_log)
    if len(found) != 1 or found[0]["type"] != "max":
        raise ReportError(f"{sta_log}: the {name} section holds {len(found)} paths, not one max path")
    path = found[0]
    if len(path["edges"]) != 2 or path["arrival"] is None or path["required"] is None:
        raise ReportError(f"{sta_log}: the {name} section lacks its clock edges, arrival or required time")
    if abs(path["required"] - path["arrival"] - path["slack"]) > 2e-4:
        raise ReportError(f"{sta_log}: the {name} slack is not the required less the arrival time")
    return path


def register_interval(sta_log):
    """Clock interval that the worst flop to mux to flop path needs, in ns."""
    path = single_timed_path(sta_log, "register path")
    launch, capture = path["edges"]
    if capture <= launch:
        raise ReportError(f"{sta_log}: the register path is captured at {capture}, launched at {launch}")
    return capture - launch - path["slack"]


def clock_to_therm(sta_log):
    """Latest THERM after the clock port's edge, in ns."""
    path = single_timed_path(sta_log, "clock to therm")
    if not path["endpoint"].startswith("therm["):
        raise ReportError(f"{sta_log}: the clock to therm path ends at {path['endpoint']}")
    return path["arrival"] - path["edges"][0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args()

    try:
        violations = (route_violations(args.drc, args.route_log)
                      + antenna_violations(args.antenna, args.route_log))
        figures = {}
        for corner, log in (("slow", args.slow), ("fast", args.fast)):
            setup, hold = worst_slacks(log)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["register_path_ns"] = register_interval(args.slow)
        figures["clock_to_therm_ns"] = clock_to_therm(args.slow)
    except ReportError as error:
        print(f"ctl_flow_report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    for name in ("register_path_ns", "clock_to_therm_ns"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path


class FlowError(RuntimeError):
    pass


def route_violations(report, log):
    """Markers in the detailed router's report, which must agree with the count it logged last."""
    if not Path(report).is_file():
        raise FlowError(f"no detailed-route report {report}")
    if not Path(log).is_file():
        raise FlowError(f"no detailed-route log {log}")
    markers = len(re.findall(r"^violation type:", Path(report).read_text(errors="replace"), re.M))
    logged = re.findall(r"Number of violations = (\d+)", Path(log).read_text(errors="replace"))
    if not logged:
        raise FlowError(f"{log} gives no count of violations")
    if int(logged[-1]) != markers:
        raise FlowError(f"{report} holds {markers} markers but the router logged {logged[-1]}")
    return markers


def overflow(log):
    """Total overflow in the last congestion table of a global route that stopped on congestion."""
    if not Path(log).is_file():
        raise FlowError(f"no global-route log {log}")
    text = Path(log).read_text(errors="replace")
    totals = re.findall(r"^Total\s.*?(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$", text, re.M)
    if not totals:
        raise FlowError(f"{log} gives no congestion table")
    total = int(totals[-1][2])
    if total == 0:
        raise FlowError(f"{log} ends without overflow, so congestion did not stop it")
    return total


def one_line(text, name):
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {name}, one expected")
    return found[0].strip()


def number(text, name):
    value = one_line(text, name)
    try:
        result = float(value)
    except ValueError:
        raise FlowError(f"{name} = {value} is not a number") from None
    # OpenSTA gives a slack of about 1e30 where no path is constrained
    if not math.isfinite(result) or abs(result) > 1e6:
        raise FlowError(f"{name} = {value}: no path was timed")
    return result


def count(text, name):
    value = one_line(text, name)
    if not re.fullmatch(r"\d+", value):
        raise FlowError(f"{name} = {value} is not a count")
    return int(value)


def derate_pct(lines):
    """The smallest early and late derate, in percent, that covers cell and net delays on clock and data paths.

    lines are set_timing_derate commands as write_sdc gives them. A command with objects after its
    factor binds only those objects and is left out."""
    factors = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise FlowError(f"not a derate: {line}")
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"no factor in: {line}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        if "-cell_check" in options and not kinds:
            continue
        kinds = kinds or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in options] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in options] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[(side, kind, path, edge)] = factor
    worst = math.inf
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factor = factors.get((side, kind, path, edge), 1.0)
                    margin = 1.0 - factor if side == "early" else factor - 1.0
                    worst = min(worst, 100.0 * margin)
    return worst


def read_corner(text):
    corner = {
        "name": one_line(text, "corner"),
        "libraries": count(text, "libraries"),
        "constraint_issues": count(text, "constraint_issues"),
        "setup": number(text, "setup_slack_ns"),
        "hold": number(text, "hold_slack_ns"),
        "derate": derate_pct(re.findall(r"^derate: (.*)$", text, re.M)),
    }
    if not re.fullmatch(r"\S+", corner["name"]):
        raise FlowError(f"corner = {corner['name']} is not one corner")
    return corner


def combine(corners):
    if not corners:
        raise FlowError("no corner was timed")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise FlowError(f"a corner was timed twice: {' '.join(names)}")
    issues = sum(corner["constraint_issues"] for corner in corners)
    if issues:
        raise FlowError(f"the timer reports {issues} lines of unclocked or unconstrained points")
    return {
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
        "corners_timed": sum(1 for corner in corners if corner["libraries"] > 0),
        "derate_pct": min(corner["derate"] for corner in corners),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--overflow", help="global-route log: print its total overflow alone")
    parser.add_argument("--drc")
    parser.add_argument("--route-log")
    parser.add_argument("timing", nargs="*")
    arguments = parser.parse_args()
    if arguments.overflow:
        try:
            print(overflow(arguments.overflow))
        except FlowError as error:
            sys.stderr.write(f"bench failed: {error}\n")
            return 1
        return 0
    if not (arguments.drc and arguments.route_log and arguments.timing):
        parser.error("--drc, --route-log and at least one timing log are needed")
    try:
        violations = route_violations(arguments.drc, arguments.route_log)
        corners = []
        for log in arguments.timing:
            if not Path(log).is_file():
                raise FlowError(f"no timing log {log}")
            corner = read_corner(Path(log).read_text(errors="replace"))
            print(f"setup_slack_{corner['name']}_ns = {corner['setup']:.4f}")
            print(f"hold_slack_{corner['name']}_ns = {corner['hold']:.4f}")
            corners.append(corner)
        figures = combine(corners)
    except FlowError as error:
        sys.stderr.write(f"bench failed: {error}\n")
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"corners_timed = {figures['corners_timed']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

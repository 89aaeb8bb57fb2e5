"""Slack and violations of the calibration logic after the OpenROAD flow, read from its reports."""
import argparse
import re
import sys

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations", "cells", "die_um")


class BadReport(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BadReport(f"{path}: {error.strerror}")


def number(word, path):
    try:
        value = float(word)
    except ValueError:
        raise BadReport(f"{path}: cannot read '{word}'")
    if value != value or value in (float("inf"), float("-inf")):
        raise BadReport(f"{path}: '{word}' is no finite number")
    return value


def count(word, path):
    value = number(word, path)
    if value < 0 or value != int(value):
        raise BadReport(f"{path}: '{word}' is no count")
    return int(value)


def timing(text, path):
    """The figures of one corner's timing session, between 'corner NAME' and 'end corner NAME'."""
    starts = re.findall(r"^corner (\S+)$", text, re.M)
    if len(starts) != 1:
        raise BadReport(f"{path}: {len(starts)} corner sections, not one")
    corner = starts[0]
    body = text.split(f"corner {corner}\n", 1)[1]
    if f"\nend corner {corner}" not in "\n" + body:
        raise BadReport(f"{path}: corner {corner} has no end, so the session stopped early")
    body = ("\n" + body).split(f"\nend corner {corner}", 1)[0]
    figures = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[0] in TIMING_KEYS:
            if words[0] in figures:
                raise BadReport(f"{path}: {words[0]} twice")
            values = [number(word, path) for word in words[1:]]
            if len(values) != (2 if words[0] == "die_um" else 1):
                raise BadReport(f"{path}: cannot read '{line}'")
            figures[words[0]] = values if words[0] == "die_um" else values[0]
    missing = [key for key in TIMING_KEYS if key not in figures]
    if missing:
        raise BadReport(f"{path}: no {', '.join(missing)}")
    for key in ("max_slew_violations", "max_capacitance_violations", "cells"):
        count(str(figures[key]), path)
    return corner, figures


def route_drc(text, path):
    """Violations in the detailed router's report, one 'violation type:' line each, details indented."""
    total = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            total += 1
        elif line.strip() and not line[0].isspace():
            raise BadReport(f"{path}: cannot read '{line}'")
    return total


def antennas(text, path):
    """Net and pin violations of the last antenna check in the routing log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations", text)
    if not nets or not pins:
        raise BadReport(f"{path}: no antenna check")
    return count(nets[-1], path) + count(pins[-1], path)


def drc_count(text, path):
    """The layout check's count, one integer alone."""
    words = text.split()
    if len(words) != 1:
        raise BadReport(f"{path}: not one count")
    return count(words[0], path)


def figures(timing_paths, route_drc_path, route_log_path, drc_path):
    corners = {}
    for path in timing_paths:
        corner, values = timing(read(path), path)
        if corner in corners:
            raise BadReport(f"{path}: corner {corner} twice")
        corners[corner] = values
    if sorted(corners) != sorted(CORNERS):
        raise BadReport(f"corners {', '.join(sorted(corners))}, not {' and '.join(CORNERS)}")

    routing = route_drc(read(route_drc_path), route_drc_path)
    antenna = antennas(read(route_log_path), route_log_path)
    layout = drc_count(read(drc_path), drc_path)
    electrical = sum(int(values["max_slew_violations"] + values["max_capacitance_violations"]) for values in corners.values())

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    result["setup_slack_ns"] = min(values["setup_slack_ns"] for values in corners.values())
    result["hold_slack_ns"] = min(values["hold_slack_ns"] for values in corners.values())
    result["routing_violations"] = routing
    result["antenna_violations"] = antenna
    result["drc_violations"] = layout
    result["electrical_violations"] = electrical
    result["violations"] = routing + antenna + layout + electrical
    result["cells"] = int(corners["slow"]["cells"])
    result["die_width_um"], result["die_height_um"] = corners["slow"]["die_um"]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.flow")
    parser.add_argument("--timing", nargs="+", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    options = parser.parse_args(arguments)
    result = figures(options.timing, options.route_drc, options.route_log, options.drc)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BadReport as error:
        sys.exit(f"flow: {error}")

#!/usr/bin/env python3
# Sequencer flow figures
import argparse
import math
import re
import sys
from pathlib import Path

DESIGN_PATH = Path("sky130hd/hodra_sequencer/base")
TIMING_CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA gives an unconstrained corner a slack near 1e30 ns
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def worst_slack(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] != "corner":
            raise ReportError(f"{path}:{number}: unparsed line '{line.strip()}'")
        _, corner, name, text = fields
        if corner not in TIMING_CORNERS or name not in ("setup_slack_ns", "hold_slack_ns"):
            raise ReportError(f"{path}:{number}: unknown corner or figure in '{line.strip()}'")
        if (corner, name) in slacks:
            raise ReportError(f"{path}:{number}: {name} at {corner} given twice")
        value = to_number(text, f"{path}:{number}")
        if abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}:{number}: {name} at {corner} is {value}, so no path is constrained")
        slacks[corner, name] = value

    # Take the worst of both corners
    worst = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        missing = [corner for corner in TIMING_CORNERS if (corner, name) not in slacks]
        if missing:
            raise ReportError(f"{path}: no {name} at {', '.join(missing)}")
        worst[name] = min(slacks[corner, name] for corner in TIMING_CORNERS)
    return worst


def route_violations(drc_path, log_path):
    markers = sum(1 for line in read_text(drc_path).splitlines() if line.startswith("violation type:"))
    log = read_text(log_path)

    # Check the router's last count against the report
    counts = re.findall(rf"\[INFO DRT-0199\]\s+Number of violations = ({NUMBER})\.", log)
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    final = to_number(counts[-1], log_path)
    if final != markers:
        raise ReportError(f"{log_path} counts {final:g} violations, {drc_path} lists {markers}")

    # Take the antenna check after the last repair
    nets = re.findall(rf"\[INFO ANT-0002\] Found ({NUMBER}) net violations\.", log)
    pins = re.findall(rf"\[INFO ANT-0001\] Found ({NUMBER}) pin violations\.", log)
    if not nets or not pins:
        raise ReportError(f"{log_path}: no antenna check after routing")
    antenna_nets = to_number(nets[-1], log_path)
    antenna_pins = to_number(pins[-1], log_path)
    if (antenna_nets == 0) != (antenna_pins == 0):
        raise ReportError(f"{log_path}: {antenna_nets:g} antenna nets but {antenna_pins:g} pins")
    return markers, int(antenna_nets)


def total_power_uw(path):
    text = read_text(path)
    if "(Watts)" not in text:
        raise ReportError(f"{path}: no power table in watts")
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise ReportError(f"{path}: expected one Total row, found {len(rows)}")
    fields = rows[0]
    if len(fields) < 5:
        raise ReportError(f"{path}: short Total row '{' '.join(fields)}'")

    # Internal, switching, leakage, total
    internal, switching, leakage, total = (to_number(field, path) for field in fields[1:5])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-11):
        raise ReportError(f"{path}: Total row does not add up: {' '.join(fields[1:5])}")
    return total * 1e6


def area(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"{path}:{number}: unparsed line '{line.strip()}'")
        found[fields[0]] = to_number(fields[1], f"{path}:{number}")
    for name in ("cells", "cell_area_um2", "core_area_um2"):
        if name not in found:
            raise ReportError(f"{path}: no {name}")
        if found[name] <= 0:
            raise ReportError(f"{path}: {name} is {found[name]:g}")
    return found


def figures(work):
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH

    print(f"flow_report: reading {work}", file=sys.stderr)
    values = dict(worst_slack(reports / "hodra_timing.rpt"))
    route_drc, antenna_nets = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    values["violations"] = route_drc + antenna_nets
    values["route_drc"] = route_drc
    values["antenna_nets"] = antenna_nets
    values["power_uw"] = total_power_uw(reports / "hodra_power_tt.rpt")
    found = area(reports / "hodra_area.rpt")
    values["cells"] = int(found["cells"])
    values["cell_area_um2"] = found["cell_area_um2"]
    values["core_area_um2"] = found["core_area_um2"]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer flow's figures.")
    parser.add_argument("work", nargs="?", default="build/flow", type=Path, help="the flow's work folder")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Flow bench: the slice logic through the stock OpenROAD flow on sky130hd (flow/run.sh), with the
routed design's violations, worst slack over both corners, area, utilisation and power.

Reports read, under the flow's work folder (WORK_HOME = $SIGNOFF_DIR/orfs):
- logs/sky130hd/dqslice_logic/base/5_2_route.json, the detailed router's metrics: the violations
  left after its last iteration (detailedroute__route__drc_errors) and the nets that still break
  the antenna rule (detailedroute__antenna__violating__nets)
- logs/sky130hd/dqslice_logic/base/6_report.json, the final report's metrics of the routed and
  filled design: cell area, utilisation and cell count
- reports/sky130hd/dqslice_logic/base/6_corner_figures.rpt, written in the final report step by
  flow/final_figures.tcl on the extracted parasitics: every path group's worst setup and hold
  slack and the power, at each of the flow's corners
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
PLATFORM, DESIGN, VARIANT = "sky130hd", "dqslice_logic", "base"


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or cannot be read."""


# REPORTS

def report_paths(work):
    """The three files the bench reads, under the flow's WORK_HOME."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    return {"route": logs / "5_2_route.json", "final": logs / "6_report.json",
            "corners": reports / "6_corner_figures.rpt"}


def read_metrics(path):
    """A metrics JSON of the flow as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled report {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"garbled report {path}: not a table of metrics")
    return metrics


def metric(metrics, key, source):
    """One finite number from a metrics table."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} has no number under {key} (found {value!r})")
    return float(value)


HEADING = re.compile(r"^== (?:corner (\S+) (setup|hold|power)|end)$")
SLACK_ROW = re.compile(r"^(\S(?:.*\S)?)\s{2,}(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
POWER_TOTAL = re.compile(r"^Total(\s+-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?){4}\s+[\d.]+%$")


def sections(text):
    """The corner figures report split at its headings: {(corner, kind): lines}. The report
    must end with its end heading, so that a report cut short fails."""
    found, current, ended = {}, None, False
    for line in text.splitlines():
        heading = HEADING.match(line.strip())
        if heading:
            if ended:
                raise FlowError("corner figures report goes on after its end")
            if heading.group(1) is None:
                ended, current = True, None
                continue
            current = (heading.group(1), heading.group(2))
            if current in found:
                raise FlowError(f"corner figures report repeats {current[0]} {current[1]}")
            found[current] = []
        elif current is not None:
            found[current].append(line.rstrip())
        elif line.strip():
            raise FlowError(f"corner figures report has a line before its first heading: {line!r}")
    if not ended:
        raise FlowError("corner figures report has no end: the final report step was cut short")
    return found


def group_slacks(lines, what):
    """Path group name to its worst slack in ns, from OpenSTA's slack-only table."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1]) != {"-"}:
        raise FlowError(f"{what}: not a slack table")
    slacks = {}
    for row in rows[2:]:
        match = SLACK_ROW.match(row)
        if not match:
            raise FlowError(f"{what}: unreadable line {row!r}")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def total_power(lines, what):
    """Total power in W from report_power's table."""
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1 or not POWER_TOTAL.match(totals[0]):
        raise FlowError(f"{what}: no readable Total line")
    return float(totals[0].split()[4])


def corner_figures(text, corners=CORNERS):
    """Worst setup and hold slack (ns) and total power (W) of each corner."""
    found = sections(text)
    figures = {}
    for corner in corners:
        figures[corner] = {}
        for kind in ("setup", "hold", "power"):
            if (corner, kind) not in found:
                raise FlowError(f"corner figures report has no {kind} at corner {corner}")
            what = f"{kind} at corner {corner}"
            if kind == "power":
                figures[corner]["power_w"] = total_power(found[(corner, kind)], what)
            else:
                figures[corner][kind] = min(group_slacks(found[(corner, kind)], what).values())
    extra = {corner for corner, _ in found} - set(corners)
    if extra:
        raise FlowError(f"corner figures report names corners {sorted(extra)} beside {corners}")
    return figures


def figures(work):
    """The bench's figures from the reports of one finished flow run in WORK_HOME."""
    paths = report_paths(work)
    route = read_metrics(paths["route"])
    final = read_metrics(paths["final"])
    if not paths["corners"].is_file():
        raise FlowError(f"missing report {paths['corners']}")
    corners = corner_figures(paths["corners"].read_text())
    counts = {}
    for name, key in (("route_drc_errors", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets")):
        count = metric(route, key, paths["route"])
        if count != int(count) or count < 0:
            raise FlowError(f"{paths['route']}: {key} {count} is no count")
        counts[name] = int(count)
    result = {
        # the router's design rule violations and the nets that still break the antenna rule
        "route_violations": counts["route_drc_errors"] + counts["antenna_nets"],
        **counts,
        "setup_slack_ns": min(figure["setup"] for figure in corners.values()),
        "hold_slack_ns": min(figure["hold"] for figure in corners.values()),
    }
    for corner, figure in corners.items():
        result[f"setup_slack_{corner}_ns"] = figure["setup"]
        result[f"hold_slack_{corner}_ns"] = figure["hold"]
        result[f"power_{corner}_mw"] = figure["power_w"] * 1e3
    result["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell",
                                     paths["final"])
    result["utilisation_pct"] = 100 * metric(final, "finish__design__instance__utilization",
                                             paths["final"])
    result["cells"] = int(metric(final, "finish__design__instance__count__stdcell",
                                 paths["final"]))
    return result


# RUN

def run_flow(folder, log):
    """flow/run.sh in folder; its output goes to log. Fails when the flow fails."""
    with open(log, "w") as out:
        status = subprocess.run(["sh", str(RUN), str(folder)], cwd=ROOT, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow/run.sh exited {status}; last lines of {log}:\n" + "\n".join(tail))


FORMATS = {"route_violations": "{}", "route_drc_errors": "{}", "antenna_nets": "{}",
           "cells": "{}", "cell_area_um2": "{:.0f}", "utilisation_pct": "{:.1f}"}


def lines(result):
    """The figures as 'name = number' lines."""
    return [f"{name} = {FORMATS.get(name, '{:.4f}').format(value)}"
            for name, value in result.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR); the flow works in FOLDER/orfs")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a finished run in FOLDER without running")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = clock.time()
    try:
        if not args.reports_only:
            run_flow(folder, folder / "flow.log")
        result = figures(folder / "orfs")
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines(result):
        print(line)
    if not args.reports_only:
        # the flow's own CPU: every process it ran, all waited for by run.sh's make
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
        # the largest single process of the flow (RUSAGE_CHILDREN keeps the largest maximum)
        print(f"peak_mb = {children.ru_maxrss / 1024:.1f}")
        print(f"wall_s = {clock.time() - started:.1f}")
        print(f"num_cores = {os.environ.get('NUM_CORES', '2')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

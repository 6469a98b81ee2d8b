# =============================================================================
#  flow.py      felpre_ctrl figures from the OpenROAD flow's reports
# =============================================================================
"""Run as `python3 -m felpre.flow WORK` on the flow's work folder (its WORK_HOME).

Prints violations, setup_slack_ns and hold_slack_ns, or exits 1 when a metric or
report is missing or cannot be read.
"""

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "felpre_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
# the report prints slack to 10 ps
REPORT_RESOLUTION_NS = 0.01

VIOLATION_METRICS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"],
}


class FlowError(Exception):
    """A metric or report of the flow is missing or cannot be read."""


# -----------------------------------------------------------------------------
#  Metrics and reports
# -----------------------------------------------------------------------------

def folders(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "logs" / tail, work / "reports" / tail


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except ValueError:
        raise FlowError(f"{path} is not JSON") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, where):
    if name not in metrics:
        raise FlowError(f"{where} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where} gives {name} = {value!r}")
    return float(value)


def count(metrics, name, where):
    value = metric(metrics, name, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where} gives {name} = {value:g}, not a count")
    return int(value)


def sections(text):
    """Sections of an OpenROAD report, by title, each ruled with '=' above and '-' below."""
    found = {}
    parts = re.split(r"(?m)^={20,}\s*$", text)
    for part in parts[1:]:
        lines = part.strip("\n").split("\n")
        if len(lines) >= 2 and re.fullmatch(r"-{20,}\s*", lines[1]):
            found[lines[0].strip()] = "\n".join(lines[2:])
    return found


def route_drc_count(path):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    listed = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not listed:
        raise FlowError(f"{path} holds text but no violation")
    return listed


def report_slacks(text):
    values = re.findall(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", text)
    return [float(value) for value in values]


def corner_slacks(parts, corner):
    """Least setup and hold slack of one corner, from its own sections of the final report.

    Every path in a corner's section must carry that corner's label and a slack line,
    so a section that is missing, relabelled or cut short fails.
    """
    found = {}
    for delay, kind in (("max", "setup"), ("min", "hold")):
        title = f"finish {corner} report_checks -path_delay {delay}"
        if title not in parts:
            raise FlowError(f"6_finish.rpt has no {kind} section for the {corner} corner")
        body = parts[title]
        labels = re.findall(r"(?m)^Corner: (\S*)\s*$", body)
        paths = len(re.findall(r"(?m)^Startpoint:", body))
        slacks = report_slacks(body)
        if not paths:
            raise FlowError(f"6_finish.rpt times no {kind} path at the {corner} corner")
        if len(labels) != paths or any(label != corner for label in labels):
            raise FlowError(f"6_finish.rpt labels the {corner} corner's {kind} paths {sorted(set(labels))}")
        if len(slacks) != paths:
            raise FlowError(f"6_finish.rpt gives {len(slacks)} slacks for {paths} {kind} paths at the {corner} corner")
        found[kind] = min(slacks)
    return found


# -----------------------------------------------------------------------------
#  Figures
# -----------------------------------------------------------------------------

def figures(work):
    logs, reports = folders(work)

    total = 0
    metrics = {}
    for name, keys in VIOLATION_METRICS.items():
        metrics[name] = read_metrics(logs / name)
        total += sum(count(metrics[name], key, name) for key in keys)
    routed = count(metrics["5_2_route.json"], "detailedroute__route__drc_errors", "5_2_route.json")
    listed = route_drc_count(reports / "5_route_drc.rpt")
    if listed != routed:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations and the metric counts {routed}")

    final = metrics["6_report.json"]
    setup = metric(final, "finish__timing__setup__ws", "6_report.json")
    hold = metric(final, "finish__timing__hold__ws", "6_report.json")

    # report cross-check
    path = reports / "6_finish.rpt"
    try:
        report = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    parts = sections(report)
    worst = re.search(r"(?m)^worst slack max (-?\d+(?:\.\d+)?)\s*$", parts.get("finish report_worst_slack", ""))
    if not worst:
        raise FlowError("6_finish.rpt has no worst setup slack")
    if abs(float(worst.group(1)) - setup) > REPORT_RESOLUTION_NS:
        raise FlowError(f"6_finish.rpt gives a worst setup slack of {worst.group(1)} ns and the metric {setup:g} ns")
    corners = {corner: corner_slacks(parts, corner) for corner in CORNERS}
    for kind, value in (("setup", setup), ("hold", hold)):
        least = min(corners[corner][kind] for corner in CORNERS)
        if abs(least - value) > REPORT_RESOLUTION_NS:
            raise FlowError(f"6_finish.rpt gives a worst {kind} slack of {least:g} ns over the corners and the metric {value:g} ns")

    return {"violations": total, "setup_slack_ns": setup, "hold_slack_ns": hold, "corners": corners}


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m felpre.flow WORK", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except FlowError as error:
        print(f"# flow: {error}")
        return 1
    for corner, slacks in values["corners"].items():
        print(f"# flow: {corner} corner, setup slack {slacks['setup']:.2f} ns, hold slack {slacks['hold']:.2f} ns")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

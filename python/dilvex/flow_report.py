import math
import re
from pathlib import Path

from dilvex.errors import FlowReportError

VIOLATION = re.compile(r"^violation type: \S", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (.*)$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.M)
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", re.M)
VARIABLE = re.compile(r"^([A-Z_]+): (.*)$", re.M)

# OpenSTA's slack where no path is constrained
UNCONSTRAINED_NS = 1e29


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    return path.read_text(errors="replace")


def route_violations(drc_text, route_log_text):
    """DRC violations left by detailed routing, from its report, checked against the router's last count."""
    for line in drc_text.splitlines():
        if line.strip() and not (line.startswith("\t") or VIOLATION.match(line)):
            raise FlowReportError(f"route DRC report has an unread line: {line!r}")
    found = len(VIOLATION.findall(drc_text))
    counts = ROUTER_COUNT.findall(route_log_text)
    if not counts:
        raise FlowReportError("route log has no violation count from the detailed router")
    last = re.fullmatch(r"(\d+)\.\s*", counts[-1])
    if not last:
        raise FlowReportError(f"the router's last violation count {counts[-1]!r} is not a number")
    if int(last[1]) != found:
        raise FlowReportError(f"route DRC report lists {found} violations, the router's last count is {last[1]}")
    return found


def worst_slacks(sta_text):
    """Worst setup and hold slack in ns from one OpenSTA report."""
    slacks = {}
    for kind, text in WORST_SLACK.findall(sta_text):
        check = "setup" if kind == "max" else "hold"
        if check in slacks:
            raise FlowReportError(f"timing report gives the worst {check} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"worst {check} slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowReportError(f"worst {check} slack {text} means no constrained path")
        slacks[check] = value
    missing = [check for check in ("setup", "hold") if check not in slacks]
    if missing:
        raise FlowReportError(f"timing report has no worst {' or '.join(missing)} slack")
    return slacks


def check_annotation(sta_text):
    counts = {kind: int(count) for count, kind in ANNOTATION.findall(sta_text)}
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise FlowReportError(f"timing report does not say how many drivers are {kind}")
        if counts[kind]:
            raise FlowReportError(f"{counts[kind]} drivers are {kind} by the parasitics")


def corner_slack(sta_text):
    """Worst of setup and hold slack at one corner, on fully annotated parasitics."""
    check_annotation(sta_text)
    return min(worst_slacks(sta_text).values())


def flow_variables(text, names):
    """Values of the flow's variables from its print-NAME lines."""
    found = dict(VARIABLE.findall(text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowReportError(f"the flow gives no value for {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


# ============================================================================
# flow.py   readers of the OpenROAD flow's reports
# ============================================================================

import json
import math
import pathlib
import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")
BBOX = re.compile(r"^bbox = \( [-\d.]+, [-\d.]+ \) - \( [-\d.]+, [-\d.]+ \) on Layer \S+$")

# A slack beyond this is the timer's infinity, an endpoint with no path.
SLACK_LIMIT_NS = 1000.0


class FlowError(ValueError):
    """A flow report that cannot be trusted."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_report(path):
    """Text of a file that the flow must have written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Make variables
# ----------------------------------------------------------------------------

def make_variables(text, names):
    """Values of the flow's print-NAME targets, each "NAME: value" on a line."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in values:
                raise FlowError(f"make printed {name} twice")
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"make printed no value for {name}")
    return values


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def slack_figures(text, names):
    """The named slacks, in ns, from the timing script's "name = number" lines."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"timing printed {name} twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"timing printed {name} as {value!r}") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
            raise FlowError(f"timing printed {name} = {value}, which no path gives")
        figures[name] = slack
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"timing printed no {', '.join(missing)}")
    return figures


def worst_slacks(figures, groups):
    """The least slack of each group of timing sessions, by check.

    figures holds "{check}_slack_{session}_ns" and groups maps a reported
    corner to its sessions. Gives "{check}_slack_{corner}_ns" for setup and
    hold.
    """
    worst = {}
    for corner, sessions in groups.items():
        if not sessions:
            raise FlowError(f"the {corner} corner has no timing session")
        for check in ("setup", "hold"):
            names = [f"{check}_slack_{session}_ns" for session in sessions]
            missing = [name for name in names if name not in figures]
            if missing:
                raise FlowError(f"no figure {', '.join(missing)}")
            worst[f"{check}_slack_{corner}_ns"] = min(figures[name] for name in names)
    return worst


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def drc_markers(text):
    """Markers in the detailed router's DRC report.

    Each marker is three lines: its violation type, its sources and its box.
    The router leaves the report empty when routing is clean.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report has {len(lines)} lines, not whole markers")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if (not kind.startswith("violation type:") or not sources.startswith("srcs:")
                or not BBOX.match(box)):
            raise FlowError(f"DRC report line {start + 1} starts no marker: {kind!r}")
    return len(lines) // 3


def route_metrics(text):
    """DRC errors and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics hold no table")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics give {key} as {value!r}")
        counts.append(value)
    return tuple(counts)


def route_violations(report_text, metrics_text):
    """DRC markers after detailed routing plus nets that break the antenna rule.

    The report and the metrics must agree on the DRC count.
    """
    markers = drc_markers(report_text)
    drc_errors, antenna_nets = route_metrics(metrics_text)
    if markers != drc_errors:
        raise FlowError(f"DRC report holds {markers} markers, the metrics {drc_errors}")
    return markers + antenna_nets

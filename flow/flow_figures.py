"""Figures of the routed logic, read from the flow's logs and flow/figures.tcl's output.

Each reader takes a log's text and returns its number, or raises FlowError when the line it needs
is missing, repeated where it must stand once, or not a number: a figure not read is never 0.
"""

import math
import re


class FlowError(Exception):
    """A report or log that does not hold the figure asked for."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number (nothing timed?)")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines match '{pattern}', one expected")
    return found[0]


def corner_slacks(text):
    """(setup, hold) worst slack in ns of one corner's figures log (OpenROAD's report_worst_slack
    -max and -min: 'worst slack max X' and 'worst slack min X', once each)."""
    setup = _number(_one(r"^worst slack max (\S+)\s*$", text, "setup slack"), "setup slack")
    hold = _number(_one(r"^worst slack min (\S+)\s*$", text, "hold slack"), "hold slack")
    return setup, hold


def worst_slacks(per_corner, corners=("slow", "fast")):
    """(setup, hold): the worst of each over the corners named; per_corner maps a corner to
    (setup, hold), and every corner named must be there."""
    missing = [c for c in corners if c not in per_corner]
    if missing:
        raise FlowError(f"no slack read at corner {', '.join(missing)}")
    setup = min(per_corner[c][0] for c in corners)
    hold = min(per_corner[c][1] for c in corners)
    return setup, hold


def route_markers(text):
    """DRC markers left by the detailed router: its last 'Number of violations = N.' line, in a log
    that reached 'Complete detail routing'."""
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing log: the router did not complete")
    found = re.findall(r"Number of violations = (\d+)\.?\s*$", text, flags=re.MULTILINE)
    if not found:
        raise FlowError("detailed routing log: no 'Number of violations' line")
    return int(found[-1])


def antenna_violations(text):
    """Nets that break the antenna rule: check_antennas's 'Found N net violations.', once."""
    return int(_one(r"Found (\d+) net violations", text, "antenna check"))


def unrouted_nets(text):
    """Signal nets of two or more pins with no wire, as flow/figures.tcl prints them."""
    return int(_one(r"^unrouted nets (\d+)\s*$", text, "unrouted nets"))


def synth_sizes(text):
    """{module: (cells, area in um2)} from Yosys's 'stat -liberty' report (the flow's synth_stat.txt):
    one entry for each '=== NAME ===' section but the design hierarchy's, each with its one
    'N A cells' line and its one "Chip area for module '\\NAME': A" line. A uniquified name
    (cdr_filter$sagmar_ctrl.u_cdr) is given as its instance and module: 'u_cdr (cdr_filter)'."""
    sections = re.split(r"^=== (.+) ===\s*$", text, flags=re.MULTILINE)
    sizes = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        if name == "design hierarchy":
            continue
        cells = int(_one(r"^\s*(\d+)\s+\S+\s+cells\s*$", body, f"cells of {name}"))
        area = _number(_one(r"^\s*Chip area for (?:top )?module '\\(?:.+)': (\S+)\s*$", body, f"area of {name}"),
                       f"area of {name}")
        if "$" in name:
            module, instance = name.split("$", 1)
            name = f"{instance.rsplit('.', 1)[-1]} ({module})"
        sizes[name] = (cells, area)
    if not sizes:
        raise FlowError("synthesis report: no module section")
    return sizes


def flow_figures(corner_logs, route_log, layout_log):
    """The bench's figures: setup_slack_ns and hold_slack_ns (worst over the slow and the fast
    corner) and violations (router markers + antenna nets + unrouted nets)."""
    per_corner = {corner: corner_slacks(text) for corner, text in corner_logs.items()}
    setup, hold = worst_slacks(per_corner)
    violations = route_markers(route_log) + antenna_violations(layout_log) + unrouted_nets(layout_log)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}

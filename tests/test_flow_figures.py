"""Tests of flow/flow_figures.py on typed-in excerpts of the flow's logs."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures as ff  # noqa: E402

SLOW = """corner slow
worst slack max 0.4213
worst slack min 0.1872
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
unrouted nets 0
cells 24117 area 291034.2 um2
"""

FAST = """corner fast
worst slack max 3.9021
worst slack min 0.0815
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 1873.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 312.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0198] Complete detail routing.
"""


def test_known_answer():
    figures = ff.flow_figures({"slow": SLOW, "fast": FAST}, ROUTE, SLOW)
    assert figures["setup_slack_ns"] == pytest.approx(0.4213, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.0815, abs=1e-6)
    assert figures["violations"] == 4


def test_sign_kept():
    slow = SLOW.replace("max 0.4213", "max -0.2500")
    setup, hold = ff.corner_slacks(slow)
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.1872)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_either_order(order):
    # setup worst at slow, hold worst at fast: the worst of each is taken whatever the order
    slacks = {"slow": (0.4213, 0.1872), "fast": (3.9021, 0.0815)}
    per_corner = {corner: slacks[corner] for corner in order}
    assert ff.worst_slacks(per_corner) == (0.4213, 0.0815)
    # and the other way round: setup worst at fast, hold worst at slow
    swapped = {"slow": (3.9021, 0.0815), "fast": (0.4213, 0.1872)}
    per_corner = {corner: swapped[corner] for corner in order}
    assert ff.worst_slacks(per_corner) == (0.4213, 0.0815)


def test_violations_add_up():
    layout = SLOW.replace("Found 0 net violations", "Found 3 net violations").replace(
        "unrouted nets 0", "unrouted nets 2")
    assert ff.flow_figures({"slow": layout, "fast": FAST}, ROUTE, layout)["violations"] == 4 + 3 + 2


def test_missing_corner_fails():
    with pytest.raises(ff.FlowError):
        ff.flow_figures({"slow": SLOW}, ROUTE, SLOW)


@pytest.mark.parametrize("garbled", [
    SLOW.replace("worst slack min 0.1872\n", ""),              # a line missing
    SLOW.replace("max 0.4213", "max INF"),                     # nothing timed
    SLOW.replace("max 0.4213", "max 0.42.13"),                 # not a number
    SLOW + "worst slack max 0.1000\n",                         # twice
    "",                                                        # an empty log
])
def test_garbled_slack_fails(garbled):
    with pytest.raises(ff.FlowError):
        ff.corner_slacks(garbled)


@pytest.mark.parametrize("log, reader", [
    (ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""), ff.route_markers),  # router stopped
    ("[INFO DRT-0198] Complete detail routing.\n", ff.route_markers),                    # no count
    (SLOW.replace("[INFO ANT-0002] Found 0 net violations.\n", ""), ff.antenna_violations),
    (SLOW.replace("unrouted nets 0", "unrouted nets many"), ff.unrouted_nets),
])
def test_missing_count_fails(log, reader):
    with pytest.raises(ff.FlowError):
        reader(log)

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


STAT = """19. Printing statistics.

=== cdr_filter$sagmar_ctrl.u_cdr ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
     4495        - wires
       28        - ports
     4567 4.88E+04 cells
       56  711.245   sg13g2_a21o_1
      172 8.43E+03   sg13g2_dfrbpq_1

   Chip area for module '\\cdr_filter$sagmar_ctrl.u_cdr': 48793.600800
     of which used for sequential elements: 8426.073600 (17.27%)

=== sagmar_ctrl ===

     1200        - wires
       76 1.27E+03 cells
       13  636.854   sg13g2_dfrbpq_1

   Chip area for module '\\sagmar_ctrl': 1266.451200
     of which used for sequential elements: 636.854400 (50.29%)

=== design hierarchy ===

     4643 5.01E+04 sagmar_ctrl
     4567 4.88E+04 cdr_filter$sagmar_ctrl.u_cdr
     4643 5.01E+04 cells

   Chip area for top module '\\sagmar_ctrl': 50060.052000
"""


def test_synth_sizes_known_answer():
    sizes = ff.synth_sizes(STAT)
    assert sizes == {"u_cdr (cdr_filter)": (4567, pytest.approx(48793.6008)),
                     "sagmar_ctrl": (76, pytest.approx(1266.4512))}


def test_synth_sizes_flattened_top():
    flat = """=== sagmar_ctrl ===

    11739 1.47E+05 cells
      966 4.71E+04   sg13g2_dfrbpq_1

   Chip area for module '\\sagmar_ctrl': 146502.154200
"""
    assert ff.synth_sizes(flat) == {"sagmar_ctrl": (11739, pytest.approx(146502.1542))}


@pytest.mark.parametrize("garbled", [
    STAT.replace("     4567 4.88E+04 cells\n", ""),                                 # a count missing
    STAT.replace("   Chip area for module '\\sagmar_ctrl': 1266.451200\n", ""),      # an area missing
    STAT.replace("': 48793.600800", "': 48793.6.00800"),                             # not a number
    STAT.replace("       76 1.27E+03 cells\n", "       76 1.27E+03 cells\n       76 1.27E+03 cells\n"),  # twice
    "",                                                                              # an empty report
    "=== design hierarchy ===\n   4643 5.01E+04 cells\n",                           # no module section
])
def test_synth_sizes_garbled_fails(garbled):
    with pytest.raises(ff.FlowError):
        ff.synth_sizes(garbled)

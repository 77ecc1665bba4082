"""Bench `ctle` of the crossed corners: driver, channel, term and the CTLE at each boost code,
as the lane bench's calibration runs them (benches/lane.py, ctle_eye: 160 bits of PRBS-7, the CTLE
loaded by an estimate of its five latch inputs and fan-out wire), without the rest of the lane.

signoff runs it once a corner with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. It prints,
for each code B, eye_width_ui_bB and eye_height_mv_bB (the CTLE-output eye on the grid centred on
its opening, meas.eye.locate), then eye_width_ui, eye_height_mv and boost_code of the widest of
them, as the firmware's boost choice takes it (meas.eye.widest). Every figure is from the schematic
netlists with the npn13G2 self-heating network off. A failed run ends it with a non-zero exit.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from meas import eye, prbs  # noqa: E402

BOOSTS = lane.BOOSTS  # every code, as the lane's calibration


def main():
    folder = Path(lane.env("SIGNOFF_DIR"))
    sent = prbs.prbs7(lane.N_BITS)
    start, stop = 3.0e-9, lane.N_CAL_BITS * lane.UI - 0.2e-9
    eyes = {}
    for b in BOOSTS:
        t0, width, height, centre = lane.locate_eye(*lane.ctle_eye(folder, sent, b), sent, start, stop)
        eyes[b] = (width, height)
        print(f"eye_width_ui_b{b} = {width:.6g}")
        print(f"eye_height_mv_b{b} = {height * 1e3:.6g}")
    best = eye.widest(eyes)
    print(f"boost_code = {best}")
    print(f"eye_width_ui = {eyes[best][0]:.6g}")
    print(f"eye_height_mv = {eyes[best][1] * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (lane.BenchFailure, ValueError) as error:
        print(f"ctle bench failed: {error}", file=sys.stderr)
        sys.exit(1)

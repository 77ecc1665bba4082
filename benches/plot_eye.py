"""Plot the CTLE-output eye of a lane run: python3 benches/plot_eye.py RUN_FOLDER OUT.png [TITLE]

RUN_FOLDER is a lane bench run folder (the one holding lane/lane.txt, as signoff leaves it under
build/signoff/.../spec/lane/CORNER). The eye is folded on the bit grid that the lane bench itself
finds (benches/lane.py, locate_eye) over the bits it counts.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402


def main(folder, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    w, _ = lane.split_run(lane.waveforms(Path(folder) / "lane" / "lane.txt"), lane.POWERUP_STOP,
                          lane.POWERUP_STOP + lane.LANE_STOP, lane.LANE_TMAX)
    t, v = w["time"], lane.diff(w, "xl.ct_p", "xl.ct_n")
    sent = lane.prbs.prbs7(lane.N_BITS)
    t0, width, height, centre = lane.locate_eye(t, v, sent, lane.SETTLE, lane.LANE_STOP - 0.2e-9)
    grid = np.arange(lane.SETTLE, lane.LANE_STOP - 0.2e-9, lane.UI / 64)
    vv = np.interp(grid, t, v)
    phase = ((grid - t0) / lane.UI) % 2.0
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    order = np.argsort(grid)
    # one trace per two-UI window
    k = np.floor((grid - t0) / (2 * lane.UI)).astype(int)
    for n in np.unique(k):
        sel = order[k[order] == n]
        ax.plot(phase[sel], vv[sel] * 1e3, color="tab:blue", lw=0.5, alpha=0.5)
    ax.set_xlabel("time (UI, 62.5 ps)")
    ax.set_ylabel("CTLE output, differential (mV)")
    ax.set_title(f"{title}\neye {width:.2f} UI x {height * 1e3:.0f} mVppd at 0 V (lane bench figures)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 benches/plot_eye.py RUN_FOLDER OUT.png [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "sagmar lane, CTLE output")

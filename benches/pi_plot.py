"""Plot of the interpolator's code-to-phase deviation from the ideal line, from the phase tables
that benches/pi_post.py writes (pi_phase.csv in each run folder of the pi bench).

    python3 benches/pi_plot.py OUT.png CORNER=RUN_FOLDER/pi_phase.csv [CORNER=...]

One curve a corner, for the data output: its phase less code x 2 UI/64, less the offset that
minimises the largest deviation (the line that inl_ui is read against), in ps. The title names the
bench and that the figures come from the schematic.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pi_post  # noqa: E402


def read_phases(path, column="data_ps"):
    path = Path(path)
    if not path.is_file():
        raise pi_post.Unmeasurable(f"{path} is missing")
    lines = [line.split(",") for line in path.read_text().split("\n") if line.strip()]
    if not lines or column not in lines[0] or lines[0][0] != "code":
        raise pi_post.Unmeasurable(f"{path}: no header with code and {column}")
    where = lines[0].index(column)
    try:
        rows = [(int(row[0]), float(row[where])) for row in lines[1:]]
    except (ValueError, IndexError):
        raise pi_post.Unmeasurable(f"{path}: a row is not a code and a number") from None
    if [code for code, _ in rows] != list(range(pi_post.CODES)):
        raise pi_post.Unmeasurable(f"{path}: expected codes 0..{pi_post.CODES - 1} in order")
    return np.array([phase for _, phase in rows]) * 1e-12


def main(argv):
    if len(argv) < 3 or not all("=" in word for word in argv[2:]):
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for word in argv[2:]:
        corner, path = word.split("=", 1)
        try:
            inl, _, slope, deviation = pi_post.linearity(read_phases(path))
        except pi_post.Unmeasurable as error:
            print(f"pi_plot: {error}", file=sys.stderr)
            return 1
        axes.plot(range(pi_post.CODES), deviation, marker=".", label=f"{corner}: INL {inl:.3f} UI, {slope:.3f} ps/code")
    axes.set_xlabel("code (16 a quadrant, 1.953 ps a code)")
    axes.set_ylabel("deviation from the line (ps)")
    axes.set_xticks(range(0, 65, 8))
    axes.grid(alpha=0.4)
    axes.legend(fontsize=7)
    axes.set_title("Interpolator code to phase, data output: bench pi (benches/pi.sp), schematic", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The horizontal budget at the margin latch, at an estimated 1e-12 (dual-Dirac), from block figures.

    opening = W(h) - duty/2 - DNL - dither - alpha x RJ

W(h) is the CTLE eye's width at the level h = offset + sensitivity that the latch needs to decide
for sure (the design review, R2): the eye's inner edge is taken as a parabola through its crossings
(+-W/2 at level 0) and its peak (H/2 at the centre, H the eye height peak to peak), so
W(h) = W sqrt(1 - 2h/H). The duty error of the half-rate clock moves every other sampling instant
and costs half of itself; the margin interpolator's DNL and the CDR's dither (its span at lock,
max - min, in codes of 1/32 UI) move the sampling instant; RJ costs alpha sigma on each side,
alpha = 14.07 at 1e-12 for both sides together.

The dither is the model's: --dither-from takes the model's cdr_dither_codes (the span of the data
code at lock over a fixed count of words, printed by the model program's bench job and by the model
bench, worst over its seeds) from one or more logs, the largest of them. Run with no argument it
prints the architecture's design-target table (slow corner), whose dither line is the plan's +-1
code (a span of 2), not a measured one; each figure may be given instead, e.g. from a bench run:

    python3 model/budget.py --eye-width-ui 0.88 --eye-height-mv 251 --offset-mv 2.3 --sens-mv 0.6 \
        --dither-from build/signoff/sagmar.sim.model/spec/model/slow_hot/command.log
"""

import argparse
import math
import re
import sys

UI_PS = 62.5
CODES_PER_UI = 32
ALPHA_1E12 = 14.07  # dual-Dirac: 2 x Q(1e-12), Q = 7.03

# the architecture's design targets at the slow corners (section Budgets, Horizontal)
PLAN = {"eye_width_ui": 0.60, "eye_height_mv": 150.0, "offset_mv": 12.0, "sens_mv": 10.0, "duty_ui": 0.05,
        "dnl_ui": 0.03, "dither_span_codes": 2.0, "rj_ps": 0.5}
DITHER_LINE = re.compile(r"^\s*cdr_dither_codes\s*=\s*(\S+)\s*$")


def width_at(width_ui, height_mv, level_mv):
    """The eye's width at +-level_mv about the decision threshold, for an eye of width_ui at level 0
    and height_mv peak to peak, its inner edge a parabola. 0 where the level reaches past the eye."""
    if not (0 < width_ui <= 1 and height_mv > 0 and level_mv >= 0):
        raise ValueError(f"an eye of {width_ui} UI x {height_mv} mV at {level_mv} mV is not one to read")
    x = 1.0 - 2.0 * level_mv / height_mv
    return width_ui * math.sqrt(x) if x > 0 else 0.0


def dither_from(paths):
    """(the largest cdr_dither_codes printed in the files, its file): each file must print it once
    as a whole number of codes, >= 0. OSError when a file is missing; ValueError when one prints no
    such line, prints it twice, or prints something else than a whole number."""
    if not paths:
        raise ValueError("no log to take the dither from")
    found = []
    for path in paths:
        with open(path) as f:
            values = [m[1] for m in map(DITHER_LINE.match, f) if m]
        if len(values) != 1:
            raise ValueError(f"{path}: {len(values)} cdr_dither_codes lines, not 1")
        try:
            value = int(values[0])
        except ValueError:
            raise ValueError(f"{path}: cdr_dither_codes reads {values[0]!r}, not a whole number of codes") from None
        if value < 0:
            raise ValueError(f"{path}: cdr_dither_codes reads {value}: a span is >= 0")
        found.append((value, str(path)))
    return max(found, key=lambda v: v[0])


def budget(eye_width_ui, eye_height_mv, offset_mv, sens_mv, duty_ui, dnl_ui, dither_span_codes, rj_ps):
    """[(line, UI)] of the budget, the eye at the latch's level first, the opening last."""
    for name, value in (("offset_mv", offset_mv), ("sens_mv", sens_mv), ("duty_ui", duty_ui), ("dnl_ui", dnl_ui),
                        ("dither_span_codes", dither_span_codes), ("rj_ps", rj_ps)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be a magnitude (>= 0), not {value}")
    level = offset_mv + sens_mv
    eye = width_at(eye_width_ui, eye_height_mv, level)
    lines = [
        (f"CTLE eye {eye_width_ui:.3f} UI x {eye_height_mv:.0f} mVppd", eye_width_ui),
        (f"offset {offset_mv:g} mV + sensitivity {sens_mv:g} mV read at +-{level:g} mV of the eye", eye - eye_width_ui),
        (f"half-rate clock duty error, half of {duty_ui:g} UI", -duty_ui / 2),
        ("margin interpolator DNL", -dnl_ui),
        (f"CDR dither at lock, a span of {dither_span_codes:g} codes", -dither_span_codes / CODES_PER_UI),
        (f"RJ, {ALPHA_1E12} x {rj_ps:g} ps", -ALPHA_1E12 * rj_ps / UI_PS),
    ]
    opening = sum(value for _, value in lines)
    lines.append(("bathtub opening at an estimated 1e-12 (row 0.2 UI)", opening))
    return lines


def tracking_allowance(lines):
    """Half of the opening before the CDR's dither: the peak tracking error the jitter tolerance
    may use (the architecture's Jitter tolerance line)."""
    dither = next(value for name, value in lines if name.startswith("CDR dither"))
    return (lines[-1][1] - dither) / 2


def main(argv):
    parser = argparse.ArgumentParser(description="the horizontal budget at the margin latch")
    for key, value in PLAN.items():
        parser.add_argument("--" + key.replace("_", "-"), type=float, default=value)
    parser.add_argument("--dither-from", nargs="+", metavar="LOG",
                        help="logs printing the model's cdr_dither_codes; the largest is the dither line")
    args = vars(parser.parse_args(argv))
    logs = args.pop("dither_from")
    if logs:
        if "--dither-span-codes" in argv:
            raise ValueError("the dither comes from --dither-span-codes or from --dither-from, not both")
        span, path = dither_from(logs)
        args["dither_span_codes"] = float(span)
    lines = budget(**args)
    source = "the architecture's design targets" if args == PLAN else "the figures given"
    print(f"horizontal budget at the margin latch, estimated 1e-12, from {source}:")
    if logs:
        print(f"  the dither: cdr_dither_codes = {span} from {path} (the largest of {len(logs)} log(s))")
    elif args["dither_span_codes"] == PLAN["dither_span_codes"]:
        print("  the dither: the plan's +-1 code, not measured (--dither-from takes the model's)")
    for name, value in lines[:-1]:
        print(f"  {value:+.3f} UI  {name}")
    print(f"  {lines[-1][1]:+.3f} UI  {lines[-1][0]}")
    print(f"  peak CDR tracking error allowed (half the opening before dither): {tracking_allowance(lines):.3f} UI")
    print(f"opening_ui = {lines[-1][1]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)

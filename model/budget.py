"""The horizontal budget at the margin latch, at an estimated 1e-12 (dual-Dirac), from block figures.

    opening = W(h) - duty/2 - DNL - dither - alpha x RJ

W(h) is the CTLE eye's width at the level h = offset + sensitivity that the latch needs to decide
for sure (the design review, R2): the eye's inner edge is taken as a parabola through its crossings
(+-W/2 at level 0) and its peak (H/2 at the centre, H the eye height peak to peak), so
W(h) = W sqrt(1 - 2h/H). The duty error of the half-rate clock moves every other sampling instant
and costs half of itself; the margin interpolator's DNL and the CDR's dither (+-n codes of 1/32 UI)
move the sampling instant; RJ costs alpha sigma on each side, alpha = 14.07 at 1e-12 for both
sides together.

Run with no argument it prints the architecture's design-target table (slow corner); each figure
may be given instead, e.g. from a bench run:

    python3 model/budget.py --eye-width-ui 0.88 --eye-height-mv 251 --offset-mv 2.3 --sens-mv 0.6
"""

import argparse
import math
import sys

UI_PS = 62.5
CODES_PER_UI = 32
ALPHA_1E12 = 14.07  # dual-Dirac: 2 x Q(1e-12), Q = 7.03

# the architecture's design targets at the slow corners (section Budgets, Horizontal)
PLAN = {"eye_width_ui": 0.60, "eye_height_mv": 150.0, "offset_mv": 12.0, "sens_mv": 10.0, "duty_ui": 0.05,
        "dnl_ui": 0.03, "dither_codes": 1.0, "rj_ps": 0.5}


def width_at(width_ui, height_mv, level_mv):
    """The eye's width at +-level_mv about the decision threshold, for an eye of width_ui at level 0
    and height_mv peak to peak, its inner edge a parabola. 0 where the level reaches past the eye."""
    if not (0 < width_ui <= 1 and height_mv > 0 and level_mv >= 0):
        raise ValueError(f"an eye of {width_ui} UI x {height_mv} mV at {level_mv} mV is not one to read")
    x = 1.0 - 2.0 * level_mv / height_mv
    return width_ui * math.sqrt(x) if x > 0 else 0.0


def budget(eye_width_ui, eye_height_mv, offset_mv, sens_mv, duty_ui, dnl_ui, dither_codes, rj_ps):
    """[(line, UI)] of the budget, the eye at the latch's level first, the opening last."""
    for name, value in (("offset_mv", offset_mv), ("sens_mv", sens_mv), ("duty_ui", duty_ui), ("dnl_ui", dnl_ui),
                        ("dither_codes", dither_codes), ("rj_ps", rj_ps)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be a magnitude (>= 0), not {value}")
    level = offset_mv + sens_mv
    eye = width_at(eye_width_ui, eye_height_mv, level)
    lines = [
        (f"CTLE eye {eye_width_ui:.3f} UI x {eye_height_mv:.0f} mVppd", eye_width_ui),
        (f"offset {offset_mv:g} mV + sensitivity {sens_mv:g} mV read at +-{level:g} mV of the eye", eye - eye_width_ui),
        (f"half-rate clock duty error, half of {duty_ui:g} UI", -duty_ui / 2),
        ("margin interpolator DNL", -dnl_ui),
        (f"CDR dither at lock, +-{dither_codes:g} code", -2 * dither_codes / CODES_PER_UI),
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
    args = vars(parser.parse_args(argv))
    lines = budget(**args)
    source = "the architecture's design targets" if args == PLAN else "the figures given"
    print(f"horizontal budget at the margin latch, estimated 1e-12, from {source}:")
    for name, value in lines[:-1]:
        print(f"  {value:+.3f} UI  {name}")
    print(f"  {lines[-1][1]:+.3f} UI  {lines[-1][0]}")
    print(f"  peak CDR tracking error allowed (half the opening before dither): {tracking_allowance(lines):.3f} UI")
    print(f"opening_ui = {lines[-1][1]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)

"""Operating-point guesses of the sidedemux bench: writes benches/sidedemux_nodeset.inc.

The bench holds ~1,000 npn13G2 in ~140 latches, many of them holding a bit when the operating
point is sought; from ngspice's own start, gmin and source stepping fail or succeed by chance at
one corner or another. Started near a solution they converge at every corner. This script runs
the bench's circuit at the typical corner (models from $PDK_ROOT, cells from analog/, the bench
deck and its stimulus, the present guesses if there are any), asks ngspice for the operating
point (with the deck's own options: .option noopiter, so the guesses are the solution that the
bench's run finds at tt), and writes one .nodeset for each named net of the deck, the cells' inner nets included:
nets of the CMOS preset level as a share of vddl, nets above 0.9 V as an offset below vdd (so a
guess follows the corner's supply), the rest in volts. Nets that a voltage source sets are left
out.

Run `python3 benches/gen_sidedemux_nodeset.py` after changing demux12, div2, rstsync, bias or the bench's
circuit. It starts ngspice from the present guesses and, if that run fails (a net renamed or
gone), once more without them (--fresh: only without them). A present guess within 5 mV of the new
solution is kept as written, so a second run changes nothing. A failed run writes nothing and
exits non-zero.
"""

import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
DECK = os.path.join(HERE, "sidedemux.sp")
STIM = os.path.join(HERE, "sidedemux_stim.inc")
TARGET = os.path.join(HERE, "sidedemux_nodeset.inc")
CELLS = [os.path.join(ROOT, "analog", name + ".sp") for name in ("bias", "demux12", "div2", "rstsync")]
TT = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
      ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]
VDD, VDDL = 2.5, 1.2
CMOS_NETS = ("rst_n", "mrst_n", "rb1", "rd1", "rb2", "rd2")     # last names of the nets on the vddl level


def source_nets(texts):
    """Nets that a voltage source sets, from deck texts."""
    nets = {"0"}
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0].lower() == "v" and len(words) >= 3:
                nets.update(word.lower() for word in words[1:3])
    return nets


def deck_text(fresh):
    """The bench's circuit at the typical corner with an operating point in place of its run."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = ["* operating point of the sidedemux bench at tt (made by benches/gen_sidedemux_nodeset.py)"]
    lines += [f".lib {os.path.join(models, name)} {section}" for name, section in TT]
    lines += [".temp 25", f".param vdd={VDD} vddl={VDDL}"]
    lines += [f".include {cell}" for cell in CELLS]
    body = open(DECK).read().split("\n", 1)[1]
    if ".control" not in body or ".include sidedemux_stim.inc" not in body:
        raise RuntimeError(f"{DECK} has no .control block or no stimulus include")
    body = body.replace(".include sidedemux_stim.inc", f".include {STIM}")
    guesses = ".include sidedemux_nodeset.inc"
    if fresh or not os.path.exists(TARGET):
        body = body.replace(guesses, "")
    else:
        body = body.replace(guesses, f".include {TARGET}")
    body = body[:body.index(".control")]
    lines += [body, ".control", "op", "print all > op.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(text):
    """{net: volts} from ngspice's operating point of the deck text (one thread, own folder)."""
    pdk = os.environ["PDK_ROOT"]
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with tempfile.TemporaryDirectory(prefix="sidedemux_op_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write("set num_threads=1\nset ng_nomodcheck\n")
            stream.writelines(f"osdi {os.path.join(osdi, name)}\n" for name in OSDI)
        with open(os.path.join(folder, "op.sp"), "w") as stream:
            stream.write(text)
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
        dump = os.path.join(folder, "op.txt")
        if result.returncode != 0 or not os.path.exists(dump) or "rror" in result.stdout + result.stderr:
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
            raise RuntimeError(f"ngspice found no operating point (exit {result.returncode}):\n{tail}")
        volts = {}
        for line in open(dump):
            name, sep, value = line.partition("=")
            name = name.strip()
            if not sep or "#" in name or "(" in name or name.startswith("n."):
                continue     # branch currents, device-internal nodes of the compiled models
            volts[name.lower()] = float(value)
    if "vbn" not in volts:
        raise RuntimeError("the operating point holds no vbn: not the bench's circuit")
    return volts


KEEP = 5e-3  # V: a present guess this close to the new solution stays as it is


def present_guesses(text):
    """{net: (volts at the typical corner, line)} of the guesses in an include's text. A .nodeset
    line in another form raises ValueError."""
    guesses = {}
    for line in text.splitlines():
        if not line.startswith(".nodeset"):
            continue
        found = re.fullmatch(r"\.nodeset v\(([^)]+)\)=(?:\{vdd-(-?[0-9.]+)\}|\{vddl\*(-?[0-9.]+)\}|(-?[0-9.]+))", line.strip())
        if not found:
            raise ValueError(f"a guess in a form this script does not write: {line!r}")
        below, share, plain = found.group(2, 3, 4)
        volts = VDD - float(below) if below else VDDL * float(share) if share else float(plain)
        guesses[found.group(1)] = (volts, line.strip())
    return guesses


def nodeset_lines(volts, sourced, present=None):
    """One .nodeset line a net; a present guess within KEEP of the new value is kept as it is, so
    that the file is a fixed point of this script (ngspice's own tolerance moves a solution by a
    few tenths of a mV from one start to another)."""
    present = present or {}
    lines = []
    for net, value in sorted(volts.items()):
        if net in sourced:
            continue
        if net in present and abs(present[net][0] - value) <= KEEP:
            lines.append(present[net][1])
        elif net.split(".")[-1] in CMOS_NETS:
            lines.append(f".nodeset v({net})={{vddl*{value / VDDL:.4f}}}")
        elif value > 0.9:
            lines.append(f".nodeset v({net})={{vdd-{VDD - value:.4f}}}")
        else:
            lines.append(f".nodeset v({net})={value:.4f}")
    return lines


def main(argv):
    fresh = "--fresh" in argv
    try:
        try:
            volts = run_op(deck_text(fresh))
        except RuntimeError as error:
            if fresh or not os.path.exists(TARGET):
                raise
            print(f"gen_sidedemux_nodeset: with the present guesses: {str(error).splitlines()[0]}; "
                  "once more without them", file=sys.stderr)
            volts = run_op(deck_text(True))
        sourced = source_nets([open(DECK).read(), open(STIM).read()])
        present = {} if fresh or not os.path.exists(TARGET) else present_guesses(open(TARGET).read())
        lines = nodeset_lines(volts, sourced, present)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"gen_sidedemux_nodeset: {error}", file=sys.stderr)
        return 1
    head = ["* GENERATED by benches/gen_sidedemux_nodeset.py: do not edit; run that script to remake it.",
            "* Operating-point guesses of the sidedemux bench: the typical corner's solution, one net a line."]
    with open(TARGET, "w") as stream:
        stream.write("\n".join(head + lines) + "\n")
    print(f"gen_sidedemux_nodeset: {len(lines)} nets written to {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

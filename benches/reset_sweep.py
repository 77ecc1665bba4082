"""The reset sweep: the sidedemux bench with the chip reset pin's release stepped across one ck_d period.

signoff runs this as a command bench (signoff sim signoff/sagmar.toml reset_sweep --corner X), in the
project's root, with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the corner's models, temperature,
vdd and vddl) and SIGNOFF_NETLIST (the leaf blocks) set. It first finds the deck's operating point at
the corner once (the pin is low then in every step, so it is the same for all; from the bench's
guesses, which takes ngspice's gmin stepping some minutes) and writes it as .ic lines, every net
but those a source sets. For each step k of STEPS it then writes the sidedemux deck
(benches/sidedemux.sp with `.param pin_step=k`, its stimulus, the .ic lines in place of the
guesses) into a folder of its own, runs ngspice (one thread), judges the run with the sidedemux
bench's own post script (benches/sidedemux_post.judge) and prints, for each step:

    errors_stepK = N             bits wrong (1 Gb/s outputs, edge pairing, margin against data divider)
    bits_stepK = N               bits compared
    pin_phase_ps_stepK = X       the pin's release after the last rising edge of ck_d
    release_phase_ps_stepK = X   the data chain's preset line's fall after the last rising edge of ck_d
    preset_mismatches_stepK = N  8 GHz samples where the margin divider ran apart from the data divider

and then errors = the sum over the steps and bits = the bits compared over the steps. A step whose run
fails or cannot be judged ends the bench with a non-zero exit: no step is skipped. SWEEP_JOBS (default
1) ngspice runs go at once, each in its own folder, each on one thread.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import gen_sidedemux_nodeset as guesses  # noqa: E402
import gen_sidedemux_stim as stim  # noqa: E402
import sidedemux_post as post  # noqa: E402

DECK = HERE / "sidedemux.sp"
INCLUDES = ("sidedemux_stim.inc", "sidedemux_nodeset.inc")
NODESET = ".include sidedemux_nodeset.inc"
IC = "sidedemux_ic.inc"
STEPS = range(stim.PIN_STEPS)
PRINTED = ("pin_phase_ps", "release_phase_ps", "preset_mismatches")


class SweepFailure(Exception):
    """A step could not be run or judged."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SweepFailure(f"{name} is not set: the sweep runs under signoff (signoff sim signoff/sagmar.toml reset_sweep)")
    return value


def step_deck(deck_text, step, header, netlist):
    """The deck of one step: signoff's header and netlist, the bench with pin_step set."""
    body, count = re.subn(r"(?m)^\.param pin_step=0$", f".param pin_step={step}", deck_text)
    if count != 1:
        raise SweepFailure("the sidedemux deck holds no single `.param pin_step=0` line")
    body = body.split("\n", 1)[1]
    return f"* reset sweep, step {step}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def ngspice(folder, deck, what):
    """Run ngspice on folder/deck; SweepFailure on a non-zero exit, an error line or a warning
    other than the operating point's own stepping notes."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / f"{deck}.log").write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if re.search(r"(?i)\berror\b|^warning", line) and "stepping failed" not in line]
    if done.returncode != 0 or bad:
        raise SweepFailure(f"{what}: ngspice exit {done.returncode}: {' | '.join(bad[:3])}; see {folder / (deck + '.log')}")


def op_lines(folder, deck_text, header, netlist):
    """The deck's operating point at the corner as .ic lines (nets a source sets left out)."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in INCLUDES:
        (folder / name).write_text((HERE / name).read_text())
    body = step_deck(deck_text, 0, header, netlist)
    body = body[:body.index(".control")] + ".control\nop\nprint all > op.txt\n.endc\n.end\n"
    (folder / "op.sp").write_text(body)
    ngspice(folder, "op.sp", "operating point")
    volts = {}
    for line in (folder / "op.txt").read_text().splitlines():
        name, sep, value = line.partition("=")
        name = name.strip().lower()
        if not sep or "#" in name or "(" in name or name.startswith("n."):
            continue
        try:
            volts[name] = float(value)
        except ValueError as error:
            raise SweepFailure(f"operating point: an unreadable line {line!r}") from error
    if "vbn" not in volts:
        raise SweepFailure("the operating point holds no vbn: not the bench's circuit")
    sourced = guesses.source_nets([deck_text, (HERE / "sidedemux_stim.inc").read_text()])
    return [f".ic v({net})={value:.9g}" for net, value in sorted(volts.items()) if net not in sourced]


def run_step(folder, step, deck_text, header, netlist, ic):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sidedemux_stim.inc").write_text((HERE / "sidedemux_stim.inc").read_text())
    (folder / IC).write_text("\n".join(ic) + "\n")
    text = step_deck(deck_text, step, header, netlist)
    if text.count(NODESET) != 1:
        raise SweepFailure("the sidedemux deck does not include its guesses once")
    (folder / "sidedemux.sp").write_text(text.replace(NODESET, f".include {IC}"))
    ngspice(folder, "sidedemux.sp", f"step {step}")
    try:
        return post.judge(str(folder / "sidedemux.txt"))
    except (post.BadRun, ValueError) as error:
        raise SweepFailure(f"step {step}: {error}") from error


def main():
    try:
        top = Path(env("SIGNOFF_DIR"))
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        deck_text = DECK.read_text()
        jobs = int(os.environ.get("SWEEP_JOBS", "1"))
        if not 1 <= jobs <= 2:
            raise SweepFailure(f"SWEEP_JOBS is {jobs}: one or two runs at once")
        ic = op_lines(top / "op", deck_text, header, netlist)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = [pool.submit(run_step, top / f"step{step}", step, deck_text, header, netlist, ic) for step in STEPS]
            results = [run.result() for run in runs]
        total_errors = total_bits = 0
        for step, figures in zip(STEPS, results):
            print(f"errors_step{step} = {figures['errors']}")
            print(f"bits_step{step} = {figures['bits']}")
            for name in PRINTED:
                print(f"{name}_step{step} = {figures[name]}")
            sys.stdout.flush()
            total_errors += figures["errors"]
            total_bits += figures["bits"]
    except SweepFailure as error:
        print(f"reset_sweep: {error}", file=sys.stderr)
        return 1
    print(f"errors = {total_errors}")
    print(f"bits = {total_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

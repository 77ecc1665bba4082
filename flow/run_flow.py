"""The logic (rtl/, top sagmar_ctrl) through the kit's stock OpenROAD flow on ihp-sg13g2.

Run from the project's root: python3 flow/run_flow.py. It runs OpenROAD-flow-scripts ($FLOW_HOME)
on flow/config.mk in build/flow, from synthesis to the routed and filled block, then times the
block one corner an openroad session (flow/figures.tcl: the kit's slow and fast Liberty, the
committed SDC with its 5 % derate, the flow's extracted wires), prints the cells and cell area of
the synthesis, by module (the synthesis step again with the modules kept apart) and of the routed
block, and the CPU time of the flow's tools, and prints

    setup_slack_ns = worst setup slack over the slow and the fast corner
    hold_slack_ns  = worst hold slack over the two
    violations     = detailed router's DRC markers + antenna nets + unrouted nets

and draws the routed block to build/flow/logic_layout.png. A failed step, a missing log or an
unread line stops it with a message and exit status 1.
"""

import os
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from flow_figures import FlowError, flow_figures, synth_sizes  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
WORK = os.path.join(ROOT, "build", "flow")
PLATFORM, DESIGN = "ihp-sg13g2", "sagmar_ctrl"
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def stage_dir(kind):
    return os.path.join(WORK, kind, PLATFORM, DESIGN, "base")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {os.path.relpath(path, ROOT)}")
    with open(path) as stream:
        return stream.read()


def need(path):
    """A file a later step reads (a database, a Liberty): missing, it stops the run."""
    if not os.path.isfile(path):
        raise FlowError(f"missing {os.path.relpath(path, ROOT)}")


def run(args, log, env=None, cwd=WORK):
    """Run a step with its output in log; a non-zero exit fails with the log's tail."""
    with open(log, "w") as stream:
        rc = subprocess.call(args, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if rc != 0:
        tail = read(log).splitlines()[-30:]
        raise FlowError(f"{' '.join(args[:3])} ... exited {rc}; last lines of {os.path.relpath(log, ROOT)}:\n"
                        + "\n".join(tail))


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    started = time.time()

    # the stock flow, synthesis to the final database and GDS
    flow_make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                 "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk")]
    run(flow_make, os.path.join(WORK, "flow.log"))
    synth = synth_sizes(read(os.path.join(stage_dir("reports"), "synth_stat.txt")))

    # the cells by module: the flow's synthesis step again with every module kept apart (its sum is
    # higher: nothing is shared across modules), in build/flow/hier
    hier = os.path.join(WORK, "hier")
    os.makedirs(hier)
    run(flow_make + ["SYNTH_HIERARCHICAL=1", "synth"], os.path.join(hier, "synth.log"), cwd=hier)
    modules = synth_sizes(read(os.path.join(hier, "reports", PLATFORM, DESIGN, "base", "synth_stat.txt")))

    report(synth, modules, started)


def report(synth, modules, started):
    """Time the routed block at each corner, draw it, and print the figures."""
    # the routed block at each corner
    results = stage_dir("results")
    corner_logs = {}
    for corner, lib in CORNERS.items():
        env = dict(os.environ, FIGURES_LIB=os.path.join(KIT_LIB, lib), FIGURES_CORNER=corner,
                   FIGURES_ODB=os.path.join(results, "6_final.odb"),
                   FIGURES_SDC=os.path.join(ROOT, "flow", "sagmar_ctrl.sdc"),
                   FIGURES_SPEF=os.path.join(results, "6_final.spef"),
                   FIGURES_LAYOUT="1" if corner == "slow" else "0")
        for key in ("FIGURES_LIB", "FIGURES_ODB", "FIGURES_SDC", "FIGURES_SPEF"):
            need(env[key])
        log = os.path.join(WORK, f"figures_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "figures.tcl")], log, env)
        corner_logs[corner] = read(log)

    route_log = read(os.path.join(stage_dir("logs"), "5_2_route.log"))
    figures = flow_figures(corner_logs, route_log, corner_logs["slow"])

    # a picture of the routed block
    need(os.path.join(results, "6_final.gds"))
    run(["klayout", "-zz", "-nc", "-rx", "-rd", "gds=" + os.path.join(results, "6_final.gds"),
         "-rd", "png=" + os.path.join(WORK, "logic_layout.png"),
         "-r", os.path.join(ROOT, "flow", "layout_png.py")], os.path.join(WORK, "layout_png.log"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, (cells, area) in synth.items():
        print(f"flow: synthesis, flattened as routed: {name} {cells} cells, {area:.1f} um2")
    for name, (cells, area) in sorted(modules.items()):
        print(f"flow: synthesis with the modules kept apart: {name} {cells} cells, {area:.1f} um2")
    for line in corner_logs["slow"].splitlines():
        if line.startswith(("cells ", "core ")):
            print("flow: routed block:", line)
    print(f"flow: wall {time.time() - started:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s "
          f"(user {usage.ru_utime:.0f}, system {usage.ru_stime:.0f}) of the flow's tools")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print(f"flow: FAILED: {err}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ============================================================================
# run.py   lasquen_ctrl through the OpenROAD flow and timing
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.flow import (FlowError, make_variables, read_report, route_violations,
                          slack_figures, worst_slacks)

sys.path.insert(0, str(ROOT / "flow"))
import pin_loads  # noqa: E402

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lasquen_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = 2

# Timing sessions and the make variable of each one's Liberty file. The slow
# figures are the worse of the two ss views at 1.60 V, because neither
# bounds the other: the flow repairs at 100 C, and at -40 C many cells are
# slower (inv_1 by about 20%).
SESSIONS = {"slow_hot": "SLOW_LIB_FILES", "slow_cold": "SLOW_COLD_LIB_FILES",
            "fast": "FAST_LIB_FILES"}
REPORTED = {"slow": ("slow_hot", "slow_cold"), "fast": ("fast",)}


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.writelines(log.read_text(errors="replace").splitlines(True)[-30:])
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


# make runs in the work folder, because the final report writes a scratch
# file into its working directory, and nothing may be written to $FLOW_HOME.
def flow_make(*targets, log):
    makefile = pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]
    with log.open("w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, cwd=WORK).returncode
    if status:
        fail(f"make {' '.join(targets)} exited {status}, see {log}", log)
    return log.read_text(errors="replace")


def main():
    start = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # The SDC's output loads must match the macro's schematics as they are.
    loads, _ = pin_loads.output_loads(pin_loads.macro_subcircuits())
    differences = pin_loads.sdc_differences(SDC.read_text(), loads)
    if differences:
        fail("; ".join(differences) + ", see flow/pin_loads.py")

    # ------------------------------------------------------------------------
    # Synthesis to routed and filled layout
    # ------------------------------------------------------------------------
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow_make("finish", log=WORK / "flow.log")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *SESSIONS.values()]
    variables = make_variables(
        flow_make(*[f"print-{name}" for name in names], log=WORK / "variables.log"), names)
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    # ------------------------------------------------------------------------
    # Timing, one Liberty view a session
    # ------------------------------------------------------------------------
    figures = {}
    for session, variable in SESSIONS.items():
        libraries = variables[variable].split()
        if len(libraries) != 1:
            fail(f"{variable} holds {len(libraries)} Liberty files, not one")
        environment = dict(os.environ, FLOW_CORNER=session, FLOW_LIB=libraries[0],
                           FLOW_ODB=str(results / "6_final.odb"),
                           FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
        log = WORK / f"timing_{session}.log"
        with log.open("w") as out:
            status = subprocess.run(
                ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES),
                 str(TIMING)], env=environment, stdout=out, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL).returncode
        if status:
            fail(f"timing at {session} exited {status}, see {log}", log)
        names = [f"{check}_slack_{session}_ns" for check in ("setup", "hold")]
        figures.update(slack_figures(read_report(log), names))
        print(f"flow: {pathlib.Path(libraries[0]).name}: setup {figures[names[0]]:.4f} ns, "
              f"hold {figures[names[1]]:.4f} ns", file=sys.stderr)
    worst = worst_slacks(figures, REPORTED)

    # ------------------------------------------------------------------------
    # Routing violations
    # ------------------------------------------------------------------------
    violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                  read_report(logs / "5_2_route.json"))

    for check in ("setup", "hold"):
        for corner in REPORTED:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {worst[name]:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow: {time.monotonic() - start:.0f} s wall time", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, pin_loads.LoadError, OSError) as error:
        fail(str(error))

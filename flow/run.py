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
                          slack_figures)

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lasquen_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = 2
CORNERS = ("slow", "fast")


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

    # ------------------------------------------------------------------------
    # Synthesis to routed and filled layout
    # ------------------------------------------------------------------------
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow_make("finish", log=WORK / "flow.log")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [
        f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = make_variables(
        flow_make(*[f"print-{name}" for name in names], log=WORK / "variables.log"), names)
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    # ------------------------------------------------------------------------
    # Timing, one corner a session
    # ------------------------------------------------------------------------
    figures = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            fail(f"the {corner} corner has {len(libraries)} Liberty files, not one")
        environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIB=libraries[0],
                           FLOW_ODB=str(results / "6_final.odb"),
                           FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
        log = WORK / f"timing_{corner}.log"
        with log.open("w") as out:
            status = subprocess.run(
                ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES),
                 str(TIMING)], env=environment, stdout=out, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL).returncode
        if status:
            fail(f"timing at the {corner} corner exited {status}, see {log}", log)
        names = [f"{check}_slack_{corner}_ns" for check in ("setup", "hold")]
        figures.update(slack_figures(read_report(log), names))

    # ------------------------------------------------------------------------
    # Routing violations
    # ------------------------------------------------------------------------
    violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                  read_report(logs / "5_2_route.json"))

    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow: {time.monotonic() - start:.0f} s wall time", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        fail(str(error))

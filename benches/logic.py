#!/usr/bin/env python3
# ============================================================================
# logic.py   Icarus benches of lasquen_ctrl
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.logic import LogicError, reset_unknowns

BUILD = ROOT / "build" / "rtl"
RTL = ROOT / "rtl"
ICARUS = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]

# Each testbench is compiled ahead of the design, whose file has no
# timescale of its own.
TESTBENCHES = {
    "lasquen_ctrl_reset_tb": [RTL / "lasquen_ctrl_reset_tb.sv", RTL / "lasquen_ctrl.sv"],
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_testbench(top):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [*ICARUS, "-s", top, "-o", str(image), *map(str, TESTBENCHES[top])]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode or not image.is_file():
        raise BenchError(f"iverilog exited {result.returncode} on {top}")
    return image


def run_testbench(top):
    image = compile_testbench(top)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=BUILD)
    (BUILD / f"{top}.log").write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode:
        raise BenchError(f"vvp exited {result.returncode} on {top}")
    return result.stdout


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def reset_test():
    return [("unknown_outputs", reset_unknowns(run_testbench("lasquen_ctrl_reset_tb")))]


PARTS = [reset_test]


def main(arguments):
    if arguments == ["build"]:
        for top in TESTBENCHES:
            compile_testbench(top)
        return
    if arguments:
        raise BenchError(f"unknown arguments {arguments}; give none, or build")

    # Figures are printed only once every part has passed.
    figures = []
    for part in PARTS:
        figures += part()
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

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

from lasquen import model, modelrun, sequence
from lasquen.figures import print_figures
from lasquen.logic import LogicError, reset_unknowns
from lasquen.measure import MeasurementError
from lasquen.waveform import read_wrdata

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
# Request schedule for the bench around the model
# ----------------------------------------------------------------------------
# The tag clock rises at 15.625 ns and every 31.25 ns after. A request given
# at clock k changes at k periods, half a period ahead of edge k, which
# loads it. Codes and trims are chosen so that no two differ only in bit
# order.
PERIOD     = 31.25e-9
FIRST_EDGE = PERIOD / 2
CODE_A     = 5
CODE_B     = 11
DR_TX      = 13
DR_LISTEN  = 4
RESET_CODE = 8
RESET_DR   = 8

# en drops and returns inside the first count, tx changes inside the count
# that follows, then a code change and a range change while enabled. The
# reset falls and rises between edges 31 and 33, away from any edge.
EN_ON      = 2
EN_DROP    = 4
EN_BACK    = 5
TX_OFF     = 7
CODE_SWAP  = 16
TX_ON      = 24
RESET_ON   = 32
RESET_OFF  = 33
EN_OFF     = 41
STOP       = 43.5 * PERIOD
RESET_END  = 20e-9 / PERIOD
EN_RISES   = (EN_ON, EN_BACK, RESET_OFF)
COSIM_LIST = RTL / "lasquen_ctrl_cosim.f"

# ngspice folds the deck to lower case, so the d_cosim image is named by a
# lower-case file name alone, in the folder where ngspice runs.
COSIM_IMAGE = "lasquen_ctrl_cosim.vvp"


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


def edge(clock):
    return FIRST_EDGE + clock * PERIOD


def _steps(level_at_zero, changes):
    """PWL text of a logic request from its changes, (clock, level) pairs."""
    points, previous = [f"0 {level_at_zero}"], level_at_zero
    for clock, level in changes:
        time = clock * PERIOD
        points.append(f"{time:.6g} {previous} {time + 100e-12:.6g} {level}")
        previous = level
    return "pwl(" + " ".join(points) + ")"


def _word(name, value):
    return [f"v{name}{bit} {name}{bit} 0 {{vdd*{(value >> bit) & 1}}}" for bit in range(4)]


def compile_cosim(folder):
    """The d_cosim image, built from the RTL as it is into the folder where
    ngspice will run."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / COSIM_IMAGE
    command = [*ICARUS, "-c", str(COSIM_LIST), "-s", "lasquen_ctrl_cosim", "-o", str(image)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            stdin=subprocess.DEVNULL)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode or not image.is_file():
        raise BenchError(f"iverilog exited {result.returncode} on {COSIM_LIST.name}")
    return image


def logic_netlist():
    """Requests, bridges and lasquen_ctrl in d_cosim, driving enp to dr3p and
    ready. The deck must run in the folder of the image."""
    high = "{vdd}"
    code_bits = []
    for bit in range(4):
        first, second = (CODE_A >> bit) & 1, (CODE_B >> bit) & 1
        code_bits.append(f"vcodereq{bit} code_req{bit} 0 "
                         + _steps(f"{{vdd*{first}}}", [(CODE_SWAP, f"{{vdd*{second}}}")]))
    requests = "\n".join([
        "vclk     clk    0 pulse(0 {vdd} 15.575n 100p 100p 15.525n 31.25n)",
        "vrst     rst_n  0 " + _steps("0", [(RESET_END, high), (RESET_ON, "0"),
                                           (RESET_OFF, high)]),
        "venreq   en_req 0 " + _steps("0", [(EN_ON, high), (EN_DROP, "0"), (EN_BACK, high),
                                           (EN_OFF, "0")]),
        "vtxreq   tx_req 0 " + _steps(high, [(TX_OFF, "0"), (TX_ON, high)]),
        *code_bits, *_word("drtx", DR_TX), *_word("drlisten", DR_LISTEN)])
    return (requests + "\n"
            ".model ctrl_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p\n"
            ".model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p\n"
            f".model ctrl     d_cosim simulation=\"ivlng\" sim_args=[\"{COSIM_IMAGE}\"] delay=1p\n"
            "abridgein [clk rst_n en_req tx_req code_req3 code_req2 code_req1 code_req0\n"
            "+ drtx3 drtx2 drtx1 drtx0 drlisten3 drlisten2 drlisten1 drlisten0]\n"
            "+ [clk_d rst_n_d en_req_d tx_req_d code3_req_d code2_req_d code1_req_d code0_req_d\n"
            "+ drtx3_d drtx2_d drtx1_d drtx0_d drlisten3_d drlisten2_d drlisten1_d drlisten0_d] ctrl_in\n"
            "actrl [clk_d rst_n_d en_req_d tx_req_d code3_req_d code2_req_d code1_req_d code0_req_d\n"
            "+ drtx3_d drtx2_d drtx1_d drtx0_d drlisten3_d drlisten2_d drlisten1_d drlisten0_d]\n"
            "+ [en_d tx_d code3_d code2_d code1_d code0_d dr3_d dr2_d dr1_d dr0_d ready_d] ctrl\n"
            "abridgeout [en_d tx_d code3_d code2_d code1_d code0_d dr3_d dr2_d dr1_d dr0_d ready_d]\n"
            "+ [enp txp c3p c2p c1p c0p dr3p dr2p dr1p dr0p ready] ctrl_out\n")


def _kick():
    """A 0.5 mV step across the tank 1 ns after every edge that raises en, so
    each start grows from the same seed."""
    points, level = ["0 0"], 0
    for clock in EN_RISES:
        at = edge(clock) + 1e-9
        points.append(f"{at:.6g} {level} {at + 10e-12:.6g} {1 - level}")
        level = 1 - level
    return "pwl(" + " ".join(points) + ")"


def cosim_deck(card):
    return (".include spice/lasquen_coil.spice\n"
            + card +
            ".include benches/pins.inc\n"
            + logic_netlist() +
            f"nosc   vdd 0 en tx code0 code1 code2 code3 tankp tankn ctap {modelrun.CARD}\n"
            "xcoil  coilp coiln ctcoil lasquen_coil\n"
            "vct    ctcoil ctap 0\n"
            f"vkick  kickgate 0 {_kick()}\n"
            "bkickp tankp coilp v = 0.5m * v(kickgate)\n"
            "bkickn coiln tankn v = 0.5m * v(kickgate)\n"
            ".control\n"
            "set xtrtol = 7\n"
            "save v(tankp) v(tankn) v(en) v(tx) v(ready) v(code0) v(code1) v(code2) v(code3)\n"
            "save v(dr0) v(dr1) v(dr2) v(dr3)\n"
            f"tran 20p {STOP:.6g} 0 4p\n"
            "let tank = v(tankp) - v(tankn)\n"
            "linearize tank v(en) v(tx) v(ready) v(code0) v(code1) v(code2) v(code3)"
            " v(dr0) v(dr1) v(dr2) v(dr3)\n"
            "wrdata sequence.txt tank v(en) v(tx) v(ready) v(code0) v(code1) v(code2) v(code3)"
            " v(dr0) v(dr1) v(dr2) v(dr3)\n"
            "echo \"logic model run done\"\n"
            ".endc\n")


def phases():
    """Stretches of the run with their pins, quiet ones with en low."""
    Phase = sequence.Phase
    return [
        Phase(RESET_END * PERIOD, edge(EN_ON), True, CODE_A, DR_TX, enabled=False),
        Phase(edge(EN_DROP), edge(EN_BACK), True, CODE_A, DR_TX, enabled=False),
        Phase(edge(TX_OFF), edge(CODE_SWAP), False, CODE_A, DR_LISTEN),
        Phase(edge(CODE_SWAP), edge(TX_ON), False, CODE_B, DR_LISTEN),
        Phase(edge(TX_ON), RESET_ON * PERIOD, True, CODE_B, DR_TX),
        Phase(RESET_ON * PERIOD, edge(RESET_OFF), False, RESET_CODE, RESET_DR, enabled=False),
        Phase(edge(RESET_OFF), edge(EN_OFF), True, CODE_B, DR_TX),
        Phase(edge(EN_OFF), STOP, True, CODE_B, DR_TX, enabled=False),
    ]


def model_bench():
    env = modelrun.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    compile_cosim(folder / "sequence")
    card = modelrun.fitted_card(folder, env)
    points = [(CODE_A, False), (CODE_B, False), (CODE_B, True)]
    reference = modelrun.model_oscillator(folder, env, card, points)
    modelrun.run_deck(folder / "sequence", "logic bench, lasquen_ctrl driving the model",
                      f".include {env['SIGNOFF_HEADER']}\n" + cosim_deck(card),
                      "logic model run done")

    names = ["tank", "en", "tx", "ready"] + [f"code{bit}" for bit in range(4)] \
        + [f"dr{bit}" for bit in range(4)]
    time, signals = read_wrdata(folder / "sequence" / "sequence.txt", names)
    failures = sequence.check(time, signals, phases(), float(env["SIGNOFF_VDD"]), PERIOD,
                              reference)
    for failure in failures:
        print(f"logic: {failure}", file=sys.stderr)
    return [("failures", len(failures))]


PARTS = [reset_test, model_bench]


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
    print_figures(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, LogicError, OSError, modelrun.RunError, model.ModelError,
            sequence.SequenceError, MeasurementError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

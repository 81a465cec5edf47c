#!/usr/bin/env python3
# ============================================================================
# model.py   model fit from block runs, and its two benches
# ============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen import model
from lasquen.band import band_figures
from lasquen.measure import frequency, ripple_pct
from lasquen.waveform import read_wrdata

OSDI = ROOT / "build" / "model" / "lasquen_osc.osdi"
WINDOW_NS = 30.0
STEADY_RIPPLE_PCT = 10.0

BANK_BAND = "2.2 to 2.7 GHz"
RUN_GM = "benches/model_gm.inc"
RUN_BANK = "benches/model_bank.inc"


class BenchError(RuntimeError):
    """A run that did not give its data."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make model")
    return {name: os.environ[name] for name in names}


def run_deck(folder, title, body, marker):
    """Run one ngspice deck in its own folder and check that it finished."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set num_threads=1\n"
        f"setcs sourcepath = ( {ROOT} )\n"
        f"osdi {OSDI}\n"
    )
    (folder / "run.sp").write_text(f"* {title}\n{body}.end\n")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or marker not in text:
        raise BenchError(f"{folder.name}: ngspice ended with {status} before '{marker}', "
                         f"see {folder / 'run.log'}")
    return text


def flatten(path):
    """A bench file with its project includes written out, as sign-off runs decks."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            lines.append(flatten(match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def includes(env):
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"


# ----------------------------------------------------------------------------
# Parameters from block runs
# ----------------------------------------------------------------------------
def _complex(path, names):
    scale, data = read_wrdata(path, [f"{name}_{part}" for name in names for part in "ri"])
    return scale, [data[f"{name}_r"] + 1j * data[f"{name}_i"] for name in names]


def block_parameters(folder, env):
    run_deck(folder / "gm", "model block runs, transconductor and buffer",
             includes(env) + f".include {RUN_GM}\n", "model_gm done")
    run_deck(folder / "bank", "model block runs, bank and centre tap",
             includes(env) + f".include {RUN_BANK}\n", "model_bank done")

    parameters, sources = {}, {}
    for name in model.RANGES:
        scale, (small,) = _complex(folder / "gm" / f"gm_small_{name}.txt", ("ycore",))
        if len(scale) != 1 or abs(scale[0] - model.LARGE_FREQUENCY) > 1:
            raise BenchError(f"gm_small_{name}.txt is not one point at 2.44 GHz")

        # The sine starts at zero, so its phasor is -j times the amplitude.
        admittances = [small[0]]
        for amplitude in model.LARGE_AMPLITUDES:
            time, data = read_wrdata(folder / "gm" / f"gm_large_{name}_{amplitude}.txt", ["i"])
            current = model.fundamental(time, data["i"], model.LARGE_FREQUENCY, 4)
            admittances.append(current / (-1j * amplitude))
        fit = model.fit_core(model.LARGE_FREQUENCY, (0,) + model.LARGE_AMPLITUDES, admittances)

        run = (f"lasquen_gm, lasquen_bias, lasquen_buf, {name}, sense and outputs tied, "
               ".ac and .tran at 2.44 GHz, 0.2 to 0.8 V peak")
        for key, value in (("gm", fit["gm"]), ("tau", fit["tau"]), ("imax", fit["imax"]),
                           ("c_load", fit["c"]), ("g_load", fit["g"])):
            parameters[f"{key}_{name}"] = value
            sources[f"{key}_{name}"] = run

    for code in model.CODES:
        scale, (admittance,) = _complex(folder / "bank" / f"bank_{code}.txt", ("ybank",))
        g_bank, c_bank = model.fit_shunt(scale, admittance)
        parameters.update({f"c_bank_{code}": c_bank, f"g_bank_{code}": g_bank})
        sources.update({key: f"lasquen_bank, code {code}, .ac, {BANK_BAND}"
                        for key in (f"c_bank_{code}", f"g_bank_{code}")})

    current, data = read_wrdata(folder / "bank" / "ctap_dc.txt", ["ctap"])
    parameters["r_ctap"] = model.thevenin(current, data["ctap"])
    sources["r_ctap"] = "lasquen_ctap, .dc of a current into ctap"
    return parameters, sources


# ----------------------------------------------------------------------------
# Oscillators
# ----------------------------------------------------------------------------
def steady_frequency_mhz(path):
    time, data = read_wrdata(path, ["vp", "vn"])
    tank = data["vp"] - data["vn"]
    ripple = ripple_pct(time, tank, WINDOW_NS)
    if ripple > STEADY_RIPPLE_PCT:
        raise BenchError(f"{path.name}: envelope moves {ripple:.3g}% in the last "
                         f"{WINDOW_NS:g} ns, not yet in steady oscillation")
    return frequency(time, tank, WINDOW_NS) * 1e-6


def transistor_oscillator(folder, env):
    """Transistor frequency at the operating code, and that code."""
    body = (includes(env) + ".param txlevel = {vdd}\n"
            + flatten("benches/oscillator.inc") + "\n"
            + ".control\n"
              "save v(tankp) v(tankn)\n"
              "tran $tmf 90.003n 0 $tmf\n"
              "wrdata oscillator.txt v(tankp) v(tankn)\n"
              "echo \"transistor opcode = $opcode\"\n"
              ".endc\n")
    text = run_deck(folder / "transistor", "model: transistor oscillator at the operating code",
                    body, "transistor opcode =")
    code = int(re.search(r"transistor opcode = (\d+)", text).group(1))
    return code, steady_frequency_mhz(folder / "transistor" / "oscillator.txt")


def model_oscillator(folder, env, card, codes):
    """Model frequency at each code, one transient per code."""
    body = (f".include {env['SIGNOFF_HEADER']}\n"
            ".param txlevel = {vdd}\n"
            ".include spice/lasquen_coil.spice\n"
            ".include benches/pins.inc\n"
            + card +
            "vena  enp 0 {vdd}\n"
            "vtx   txp 0 {txlevel}\n"
            "nosc  vdd 0 en tx code0 code1 code2 code3 tankp tankn ctap lasquen_fit\n"
            "xcoil coilp coiln ctcoil lasquen_coil\n"
            "vct   ctcoil ctap 0\n"
            "vkick kickgate 0 pwl(0 0 1n 0 1.01n 1)\n"
            "bkickp tankp coilp v = 0.5m * v(kickgate)\n"
            "bkickn coiln tankn v = 0.5m * v(kickgate)\n"
            ".control\n"
            + "".join(f"alter vcode = {code}\n"
                      "save v(tankp) v(tankn)\n"
                      "tran 4p 90.003n 0 4p\n"
                      f"wrdata model_{code}.txt v(tankp) v(tankn)\n"
                      "destroy $curplot\n" for code in codes)
            + "echo \"model runs done\"\n"
              ".endc\n")
    run_deck(folder / "model", "model oscillator", body, "model runs done")
    return {code: steady_frequency_mhz(folder / "model" / f"model_{code}.txt") for code in codes}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def agreement(folder, env):
    parameters, sources = block_parameters(folder, env)
    card = model.model_card("lasquen_fit", parameters, sources)
    (folder / "lasquen_fit.model").write_text(card)
    code, transistor_mhz = transistor_oscillator(folder, env)
    model_mhz = model_oscillator(folder, env, card, [code])[code]
    return [("opcode", code), ("transistor_mhz", transistor_mhz), ("model_mhz", model_mhz),
            ("freq_error_pct", abs(model_mhz - transistor_mhz) / transistor_mhz * 100)]


def sweep(folder, env):
    parameters, sources = block_parameters(folder, env)
    card = model.model_card("lasquen_fit", parameters, sources)
    (folder / "lasquen_fit.model").write_text(card)
    table = model_oscillator(folder, env, card, list(model.CODES))
    margin, step = band_figures(table)
    figures = [(f"code{code}_mhz", table[code]) for code in model.CODES]
    return figures + [("margin_mhz", margin), ("max_step_mhz", step)]


def main(argv):
    benches = {"agreement": agreement, "sweep": sweep}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: model.py agreement|sweep", file=sys.stderr)
        return 2
    try:
        env = environment()
        figures = benches[argv[1]](pathlib.Path(env["SIGNOFF_DIR"]), env)
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

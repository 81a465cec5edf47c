# ============================================================================
# modelrun.py   block runs, model card and model oscillator runs
# ============================================================================

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from lasquen import model
from lasquen.measure import frequency, ripple_pct, swing_pp
from lasquen.waveform import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lasquen_osc.osdi"
CARD = "lasquen_fit"
BANK_BAND = "2.2 to 2.7 GHz"
WINDOW_NS = 30.0
STEADY_RIPPLE_PCT = 10.0


class RunError(RuntimeError):
    """A run that did not give its data."""


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)}")
    if not OSDI.is_file():
        raise RunError(f"{OSDI} is missing, run make model")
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
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")

    # ngspice reports a failed alter or let and carries on in batch mode.
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise RunError(f"{folder.name}: ngspice reported {errors[0].strip()!r}, "
                       f"see {folder / 'run.log'}")
    if status != 0 or marker not in text:
        raise RunError(f"{folder.name}: ngspice ended with {status} before '{marker}', "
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
    """Model parameters and the run behind each, from this corner's blocks."""
    # The title is signoff's, so that the table gives this point's DR codes.
    text = run_deck(folder / "gm",
                    f"run at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, "
                    f"{env['SIGNOFF_TEMP']} C, model block runs of the transconductor and buffer",
                    includes(env) + flatten("benches/model_gm.inc") + "\n", "model_gm done")
    dr_codes = dict(re.findall(r"^dr_(tx|listen) = (\d+)$", text, re.M))
    if set(dr_codes) != set(model.RANGES):
        raise RunError(f"gm: the run printed no DR code for {set(model.RANGES) - set(dr_codes)}")
    run_deck(folder / "bank", "model block runs, bank and centre tap",
             includes(env) + ".include benches/model_bank.inc\n", "model_bank done")

    parameters, sources = {}, {}
    for name in model.RANGES:
        scale, (small,) = _complex(folder / "gm" / f"gm_small_{name}.txt", ("ycore",))
        if len(scale) != 1 or abs(scale[0] - model.LARGE_FREQUENCY) > 1:
            raise RunError(f"gm_small_{name}.txt is not one point at 2.44 GHz")

        # The sine starts at zero, so its phasor is -j times the amplitude.
        admittances = [small[0]]
        for amplitude in model.LARGE_AMPLITUDES:
            time, data = read_wrdata(folder / "gm" / f"gm_large_{name}_{amplitude}.txt", ["i"])
            current = model.fundamental(time, data["i"], model.LARGE_FREQUENCY, 4)
            admittances.append(current / (-1j * amplitude))
        fit = model.fit_core(model.LARGE_FREQUENCY, (0,) + model.LARGE_AMPLITUDES, admittances)

        run = (f"lasquen_gm, lasquen_bias, lasquen_buf, {name}, DR {dr_codes[name]}, "
               "sense and outputs tied, .ac and .tran at 2.44 GHz, 0.2 to 0.8 V peak")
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


def fitted_card(folder, env):
    """The model card of this corner, also kept in the run folder."""
    parameters, sources = block_parameters(folder, env)
    card = model.model_card(CARD, parameters, sources)
    (folder / f"{CARD}.model").write_text(card)
    return card


# ----------------------------------------------------------------------------
# Oscillators
# ----------------------------------------------------------------------------
def steady(path):
    """Frequency in MHz and swing in V of a run in steady oscillation."""
    time, data = read_wrdata(path, ["vp", "vn"])
    tank = data["vp"] - data["vn"]
    ripple = ripple_pct(time, tank, WINDOW_NS)
    if ripple > STEADY_RIPPLE_PCT:
        raise RunError(f"{path.name}: envelope moves {ripple:.3g}% in the last "
                       f"{WINDOW_NS:g} ns, not yet in steady oscillation")
    return frequency(time, tank, WINDOW_NS) * 1e-6, swing_pp(time, tank, WINDOW_NS)


def transistor_oscillator(folder, env):
    """Transistor frequency in MHz at the operating code, and that code.

    The deck reads its codes from the table as the sign-off decks do, from a
    title line in the form that signoff writes.
    """
    title = (f"run at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C, "
             "model bench's transistor oscillator at the operating code")
    body = (includes(env) + ".param txlevel = {vdd}\n"
            + flatten("benches/oscillator.inc") + "\n"
            + ".control\n"
              "save v(tankp) v(tankn)\n"
              "tran $tmf 210.003n 0 $tmf\n"
              "wrdata oscillator.txt v(tankp) v(tankn)\n"
              "echo \"transistor opcode = $opcode\"\n"
              ".endc\n")
    text = run_deck(folder / "transistor", title, body, "transistor opcode =")
    code = int(re.search(r"transistor opcode = (\d+)", text).group(1))
    return code, steady(folder / "transistor" / "oscillator.txt")[0]


def model_oscillator(folder, env, card, points):
    """Model frequency in MHz and swing in V at each (code, transmit) point.

    The pins are driven as in the transistor benches, and a 1 mV kick at
    1 ns starts each run.
    """
    runs = ""
    for code, transmit in points:
        level = "$vs" if transmit else "0"
        runs += (f"alter vcode = {code}\n"
                 f"alter vtx dc = {level}\n"
                 "save v(tankp) v(tankn)\n"
                 "tran 4p 90.003n 0 4p\n"
                 f"wrdata model_{code}_{int(transmit)}.txt v(tankp) v(tankn)\n"
                 "destroy $curplot\n")
    body = (f".include {env['SIGNOFF_HEADER']}\n"
            ".include spice/lasquen_coil.spice\n"
            ".include benches/pins.inc\n"
            ".include benches/codes.inc\n"
            + card +
            "vena   enp 0 {vdd}\n"
            "vtx    txp 0 {vdd}\n"
            f"nosc   vdd 0 en tx code0 code1 code2 code3 tankp tankn ctap {CARD}\n"
            "xcoil  coilp coiln ctcoil lasquen_coil\n"
            "vct    ctcoil ctap 0\n"
            "vkick  kickgate 0 pwl(0 0 1n 0 1.01n 1)\n"
            "bkickp tankp coilp v = 0.5m * v(kickgate)\n"
            "bkickn coiln tankn v = 0.5m * v(kickgate)\n"
            ".control\n"
            "op\n"
            "set vs = $&v(vdd)\n"
            "destroy $curplot\n"
            + runs +
            "echo \"model runs done\"\n"
            ".endc\n")
    run_deck(folder / "model", "model oscillator", body, "model runs done")
    return {point: steady(folder / "model" / f"model_{point[0]}_{int(point[1])}.txt")
            for point in points}

#!/usr/bin/env python3
# ============================================================================
# model.py   model agreement and code sweep benches
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen import model, modelrun
from lasquen.band import band_figures
from lasquen.figures import print_figures


def agreement(folder, env):
    card = modelrun.fitted_card(folder, env)
    code, transistor_mhz = modelrun.transistor_oscillator(folder, env)
    model_mhz = modelrun.model_oscillator(folder, env, card, [(code, True)])[(code, True)][0]
    return [("opcode", code), ("transistor_mhz", transistor_mhz), ("model_mhz", model_mhz),
            ("freq_error_pct", abs(model_mhz - transistor_mhz) / transistor_mhz * 100)]


def sweep(folder, env):
    card = modelrun.fitted_card(folder, env)
    points = [(code, True) for code in model.CODES]
    runs = modelrun.model_oscillator(folder, env, card, points)
    table = {code: runs[(code, True)][0] for code in model.CODES}
    margin, step = band_figures(table)
    figures = [(f"code{code}_mhz", table[code]) for code in model.CODES]
    return figures + [("margin_mhz", margin), ("max_step_mhz", step)]


def main(argv):
    benches = {"agreement": agreement, "sweep": sweep}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: model.py agreement|sweep", file=sys.stderr)
        return 2
    try:
        env = modelrun.environment()
        print_figures(benches[argv[1]](pathlib.Path(env["SIGNOFF_DIR"]), env))
    except (modelrun.RunError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

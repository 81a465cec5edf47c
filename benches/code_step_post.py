# ============================================================================
# code_step_post.py   excursion and settling figures of code_step
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.codestep import code_step, worst
from lasquen.figures import print_figures
from lasquen.waveform import read_wrdata


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, data = read_wrdata(folder / "code_step.txt", ["vp", "vn"])
        steps = code_step(time, data["vp"] - data["vn"])
        figures = []
        for before, after, excursion, settle in steps:
            figures.append((f"excursion_{before}_{after}_mhz", excursion))
            figures.append((f"settle_{before}_{after}_ns", settle))
        excursion, settle = worst(steps)
        figures += [("step_excursion_mhz", excursion), ("step_settle_ns", settle)]
        print_figures(figures)
    except (OSError, ValueError) as error:
        print(f"code_step_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

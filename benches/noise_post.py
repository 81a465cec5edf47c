# ============================================================================
# noise_post.py   Leeson phase-noise estimate from the noise bench
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.leeson import leeson, noise_factor

OFFSET_HZ = 1e6

# The figure is an estimate from Leeson's relation, not a simulated phase
# noise spectrum. The loaded Q, tank resistance and noise factor come from
# small-signal runs on the opened loop, and flicker upconversion is left out.


def run():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    fields = (folder / "noise_figures.txt").read_text().split()
    if len(fields) != 5:
        raise ValueError(f"noise_figures.txt has {len(fields)} fields, expected 5")
    f0, q_loaded, output_noise, rp, power = (float(field) for field in fields)
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    factor = noise_factor(output_noise, rp, temp_k)
    print(f"noise_factor = {factor:.6g}")
    print(f"pn_1mhz_dbc = {leeson(f0, OFFSET_HZ, q_loaded, factor, power, temp_k):.6g}")


if __name__ == "__main__":
    try:
        run()
    except (OSError, KeyError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)

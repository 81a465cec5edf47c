# ============================================================================
# freq_post.py   oscillation frequency figures for pushing and band
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.band import band_figures, pushing_mhz_per_v, tank_frequency_mhz
from lasquen.figures import print_figures


def pushing(folder):
    points = [tank_frequency_mhz(path)[::-1] for path in folder.glob("push_*.txt")]
    return [("mhz_per_v", pushing_mhz_per_v(points))]


def band(folder):
    table = {int(path.stem.split("_")[1]): tank_frequency_mhz(path)[0]
             for path in folder.glob("band_*.txt") if path.stem.split("_")[1].isdigit()}
    margin, step = band_figures(table)
    return [("margin_mhz", margin), ("step_mhz", step)]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pushing", "band"):
        print("usage: freq_post.py pushing|band", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print_figures(pushing(folder) if argv[1] == "pushing" else band(folder))
    except (OSError, ValueError) as error:
        print(f"freq_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

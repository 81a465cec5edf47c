# ============================================================================
# startup_post.py   start-up figures from the transient
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.cli import main
from lasquen.waveform import read_wrdata

VECTORS = ["vp", "vn", "outp", "outn", "vdd"]
T_ENABLE = 10e-9


def run():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    _, data = read_wrdata(path, VECTORS)
    supply = float(data["vdd"].mean())
    return main(["startup", str(path), "--vectors", "time," + ",".join(VECTORS),
                 "--t-enable", str(T_ENABLE), "--vdd", f"{supply:.4f}"])


if __name__ == "__main__":
    try:
        sys.exit(run())
    except (OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)

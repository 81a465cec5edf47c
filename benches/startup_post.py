# ============================================================================
# startup_post.py   start-up figures from the transient
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.cli import main
from lasquen.waveform import STARTUP_ENABLE, STARTUP_FILE, STARTUP_VECTORS, read_wrdata


def run():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / STARTUP_FILE
    _, data = read_wrdata(path, STARTUP_VECTORS)
    supply = float(data["vdd"].mean())
    return main(["startup", str(path), "--vectors", "time," + ",".join(STARTUP_VECTORS),
                 "--t-enable", str(STARTUP_ENABLE), "--vdd", f"{supply:.4f}"])


if __name__ == "__main__":
    try:
        sys.exit(run())
    except (OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)

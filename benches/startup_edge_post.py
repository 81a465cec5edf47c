# ============================================================================
# startup_edge_post.py   start-up figures from a given enable edge
# ============================================================================

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.cli import main
from lasquen.waveform import STARTUP_FILE, STARTUP_VECTORS, read_wrdata


def run(argv):
    parser = argparse.ArgumentParser(prog="startup_edge_post.py")
    parser.add_argument("edge", type=float, help="enable edge in s, as in the deck")
    arguments = parser.parse_args(argv)

    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / STARTUP_FILE
    _, data = read_wrdata(path, STARTUP_VECTORS)
    supply = float(data["vdd"].mean())
    return main(["startup", str(path), "--vectors", "time," + ",".join(STARTUP_VECTORS),
                 "--t-enable", str(arguments.edge), "--vdd", f"{supply:.4f}"])


if __name__ == "__main__":
    try:
        sys.exit(run(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"startup_edge_post: {error}", file=sys.stderr)
        sys.exit(1)

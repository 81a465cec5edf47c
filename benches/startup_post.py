# ============================================================================
# startup_post.py   start-up figures from the transient
# ============================================================================

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.cli import main
from lasquen.waveform import (STARTUP_CTRL_VECTORS, STARTUP_ENABLE, STARTUP_FILE,
                              STARTUP_VECTORS, read_wrdata)


def run(argv):
    parser = argparse.ArgumentParser(prog="startup_post.py")
    parser.add_argument("--ctrl", action="store_true",
                        help="enable edge and ready from the pins that lasquen_ctrl drives")
    arguments = parser.parse_args(argv)

    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / STARTUP_FILE
    vectors = STARTUP_CTRL_VECTORS if arguments.ctrl else STARTUP_VECTORS
    _, data = read_wrdata(path, vectors)
    supply = float(data["vdd"].mean())
    if arguments.ctrl:
        edges = ["--enable", "en", "--ready", "ready"]
    else:
        edges = ["--t-enable", str(STARTUP_ENABLE), "--drift"]
    return main(["startup", str(path), "--vectors", "time," + ",".join(vectors),
                 *edges, "--vdd", f"{supply:.4f}"])


if __name__ == "__main__":
    try:
        sys.exit(run(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# plot.py   datasheet plots from bench waveforms
# ============================================================================

import argparse
import pathlib
import sys

from lasquen.measure import envelope
from lasquen.waveform import read_wrdata

STARTUP_VECTORS = ["vp", "vn", "outp", "outn", "vdd"]


def startup(source, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, data = read_wrdata(source, STARTUP_VECTORS)
    tank = data["vp"] - data["vn"]
    cycle_time, amplitude = envelope(time, tank)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(time * 1e9, tank * 1e3, linewidth=0.4)
    upper.plot(cycle_time * 1e9, amplitude * 1e3 / 2, color="black", linewidth=1)
    upper.set_ylabel("tank, mV diff")
    upper.set_title(title)
    lower.plot(time * 1e9, data["outp"], linewidth=0.4, label="outp")
    lower.plot(time * 1e9, data["outn"], linewidth=0.4, label="outn")
    lower.set_ylabel("buffer output, V")
    lower.set_xlabel("time, ns")
    lower.legend(loc="lower right")
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasquen.plot")
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("startup")
    start.add_argument("source")
    start.add_argument("target")
    start.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        startup(arguments.source, arguments.target, arguments.title)
    except (OSError, ValueError) as error:
        print(f"lasquen.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# plot.py   datasheet plots from bench waveforms
# ============================================================================

import argparse
import pathlib
import sys

from lasquen.measure import envelope, start_up
from lasquen.waveform import STARTUP_ENABLE, STARTUP_VECTORS, read_wrdata

ZOOM_BEFORE_NS = 8.0
ZOOM_AFTER_NS  = 2.0


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_figure(time, data, t_enable, title=""):
    """Tank, outputs and an output zoom, marked with the start-up figures.

    The enable edge, the 90% level and t90 are drawn from start_up, the same
    measurement the start-up benches print. Returns the figure and the
    StartUp result.
    """
    plt = _pyplot()
    tank = data["vp"] - data["vn"]
    result = start_up(time, tank, t_enable)
    cycle_time, amplitude = envelope(time, tank)

    ns = time * 1e9
    enable_ns = t_enable * 1e9
    crossing_ns = result.crossing * 1e9
    zoom = (crossing_ns - ZOOM_BEFORE_NS, crossing_ns + ZOOM_AFTER_NS)
    label = f"t90 = {result.t90_ns:.1f} ns"

    figure = plt.figure(figsize=(9, 7.5))
    upper, middle, lower = figure.subplots(3, 1, gridspec_kw={"height_ratios": [3, 2, 2]})
    middle.sharex(upper)

    # tank and envelope
    upper.plot(ns, tank * 1e3, linewidth=0.4, color="tab:blue")
    upper.plot(cycle_time * 1e9, amplitude * 1e3 / 2, color="black", linewidth=1,
               label="envelope, half peak-to-peak")
    upper.axhline(result.threshold * 1e3 / 2, color="tab:red", linestyle="--",
                  linewidth=0.8, label="90% of final", gid="level")
    upper.set_ylabel("tank, mV diff")
    upper.set_title(title)

    # outputs, whole run
    middle.plot(ns, data["outp"], linewidth=0.4, label="outp")
    middle.plot(ns, data["outn"], linewidth=0.4, label="outn")
    middle.axvspan(*zoom, color="0.9", zorder=0)
    middle.set_ylabel("buffer output, V")
    middle.set_xlabel("time, ns")

    for axes in (upper, middle):
        axes.axvline(enable_ns, color="tab:green", linestyle=":", linewidth=1,
                     label="enable edge", gid="enable")
        axes.axvline(crossing_ns, color="tab:red", linewidth=0.8, label=label, gid="t90")
    for axes in (upper, middle):
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize="small")

    # outputs around the start
    inside = (ns >= zoom[0]) & (ns <= zoom[1])
    lower.plot(ns[inside], data["outp"][inside], linewidth=0.8, label="outp")
    lower.plot(ns[inside], data["outn"][inside], linewidth=0.8, label="outn")
    lower.axvline(crossing_ns, color="tab:red", linewidth=0.8, label=label, gid="t90")
    lower.set_xlim(*zoom)
    lower.set_ylabel("buffer output, V")
    lower.set_xlabel("time, ns (around t90)")
    lower.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize="small")

    figure.tight_layout()
    return figure, result


def startup(source, target, title="", t_enable=STARTUP_ENABLE):
    time, data = read_wrdata(source, STARTUP_VECTORS)
    figure, result = startup_figure(time, data, t_enable, title)
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110, metadata={
        "Title": title, "Description": "written by python3 -m lasquen.plot startup"})
    _pyplot().close(figure)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasquen.plot")
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("startup", help="start-up transient with its marks")
    start.add_argument("source", help="startup.txt of a start-up bench")
    start.add_argument("target", help="PNG to write")
    start.add_argument("--title", default="")
    start.add_argument("--t-enable", type=float, default=STARTUP_ENABLE,
                       help="enable edge in s")
    arguments = parser.parse_args(argv)
    try:
        result = startup(arguments.source, arguments.target, arguments.title,
                         arguments.t_enable)
    except (OSError, ValueError) as error:
        print(f"lasquen.plot: {error}", file=sys.stderr)
        return 1
    print(f"lasquen.plot: {arguments.target}, t90 = {result.t90_ns:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# plot.py   datasheet plots from bench waveforms
# ============================================================================

import argparse
import math
import pathlib
import sys
import textwrap

import numpy as np

from lasquen import runfolder
from lasquen.band import BAND_HIGH_MHZ, BAND_LOW_MHZ
from lasquen.leeson import leeson, noise_factor
from lasquen.measure import envelope, start_up
from lasquen.results import read_config
from lasquen.waveform import STARTUP_ENABLE, STARTUP_FILE, STARTUP_VECTORS, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent

ZOOM_BEFORE_NS = 8.0
ZOOM_AFTER_NS  = 2.0

CONFIG           = ROOT / "signoff" / "lasquen.toml"
TYPICAL_CORNER   = "tt"
TYPICAL_VDD      = 1.8
RANGES           = ("tx", "listen")
RANGE_NAMES      = {"tx": "transmit", "listen": "listen"}
NOISE_ROW        = "phase_noise_tx"
NOISE_OFFSET_HZ  = 1e6
NOISE_SPAN_HZ    = (1e4, 1e8)
DPI              = 100
TITLE_WIDTH      = 90

PLOT_FILES = {
    "startup":  "startup_tt.png",
    "band":     "band_codes.png",
    "loopgain": "loopgain_tt.png",
    "noise":    "noise_tt.png",
}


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
# Start-up in both ranges
# ----------------------------------------------------------------------------

def startup_ranges_figure(runs, title=""):
    """Tank and envelope of each range, then the first range's buffer outputs.

    runs holds (range, time, data, t_enable) in drawing order. Returns the
    figure and the StartUp result of each range.
    """
    plt = _pyplot()
    figure = plt.figure(figsize=(9, 2.6 * (len(runs) + 1)))
    axes = figure.subplots(len(runs) + 1, 1)
    for panel in axes[1:-1]:
        panel.sharex(axes[0])
    results = {}

    for panel, (name, time, data, t_enable) in zip(axes, runs):
        tank = data["vp"] - data["vn"]
        result = start_up(time, tank, t_enable)
        results[name] = result
        cycle_time, amplitude = envelope(time, tank)
        panel.plot(time * 1e9, tank * 1e3, linewidth=0.4, color="tab:blue", antialiased=False)
        panel.plot(cycle_time * 1e9, amplitude * 1e3 / 2, color="black", linewidth=1,
                   label="envelope, half peak-to-peak")
        panel.axhline(result.threshold * 1e3 / 2, color="tab:red", linestyle="--",
                      linewidth=0.8, label="90% of final", gid=f"level-{name}")
        panel.axvline(t_enable * 1e9, color="tab:green", linestyle=":", linewidth=1,
                      label="enable edge", gid=f"enable-{name}")
        panel.axvline(result.crossing * 1e9, color="tab:red", linewidth=0.8,
                      label=f"t90 = {result.t90_ns:.1f} ns", gid=f"t90-{name}")
        panel.set_ylabel(f"tank, {RANGE_NAMES[name]},\nmV diff")

    # buffer outputs of the first range, around its t90
    name, time, data, t_enable = runs[0]
    crossing_ns = results[name].crossing * 1e9
    zoom = (crossing_ns - ZOOM_BEFORE_NS, crossing_ns + ZOOM_AFTER_NS)
    inside = (time * 1e9 >= zoom[0]) & (time * 1e9 <= zoom[1])
    outputs = axes[-1]
    outputs.plot(time[inside] * 1e9, data["outp"][inside], linewidth=0.8, label="outp")
    outputs.plot(time[inside] * 1e9, data["outn"][inside], linewidth=0.8, label="outn")
    outputs.axvline(crossing_ns, color="tab:red", linewidth=0.8,
                    label=f"t90, {RANGE_NAMES[name]}", gid=f"zoom-t90-{name}")
    outputs.set_xlim(*zoom)
    outputs.set_ylabel(f"buffer output,\n{RANGE_NAMES[name]}, V")
    outputs.set_xlabel(f"time, ns (around t90, {RANGE_NAMES[name]})")
    for panel in axes[:-2]:
        panel.tick_params(labelbottom=False)
    axes[-2].set_xlabel("time, ns")

    for panel in axes:
        panel.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize="small")
    axes[0].set_title(title, fontsize="medium")
    figure.tight_layout()
    return figure, results


# ----------------------------------------------------------------------------
# Frequency against bank code
# ----------------------------------------------------------------------------

def band_figure(corners, title=""):
    """Model over every code and transistors at the bracketing codes, by corner.

    corners holds dicts with corner, temp, vdd (the model's supply), model
    ({code: MHz}), transistors ([(vdd, {code: MHz})]) and note, which is
    added to the transistors' legend.
    """
    plt = _pyplot()
    columns = 2 if len(corners) > 1 else 1
    rows = math.ceil(len(corners) / columns)
    figure = plt.figure(figsize=(10, 3.6 * rows + 0.8))
    axes = np.atleast_1d(figure.subplots(rows, columns, sharex=True, sharey=True)).ravel()
    markers = ("s", "^", "D", "v")

    for panel, corner in zip(axes, corners):
        name = corner["corner"]
        codes = sorted(corner["model"])
        panel.plot(codes, [corner["model"][code] for code in codes], marker="o",
                   markersize=3, linewidth=1, color="tab:blue",
                   label=f"model, {corner['vdd']:.2f} V", gid=f"model-{name}")
        for marker, (vdd, table) in zip(markers, corner["transistors"]):
            codes = sorted(table)
            label = f"transistors, {vdd:.2f} V{corner['note']}"
            panel.plot(codes, [table[code] for code in codes], linestyle="none",
                       marker=marker, markersize=6, markerfacecolor="none", label=label,
                       gid=f"transistors-{name}-{vdd:g}")
        panel.axhspan(BAND_LOW_MHZ, BAND_HIGH_MHZ, color="0.92", zorder=0,
                      label=f"band, {BAND_LOW_MHZ:g} to {BAND_HIGH_MHZ:g} MHz")
        for edge in (BAND_LOW_MHZ, BAND_HIGH_MHZ):
            panel.axhline(edge, color="tab:red", linewidth=0.7, linestyle="--",
                          gid="band-edge")
        panel.set_title(f"{name}, {corner['temp']:g} C", fontsize="medium")
        panel.legend(loc="upper right", fontsize="x-small")
        panel.grid(linewidth=0.3)

    for panel in axes[len(corners):]:
        panel.set_visible(False)
    for panel in axes[-columns:]:
        panel.set_xlabel("bank code")
    for panel in axes[::columns]:
        panel.set_ylabel("frequency, MHz")
    axes[0].set_xticks(range(0, 16, 2))
    figure.suptitle(title, fontsize="medium")
    figure.tight_layout()
    return figure


# ----------------------------------------------------------------------------
# Opened-loop gain and phase
# ----------------------------------------------------------------------------

def loopgain_figure(curves, title=""):
    """Magnitude and phase of each range's opened loop, marked at zero phase.

    curves holds (range, frequency, magnitude, phase). Returns the figure and
    the (f0, gain) of each range.
    """
    plt = _pyplot()
    figure = plt.figure(figsize=(9, 6.5))
    upper, lower = figure.subplots(2, 1, sharex=True)
    marks = {}

    for (name, frequency, magnitude, phase), color in zip(curves, ("tab:blue", "tab:orange")):
        f0, gain = runfolder.zero_phase(frequency, magnitude, phase)
        marks[name] = (f0, gain)
        label = RANGE_NAMES[name]
        upper.plot(frequency * 1e-9, magnitude, color=color, linewidth=1, label=label)
        lower.plot(frequency * 1e-9, phase, color=color, linewidth=1, label=label)
        upper.plot([f0 * 1e-9], [gain], marker="o", color=color, linestyle="none",
                   label=f"{label}, {gain:.3f} at {f0 * 1e-9:.4f} GHz", gid=f"gain-{name}")
        for panel in (upper, lower):
            panel.axvline(f0 * 1e-9, color=color, linewidth=0.7, linestyle=":",
                          gid=f"f0-{name}")

    upper.axhline(1, color="0.5", linewidth=0.7)
    lower.axhline(0, color="0.5", linewidth=0.7)
    upper.set_ylabel("opened-loop gain")
    lower.set_ylabel("phase, degrees")
    lower.set_xlabel("frequency, GHz")
    for panel in (upper, lower):
        panel.legend(loc="upper right", fontsize="small")
        panel.grid(linewidth=0.3)
    upper.set_title(title, fontsize="medium")
    figure.tight_layout()
    return figure, marks


# ----------------------------------------------------------------------------
# Phase noise estimate
# ----------------------------------------------------------------------------

def noise_figure(figures, temp_c, limit_dbc, title=""):
    """Leeson's L(offset) from the noise bench's figures, with the limit at 1 MHz.

    Returns the figure and L at 1 MHz in dBc/Hz.
    """
    plt = _pyplot()
    temp_k = temp_c + 273.15
    factor = noise_factor(figures["output_noise_v2_hz"], figures["rp_ohm"], temp_k)

    def phase_noise(offset):
        return leeson(figures["f0_hz"], offset, figures["q_loaded"], factor,
                      figures["p_sig_w"], temp_k)

    offsets = np.logspace(math.log10(NOISE_SPAN_HZ[0]), math.log10(NOISE_SPAN_HZ[1]), 161)
    curve = [phase_noise(offset) for offset in offsets]
    at_offset = phase_noise(NOISE_OFFSET_HZ)

    figure = plt.figure(figsize=(8, 5.5))
    axes = figure.subplots()
    axes.semilogx(offsets, curve, color="tab:blue", linewidth=1.2, label="Leeson estimate",
                  gid="leeson")
    axes.plot([NOISE_OFFSET_HZ], [at_offset], marker="o", color="tab:blue", linestyle="none",
              label=f"{at_offset:.1f} dBc/Hz at 1 MHz", gid="offset")
    axes.axhline(limit_dbc, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"stretch limit at 1 MHz, {limit_dbc:g} dBc/Hz", gid="limit")
    axes.axvline(NOISE_OFFSET_HZ, color="0.5", linestyle=":", linewidth=0.8)
    axes.text(0.02, 0.03,
              f"f0 = {figures['f0_hz'] * 1e-9:.4g} GHz, loaded Q = {figures['q_loaded']:.3g}\n"
              f"Rp = {figures['rp_ohm']:.4g} Ohm, noise factor = {factor:.3g}\n"
              f"signal power = {figures['p_sig_w'] * 1e3:.3g} mW, T = {temp_c:g} C, "
              "no flicker term",
              transform=axes.transAxes, fontsize="small", verticalalignment="bottom")
    axes.set_xlim(*NOISE_SPAN_HZ)
    axes.set_xlabel("offset from the carrier, Hz")
    axes.set_ylabel("L(offset), dBc/Hz")
    axes.legend(loc="upper right", fontsize="small")
    axes.grid(which="both", linewidth=0.3)
    axes.set_title(title, fontsize="medium")
    figure.tight_layout()
    return figure, at_offset


# ----------------------------------------------------------------------------
# Datasheet plots from a run folder
# ----------------------------------------------------------------------------

def heading(subject, label, kind):
    lines = (subject, f"run {label}", kind)
    return "\n".join(textwrap.fill(line, TITLE_WIDTH) for line in lines)


def phase_noise_limit(config):
    for row in read_config(config).rows:
        if row.get("name") == NOISE_ROW:
            return float(row["max"])
    raise runfolder.RunFolderError(f"{config}: no row {NOISE_ROW}")


def read_startup(run):
    runs, where = [], None
    for name in RANGES:
        point = runfolder.point(run, f"startup_{name}", TYPICAL_CORNER, TYPICAL_VDD)
        time, data = read_wrdata(point.folder / STARTUP_FILE, STARTUP_VECTORS)
        runs.append((name, time, data, STARTUP_ENABLE))
        where = point.where()
    return runs, where


def read_band(run, config):
    """Model and transistor frequencies of every corner that the run holds."""
    order = read_config(config).corner_names()
    models = runfolder.points(run, "model_sweep")
    transistors = runfolder.points(run, "band")
    names = {point.corner for point in models} | {point.corner for point in transistors}
    unknown = names - set(order)
    if unknown:
        raise runfolder.RunFolderError(f"{run}: corners {sorted(unknown)} are not in {config}")

    corners = []
    for name in [corner for corner in order if corner in names]:
        model = [point for point in models if point.corner == name]
        band = [point for point in transistors if point.corner == name]
        if not model or not band:
            bench = "model_sweep" if not model else "band"
            raise runfolder.RunFolderError(f"{run}: {bench} has no run at {name}")
        model = model[0]

        # The band rows run at 1.62 and 1.98 V only, so a corner whose own
        # supply is not among them shows every supply that was run.
        own = [point for point in band if abs(point.vdd - model.vdd) < runfolder.SUPPLY_TOL_V]
        note = "" if own else f" (no {model.vdd:.2f} V band run)"
        shown = own or sorted(band, key=lambda point: point.vdd)
        corners.append({
            "corner": name, "temp": model.temp, "vdd": model.vdd, "note": note,
            "model": runfolder.model_sweep_mhz(model.folder),
            "transistors": [(point.vdd, runfolder.band_mhz(point.folder)) for point in shown],
        })
    return corners


def read_loopgain(run):
    curves, where = [], None
    for name in RANGES:
        point = runfolder.point(run, f"loopgain_{name}", TYPICAL_CORNER, TYPICAL_VDD)
        curves.append((name, *runfolder.loopgain_curve(point.folder)))
        where = point.where()
    return curves, where


def datasheet(run, target, label, config=CONFIG):
    """Every datasheet plot of a run. Nothing is written unless all can be drawn."""
    run, target = pathlib.Path(run), pathlib.Path(target)
    if not label.strip():
        raise ValueError("no run label for the titles")
    kind = runfolder.netlist_kind(run)

    startup_runs, startup_where = read_startup(run)
    corners = read_band(run, config)
    curves, loopgain_where = read_loopgain(run)
    noise_point = runfolder.point(run, "noise", TYPICAL_CORNER, TYPICAL_VDD)
    noise_data = runfolder.noise_figures(noise_point.folder)
    limit = phase_noise_limit(config)

    titles = {
        "startup":  heading(f"startup_tx and startup_listen, {startup_where}", label, kind),
        "band":     heading("frequency against bank code, model_sweep (model) and band "
                            "(transistors)", label, f"model, and transistors with {kind}"),
        "loopgain": heading(f"loopgain_tx and loopgain_listen, opened loop, {loopgain_where}",
                            label, kind),
        "noise":    heading(f"noise, transmit, {noise_point.where()}, an estimate from .noise "
                            "and Leeson's relation", label, kind),
    }
    figures = {
        "startup":  startup_ranges_figure(startup_runs, titles["startup"])[0],
        "band":     band_figure(corners, titles["band"]),
        "loopgain": loopgain_figure(curves, titles["loopgain"])[0],
        "noise":    noise_figure(noise_data, noise_point.temp, limit, titles["noise"])[0],
    }

    target.mkdir(parents=True, exist_ok=True)
    written = []
    for key, figure in figures.items():
        path = target / PLOT_FILES[key]
        figure.savefig(path, dpi=DPI, metadata={
            "Title": titles[key].replace("\n", ", "),
            "Description": f"written by python3 -m lasquen.plot datasheet from {run}"})
        _pyplot().close(figure)
        written.append(path)
    return written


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
    sheet = commands.add_parser("datasheet", help="every datasheet plot of a sign-off run")
    sheet.add_argument("run", help="sign-off run folder, holding spec/ and netlists/")
    sheet.add_argument("target", help="folder for the PNGs")
    sheet.add_argument("--label", required=True, help="name of the run for the titles")
    sheet.add_argument("--config", default=str(CONFIG), help="configuration of the run")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "startup":
            result = startup(arguments.source, arguments.target, arguments.title,
                             arguments.t_enable)
        else:
            written = datasheet(arguments.run, arguments.target, arguments.label,
                                arguments.config)
    except (OSError, ValueError) as error:
        print(f"lasquen.plot: {error}", file=sys.stderr)
        return 1

    if arguments.command == "startup":
        print(f"lasquen.plot: {arguments.target}, t90 = {result.t90_ns:.2f} ns")
    else:
        for path in written:
            print(f"lasquen.plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

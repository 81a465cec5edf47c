# ============================================================================
# cli.py   command line for testbench measurements
# ============================================================================

import argparse
import sys

from lasquen.figures import print_figures
from lasquen.leeson import leeson
from lasquen.measure import (drift, frequency, out_swing_pct, ripple_pct, rising_edge,
                             start_up, swing_pp, window_pp)
from lasquen.waveform import read_wrdata

TANK = ("vp", "vn")
DEAD_TANK_V = 0.01
OUTPUTS = ("outp", "outn")


def _startup(arguments):
    vectors = [name.strip() for name in arguments.vectors.split(",")]
    if vectors[0].lower() != "time":
        raise ValueError(f"first vector must be time, got {vectors[0]}")
    names = vectors[1:]
    for name in TANK:
        if name not in names:
            raise ValueError(f"--vectors lacks {name}")
    for name in (arguments.enable, arguments.ready):
        if name is not None and name not in names:
            raise ValueError(f"--vectors lacks {name}")
    outputs = [name for name in OUTPUTS if name in names]
    if len(outputs) == 1:
        raise ValueError(f"--vectors has {outputs[0]} without its pair")
    if outputs and arguments.vdd is None:
        raise ValueError("--vdd is needed for out_swing_pct")
    if (arguments.enable or arguments.ready) and arguments.vdd is None:
        raise ValueError("--vdd is needed for the logic edges")

    time, data = read_wrdata(arguments.file, names)
    tank = data["vp"] - data["vn"]
    window = arguments.window

    # logic edges at half the supply
    figures = []
    t_enable = arguments.t_enable
    if arguments.enable:
        t_enable = rising_edge(time, data[arguments.enable], arguments.vdd / 2)
        figures.append(("en_edge_ns", t_enable * 1e9))

    # A tank that never started has a swing and no start-up, ripple or
    # frequency, so only its swing is printed.
    rest = window_pp(time, tank, window)
    if rest < DEAD_TANK_V:
        print(f"lasquen: startup: no oscillation, {rest * 1e3:.3g} mV pp in the last "
              f"{window:g} ns, so no start-up figures are given",
              file=sys.stderr)
        figures.append(("swing_mv", rest * 1e3))
    else:
        start = start_up(time, tank, t_enable, window)
        figures += [
            ("t90_ns", start.t90_ns),
            ("swing_mv", swing_pp(time, tank, window) * 1e3),
            ("ripple_pct", ripple_pct(time, tank, window)),
            ("freq_ghz", frequency(time, tank, window) * 1e-9),
        ]

        # The margin is taken from the t90 instant, the last rise of the
        # envelope through 90%, which is never earlier than its first.
        if arguments.ready:
            ready = rising_edge(time, data[arguments.ready], arguments.vdd / 2)
            figures += [
                ("ready_ns", ready * 1e9),
                ("ready_margin_ns", (ready - start.crossing) * 1e9),
            ]
        if arguments.drift:
            moved = drift(time, data["vp"], data["vn"], t_enable)
            figures += [
                ("cm_drift_mv", moved.cm_mv),
                ("freq_drift_mhz", moved.freq_mhz),
                ("swing_drift_pct", moved.swing_pct),
            ]
    if outputs:
        figures.append(("out_swing_pct", out_swing_pct(
            time, data["outp"], data["outn"], arguments.vdd, window)))
    return figures


def _leeson(arguments):
    value = leeson(arguments.f0, 1e6, arguments.q, arguments.noise_factor,
                   arguments.power, arguments.temp, arguments.flicker_corner)
    return [("pn_1mhz_dbc", value)]


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m lasquen.cli")
    commands = parser.add_subparsers(dest="command", required=True)

    startup = commands.add_parser("startup", help="start-up transient figures")
    startup.add_argument("file", help="ngspice wrdata file")
    startup.add_argument("--vectors", required=True,
                         help="comma list in wrdata order, e.g. time,vp,vn,outp,outn")
    edge = startup.add_mutually_exclusive_group(required=True)
    edge.add_argument("--t-enable", type=float, help="enable edge in s")
    edge.add_argument("--enable", help="vector whose first rise through half of --vdd is the enable edge")
    startup.add_argument("--ready", help="vector whose first rise through half of --vdd is ready")
    startup.add_argument("--vdd", type=float, help="supply in V")
    startup.add_argument("--window", type=float, default=40.0, help="final window in ns")
    startup.add_argument("--drift", action="store_true",
                         help="tank movement from 150-200 ns to 500-550 ns after enable")
    startup.set_defaults(run=_startup)

    noise = commands.add_parser("leeson", help="phase noise at 1 MHz offset")
    noise.add_argument("--f0", type=float, required=True, help="oscillation frequency in Hz")
    noise.add_argument("--q", type=float, required=True, help="loaded tank Q")
    noise.add_argument("--noise-factor", type=float, required=True)
    noise.add_argument("--power", type=float, required=True, help="signal power in W")
    noise.add_argument("--temp", type=float, default=300.0, help="temperature in K")
    noise.add_argument("--flicker-corner", type=float, default=0.0, help="in Hz")
    noise.set_defaults(run=_leeson)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)

    try:
        print_figures(arguments.run(arguments))
    except (ValueError, OSError) as error:
        print(f"lasquen: {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# results.py   table of results by corner from sign-off values
# ============================================================================

import argparse
import csv
import itertools
import math
import sys
import tomllib
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

HEADER = ["row", "where", "value"]

# Benches that simulate no transistor netlist of their own, and what their
# figures come from instead of signoff's netlist label. A figure's own entry
# comes before its bench's.
BENCH_KINDS = {
    "model":                 "model against extracted",
    "model_sweep":           "model",
    "logic":                 "RTL and model",
    "logic.unknown_outputs": "RTL",
    "flow":                  "routed netlist",
}

Point = namedtuple("Point", "corner conditions sample")


class ResultsError(ValueError):
    """A configuration or values file that the table cannot be built from."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass
class Config:
    corners: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    @property
    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner
        raise ResultsError("the configuration has no corner of process tt")

    def corner_names(self):
        return [corner["name"] for corner in self.corners]


def read_config(path):
    """[[corner]] and [[spec]] entries of a configuration, its includes first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    config = Config()
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        # include paths are relative to the project's root, the config's grandparent
        included = read_config(path.parent.parent / include)
        config.corners += included.corners
        config.rows += included.rows
    config.corners += data.get("corner", [])
    for spec in data.get("spec", []):
        if ("min" in spec) == ("max" in spec):
            raise ResultsError(f"row {spec.get('name')} needs exactly one of min and max")
        config.rows.append(spec)
    return config


def _condition(value):
    try:
        return float(value)
    except ValueError:
        return str(value)


def expected_points(config, spec):
    """Every point at which the sign-off run must give the row a figure.

    A row runs at each corner, or at its own corners list, and at every
    combination of its at values. A row with samples runs samples 1 to N at
    the typical corner, or at its own corners list.
    """
    names = config.corner_names()
    if "samples" in spec:
        corners = spec.get("corners", [config.typical["name"]])
        samples = range(1, int(spec["samples"]) + 1)
    else:
        corners = spec.get("corners", names)
        samples = [None]
    unknown = [corner for corner in corners if corner not in names]
    if unknown:
        raise ResultsError(f"row {spec['name']} names unknown corners {unknown}")

    at = spec.get("at", {})
    keys = sorted(at)
    choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    points = []
    for corner in corners:
        for combination in itertools.product(*choices):
            conditions = tuple(zip(keys, (_condition(value) for value in combination)))
            points += [Point(corner, conditions, sample) for sample in samples]
    return points


def is_typical(config, point):
    typical = config.typical
    own = {"vdd": _condition(typical["vdd"]), "temp": _condition(typical["temp"])}
    return (point.corner == typical["name"] and point.sample is None
            and all(key in own and value == own[key] for key, value in point.conditions))


def typical_benches(config):
    """Benches of the rows whose at list moves vdd, in order of first use."""
    benches = []
    for spec in config.rows:
        if "vdd" in spec.get("at", {}):
            bench = spec["figure"].split(".")[0]
            if bench not in benches:
                benches.append(bench)
    return benches


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

@dataclass
class Run:
    path: Path
    figures: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)
    extracted: list = field(default_factory=list)


def extracted_cells(values_path):
    """Cells that the run simulated from an extraction, from the first line
    of each netlist that signoff keeps beside spec/ (e.g. '* lasquen_gm,
    extracted by the project')."""
    folder = Path(values_path).parent.parent / "netlists"
    cells = []
    for netlist in sorted(folder.glob("*.spice")) if folder.is_dir() else []:
        with open(netlist) as handle:
            first = handle.readline()
        if first.startswith("*") and " extracted by " in first:
            cells.append(first[1:].split(",")[0].strip())
    return cells


def parse_where(text):
    """A point from signoff's where field, e.g. 'tt vdd=1.62' or 'tt sample 3'."""
    tokens = text.split()
    if not tokens or "=" in tokens[0]:
        raise ValueError(f"no corner in {text!r}")
    conditions, sample = {}, None
    rest = iter(tokens[1:])
    for token in rest:
        if token == "sample":
            number = next(rest, "")
            if not number.isdigit() or sample is not None:
                raise ValueError(f"bad sample in {text!r}")
            sample = int(number)
        elif token.count("=") == 1 and all(token.split("=")):
            key, value = token.split("=")
            if key in conditions:
                raise ValueError(f"{key} twice in {text!r}")
            conditions[key] = _condition(value)
        else:
            raise ValueError(f"cannot read {token!r} in {text!r}")
    return Point(tokens[0], tuple(sorted(conditions.items())), sample)


def point_label(point):
    words = [point.corner] + [f"{key}={value:g}" if isinstance(value, float)
                              else f"{key}={value}" for key, value in point.conditions]
    if point.sample is not None:
        words += ["sample", str(point.sample)]
    return " ".join(words)


def read_values(path):
    """Figures of a values.csv as a Run, {row: {Point: [values]}}."""
    path = Path(path)
    run = Run(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != HEADER:
            raise ResultsError(f"{path}: header is {header}, not row,where,value,...")
        for number, line in enumerate(reader, start=2):
            if len(line) < 3 or not line[0].strip():
                raise ResultsError(f"{path}:{number}: cannot read {line}")
            try:
                point = parse_where(line[1])
            except ValueError as error:
                raise ResultsError(f"{path}:{number}: {error}") from None
            try:
                value = float(line[2])
            except ValueError:
                raise ResultsError(f"{path}:{number}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{number}: value {line[2]!r} is not finite")
            run.figures.setdefault(line[0], {}).setdefault(point, []).append(value)
            if len(line) > 4 and line[4]:
                run.netlists.setdefault(line[0], set()).add(line[4])

    # signoff labels a run on the project's own extraction 'schematic'
    run.extracted = extracted_cells(path)
    if run.extracted:
        for labels in run.netlists.values():
            if "schematic" in labels:
                labels.discard("schematic")
                labels.add("extracted")
    return run


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def worst(spec, figures):
    """The least figure for a row with a minimum, the greatest for a maximum."""
    return min(figures) if "min" in spec else max(figures)


def meets(spec, figure):
    return figure >= spec["min"] if "min" in spec else figure <= spec["max"]


def typical_figure(config, spec, runs):
    """Worst figure of the row's bench figure at the typical point, and the
    name of the first run in runs that has one, or None and "none"."""
    for name, run in runs:
        if run is None:
            continue
        figures = [value
                   for other in config.rows if other["figure"] == spec["figure"]
                   for point, values in run.figures.get(other["name"], {}).items()
                   if is_typical(config, point)
                   for value in values]
        if figures:
            return worst(spec, figures), name
    return None, "none"


def _check(config, run, whole):
    names = {spec["name"] for spec in config.rows}
    unknown = sorted(set(run.figures) - names)
    if unknown:
        raise ResultsError(f"{run.path}: figures for rows the configuration does not name: "
                           f"{unknown}")
    if not whole:
        return
    for spec in config.rows:
        expected = set(expected_points(config, spec))
        extra = sorted(set(run.figures.get(spec["name"], {})) - expected, key=point_label)
        if extra:
            raise ResultsError(f"{run.path}: row {spec['name']} has figures at "
                               f"{', '.join(map(point_label, extra))}, which the "
                               f"configuration does not ask for")


def _number(value):
    return f"{value:.4g}"


def netlist_kind(spec, run):
    """What a row's figures were simulated on, as the tables print it."""
    for key in (spec["figure"], spec["figure"].split(".")[0]):
        if key in BENCH_KINDS:
            return BENCH_KINDS[key]
    return "/".join(sorted(run.netlists.get(spec["name"], set())))


def table(config, signoff, typical=None):
    """Markdown table with a line for each row, and a line above it naming
    the runs."""
    _check(config, signoff, whole=True)
    if typical is not None:
        _check(config, typical, whole=False)

    corners = config.corner_names()
    where = config.typical
    lines = [
        f"Corner columns hold the worst figure over supplies, temperatures and samples, "
        f"from the sign-off run ({signoff.path}). Column typical is at {where['name']}, "
        f"{where['vdd']:.2f} V and {where['temp']:g} C, from the run that column from names: "
        f"sign-off, or typical ({typical.path if typical else 'not given'}), or none.",
        "",
        "| row | limit | unit | netlist | typical | from | " + " | ".join(corners) + " | status |",
        "|---" * (len(corners) + 7) + "|",
    ]
    runs = [("sign-off", signoff), ("typical", typical)]
    for spec in config.rows:
        limit = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
        if spec.get("stretch"):
            limit += " (stretch)"

        found = signoff.figures.get(spec["name"], {})
        expected = expected_points(config, spec)
        missing = [point for point in expected if point not in found]
        by_corner = {}
        for point, values in found.items():
            by_corner.setdefault(point.corner, []).extend(values)
        asked = {point.corner for point in expected}

        cells = []
        for corner in corners:
            if corner in by_corner:
                cells.append(_number(worst(spec, by_corner[corner])))
            elif corner in asked and found:
                cells.append("missing")
            else:
                cells.append("")

        value, source = typical_figure(config, spec, runs)
        kinds = {netlist_kind(spec, signoff)}
        if source == "typical":
            kinds.add(netlist_kind(spec, typical))
        kinds.discard("")

        if not found:
            status = "no figure"
        else:
            words = []
            missed = [corner for corner in corners
                      if corner in by_corner and not meets(spec, worst(spec, by_corner[corner]))]
            if missed:
                words.append("missed at " + ", ".join(missed))
            if missing:
                words.append("missing " + ", ".join(map(point_label, missing)))
            status = "; ".join(words) if words else "met"

        lines.append(f"| {spec['name']} | {limit} | {spec.get('unit', '')} | "
                     f"{'/'.join(sorted(kinds))} | "
                     f"{_number(value) if value is not None else ''} | {source} | "
                     + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def datasheet(config, signoff, typical=None):
    """reStructuredText table of every row with a figure: the least and the
    greatest figure over all points of the sign-off run, and the typical."""
    _check(config, signoff, whole=True)
    if typical is not None:
        _check(config, typical, whole=False)
    runs = [("sign-off", signoff), ("typical", typical)]
    heading = ("row", "unit", "min", "typical", "max", "limit", "simulated on")
    lines = []
    for spec in config.rows:
        found = [value for values in signoff.figures.get(spec["name"], {}).values()
                 for value in values]
        if not found:
            continue
        value, source = typical_figure(config, spec, runs)
        limit = f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"
        if spec.get("stretch"):
            limit += " st."
        kind = netlist_kind(spec, signoff)
        if not kind and typical is not None:
            kind = netlist_kind(spec, typical)
        lines.append((spec["name"], spec.get("unit", ""), _number(min(found)),
                      _number(value) if value is not None else "", _number(max(found)),
                      limit, kind))
    if not lines:
        raise ResultsError(f"{signoff.path}: no row has a figure")
    widths = [max(len(text) for text in column) for column in zip(heading, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
            for line in [heading] + lines]
    return "\n".join([rule, body[0], rule, *body[1:], rule])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m lasquen.results")
    commands = parser.add_subparsers(dest="command", required=True)

    show = commands.add_parser("table", help="worst figure of every row by corner")
    show.add_argument("values", help="values.csv of the sign-off run")
    show.add_argument("config", help="sign-off configuration")
    show.add_argument("--typical", help="values.csv of the typical run (make typical)")

    sheet = commands.add_parser("datasheet", help="least, typical and greatest figure of every row")
    sheet.add_argument("values", help="values.csv of the sign-off run")
    sheet.add_argument("config", help="sign-off configuration")
    sheet.add_argument("--typical", help="values.csv of the typical run (make typical)")

    benches = commands.add_parser("typical-benches",
                                  help="benches the typical run needs, one a line")
    benches.add_argument("config")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        if arguments.command == "typical-benches":
            print("\n".join(typical_benches(read_config(arguments.config))))
        else:
            if not Path(arguments.values).is_file():
                print(f"There is no sign-off run to tabulate, because {arguments.values} "
                      f"does not exist.", file=sys.stderr)
                return 1
            if arguments.typical and not Path(arguments.typical).is_file():
                print(f"There is no typical run to tabulate, because {arguments.typical} "
                      f"does not exist.", file=sys.stderr)
                return 1
            config = read_config(arguments.config)
            typical = read_values(arguments.typical) if arguments.typical else None
            render = datasheet if arguments.command == "datasheet" else table
            print(render(config, read_values(arguments.values), typical))
    except (OSError, ValueError) as error:
        print(f"lasquen.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

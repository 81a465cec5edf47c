# ============================================================================
# results.py   table of results by corner from a sign-off run's values.csv
# ============================================================================
# python3 -m lasquen.results VALUES_CSV CONFIG_TOML
#
# Prints a Markdown table with one line for each [[spec]] row of the
# configuration (its included limits first): the limit, the worst figure at
# each corner, where the worst is the least for a row with a minimum and the
# greatest for a row with a maximum, and whether every figure meets the
# limit. The worst at a corner is taken over its supplies, temperatures and
# samples. A row with no figure prints "no figure". A line of the file that
# cannot be read, or a figure for a row the configuration does not name,
# stops the script.

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def read_rows(config):
    """[[spec]] rows of a configuration and of the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        # include paths are relative to the project's root, the config's grandparent
        rows += read_rows(config.parent.parent / include)
    for spec in data.get("spec", []):
        if ("min" in spec) == ("max" in spec):
            raise ValueError(f"row {spec.get('name')} needs exactly one of min and max")
        rows.append(spec)
    return rows


def read_values(path):
    """Figures as {row: {corner: [values]}}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ValueError(f"{path}: header is {header}, not row,where,value,...")
        for number, line in enumerate(reader, start=2):
            if len(line) < 3 or not line[1].split():
                raise ValueError(f"{path}:{number}: cannot read {line}")
            corner = line[1].split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}:{number}: unknown corner {corner}")
            try:
                value = float(line[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: value {line[2]!r} is not a number") from None
            values.setdefault(line[0], {}).setdefault(corner, []).append(value)
    return values


def worst(spec, figures):
    """The least figure for a row with a minimum, the greatest for a maximum."""
    return min(figures) if "min" in spec else max(figures)


def meets(spec, figure):
    return figure >= spec["min"] if "min" in spec else figure <= spec["max"]


def table(rows, values):
    names = {spec["name"] for spec in rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise ValueError(f"figures for rows the configuration does not name: {unknown}")
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | status |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for spec in rows:
        limit = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
        if spec.get("stretch"):
            limit += " (stretch)"
        found = values.get(spec["name"], {})
        cells = []
        for corner in CORNERS:
            cells.append(f"{worst(spec, found[corner]):.4g}" if corner in found else "")
        if not found:
            status = "no figure"
        else:
            missed = [c for c in CORNERS if c in found and not meets(spec, worst(spec, found[c]))]
            status = "missed at " + ", ".join(missed) if missed else "met"
        lines.append(f"| {spec['name']} | {limit} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m lasquen.results VALUES_CSV CONFIG_TOML", file=sys.stderr)
        return 2
    print(table(read_rows(argv[2]), read_values(argv[1])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

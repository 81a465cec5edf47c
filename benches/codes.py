#!/usr/bin/env python3
# ============================================================================
# codes.py   table look-up and operating-code check for the decks
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lasquen.band import tank_frequency_mhz
from lasquen.codes import (CENTRE_MHZ, FOUND, TABLE, CodesError, deck_point, lookup,
                           operating_code, read_table)
from lasquen.figures import print_figures


def table_codes(deck, table=TABLE):
    point = deck_point(deck)
    return point, lookup(read_table(table), point.corner, point.vdd)


def opcode_post(folder, table=TABLE):
    """Figures of the opcode bench, after its walk over the codes."""
    point, codes = table_codes(folder / "run.sp", table)
    runs = {}
    for path in folder.glob("opcode_*.txt"):
        code = path.stem.split("_")[1]
        if not code.isdigit():
            raise CodesError(f"{path.name} names no code")
        runs[int(code)] = tank_frequency_mhz(path, None)[0]
    found = operating_code(runs)
    (folder / FOUND).write_text(f"code {found}\n")
    if codes.code not in runs:
        raise CodesError(f"the walk did not run the table's code {codes.code}")
    figures = [(f"code{code}_mhz", runs[code]) for code in sorted(runs)]
    print_figures(figures + [("code", codes.code), ("found_code", found),
                             ("freq_mhz", runs[codes.code]),
                             ("centre_error_mhz", abs(runs[codes.code] - CENTRE_MHZ))])
    if found != codes.code:
        raise CodesError(f"{point.corner} at {point.vdd:g} V runs nearest the centre at code "
                         f"{found}, the table holds {codes.code}: the table is stale, "
                         "run make codes")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "lookup":
            point, codes = table_codes(pathlib.Path(argv[2]))
            print(codes.code, codes.dr_tx, codes.dr_listen, int(point.sample))
        elif len(argv) == 3 and argv[1] == "side":
            mhz = tank_frequency_mhz(argv[2], None)[0]
            print(f"{mhz:.6f}", int(mhz > CENTRE_MHZ))
        elif len(argv) == 2 and argv[1] == "opcode":
            opcode_post(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
        else:
            print("usage: codes.py lookup DECK | side FILE | opcode", file=sys.stderr)
            return 2
    except (CodesError, OSError, ValueError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

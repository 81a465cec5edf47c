# ============================================================================
# bank_step_post.py   largest capacitance step between adjacent bank codes
# ============================================================================

import math
import os
import pathlib
import sys

CODES = 16


def read_table(path):
    table = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected code and capacitance, got {line!r}")
        try:
            code, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
        if not math.isfinite(value) or code in table:
            raise ValueError(f"{path}:{number}: bad or repeated value {line!r}")
        table[code] = value
    return table


def largest_step(table):
    if sorted(table) != list(range(CODES)):
        raise ValueError(f"need codes 0 to {CODES - 1}, got {sorted(table)}")
    steps = [table[code + 1] - table[code] for code in range(CODES - 1)]
    # a higher code must add capacitance, so a falling step is a fault, not a small step
    if min(steps) <= 0:
        raise ValueError(f"capacitance does not rise with the code: {steps}")
    return max(steps)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "bank_c.txt")
        step = largest_step(table)
    except (OSError, ValueError) as error:
        print(f"bank_step_post: {error}", file=sys.stderr)
        return 1
    print(f"step_ff = {step:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

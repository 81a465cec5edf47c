# ============================================================================
# logic.py   readers of the Icarus benches of lasquen_ctrl
# ============================================================================

import re

CHECK = re.compile(r"^reset_check (reset|run) (\d+) unknown (\d+)$")
DONE = re.compile(r"^reset_done checks (\d+) unknown (\d+)$")


class LogicError(ValueError):
    """Icarus output that cannot be trusted."""


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_unknowns(text):
    """Unknown output bits over every check of rtl/lasquen_ctrl_reset_tb.sv.

    Each phase must count its checks from 0 without a gap, both phases must
    be present, and the closing line must repeat the totals. Any other line
    is refused.
    """
    next_index = {"reset": 0, "run": 0}
    unknown = 0
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done is not None:
            raise LogicError(f"line {number} follows the closing line: {line!r}")
        check = CHECK.match(line)
        if check:
            phase, index, count = check.group(1), int(check.group(2)), int(check.group(3))
            if index != next_index[phase]:
                raise LogicError(f"line {number}: {phase} check {index}, "
                                 f"expected {next_index[phase]}")
            if phase == "reset" and next_index["run"]:
                raise LogicError(f"line {number}: reset check after the release")
            next_index[phase] += 1
            unknown += count
            continue
        closing = DONE.match(line)
        if closing:
            done = int(closing.group(1)), int(closing.group(2))
            continue
        raise LogicError(f"line {number} is not a reset test line: {line!r}")

    if done is None:
        raise LogicError("the reset test printed no closing line")
    for phase, count in next_index.items():
        if not count:
            raise LogicError(f"the reset test printed no {phase} check")
    if done != (sum(next_index.values()), unknown):
        raise LogicError(f"closing line gives {done[0]} checks and {done[1]} unknown, "
                         f"the lines {sum(next_index.values())} and {unknown}")
    return unknown

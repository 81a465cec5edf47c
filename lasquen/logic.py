# ============================================================================
# logic.py   readers of the Icarus benches of lasquen_ctrl
# ============================================================================

import re

CHECK = re.compile(r"^reset_check (reset|run|again) (\d+) unknown (\d+)(?: wrong (\d+))?$")
DONE = re.compile(r"^reset_done checks (\d+) unknown (\d+) wrong (\d+)$")

# Phases in the order the test prints them. The run phase only looks for
# unknown bits; both reset phases also compare every bit with its reset value.
PHASES = ("reset", "run", "again")
VALUED = ("reset", "again")


class LogicError(ValueError):
    """Icarus output that cannot be trusted."""


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_unknowns(text):
    """Output bits that are unknown, or off their reset value while in reset,
    summed over every check of rtl/lasquen_ctrl_reset_tb.sv.

    Each phase must count its checks from 0 without a gap, every phase must
    be present and in order, and the closing line must repeat the totals.
    Any other line is refused.
    """
    next_index = dict.fromkeys(PHASES, 0)
    unknown = wrong = 0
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
            if (check.group(4) is None) == (phase in VALUED):
                raise LogicError(f"line {number}: a {phase} check "
                                 f"{'without' if phase in VALUED else 'with'} a wrong count")
            if index != next_index[phase]:
                raise LogicError(f"line {number}: {phase} check {index}, "
                                 f"expected {next_index[phase]}")
            later = PHASES[PHASES.index(phase) + 1:]
            if any(next_index[other] for other in later):
                raise LogicError(f"line {number}: {phase} check after the {later[0]} phase")
            next_index[phase] += 1
            unknown += count
            wrong += int(check.group(4) or 0)
            continue
        closing = DONE.match(line)
        if closing:
            done = tuple(int(value) for value in closing.groups())
            continue
        raise LogicError(f"line {number} is not a reset test line: {line!r}")

    if done is None:
        raise LogicError("the reset test printed no closing line")
    for phase, count in next_index.items():
        if not count:
            raise LogicError(f"the reset test printed no {phase} check")
    checks = sum(next_index.values())
    if done != (checks, unknown, wrong):
        raise LogicError(f"closing line gives {done[0]} checks, {done[1]} unknown and "
                         f"{done[2]} wrong, the lines {checks}, {unknown} and {wrong}")
    return unknown + wrong

# ============================================================================
# waveform.py   ngspice wrdata reader
# ============================================================================

from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Start-up benches
# ----------------------------------------------------------------------------
# Names for the columns of the wrdata line in benches/startup.inc, in its
# order. startup_reenable.sp and startup_supply.sp write the same line, and
# the enable edge is the one in benches/oscillator.inc. startup_ctrl.sp adds
# the en pin and ready, and its enable edge is measured on the en pin.

STARTUP_FILE         = "startup.txt"
STARTUP_VECTORS      = ("vp", "vn", "outp", "outn", "vdd")
STARTUP_CTRL_VECTORS = STARTUP_VECTORS + ("en", "ready")
STARTUP_ENABLE       = 10e-9


class WaveformError(ValueError):
    """An ngspice data file that cannot be trusted."""


def read_wrdata(path, names):
    """Read the columns written by `wrdata FILE vec1 vec2 ...`.

    ngspice repeats the scale before every vector, so a row holds
    `scale vec1 scale vec2 ...`. `names` are the vectors in the order the
    testbench wrote them. A header line from `set wr_vecnames` is accepted.
    Returns the scale and a dict of named columns.
    """
    names = list(names)
    if not names:
        raise WaveformError("no vector names given")
    if len(set(names)) != len(names):
        raise WaveformError(f"repeated vector name in {names}")
    columns = 2 * len(names)

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # optional wr_vecnames header
    number, fields = lines[0]
    if not _is_numeric(fields[0]):
        scales = {field.lower() for field in fields[0::2]}
        if len(fields) != columns or len(scales) != 1:
            raise WaveformError(
                f"{path}:{number}: header {fields} does not match {len(names)} vectors"
            )
        lines = lines[1:]
        if not lines:
            raise WaveformError(f"{path}: header but no data")

    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, expected {columns} "
                f"for {len(names)} vectors"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field") from None
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")

    scale = data[:, 0]
    for index in range(2, columns, 2):
        if not np.array_equal(data[:, index], scale):
            raise WaveformError(f"{path}: scale columns 1 and {index + 1} differ")
    if np.any(np.diff(scale) <= 0):
        row = int(np.argmax(np.diff(scale) <= 0)) + 2
        raise WaveformError(f"{path}: scale not increasing at data row {row}")

    return scale, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _is_numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True

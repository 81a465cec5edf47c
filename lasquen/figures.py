# ============================================================================
# figures.py   figure lines for sign-off benches
# ============================================================================

import math
import sys


def print_figures(figures, stream=None):
    """Print "name = value" lines, none of them unless every value is finite."""
    figures = list(figures)
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)

"""Sensing window of the sense amplifier against a statistically weak cell."""

import math


def required_differential(offset, sigma, count):
    """Least bitline differential that the sense amplifier resolves: offset + count x sigma."""
    if not all(math.isfinite(x) for x in (offset, sigma, count)):
        raise ValueError("non-finite argument")
    if sigma < 0 or count < 0:
        raise ValueError("sigma and the number of sigmas must not be negative")
    return offset + count * sigma


def weak_cell_window(differential, nominal_current, weak_current):
    """Differential that a nominal cell must develop so that the weak cell still reaches differential.

    Both cells discharge the same bitline for the same time, so the swing
    scales with read current.
    """
    if not all(math.isfinite(x) for x in (differential, nominal_current, weak_current)):
        raise ValueError("non-finite argument")
    if nominal_current <= 0 or weak_current <= 0:
        raise ValueError("read currents must be positive")
    if weak_current > nominal_current:
        raise ValueError("the weak cell carries more current than the nominal one")
    return differential * nominal_current / weak_current

"""Crossings, interpolation and settling of sampled traces."""
import numpy as np


def crossings(values, level):
    """Fractional sample positions, in order, where values pass through level."""
    above = values > level
    return [k + (level - values[k]) / (values[k + 1] - values[k])
            for k in np.flatnonzero(above[1:] != above[:-1])]


def at(position, values):
    """Value at a fractional sample position, linear between neighbouring samples."""
    return float(np.interp(position, np.arange(len(values)), values))


def in_log(frequency, values, target):
    """Value at target frequency, linear in log frequency; None outside the sweep."""
    if not frequency[0] <= target <= frequency[-1]:
        return None
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def settling(time, values, final, tolerance, start=0.0):
    """Time from start until values enter and stay within tolerance of final, and whether they end inside.

    The last exit from the band is interpolated between samples; values that never leave it
    give 0. Values that end outside give the lower bound time[-1] - start and False.
    """
    after = time >= start
    time, error = time[after], values[after] - final
    outside = np.abs(error) > tolerance
    if outside[-1]:
        return float(time[-1] - start), False
    if not outside.any():
        return 0.0, True
    k = np.flatnonzero(outside)[-1]
    edge = np.copysign(tolerance, error[k])
    fraction = (edge - error[k]) / (error[k + 1] - error[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start), True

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


def settling(time, values, final, tolerance, start=0.0, hold=1e-6):
    """Time from start until values enter and stay within tolerance of final, and whether they settled.

    Only samples from start on count. The last exit from the band is interpolated between samples,
    and values that never leave it give 0. Values settle only when they stay inside for at least
    hold before the trace ends. An output that still swings through the band, ends outside it or
    has less than hold of trace gives the lower bound time[-1] - start and False.

    Raises ValueError on series that are empty, of unequal length, not finite or not rising in
    time, and on a trace that ends before start.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time {time.shape} and values {values.shape} are not one series")
    if time.size == 0:
        raise ValueError("no samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time or values are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not all(np.isfinite((final, tolerance, start, hold))) or tolerance <= 0 or hold < 0:
        raise ValueError(f"final {final}, tolerance {tolerance}, start {start} or hold {hold} is out of range")
    after = time >= start
    if not after.any():
        raise ValueError(f"no sample at or after start {start:.4g}")

    time, error = time[after], values[after] - final
    unsettled = float(time[-1] - start), False
    outside = np.abs(error) > tolerance
    if outside[-1]:
        return unsettled
    if not outside.any():
        entry = start
    else:
        k = np.flatnonzero(outside)[-1]
        edge = np.copysign(tolerance, error[k])
        fraction = (edge - error[k]) / (error[k + 1] - error[k])
        entry = time[k] + fraction * (time[k + 1] - time[k])
    if time[-1] - entry < hold * (1 - 1e-9):
        return unsettled
    return float(entry - start), True

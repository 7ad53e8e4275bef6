# ============================================================================
# settling.py   Cycle-by-cycle frequency settling after a code step
# ============================================================================

import numpy as np

from sunquad.measure import MeasurementError, crossings  # noqa: F401


def cycle_frequencies(t, v, level=0.0):
    """End time and frequency of every whole cycle between rising crossings."""
    edges = crossings(t, v, level, "rising")
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} rising crossings, at least 2 needed")
    return edges[1:], 1.0 / np.diff(edges)


def frequency_settling(ends, frequencies, start, stop, tolerance, tail_cycles=6):
    """Time from start until the cycle frequency stays within tolerance of its final value.

    The final value is the mean of the last tail_cycles cycles ending before
    stop. A window that is still moving within those cycles, or that holds
    fewer than three times tail_cycles cycles, raises MeasurementError.
    Returns the settling time and the final frequency.
    """
    ends = np.asarray(ends, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if ends.shape != frequencies.shape or ends.ndim != 1:
        raise MeasurementError("ends and frequencies must be equal-length 1-D arrays")
    if not np.all(np.isfinite(ends)) or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("non-finite cycle record")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be positive, not {tolerance!r}")

    inside = (ends > start) & (ends <= stop)
    if np.count_nonzero(inside) < 3 * tail_cycles:
        raise MeasurementError(f"{np.count_nonzero(inside)} cycles between {start:g} and "
                               f"{stop:g} s, {3 * tail_cycles} needed")
    window_ends, window_frequencies = ends[inside], frequencies[inside]
    final = float(np.mean(window_frequencies[-tail_cycles:]))
    outside = np.flatnonzero(np.abs(window_frequencies / final - 1.0) > tolerance)
    if len(outside) and outside[-1] >= len(window_frequencies) - tail_cycles:
        raise MeasurementError(f"frequency still moving at {stop:g} s")
    settled = float(window_ends[outside[-1]] - start) if len(outside) else 0.0
    return settled, final

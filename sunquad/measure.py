# ============================================================================
# measure.py   Edge, period, duty, quadrature and lock measurements
# ============================================================================

import numpy as np

DIRECTIONS = ("rising", "falling", "both")


class MeasurementError(ValueError):
    """A measurement that cannot be made from the samples given."""


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction="both", *, start=None, stop=None):
    """Times at which v crosses level, interpolated linearly between samples.

    A sample equal to level counts as high. Rising and falling crossings of
    one level always alternate, so a runt that reaches the level shows as a
    short high or low time.
    """
    time, values = _trace(t, v)
    return _within(_crossings(time, values, level, direction), start, stop)


def edge_phase(output_edges, reference_edges):
    """Phase of an output against a reference at twice its frequency.

    Returns the reference edges between the first and last output edge, and
    at each the output phase in degrees of the output period, interpolated
    between the output edges around it. The 180 deg that the output advances
    per reference edge is removed, so the record has one sample per reference
    cycle and is flat in lock. Output edges are counted, not wrapped, so a
    slip shows as a 360 deg step. The first reference edge given counts as
    even, which settles the 180 deg ambiguity of a divide-by-2.
    """
    output = _events(output_edges, "output_edges", needed=2)
    reference = _events(reference_edges, "reference_edges", needed=1)

    inside = (reference >= output[0]) & (reference <= output[-1])
    if not np.any(inside):
        raise MeasurementError("no reference edge lies between the first and "
                               "last output edge")
    cycle = np.flatnonzero(inside)
    turns = 360.0 * np.arange(len(output))
    phase = np.interp(reference[inside], output, turns) - 180.0 * cycle

    # whole turns off, so the record starts within 180 deg of zero
    phase -= 360.0 * np.round(phase[0] / 360.0)
    return reference[inside], phase


# ----------------------------------------------------------------------------
# Period and frequency
# ----------------------------------------------------------------------------

def periods(t, v, level, direction="rising", *, start=None, stop=None):
    """Period of every whole cycle between crossings inside the window."""
    _one_direction(direction)
    edges = _edges(t, v, level, direction, start, stop, needed=2)
    return np.diff(edges)


def period(t, v, level, direction="rising", *, start=None, stop=None):
    """Mean period over the crossings inside the window."""
    _one_direction(direction)
    edges = _edges(t, v, level, direction, start, stop, needed=2)
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def frequency(t, v, level, direction="rising", *, start=None, stop=None):
    return 1.0 / period(t, v, level, direction, start=start, stop=stop)


# ----------------------------------------------------------------------------
# Duty cycle and half periods
# ----------------------------------------------------------------------------

def duty_cycles(t, v, level, *, start=None, stop=None):
    """High time of each cycle, rising edge to rising edge, in percent."""
    rises = _edges(t, v, level, "rising", start, stop, needed=2)
    falls = _crossings(*_trace(t, v), level, "falling")
    after = np.searchsorted(falls, rises[:-1], side="right")
    return 100.0 * (falls[after] - rises[:-1]) / np.diff(rises)


def duty_cycle(t, v, level, *, start=None, stop=None):
    """Mean of the per-cycle duty cycles, in percent."""
    return float(np.mean(duty_cycles(t, v, level, start=start, stop=stop)))


def duty_extremes(t, v, level, *, start=None, stop=None):
    """Lowest and highest per-cycle duty cycle, in percent."""
    duties = duty_cycles(t, v, level, start=start, stop=stop)
    return float(np.min(duties)), float(np.max(duties))


def half_periods(t, v, level, nominal_period, *, start=None, stop=None):
    """Every whole high and low time in the window, in percent of a period."""
    nominal = _positive(nominal_period, "nominal_period")
    edges = _edges(t, v, level, "both", start, stop, needed=2)
    return 100.0 * np.diff(edges) / nominal


def shortest_half_period(t, v, level, nominal_period, *, start=None, stop=None):
    return float(np.min(half_periods(t, v, level, nominal_period,
                                     start=start, stop=stop)))


# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

def iq_lags(t, v_i, v_q, level, direction="rising", *, start=None, stop=None):
    """Delay of Q behind I in each I cycle, in degrees of that cycle (0 to 360).

    Each I cycle in the window must hold exactly one Q crossing of the same
    direction.
    """
    _one_direction(direction)
    i_edges = _edges(t, v_i, level, direction, start, stop, needed=2, name="v_i")
    q_edges = _crossings(*_trace(t, v_q, "v_q"), level, direction)

    first = np.searchsorted(q_edges, i_edges[:-1], side="left")
    following = np.searchsorted(q_edges, i_edges[1:], side="left")
    count = following - first
    if np.any(count != 1):
        cycle = int(np.argmax(count != 1))
        raise MeasurementError(
            f"the I cycle from t = {i_edges[cycle]:.6g} s holds {count[cycle]} "
            f"{direction} Q crossings, 1 expected")
    return 360.0 * (q_edges[first] - i_edges[:-1]) / np.diff(i_edges)


def iq_order(t, v_i, v_q, level, direction="rising", *, start=None, stop=None):
    """True when Q lags I by less than half a period in every cycle."""
    lags = iq_lags(t, v_i, v_q, level, direction, start=start, stop=stop)
    return bool(np.all((lags > 0.0) & (lags < 180.0)))


def iq_phase_errors(t, v_i, v_q, level, direction="rising", *, start=None, stop=None):
    """Departure of each cycle's Q lag from 90 deg, in -180 to 180 deg.

    Positive means Q lags by more than a quarter period. A swapped pair reads
    close to 180 deg.
    """
    lags = iq_lags(t, v_i, v_q, level, direction, start=start, stop=stop)
    return (lags - 90.0 + 180.0) % 360.0 - 180.0


def iq_phase_error(t, v_i, v_q, level, direction="rising", *, start=None, stop=None):
    """Mean error and worst error (signed, largest in size), in degrees."""
    errors = iq_phase_errors(t, v_i, v_q, level, direction, start=start, stop=stop)
    worst = errors[np.argmax(np.abs(errors))]
    return float(np.mean(errors)), float(worst)


# ----------------------------------------------------------------------------
# Phase against the reference and lock
# ----------------------------------------------------------------------------

def output_phase(t, v_out, v_ref, level, reference_level=None, *,
                 start=None, stop=None):
    """Output phase at each rising reference edge, as edge_phase gives it.

    The edges are taken over the whole record before the window is applied,
    so the even and odd reference edges do not change with the window.
    """
    if reference_level is None:
        reference_level = level
    output_edges = _crossings(*_trace(t, v_out, "v_out"), level, "rising")
    reference_edges = _crossings(*_trace(t, v_ref, "v_ref"), reference_level, "rising")
    if len(output_edges) < 2:
        raise MeasurementError(f"v_out has {len(output_edges)} rising crossings "
                               f"of {level:g}, at least 2 needed")
    if len(reference_edges) < 1:
        raise MeasurementError(f"v_ref never rises through {reference_level:g}")

    times, phase = edge_phase(output_edges, reference_edges)
    keep = _mask(times, start, stop)
    if not np.any(keep):
        raise MeasurementError("no reference edge with a phase lies in the window")
    return times[keep], phase[keep]


def lock_cycles(phase_deg, window=5.0):
    """Reference cycles at the end of a phase record held within +-window.

    The phase record holds one sample per reference cycle. The longest tail
    whose every sample lies within window degrees of the tail's own mean is
    found, and the cycles it spans (its samples less one) are returned.
    """
    phase = _samples(phase_deg, "phase_deg")
    window = _positive(window, "window")

    # offset by the last sample to keep the running sums small
    tail = (phase - phase[-1])[::-1]
    size = np.arange(1, len(tail) + 1)
    mean = (np.cumsum(tail) / size)[::-1]
    highest = np.maximum.accumulate(tail)[::-1]
    lowest = np.minimum.accumulate(tail)[::-1]

    fits = (highest - mean <= window) & (mean - lowest <= window)
    first = int(np.argmax(fits))
    return len(phase) - 1 - first


# ----------------------------------------------------------------------------
# Amplitude
# ----------------------------------------------------------------------------

def differential_swing(t, v_p, v_n, *, start=None, stop=None):
    """Peak-to-peak of v_p - v_n over the samples inside the window."""
    time, positive = _trace(t, v_p, "v_p")
    _, negative = _trace(time, v_n, "v_n")
    difference = _within_samples(time, positive - negative, start, stop)
    return float(np.max(difference) - np.min(difference))


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _array(x, name):
    if x is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.atleast_1d(np.asarray(x, dtype=float))
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not {array.ndim}")
    bad = ~np.isfinite(array)
    if np.any(bad):
        raise MeasurementError(f"{name} is not finite at sample {int(np.argmax(bad))}")
    return array


def _samples(x, name):
    array = _array(x, name)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if array.size < 2:
        raise MeasurementError(f"{name} has 1 sample, at least 2 needed")
    return array


def _trace(t, v, name="v"):
    time = _samples(t, "t")
    values = _samples(v, name)
    if len(values) != len(time):
        raise MeasurementError(f"t has {len(time)} samples and {name} {len(values)}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasurementError(
            f"t does not rise at sample {int(np.argmax(steps <= 0)) + 1}")
    return time, values


def _events(x, name, needed):
    array = _array(x, name)
    if len(array) < needed:
        raise MeasurementError(f"{name} has {len(array)} edges, at least {needed} needed")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} does not rise from edge to edge")
    return array


def _number(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {x!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def _positive(x, name):
    value = _number(x, name)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, not {value:g}")
    return value


def _one_direction(direction):
    if direction not in ("rising", "falling"):
        raise MeasurementError(f"direction must be rising or falling, not {direction!r}")


def _mask(times, start, stop):
    if start is not None:
        start = _number(start, "start")
    if stop is not None:
        stop = _number(stop, "stop")
    if start is not None and stop is not None and stop <= start:
        raise MeasurementError(f"window ends ({stop:g} s) before it starts ({start:g} s)")

    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return keep


def _within(events, start, stop):
    return events[_mask(events, start, stop)]


def _within_samples(time, values, start, stop):
    keep = _mask(time, start, stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than 2 samples lie in the window")
    return values[keep]


def _crossings(time, values, level, direction):
    level = _number(level, "level")
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction must be one of {', '.join(DIRECTIONS)}, "
                               f"not {direction!r}")

    high = values >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    if direction == "rising":
        index = index[high[index + 1]]
    elif direction == "falling":
        index = index[~high[index + 1]]

    before, after = values[index], values[index + 1]
    step = time[index + 1] - time[index]
    return time[index] + (level - before) * step / (after - before)


def _edges(t, v, level, direction, start, stop, needed, name="v"):
    time, values = _trace(t, v, name)
    edges = _within(_crossings(time, values, level, direction), start, stop)
    if len(edges) < needed:
        kind = "" if direction == "both" else f"{direction} "
        raise MeasurementError(
            f"{name} has {len(edges)} {kind}crossings of {float(level):g} in "
            f"the window, at least {needed} needed (it spans {values.min():g} "
            f"to {values.max():g})")
    return edges

# ============================================================================
# measure.py   Edge, duty, level, settling, lock, gate and Fourier measurements
# ============================================================================

from typing import NamedTuple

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
# Fourier component
# ----------------------------------------------------------------------------

def phasor(t, x, frequency, *, start=None, stop=None, step=1e-12, cycles=4.0):
    """Complex amplitude of x at frequency over the window, Hann weighted.

    For x = A cos(2 pi f t + phi) the result is A exp(j phi), with the phase
    referred to t = 0. The trace is interpolated linearly onto a uniform grid
    of the given step. The window must span at least the given number of
    cycles, because the Hann main lobe is 4 / window wide and would pass a
    neighbouring tone or the mean of x in a shorter one.
    """
    time, values = _trace(t, x, "x")
    frequency = _positive(frequency, "frequency")
    step = _positive(step, "step")
    cycles = _positive(cycles, "cycles")
    begin = time[0] if start is None else _number(start, "start")
    end = time[-1] if stop is None else _number(stop, "stop")
    if end <= begin:
        raise MeasurementError(f"window ends ({end:g} s) before it starts ({begin:g} s)")
    if begin < time[0] or end > time[-1]:
        raise MeasurementError(f"window {begin:.6g} s to {end:.6g} s runs outside the "
                               f"record, {time[0]:.6g} s to {time[-1]:.6g} s")
    spanned = (end - begin) * frequency
    if spanned < cycles:
        raise MeasurementError(f"the window spans {spanned:.3g} cycles of "
                               f"{frequency:.6g} Hz, at least {cycles:g} needed")

    # ten points per cycle keep the interpolation loss near 3 %
    first = max(int(np.searchsorted(time, begin, "right")) - 1, 0)
    last = int(np.searchsorted(time, end, "left")) + 1
    coarsest = max(float(np.max(np.diff(time[first:last]))), step)
    if coarsest * frequency > 0.1:
        raise MeasurementError(f"samples {coarsest:.3g} s apart in the window, more "
                               f"than a tenth of a cycle of {frequency:.6g} Hz")

    grid = np.arange(begin, end, step)
    samples = np.interp(grid, time, values)
    window = np.hanning(len(grid))
    turn = np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 * np.sum(window * samples * turn) / np.sum(window))


# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

class GateOrder(NamedTuple):
    in_order:      bool
    open_latency:  float
    close_latency: float
    fault:         str


def gate_pulse_order(t, outputs, enable, level, period, *, start=None,
                     stagger=0.25, shortest=0.4, close_within=2.0):
    """Check that a clock gate passes whole pulses, opening and closing in order.

    outputs maps each output name to its trace, in the order the outputs must
    open (I, Q, I-bar, Q-bar). Each output must be low at start and at the end
    of the record, and enable must rise and then fall exactly once. The first
    rising edges of the outputs, and likewise the last, must follow one another
    by stagger periods within 0.05. Every high and low time of a burst must lie
    between shortest and 1 - shortest of the period, which catches a runt that
    reaches the level. The bursts must hold the same number of pulses, begin
    after enable rises and end within close_within periods after it falls.

    The latencies are in periods, from the enable rise to the first rising edge
    of the first output and from the enable fall to the last rising edge of the
    first output. fault names the first check that failed, or is empty.
    """
    time, gate = _trace(t, enable, "enable")
    period = _positive(period, "period")
    if not hasattr(outputs, "items"):
        raise MeasurementError("outputs must map each output name to its trace")
    if len(outputs) < 2:
        raise MeasurementError(f"{len(outputs)} outputs given, at least 2 needed")

    # enable, over the whole record
    rises = _crossings(time, gate, level, "rising")
    falls = _crossings(time, gate, level, "falling")
    if len(rises) != 1:
        raise MeasurementError(f"enable has {len(rises)} rising crossings of "
                               f"{float(level):g}, 1 expected")
    if len(falls) != 1:
        raise MeasurementError(f"enable has {len(falls)} falling crossings of "
                               f"{float(level):g}, 1 expected")
    if falls[0] < rises[0]:
        raise MeasurementError(f"enable falls at {falls[0]:.6g} s, before it rises "
                               f"at {rises[0]:.6g} s")
    opened, closed = rises[0], falls[0]

    # bursts after start
    names = list(outputs)
    firsts, lasts, counts, halves = [], [], [], []
    for name in names:
        _, values = _trace(time, outputs[name], name)
        edges = _edges(time, values, level, "both", start, None, needed=1, name=name)
        rising = _within(_crossings(time, values, level, "rising"), start, None)
        if len(rising) == 0 or rising[0] > edges[0]:
            raise MeasurementError(f"{name} is high at the start of the window, "
                                   f"it first falls at {edges[0]:.6g} s")
        if len(edges) % 2:
            raise MeasurementError(f"{name} is still high at the end of the record, "
                                   f"it last rises at {edges[-1]:.6g} s")
        firsts.append(edges[0])
        lasts.append(edges[-2])
        counts.append(len(edges) // 2)
        halves.append(np.diff(edges) / period)

    faults = []
    if len(set(counts)) != 1:
        faults.append("outputs pass " + ", ".join(
            f"{name} {count}" for name, count in zip(names, counts)) + " pulses")
    for name, shares in zip(names, halves):
        if np.any((shares < shortest) | (shares > 1.0 - shortest)):
            worst = shares[np.argmax(np.abs(shares - 0.5))]
            faults.append(f"{name} has a half period of {worst:.3g} periods")
    for which, events in (("open", firsts), ("close", lasts)):
        spacing = np.diff(events) / period
        if np.any(np.abs(spacing - stagger) > 0.05):
            faults.append(f"outputs {which} out of order, "
                          + ", ".join(f"{share:.3g}" for share in spacing)
                          + " periods apart")
    if firsts[0] <= opened:
        faults.append(f"{names[0]} opens before enable rises")
    if lasts[-1] >= closed + close_within * period:
        faults.append(f"outputs close {(lasts[-1] - closed) / period:.3g} periods "
                      "after enable falls")

    return GateOrder(not faults, float((firsts[0] - opened) / period),
                     float((lasts[0] - closed) / period), faults[0] if faults else "")


# ----------------------------------------------------------------------------
# Values, averages and settling
# ----------------------------------------------------------------------------

def value_at(t, v, when):
    """v at time when, interpolated linearly; when must lie inside the record."""
    time, values = _trace(t, v)
    when = _number(when, "when")
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"t = {when:.6g} s lies outside the record, "
                               f"{time[0]:.6g} s to {time[-1]:.6g} s")
    return float(np.interp(when, time, values))


def window_mean(t, v, *, start=None, stop=None):
    """Time average of v over the samples inside the window, trapezoidal."""
    time, values = _trace(t, v)
    keep = _mask(time, start, stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than 2 samples lie in the window")
    time, values = time[keep], values[keep]
    area = np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2.0
    return float(area / (time[-1] - time[0]))


class Levels(NamedTuple):
    high:   float
    low:    float
    swing:  float
    common: float


def levels(t, v, *, start=None, stop=None):
    """Highest and lowest sample in the window, their difference and midpoint."""
    time, values = _trace(t, v)
    inside = _within_samples(time, values, start, stop)
    high, low = float(np.max(inside)), float(np.min(inside))
    return Levels(high, low, high - low, 0.5 * (high + low))


def peak_departure(t, v, reference, *, start=None, stop=None):
    """Largest distance of v from reference over the samples in the window."""
    time, values = _trace(t, v)
    reference = _number(reference, "reference")
    inside = _within_samples(time, values, start, stop)
    return float(np.max(np.abs(inside - reference)))


class Settling(NamedTuple):
    time:  float
    final: float


def settling_time(t, v, tolerance, *, start=None, stop=None, final=None):
    """Time from start to the last sample farther than tolerance from final.

    final defaults to the last sample in the window. The result is 0 when no
    sample in the window is outside the band, and v must end inside it.
    """
    time, values = _trace(t, v)
    tolerance = _positive(tolerance, "tolerance")
    keep = _mask(time, start, stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than 2 samples lie in the window")
    time, values = time[keep], values[keep]
    final = values[-1] if final is None else _number(final, "final")
    begin = time[0] if start is None else _number(start, "start")

    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) == 0:
        return Settling(0.0, float(final))
    if outside[-1] == len(values) - 1:
        raise MeasurementError(
            f"v is still {abs(values[-1] - final):.3g} from {final:.6g} at the end "
            f"of the window, t = {time[-1]:.6g} s, tolerance {tolerance:.3g}")
    return Settling(float(time[outside[-1]] - begin), float(final))


# ----------------------------------------------------------------------------
# Code sweeps
# ----------------------------------------------------------------------------

def step_ratios(values):
    """Change from each value to the next, in percent of the first of the pair."""
    values = _samples(values, "values")
    if np.any(values <= 0):
        bad = int(np.argmax(values <= 0))
        raise MeasurementError(f"values must be positive, value {bad} is "
                               f"{values[bad]:g}")
    return 100.0 * (values[1:] / values[:-1] - 1.0)


def code_steps(codes, values):
    """Step between every pair of adjacent codes, in mean steps.

    codes need not be contiguous. The mean step runs from the first code to
    the last, and only pairs one code apart give a step.
    """
    codes = _samples(codes, "codes")
    values = _samples(values, "values")
    if len(values) != len(codes):
        raise MeasurementError(f"codes has {len(codes)} entries and values {len(values)}")
    if np.any(codes != np.round(codes)):
        raise MeasurementError("codes must be whole numbers")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError(f"codes do not rise at entry "
                               f"{int(np.argmax(np.diff(codes) <= 0)) + 1}")
    mean = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if mean == 0:
        raise MeasurementError("the first and last code give the same value")
    adjacent = np.flatnonzero(np.diff(codes) == 1)
    if len(adjacent) == 0:
        raise MeasurementError("no two codes are one apart")
    return (values[adjacent + 1] - values[adjacent]) / mean


# ----------------------------------------------------------------------------
# Decision threshold
# ----------------------------------------------------------------------------

def decision_flip(offsets, decisions, falling=True):
    """Closest pair of offsets between which a binary decision flips.

    The points are sorted by offset. With falling set the decision must drop
    from 1 to 0 as the offset rises, otherwise rise from 0 to 1. Of the
    adjacent pairs that flip that way the narrowest (the first on a tie) is
    returned as (low, high), or None when none does.
    """
    offsets = _samples(offsets, "offsets")
    decisions = _samples(decisions, "decisions")
    if len(decisions) != len(offsets):
        raise MeasurementError(f"offsets has {len(offsets)} entries and "
                               f"decisions {len(decisions)}")
    if np.any((decisions != 0) & (decisions != 1)):
        bad = int(np.argmax((decisions != 0) & (decisions != 1)))
        raise MeasurementError(f"decision {bad} is {decisions[bad]:g}, not 0 or 1")

    order = np.lexsort((decisions, offsets))
    offsets, decisions = offsets[order], decisions[order]
    before, after = (1, 0) if falling else (0, 1)
    flips = np.flatnonzero((decisions[:-1] == before) & (decisions[1:] == after))
    if len(flips) == 0:
        return None
    narrowest = flips[np.argmin(offsets[flips + 1] - offsets[flips])]
    return float(offsets[narrowest]), float(offsets[narrowest + 1])


# ----------------------------------------------------------------------------
# Injection lock
# ----------------------------------------------------------------------------

class Lock(NamedTuple):
    locked:      bool
    held_cycles: int
    drift:       float
    frequency:   float
    error:       float


def injection_lock(t, v_out, v_ref, level, reference_frequency, *, hold_cycles,
                   settled, window=5.0, tolerance=2e-4):
    """Lock of an output to a reference at twice its frequency.

    The phase record of output_phase over the whole run gives the reference
    cycles held within +-window at the end (lock_cycles) and the drift, the
    peak-to-peak phase over the last hold_cycles samples. The output frequency
    is measured from settled on, and its error is relative to half the
    reference frequency. Lock needs hold_cycles held and an error below
    tolerance.
    """
    reference_frequency = _positive(reference_frequency, "reference_frequency")
    if int(hold_cycles) != hold_cycles or hold_cycles < 2:
        raise MeasurementError(f"hold_cycles must be a whole number of at least 2, "
                               f"not {hold_cycles!r}")
    hold_cycles = int(hold_cycles)
    _, phase = output_phase(t, v_out, v_ref, level)
    if len(phase) < hold_cycles:
        raise MeasurementError(f"the phase record holds {len(phase)} reference "
                               f"cycles, {hold_cycles} needed")
    held = lock_cycles(phase, window)
    drift = float(np.ptp(phase[-hold_cycles:]))
    output = frequency(t, v_out, level, start=settled)
    error = output / (reference_frequency / 2.0) - 1.0
    locked = held >= hold_cycles and abs(error) < _positive(tolerance, "tolerance")
    return Lock(bool(locked), int(held), drift, float(output), float(error))


# ----------------------------------------------------------------------------
# Edge delays
# ----------------------------------------------------------------------------

def delays_after(reference_edges, edges):
    """Delay of each edge from the latest reference edge before it.

    Edges with no reference edge before them are skipped.
    """
    reference = _events(reference_edges, "reference_edges", needed=1)
    edges = _events(edges, "edges", needed=1)
    latest = np.searchsorted(reference, edges, side="left") - 1
    keep = latest >= 0
    if not np.any(keep):
        raise MeasurementError(f"no edge follows a reference edge; the first "
                               f"reference edge is at {reference[0]:.6g} s")
    return edges[keep] - reference[latest[keep]]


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

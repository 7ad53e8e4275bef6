# ============================================================================
# fallback.py   Count, decision sign and fine-code fit of the fallback loop
# ============================================================================

from typing import NamedTuple

import numpy as np

from sunquad.measure import (MeasurementError, _array, _events, _number, _trace,
                             delays_after)


# ----------------------------------------------------------------------------
# Free-running frequency against the fine code
# ----------------------------------------------------------------------------

class FineLine(NamedTuple):
    code:      float
    frequency: float
    gain:      float

    def at(self, code):
        return self.frequency + self.gain * (code - self.code)


def fine_line(points):
    """Straight line through free-running frequencies at fine codes of one band.

    points maps each fine code to its frequency in Hz. The line is referred to
    the mean code and its gain is in Hz per code. The frequency must rise with
    the code.
    """
    if not hasattr(points, "items") or len(points) < 2:
        raise MeasurementError("at least two fine codes with a frequency are needed")
    codes = np.array([_number(code, "code") for code in points], dtype=float)
    values = np.array([_number(value, "frequency") for value in points.values()])
    if np.ptp(codes) == 0:
        raise MeasurementError("the fine codes given are all the same")
    if np.any(values <= 0):
        raise MeasurementError("a free-running frequency is not positive")
    gain, intercept = np.polyfit(codes, values, 1)
    if gain <= 0:
        raise MeasurementError(f"the frequency falls as the fine code rises "
                               f"({gain:.4g} Hz a code)")
    centre = float(np.mean(codes))
    return FineLine(centre, float(intercept + gain * centre), float(gain))


# ----------------------------------------------------------------------------
# Counts over a run of detections
# ----------------------------------------------------------------------------

def count_difference(oscillator_edges, reference_edges, start, stop):
    """Size of the difference between the two edge counts from start to stop.

    Edges at start are counted and edges at stop are not. Both edge lists
    must span the window, so a clock that stopped early cannot pass.
    """
    oscillator = _events(oscillator_edges, "oscillator_edges", needed=1)
    reference = _events(reference_edges, "reference_edges", needed=1)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise MeasurementError(f"window ends ({stop:g} s) before it starts ({start:g} s)")
    for name, edges in (("oscillator", oscillator), ("reference", reference)):
        if edges[0] > start or edges[-1] < stop:
            raise MeasurementError(f"the {name} edges do not span the window "
                                   f"{start:.6g} s to {stop:.6g} s")

    def inside(edges):
        return int(np.count_nonzero((edges >= start) & (edges < stop)))

    return abs(inside(oscillator) - inside(reference))


# ----------------------------------------------------------------------------
# Phase at the strobe and the decision it demands
# ----------------------------------------------------------------------------

def strobe_phases(strobe_edges, tap_edges):
    """Oscillator phase at each strobe edge, in deg after the last tap edge.

    tap_edges are the rising edges of the oscillator's I tap. Each strobe edge
    must lie between two of them, whose spacing is taken as the period.
    """
    strobes = _events(strobe_edges, "strobe_edges", needed=1)
    taps = _events(tap_edges, "tap_edges", needed=2)
    last = np.searchsorted(taps, strobes, side="right") - 1
    if np.any(last < 0) or np.any(last >= len(taps) - 1):
        raise MeasurementError("a strobe edge lies outside the span of the tap edges")
    period = taps[last + 1] - taps[last]
    return 360.0 * (strobes - taps[last]) / period


def demanded_decisions(phases, margin):
    """Decision that each oscillator phase demands: 1 early, 0 late.

    The I crossings at 0 and 180 deg are the detector's zeros. A phase up to
    90 deg after either one is early and up to 90 deg before it is late. A
    phase within margin deg of 0, 90, 180 or 270 deg demands no sure sign and
    fails.
    """
    phase = np.mod(_array_of(phases, "phases"), 180.0)
    margin = _number(margin, "margin")
    if not 0 <= margin < 45:
        raise MeasurementError(f"margin must lie from 0 to 45 deg, not {margin:g}")
    early = (phase > margin) & (phase < 90.0 - margin)
    late = (phase > 90.0 + margin) & (phase < 180.0 - margin)
    if not np.all(early | late):
        index = int(np.argmax(~(early | late)))
        raise MeasurementError(f"phase {phase[index]:.1f} deg (mod 180) at detection "
                               f"{index} lies within {margin:g} deg of a decision boundary")
    return early.astype(int)


def decisions(t, bb_i, bb_q, level, times):
    """The phase decision bb_i XOR bb_q read at each of times."""
    time, i_values = _trace(t, bb_i, "bb_i")
    _, q_values = _trace(time, bb_q, "bb_q")
    times = _array_of(times, "times")
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise MeasurementError("a decision time lies outside the record")
    level = _number(level, "level")
    i_bits = np.interp(times, time, i_values) >= level
    q_bits = np.interp(times, time, q_values) >= level
    return (i_bits ^ q_bits).astype(int)


def sign_errors(demanded, decided):
    demanded = _array_of(demanded, "demanded")
    decided = _array_of(decided, "decided")
    if len(demanded) != len(decided):
        raise MeasurementError(f"{len(demanded)} demanded and {len(decided)} decided "
                               "decisions")
    if not np.all(np.isin(demanded, (0, 1))) or not np.all(np.isin(decided, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    return int(np.count_nonzero(demanded != decided))


# ----------------------------------------------------------------------------
# Delays for the behavioural blocks
# ----------------------------------------------------------------------------

def typical_delay(reference_edges, edges, period=None):
    """Median delay of edges after the latest reference edge, modulo period."""
    delays = delays_after(reference_edges, edges)
    if period is not None:
        delays = np.mod(delays, _number(period, "period"))
    return float(np.median(delays))


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _array_of(x, name):
    array = _array(x, name)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    return array


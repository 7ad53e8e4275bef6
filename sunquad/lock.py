# ============================================================================
# lock.py   Lock or slip, Adler fit and locking-range edges
# ============================================================================

from typing import NamedTuple

import numpy as np

from sunquad.measure import MeasurementError, _number, _positive, _samples

SLIP_DEG = 180.0       # output degrees between the two lock points


# ----------------------------------------------------------------------------
# Lock or slip
# ----------------------------------------------------------------------------

class LockState(NamedTuple):
    locked: bool
    drift:  float
    span:   float


def lock_state(phase_deg, cycles, *, window=5.0, slip=SLIP_DEG):
    """Decide lock or slip from the last cycles samples of a phase record.

    The record holds the output phase in output degrees, one sample per
    reference cycle, unwrapped (measure.output_phase). The run is locked when
    those samples span window degrees or less, and slipping when they drift
    by slip degrees or more from the first to the last. Anything between is
    neither, and fails, because the count is too short for a decision.
    drift is signed, last less first; span is the peak-to-peak.
    """
    phase = _samples(phase_deg, "phase_deg")
    if int(cycles) != cycles or cycles < 2:
        raise MeasurementError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    cycles = int(cycles)
    window = _positive(window, "window")
    slip = _positive(slip, "slip")
    if slip <= window:
        raise MeasurementError(f"slip ({slip:g} deg) must exceed window ({window:g} deg)")
    if len(phase) < cycles:
        raise MeasurementError(f"the phase record holds {len(phase)} cycles, "
                               f"{cycles} needed")

    tail = phase[-cycles:]
    span = float(np.ptp(tail))
    drift = float(tail[-1] - tail[0])
    if span <= window:
        return LockState(True, drift, span)
    if abs(drift) >= slip:
        return LockState(False, drift, span)
    raise MeasurementError(f"neither locked nor slipping over {cycles} cycles: the phase "
                           f"spans {span:.1f} deg and drifts {drift:+.1f} deg")


def settled_phase(phase_deg, cycles, *, window=5.0):
    """Mean of the last cycles samples of a locked phase record, in output deg."""
    state = lock_state(phase_deg, cycles, window=window)
    if not state.locked:
        raise MeasurementError(f"the phase slips ({state.drift:+.1f} deg over {cycles} "
                               f"cycles), so it has no locked value")
    return float(np.mean(np.asarray(phase_deg, dtype=float)[-int(cycles):]))


# ----------------------------------------------------------------------------
# Adler's relation
# ----------------------------------------------------------------------------

class Adler(NamedTuple):
    """sin(2 theta - offset) = sense (x - centre) / half_range.

    theta is the output phase in degrees; 2 theta is the phase of the second
    harmonic against the reference. x is whatever detunes the oscillator
    linearly (reference frequency or fine code), half_range is in units of
    x and positive, and sense is +1 or -1.
    """
    centre:     float
    half_range: float
    offset:     float
    sense:      int

    @property
    def edges(self):
        return self.centre - self.half_range, self.centre + self.half_range

    def position(self, phase_deg):
        """x at which the lock sits at the given output phase."""
        angle = np.radians(2.0 * _number(phase_deg, "phase_deg") - self.offset)
        return self.centre + self.sense * self.half_range * float(np.sin(angle))

    def local_half_range(self, x, phase_deg):
        """Half-range on the side of x that a lock at x and phase_deg implies.

        A run close to an edge measures that side alone, so a range that is
        not symmetric shows here where the two-run fit cannot see it.
        """
        angle = np.radians(2.0 * _number(phase_deg, "phase_deg") - self.offset)
        share = float(np.sin(angle))
        detuning = self.sense * (_number(x, "x") - self.centre)
        if abs(share) < 1e-6 or detuning / share <= 0:
            raise MeasurementError(f"a lock at {x:g} and {phase_deg:.1f} deg lies on the "
                                   f"wrong side of the fit's centre")
        return detuning / share


def _angles(phase_deg):
    phase = _samples(phase_deg, "phase_deg")
    if len(phase) != 2:
        raise MeasurementError(f"{len(phase)} locked phases given, 2 needed")
    # the two lock points of one branch lie within 90 output degrees
    if abs(phase[1] - phase[0]) >= 90.0:
        raise MeasurementError(f"the locked phases {phase[0]:.1f} and {phase[1]:.1f} deg "
                               f"lie 90 deg or more apart, so not on one branch")
    return np.radians(2.0 * phase)


def _points(x):
    points = _samples(x, "x")
    if len(points) != 2:
        raise MeasurementError(f"{len(points)} detunings given, 2 needed")
    if points[0] == points[1]:
        raise MeasurementError(f"both runs sit at the same detuning, {points[0]:g}")
    return points


def adler_from_centre(x, phase_deg, centre):
    """Half-range and phase offset from two locked runs and the known centre.

    In reference frequency the centre is twice the free-running frequency,
    measured on its own.
    """
    x = _points(x)
    alpha = _angles(phase_deg)
    u = x - _number(centre, "centre")
    if np.any(u == 0):
        raise MeasurementError("a run sits at the centre, which gives no half-range")

    offset = np.arctan2(u[0] * np.sin(alpha[1]) - u[1] * np.sin(alpha[0]),
                        u[0] * np.cos(alpha[1]) - u[1] * np.cos(alpha[0]))
    sines = np.sin(alpha - offset)
    cosines = np.cos(alpha - offset)
    if np.any(np.abs(sines) < 1e-9) or cosines[0] * cosines[1] <= 0:
        raise MeasurementError("the locked phases do not move with the detuning as "
                               "Adler's relation has it")
    if sines[0] * u[0] < 0:
        offset += np.pi
        sines = -sines
    half_range = float(u[0] / sines[0])
    return Adler(float(_number(centre, "centre")), half_range,
                 float(np.degrees(offset)) % 360.0, 1)


def adler_from_offset(x, phase_deg, offset):
    """Centre and half-range from two locked runs and the known phase offset.

    The offset comes from a fit in reference frequency at the same forwarded
    clock; the runs here detune by another means, such as the fine code.
    """
    x = _points(x)
    alpha = _angles(phase_deg)
    offset = _number(offset, "offset")
    sines = np.sin(alpha - np.radians(offset))
    if sines[0] == sines[1]:
        raise MeasurementError("both runs lock at the same phase, so the detuning "
                               "does not move the lock")
    slope = (x[0] - x[1]) / (sines[0] - sines[1])
    centre = float(x[0] - slope * sines[0])
    return Adler(centre, float(abs(slope)), offset % 360.0, int(np.sign(slope)))


# ----------------------------------------------------------------------------
# Edges from runs either side
# ----------------------------------------------------------------------------

class Edge(NamedTuple):
    locked:   float
    slipping: float

    @property
    def middle(self):
        return 0.5 * (self.locked + self.slipping)


def edge_bracket(centre, runs):
    """Last locked and first slipping run on one side of the centre.

    runs holds (x, locked) pairs, every x on the same side of the centre.
    Ordered outwards, the runs must lock up to one point and slip beyond it.
    """
    centre = _number(centre, "centre")
    try:
        pairs = [(_number(x, "x"), bool(locked)) for x, locked in runs]
    except (TypeError, ValueError):
        raise MeasurementError("runs must be (x, locked) pairs") from None
    if not pairs:
        raise MeasurementError("no runs given")
    sides = {np.sign(x - centre) for x, _ in pairs}
    if len(sides) != 1 or 0 in sides:
        raise MeasurementError("the runs do not all lie on one side of the centre")

    pairs.sort(key=lambda pair: abs(pair[0] - centre))
    states = [locked for _, locked in pairs]
    if not states[0]:
        raise MeasurementError(f"the innermost run, at {pairs[0][0]:g}, slips")
    if states[-1]:
        raise MeasurementError(f"the outermost run, at {pairs[-1][0]:g}, locks")
    first_slip = states.index(False)
    if any(states[first_slip:]):
        raise MeasurementError("a run locks beyond one that slips")
    return Edge(pairs[first_slip - 1][0], pairs[first_slip][0])


# ----------------------------------------------------------------------------
# Worst of several forwarded clocks
# ----------------------------------------------------------------------------

def _figures(values):
    if not hasattr(values, "items") or not values:
        raise MeasurementError("values must map each case to its figure")
    return {key: _number(value, f"value of {key!r}") for key, value in values.items()}


def smallest(values):
    """(case, value) with the lowest value."""
    figures = _figures(values)
    key = min(figures, key=figures.get)
    return key, figures[key]


def largest(values):
    """(case, value) with the highest value."""
    figures = _figures(values)
    key = max(figures, key=figures.get)
    return key, figures[key]


def largest_magnitude(values):
    """(case, value) with the largest magnitude, its sign kept."""
    figures = _figures(values)
    key = max(figures, key=lambda case: abs(figures[case]))
    return key, figures[key]

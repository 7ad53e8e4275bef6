# ============================================================================
# test_lock.py   Lock or slip, Adler fit and worst-of picks
# ============================================================================

import numpy as np
import pytest

from sunquad import lock
from sunquad.measure import MeasurementError

CYCLES = 40


# ----------------------------------------------------------------------------
# Synthetic phase records, one sample per reference cycle
# ----------------------------------------------------------------------------

def settling(final, start, cycles=120, tau=8.0):
    """Locked phase approaching final from start."""
    n = np.arange(cycles)
    return final + (start - final) * np.exp(-n / tau)


def slipping(beat_cycles, cycles=120, start=10.0):
    """Adler's equation beyond the edge: the phase creeps past the old lock
    point and runs fast between, 180 output deg per beat."""
    n = np.arange(cycles)
    harmonic = 2.0 * np.arctan(0.4 * np.tan(np.pi * n / beat_cycles))
    return start + 0.5 * np.degrees(np.unwrap(harmonic))


def adler_phase(x, centre, half_range, offset, sense=1):
    """Output phase of the stable lock point at detuning x."""
    return 0.5 * (offset + np.degrees(np.arcsin(sense * (x - centre) / half_range)))


# ----------------------------------------------------------------------------
# Lock or slip
# ----------------------------------------------------------------------------

def test_settled_record_is_locked():
    state = lock.lock_state(settling(37.0, 80.0), CYCLES)

    assert state.locked
    assert state.span < 0.1
    assert lock.settled_phase(settling(37.0, 80.0), CYCLES) == pytest.approx(37.0, abs=0.05)


def test_slipping_record_is_not_locked():
    for beat in (30.0, -30.0):
        state = lock.lock_state(slipping(beat), CYCLES)

        assert not state.locked
        assert np.sign(state.drift) == np.sign(beat)
        assert abs(state.drift) >= 180.0


def test_slow_drift_is_neither():
    drift = 30.0 + 1.0 * np.arange(120)

    with pytest.raises(MeasurementError, match="neither"):
        lock.lock_state(drift, CYCLES)


def test_slipping_record_has_no_settled_phase():
    with pytest.raises(MeasurementError, match="slips"):
        lock.settled_phase(slipping(25.0), CYCLES)


def test_lock_state_takes_only_the_last_cycles():
    slip = slipping(30.0, cycles=90)
    record = np.concatenate((slip, np.full(50, slip[-1])))

    assert lock.lock_state(record, CYCLES).locked
    assert not lock.lock_state(record, 120).locked


@pytest.mark.parametrize("record, cycles", [
    (None, CYCLES),
    (np.full(10, 3.0), CYCLES),
    (np.array([1.0, np.nan] * 30), CYCLES),
    ("phase", CYCLES),
    (np.zeros(60), 1),
    (np.zeros(60), 2.5),
])
def test_lock_state_garbled_input_fails(record, cycles):
    with pytest.raises(MeasurementError):
        lock.lock_state(record, cycles)


# ----------------------------------------------------------------------------
# Adler's relation
# ----------------------------------------------------------------------------

CENTRE = 1.2e9          # twice the free-running frequency, Hz
HALF   = 0.022 * 1.2e9  # half the locking range, Hz
OFFSET = 64.0           # reference deg


def test_fit_from_centre_recovers_half_range_and_offset():
    # unequal detunings, both orders
    for x in ([CENTRE + 0.3 * HALF, CENTRE - 0.7 * HALF],
              [CENTRE - 0.7 * HALF, CENTRE + 0.3 * HALF]):
        phases = [adler_phase(value, CENTRE, HALF, OFFSET) for value in x]
        fit = lock.adler_from_centre(x, phases, CENTRE)

        assert fit.half_range == pytest.approx(HALF, rel=1e-9)
        assert fit.offset == pytest.approx(OFFSET, abs=1e-6)
        assert fit.edges == pytest.approx((CENTRE - HALF, CENTRE + HALF), rel=1e-12)


def test_fit_from_centre_with_opposite_sense():
    x = [CENTRE + 0.5 * HALF, CENTRE - 0.4 * HALF]
    phases = [adler_phase(value, CENTRE, HALF, OFFSET, sense=-1) for value in x]
    fit = lock.adler_from_centre(x, phases, CENTRE)

    assert fit.half_range == pytest.approx(HALF, rel=1e-9)
    for value, phase in zip(x, phases):
        assert fit.position(phase) == pytest.approx(value, rel=1e-12)


def test_fit_from_offset_recovers_centre_code_and_sense():
    # the fine code raises the free-running frequency, so its sense is opposite
    centre_code, half_codes = 131.4, 47.5
    for codes in ([120, 150], [150, 120]):
        phases = [adler_phase(code, centre_code, half_codes, OFFSET, sense=-1)
                  for code in codes]
        fit = lock.adler_from_offset(codes, phases, OFFSET)

        assert fit.centre == pytest.approx(centre_code, abs=1e-9)
        assert fit.half_range == pytest.approx(half_codes, abs=1e-9)
        assert fit.sense == -1
        assert fit.edges == pytest.approx((83.9, 178.9), abs=1e-9)


def test_local_half_range_sees_each_side():
    fit = lock.Adler(CENTRE, HALF, OFFSET, 1)
    for wider in (1.3, 0.8):
        x = CENTRE - 0.8 * HALF * wider
        phase = adler_phase(x, CENTRE, HALF * wider, OFFSET)

        assert fit.local_half_range(x, phase) == pytest.approx(HALF * wider, rel=1e-9)


def test_local_half_range_on_the_wrong_side_fails():
    fit = lock.Adler(CENTRE, HALF, OFFSET, 1)
    phase = adler_phase(CENTRE - 0.5 * HALF, CENTRE, HALF, OFFSET)

    with pytest.raises(MeasurementError, match="wrong side"):
        fit.local_half_range(CENTRE + 0.5 * HALF, phase)


def test_half_range_catches_a_factor_of_two():
    # phases of the second harmonic taken for output phases would halve it
    x = [CENTRE + 0.5 * HALF, CENTRE - 0.5 * HALF]
    phases = [adler_phase(value, CENTRE, HALF, OFFSET) for value in x]
    doubled = [2.0 * phase for phase in phases]

    fit = lock.adler_from_centre(x, doubled, CENTRE)

    assert fit.half_range < 0.6 * HALF


@pytest.mark.parametrize("x, phases, centre", [
    ([CENTRE + 1e7], [10.0], CENTRE),
    ([CENTRE + 1e7, CENTRE + 1e7], [10.0, 20.0], CENTRE),
    ([CENTRE + 1e7, CENTRE - 1e7], [10.0, 120.0], CENTRE),
    ([CENTRE + 1e7, CENTRE - 1e7], [10.0, float("nan")], CENTRE),
    ([CENTRE, CENTRE - 1e7], [10.0, 20.0], CENTRE),
    ([CENTRE + 1e7, CENTRE - 1e7], [10.0, 20.0], "centre"),
    (None, [10.0, 20.0], CENTRE),
])
def test_fit_garbled_input_fails(x, phases, centre):
    with pytest.raises(MeasurementError):
        lock.adler_from_centre(x, phases, centre)


def test_fit_from_offset_without_phase_change_fails():
    with pytest.raises(MeasurementError, match="same phase"):
        lock.adler_from_offset([120, 150], [40.0, 40.0], OFFSET)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edge_bracket_in_any_order():
    runs = [(1.236e9, False), (1.224e9, True), (1.230e9, True), (1.242e9, False)]
    for ordered in (runs, runs[::-1]):
        edge = lock.edge_bracket(1.2e9, ordered)

        assert edge == (1.230e9, 1.236e9)
        assert edge.middle == pytest.approx(1.233e9)


def test_edge_bracket_below_the_centre():
    edge = lock.edge_bracket(130, [(100, True), (92, False)])

    assert edge == (100, 92)


@pytest.mark.parametrize("runs", [
    [],
    [(1.23e9, True), (1.24e9, True)],
    [(1.23e9, False), (1.24e9, False)],
    [(1.22e9, True), (1.23e9, False), (1.24e9, True)],
    [(1.18e9, True), (1.24e9, False)],
    [("x", True)],
])
def test_edge_bracket_garbled_or_unbracketed_fails(runs):
    with pytest.raises(MeasurementError):
        lock.edge_bracket(1.2e9, runs)


# ----------------------------------------------------------------------------
# Worst of the forwarded clocks
# ----------------------------------------------------------------------------

def test_worst_picks_in_both_orders():
    for order in (1, -1):
        cases = list({0.8: 2.31, 1.0: 1.87, 1.2: 2.05}.items())[::order]
        values = dict(cases)

        assert lock.smallest(values) == (1.0, 1.87)
        assert lock.largest(values) == (0.8, 2.31)

        signed = dict(list({0.8: 0.12, 1.0: -0.31, 1.2: 0.29}.items())[::order])
        assert lock.largest_magnitude(signed) == (1.0, -0.31)


@pytest.mark.parametrize("values", [{}, None, [1.0, 2.0], {0.8: "high"},
                                    {0.8: float("nan")}])
def test_worst_garbled_input_fails(values):
    for pick in (lock.smallest, lock.largest, lock.largest_magnitude):
        with pytest.raises(MeasurementError):
            pick(values)

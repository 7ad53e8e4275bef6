# ============================================================================
# test_injection.py   Bench logic around a synthetic Adler oscillator
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection                  # noqa: E402
from sunquad import lock          # noqa: E402

F_REF     = 1.0e9
FREE      = 0.5e9       # free-running frequency at fine code 128
FINE_STEP = 0.00045     # relative, per code
OFFSET    = 40.0        # reference deg


def oscillator(half_range, narrow=0.0, wide=0.0):
    """simulate() of a bench whose oscillator follows Adler's relation.

    narrow shrinks the side with the clock below the centre, and wide widens
    the side with the clock above it, each by that share.
    """
    def free(code):
        return FREE * (1 + FINE_STEP * (code - 128))

    def simulate(run, header, netlist, vdd, band, segments, name):
        starts, stops = injection.schedule_times(segments)
        results = {}
        for segment, start, stop in zip(segments, starts, stops):
            detuning = segment.reference / (2 * free(segment.fine)) - 1
            if not segment.injection:
                results[segment.name] = injection.Result(segment, start, stop, np.zeros(2),
                                                         None, free(segment.fine), "")
                continue
            edge = half_range * (1 + wide if detuning > 0 else 1 - narrow)
            if abs(detuning) <= edge:
                phase = 0.5 * (OFFSET + math.degrees(math.asin(detuning / edge)))
                state = lock.LockState(True, 0.0, 0.0)
            else:
                phase, state = 0.0, lock.LockState(False, 200.0, 200.0)
            results[segment.name] = injection.Result(segment, start, stop, np.zeros(2),
                                                     state, phase, "")
        return results, None

    return simulate


def fitted(monkeypatch, half_range, narrow=0.0, wide=0.0, fine=140):
    monkeypatch.setattr(injection, "simulate", oscillator(half_range, narrow, wide))
    segments = injection.adler_segments(F_REF, fine)
    results, _ = injection.simulate(None, None, None, 1.2, 16, segments, "adler")
    reference, codes = injection.adler_fits(results, "test")
    inside = {"reference": [(s.reference, True) for s in segments[:2]],
              "code": [(s.fine, True) for s in segments[2:4]]}
    return reference, codes, inside


def test_fits_find_half_range_and_centre_code(monkeypatch):
    reference, codes, _ = fitted(monkeypatch, 0.022)

    assert reference.centre == pytest.approx(2 * FREE * (1 + FINE_STEP * 12))
    assert reference.half_range / reference.centre == pytest.approx(0.022, rel=1e-6)
    # half the forwarded clock is the free-running frequency at code 128
    assert codes.centre == pytest.approx(128, abs=0.5)
    assert codes.half_range == pytest.approx(0.022 / FINE_STEP, rel=0.03)


def test_checks_confirm_a_symmetric_range(monkeypatch):
    reference, codes, inside = fitted(monkeypatch, 0.022)
    above, below, centring = injection.check_runs(
        None, None, None, 1.2, F_REF, 16, 140, reference, codes, inside, "test")

    assert above.middle / reference.centre - 1 == pytest.approx(0.022, rel=1e-6)
    assert 1 - below.middle / reference.centre == pytest.approx(0.022, rel=1e-6)
    assert centring["edges"] == pytest.approx([128 - 49, 128 + 49], abs=1.5)
    assert centring["error_pct"] == pytest.approx(0.0, abs=100 * FINE_STEP)
    # 20 % of a 2.2 % edge on each side
    assert centring["resolution_pct"] == pytest.approx(0.44, rel=0.05)


def test_skew_within_the_margin_stays_within_the_resolution(monkeypatch):
    # the two-point fit cannot see a skew, and a skew smaller than the check
    # margin moves no bracket, so it shows only as resolution
    reference, codes, inside = fitted(monkeypatch, 0.022, narrow=0.15)
    _, _, centring = injection.check_runs(
        None, None, None, 1.2, F_REF, 16, 140, reference, codes, inside, "test")

    true_error = 100 * 0.15 * 0.022 / 2
    assert abs(centring["error_pct"] - true_error) <= centring["resolution_pct"]


def test_checks_run_again_beyond_a_wide_side(monkeypatch):
    reference, codes, inside = fitted(monkeypatch, 0.022, wide=0.3)
    monkeypatch.setattr(injection.loop, "free_running",
                        lambda run, header, netlist, vdd, band, fine:
                        FREE * (1 + FINE_STEP * (fine - 128)))
    above, below, centring = injection.check_runs(
        None, None, None, 1.2, F_REF, 16, 140, reference, codes, inside, "test")

    true_edge = 2 * FREE * (1 + FINE_STEP * 12) * (1 + 0.022 * 1.3)
    assert above.locked < true_edge < above.slipping
    assert above.slipping - above.locked < 0.5 * 0.022 * 1.3 * reference.centre
    assert below.slipping < 2 * FREE * (1 + FINE_STEP * 12) * (1 - 0.022) < below.locked
    # the clock's wide side is the low-code side, so the midpoint code falls
    assert centring["middle"] < 128


def test_code_edges_off_the_fine_code_leave_no_centring(monkeypatch):
    reference, codes, inside = fitted(monkeypatch, 0.06)
    above, below, centring = injection.check_runs(
        None, None, None, 1.2, F_REF, 16, 140, reference, codes, inside, "test")

    assert centring is None
    assert above.middle / reference.centre - 1 == pytest.approx(0.06, rel=1e-6)

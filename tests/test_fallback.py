# ============================================================================
# test_fallback.py   Fallback counts, decision signs and fine-code fit
# ============================================================================

import numpy as np
import pytest

from sunquad import fallback
from sunquad.measure import MeasurementError

REFERENCE  = 1 / 1.2e9
OUTPUT     = 2 * REFERENCE
DETECTION  = 16 * REFERENCE


# ----------------------------------------------------------------------------
# Fine-code line
# ----------------------------------------------------------------------------

def test_fine_line_recovers_gain_and_centre():
    points = {code: 0.59e9 + 0.3e6 * code for code in (100, 118, 128)}
    line = fallback.fine_line(points)
    assert line.gain == pytest.approx(0.3e6, rel=1e-9)
    assert line.code == pytest.approx(np.mean([100, 118, 128]))
    assert line.at(200) == pytest.approx(0.59e9 + 0.3e6 * 200, rel=1e-12)


def test_fine_line_order_of_points_does_not_matter():
    forward = fallback.fine_line({110: 0.598e9, 130: 0.604e9})
    backward = fallback.fine_line({130: 0.604e9, 110: 0.598e9})
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("points", [
    {128: 0.6e9},
    {128: 0.6e9, 129: 0.59e9},
    {128: 0.6e9, 128.0: 0.61e9},
    {120: 0.6e9, 130: "fast"},
    [0.6e9, 0.61e9],
])
def test_fine_line_refuses_bad_points(points):
    with pytest.raises(MeasurementError):
        fallback.fine_line(points)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def edges(period, stop, delay):
    return delay + period * np.arange(int((stop - delay) / period) + 1)


def test_equal_rates_count_equal():
    reference = edges(DETECTION, 300e-9, 1.1e-9)
    oscillator = edges(8 * OUTPUT, 300e-9, 5.3e-9)
    assert fallback.count_difference(oscillator, reference, 20e-9, 20e-9 + 10 * DETECTION) == 0


@pytest.mark.parametrize("ratio", [1.12, 1 / 1.12])
def test_wrong_rate_counts_differ_either_way(ratio):
    reference = edges(DETECTION, 300e-9, 1.1e-9)
    oscillator = edges(8 * OUTPUT / ratio, 300e-9, 5.3e-9)
    assert fallback.count_difference(oscillator, reference, 20e-9, 20e-9 + 10 * DETECTION) == 1


def test_oscillator_divided_by_four_counts_double():
    reference = edges(DETECTION, 300e-9, 1.1e-9)
    oscillator = edges(4 * OUTPUT, 300e-9, 5.3e-9)
    assert fallback.count_difference(oscillator, reference, 20e-9, 20e-9 + 10 * DETECTION) == 10


def test_count_window_must_be_spanned():
    reference = edges(DETECTION, 100e-9, 1.1e-9)
    oscillator = edges(8 * OUTPUT, 300e-9, 5.3e-9)
    with pytest.raises(MeasurementError):
        fallback.count_difference(oscillator, reference, 20e-9, 20e-9 + 10 * DETECTION)
    with pytest.raises(MeasurementError):
        fallback.count_difference(oscillator, reference, 50e-9, 40e-9)
    with pytest.raises(MeasurementError):
        fallback.count_difference([], reference, 20e-9, 30e-9)


# ----------------------------------------------------------------------------
# Phase at the strobe and the sign it demands
# ----------------------------------------------------------------------------

def test_strobe_phase_after_the_tap_edge():
    taps = 1e-9 + OUTPUT * np.arange(20)
    strobes = taps[[3, 8, 13]] + np.array([0.125, 0.5, 0.875]) * OUTPUT
    assert fallback.strobe_phases(strobes, taps) == pytest.approx([45.0, 180.0, 315.0])


def test_strobe_outside_the_taps_fails():
    taps = 1e-9 + OUTPUT * np.arange(5)
    with pytest.raises(MeasurementError):
        fallback.strobe_phases([0.5e-9], taps)
    with pytest.raises(MeasurementError):
        fallback.strobe_phases([taps[-1] + 1e-12], taps)


def test_early_and_late_at_both_crossings():
    # early just after either I crossing, late just before it
    phases = [30.0, 210.0, 150.0, 330.0, -30.0]
    assert list(fallback.demanded_decisions(phases, 10.0)) == [1, 1, 0, 0, 0]


@pytest.mark.parametrize("phase", [5.0, 88.0, 95.0, 178.0, 185.0, 268.0])
def test_phase_near_a_boundary_demands_nothing(phase):
    with pytest.raises(MeasurementError):
        fallback.demanded_decisions([45.0, phase], 10.0)


def test_decisions_are_the_xor_of_the_samplers():
    time = np.linspace(0.0, 4e-9, 401)
    bb_i = np.where(time < 2e-9, 1.2, 0.0)
    bb_q = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    decided = fallback.decisions(time, bb_i, bb_q, 0.6, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])
    assert list(decided) == [1, 0, 1, 0]


def test_decision_time_outside_the_record_fails():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasurementError):
        fallback.decisions(time, time * 0, time * 0, 0.6, [5e-9])


def test_sign_errors_count_each_wrong_decision():
    assert fallback.sign_errors([1, 1, 0, 0], [1, 0, 1, 0]) == 2
    assert fallback.sign_errors([0, 1], [0, 1]) == 0
    with pytest.raises(MeasurementError):
        fallback.sign_errors([1, 0], [1])
    with pytest.raises(MeasurementError):
        fallback.sign_errors([1, 2], [1, 0])


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_typical_delay_is_the_median_and_wraps():
    reference = REFERENCE * np.arange(100)
    following = reference[::16] + 0.3e-9
    assert fallback.typical_delay(reference, following) == pytest.approx(0.3e-9)
    late = reference[::16] + REFERENCE + 0.1e-9
    assert fallback.typical_delay(reference, late, REFERENCE) == pytest.approx(0.1e-9)


def test_typical_delay_needs_a_reference_first():
    with pytest.raises(MeasurementError):
        fallback.typical_delay([5e-9], [1e-9])

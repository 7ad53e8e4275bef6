# ============================================================================
# test_quadrature.py   Quadrature figures on synthetic four-phase clocks
# ============================================================================

import numpy as np
import pytest

from sunquad.measure import MeasurementError
from sunquad.quadrature import Quadrature, pair_means, quadrature, worst_of

EDGE   = 30e-12
HIGH   = 1.2
LEVEL  = 0.6
PERIOD = 1 / 0.4e9
STOP   = 12 * PERIOD


# ----------------------------------------------------------------------------
# Synthetic outputs
# ----------------------------------------------------------------------------

def clock(time, phase_deg, duty_pct):
    """Trapezoid clock crossing LEVEL exactly at the rising and falling edges given."""
    delay = PERIOD * (0.1 + phase_deg / 360.0)
    rises = delay + PERIOD * np.arange(-1, int(STOP / PERIOD) + 2)
    falls = rises + PERIOD * duty_pct / 100.0
    corners = [(-1.0, 0.0)]
    for edge, rising in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        before, after = (0.0, HIGH) if rising else (HIGH, 0.0)
        corners += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]
    corners.append((1.0, corners[-1][1]))
    corner_time, corner_value = zip(*corners)
    return np.interp(time, corner_time, corner_value)


def outputs(phases=(0.0, 90.0, 180.0, 270.0), duties=(50.0, 50.0, 50.0, 50.0)):
    time = np.arange(0.0, STOP, 1e-12)
    names = ("out_i_p", "out_q_p", "out_i_n", "out_q_n")
    return time, {name: clock(time, phase, duty)
                  for name, phase, duty in zip(names, phases, duties)}


WINDOW = dict(start=2 * PERIOD, stop=STOP - PERIOD)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_outputs_read_zero_error_and_half_duty():
    time, traces = outputs()
    result = quadrature(time, traces, LEVEL, **WINDOW)
    assert abs(result.iq_error_deg) < 0.01
    assert result.duty_min_pct == pytest.approx(50.0, abs=0.01)
    assert result.duty_max_pct == pytest.approx(50.0, abs=0.01)
    assert result.cycles >= 8


def test_late_q_reads_positive_and_early_q_negative():
    time, traces = outputs(phases=(0.0, 93.0, 180.0, 270.0))
    late = quadrature(time, traces, LEVEL, **WINDOW)
    assert late.iq_error_deg == pytest.approx(3.0, abs=0.02)
    assert late.iq_worst_pair == "out_i_p/out_q_p"

    time, traces = outputs(phases=(0.0, 90.0, 180.0, 266.0))
    early = quadrature(time, traces, LEVEL, **WINDOW)
    assert early.iq_error_deg == pytest.approx(-4.0, abs=0.02)
    assert early.iq_worst_pair == "out_i_n/out_q_n"


def test_larger_error_wins_in_either_pair():
    time, traces = outputs(phases=(0.0, 92.0, 180.0, 265.0))
    assert quadrature(time, traces, LEVEL, **WINDOW).iq_error_deg == pytest.approx(-5.0, abs=0.02)

    time, traces = outputs(phases=(0.0, 85.0, 180.0, 272.0))
    assert quadrature(time, traces, LEVEL, **WINDOW).iq_error_deg == pytest.approx(-5.0, abs=0.02)

    time, traces = outputs(phases=(0.0, 96.0, 180.0, 268.0))
    assert quadrature(time, traces, LEVEL, **WINDOW).iq_error_deg == pytest.approx(6.0, abs=0.02)


def test_late_i_bar_counts_against_its_own_pair():
    # I-bar 2 deg late leaves Q-bar only 88 deg behind it
    time, traces = outputs(phases=(0.0, 90.0, 182.0, 270.0))
    result = quadrature(time, traces, LEVEL, **WINDOW)
    assert result.iq_error_deg == pytest.approx(-2.0, abs=0.02)
    assert result.iq_worst_pair == "out_i_n/out_q_n"


def test_duty_extremes_name_their_outputs():
    time, traces = outputs(duties=(52.5, 50.0, 47.5, 50.0))
    result = quadrature(time, traces, LEVEL, **WINDOW)
    assert result.duty_max_pct == pytest.approx(52.5, abs=0.01)
    assert result.duty_max_node == "out_i_p"
    assert result.duty_min_pct == pytest.approx(47.5, abs=0.01)
    assert result.duty_min_node == "out_i_n"

    time, traces = outputs(duties=(47.5, 50.0, 52.5, 50.0))
    result = quadrature(time, traces, LEVEL, **WINDOW)
    assert result.duty_max_node == "out_i_n"
    assert result.duty_min_node == "out_i_p"


def test_swapped_pair_reads_half_a_period():
    time, traces = outputs(phases=(90.0, 0.0, 270.0, 180.0))
    assert abs(quadrature(time, traces, LEVEL, **WINDOW).iq_error_deg) == pytest.approx(180.0, abs=0.02)


def test_pair_means_keep_each_pair_and_sign():
    time, traces = outputs(phases=(0.0, 92.5, 181.0, 270.0))
    means = pair_means(time, traces, LEVEL, **WINDOW)
    assert means["out_i_p/out_q_p"] == pytest.approx(2.5, abs=0.02)
    assert means["out_i_n/out_q_n"] == pytest.approx(-1.0, abs=0.02)

    del traces["out_i_n"]
    with pytest.raises(MeasurementError, match="out_i_n"):
        pair_means(time, traces, LEVEL, **WINDOW)


def test_worst_of_takes_each_figure_from_its_own_record():
    first = Quadrature(-3.0, "out_i_p/out_q_p", 48.0, "out_q_p", 51.0, "out_i_n", 20)
    second = Quadrature(2.0, "out_i_n/out_q_n", 49.0, "out_i_p", 52.0, "out_q_n", 12)
    for records in ([first, second], [second, first]):
        worst = worst_of(records)
        assert worst.iq_error_deg == -3.0
        assert worst.duty_min_pct == 48.0 and worst.duty_min_node == "out_q_p"
        assert worst.duty_max_pct == 52.0 and worst.duty_max_node == "out_q_n"
        assert worst.cycles == 12


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_output_fails():
    time, traces = outputs()
    del traces["out_q_n"]
    with pytest.raises(MeasurementError, match="out_q_n"):
        quadrature(time, traces, LEVEL, **WINDOW)


def test_garbled_trace_fails():
    time, traces = outputs()
    traces["out_q_p"] = traces["out_q_p"].copy()
    traces["out_q_p"][5000] = np.nan
    with pytest.raises(MeasurementError):
        quadrature(time, traces, LEVEL, **WINDOW)

    time, traces = outputs()
    traces["out_i_n"] = traces["out_i_n"][:-10]
    with pytest.raises(MeasurementError):
        quadrature(time, traces, LEVEL, **WINDOW)


def test_stopped_output_fails():
    time, traces = outputs()
    traces["out_q_n"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        quadrature(time, traces, LEVEL, **WINDOW)


def test_outputs_not_a_mapping_fails():
    time, traces = outputs()
    with pytest.raises(MeasurementError):
        quadrature(time, list(traces.values()), LEVEL, **WINDOW)
    with pytest.raises(MeasurementError):
        worst_of([])
    with pytest.raises(MeasurementError):
        worst_of([(1.0, 2.0)])

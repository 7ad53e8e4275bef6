# ============================================================================
# test_loop_start.py   Trim preset, start error and model agreement
# ============================================================================

import numpy as np
import pytest

from sunquad.loop_start import model_agreement, runt_edges, start_error, trim_for_zero
from sunquad.measure import MeasurementError

PERIOD = 1 / 0.6e9
TRIM = 0.25e-9 + 6e-12 * np.arange(256)


# ----------------------------------------------------------------------------
# Trim preset
# ----------------------------------------------------------------------------

def strobe_miss(code, phase, tap, fixed):
    crossing = tap - phase / 360 * PERIOD
    wanted = fixed + TRIM[code] - crossing
    half = PERIOD / 2
    return wanted - half * round(wanted / half)


def test_trim_lands_on_a_crossing_of_i():
    code, miss = trim_for_zero(100.0, PERIOD, 0.9e-9, 0.5e-9, TRIM)
    assert abs(strobe_miss(code, 100.0, 0.9e-9, 0.5e-9)) <= 3e-12
    assert abs(miss) <= 3e-12


def test_trim_moves_the_right_way_with_the_locked_phase():
    # a later locked phase puts the crossing earlier, so the strobe needs less delay
    early, _ = trim_for_zero(100.0, PERIOD, 0.9e-9, 0.5e-9, TRIM)
    late, _ = trim_for_zero(110.0, PERIOD, 0.9e-9, 0.5e-9, TRIM)
    step = 10 / 360 * PERIOD / 6e-12
    assert late - early == pytest.approx(-step, abs=1.5) or \
        late - early == pytest.approx(-step + PERIOD / 2 / 6e-12, abs=1.5)


def test_trim_prefers_the_crossing_nearest_mid_range():
    code, _ = trim_for_zero(0.0, PERIOD, TRIM[20], 0.0, TRIM)
    # crossings sit every 833 ps, 139 codes apart: codes 20 and 159 fit
    assert code == pytest.approx(159, abs=1)


def test_trim_fails_when_the_range_is_short():
    with pytest.raises(MeasurementError):
        trim_for_zero(0.0, PERIOD, TRIM[20], 0.0, TRIM[100:110])


def test_trim_takes_a_code_beside_a_wide_carry():
    # 0.8 GHz: the only crossing in range falls inside a 218 ps major carry
    period = 1 / 0.4e9
    code = np.arange(256)
    delays = 0.88e-9 + 6e-12 * code + 218e-12 * (code >= 128)
    crossing = delays[127] + 100e-12
    found, miss = trim_for_zero(0.0, period, crossing, 0.0, delays)
    assert found in (127, 128)
    assert abs(miss) <= 109e-12


def test_trim_always_finds_a_code_over_half_a_period():
    period = 1 / 0.5e9
    code = np.arange(256)
    delays = 0.88e-9 + 6e-12 * code + 218e-12 * (code >= 128)
    for tap in np.linspace(0.0, period / 2, 97):
        found, miss = trim_for_zero(0.0, period, tap, 0.0, delays)
        assert abs(miss) <= 109e-12 + 1e-15


def test_trim_accepts_a_carry_that_falls_back_less_than_a_step():
    # ss: code 127 comes out 8 ps later than code 128, against 9 ps steps
    code = np.arange(256)
    delays = 2.05e-9 + 9e-12 * code - 17e-12 * (code >= 128)
    found, miss = trim_for_zero(100.0, PERIOD, 0.9e-9, 0.5e-9, delays)
    assert abs(miss) <= 4.5e-12


@pytest.mark.parametrize("delays", [None, [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan]])
def test_trim_rejects_garbled_delays(delays):
    with pytest.raises(MeasurementError):
        trim_for_zero(100.0, PERIOD, 0.9e-9, 0.5e-9, delays)


# ----------------------------------------------------------------------------
# Start error and agreement
# ----------------------------------------------------------------------------

def settling(step, tau, final=100.0, cycles=300, cycle=1 / 1.2e9):
    time = np.arange(cycles) * cycle
    return time, final + step * np.exp(-time / tau)


def test_start_error_has_the_sign_of_the_step():
    _, up = settling(60.0, 5e-9)
    _, down = settling(-60.0, 5e-9)
    # the records start one sample after the step, given modulo 180 deg
    assert start_error(160.0 - 180.0, up[1:]) == pytest.approx(60.0, abs=0.5)
    assert start_error(40.0 + 360.0, down[1:]) == pytest.approx(-60.0, abs=0.5)


@pytest.mark.parametrize("start", [None, np.nan])
def test_start_error_needs_a_start(start):
    _, up = settling(60.0, 5e-9)
    with pytest.raises(MeasurementError):
        start_error(start, up)


def test_agreement_of_identical_records_is_zero():
    time, phase = settling(60.0, 5e-9)
    error, final, _ = model_agreement(time, phase, time, phase)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert final == pytest.approx(0.0, abs=1e-9)


def test_agreement_ignores_whole_lock_spacings():
    time, phase = settling(60.0, 5e-9)
    error, final, _ = model_agreement(time, phase, time, phase - 180.0)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert final == pytest.approx(0.0, abs=1e-9)


def test_agreement_of_a_slower_model():
    time, phase = settling(60.0, 5e-9)
    _, slow = settling(60.0, 10e-9)
    error, _, end = model_agreement(time, phase, time, slow)
    # the interval runs to the slower record's settling point, near 2.5 tau
    difference = (slow - phase)[time <= end]
    expected = 100 * np.sqrt(np.mean(difference ** 2)) / 60.0
    assert error == pytest.approx(expected, rel=0.01)
    assert 15.0 < error < 30.0
    assert end == pytest.approx(10e-9 * np.log(60 / 5), rel=0.1)
    # order of the records does not change the interval
    error_swapped, _, end_swapped = model_agreement(time, slow, time, phase)
    assert end_swapped == end
    assert error_swapped == pytest.approx(error, rel=0.01)


def test_agreement_reports_a_different_lock_point():
    time, phase = settling(60.0, 5e-9)
    # the model runs away to the next lock point, 180 deg on
    _, other = settling(-120.0, 5e-9, final=280.0)
    _, final, _ = model_agreement(time, phase, time, other)
    assert abs(final) > 90.0


@pytest.mark.parametrize("broken", ["short", "nan", "span", "flat"])
def test_agreement_rejects_garbled_input(broken):
    time, phase = settling(60.0, 5e-9)
    model_time, model = time.copy(), phase.copy()
    if broken == "short":
        model_time, model = model_time[:2], model[:2]
    elif broken == "nan":
        model[10] = np.nan
    elif broken == "span":
        model_time, model = model_time[:100], model[:100]
    elif broken == "flat":
        phase = np.full_like(phase, 100.0)
    with pytest.raises(MeasurementError):
        model_agreement(time, phase, model_time, model)


# ----------------------------------------------------------------------------
# Runt pulses
# ----------------------------------------------------------------------------

def test_runt_edges_finds_only_the_short_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    period = 1 / 1.2e9
    clock = np.where((time % period) < period / 2, 1.0, -1.0)
    # a 40 ps pulse in the low half of the fourth period
    runt = (time > 3.6 * period) & (time < 3.6 * period + 40e-12)
    clock[runt] = 1.0
    edges = runt_edges(time, clock, 0.0, 0.3 * period)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(3.6 * period, abs=2e-12)


def test_runt_edges_of_a_clean_clock_is_empty():
    time = np.arange(0, 10e-9, 1e-12)
    period = 1 / 1.2e9
    clock = np.where((time % period) < period / 2, 1.0, -1.0)
    assert len(runt_edges(time, clock, 0.0, 0.3 * period)) == 0


@pytest.mark.parametrize("shortest", [None, 0.0, -1e-12])
def test_runt_edges_needs_a_positive_width(shortest):
    time = np.arange(0, 10e-9, 1e-12)
    clock = np.sin(2 * np.pi * 1.2e9 * time)
    with pytest.raises(MeasurementError):
        runt_edges(time, clock, 0.0, shortest)

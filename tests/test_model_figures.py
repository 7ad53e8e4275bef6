# ============================================================================
# test_model_figures.py   Model figures on signals with known answers
# ============================================================================

import math

import numpy as np
import pytest

from model import figures
from model.figures import FigureError

F_OUT = 0.5e9


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def test_white_frequency_noise_integral():
    # L(f) = -100 dBc/Hz at 1 MHz falling 20 dB a decade
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    level = -100 - 20 * np.log10(offsets / 1e6)
    variance = 2 * 1e-10 * 1e12 * (1 / 1e5 - 1 / 1e8)
    expected = math.sqrt(variance) / (2 * math.pi * F_OUT)
    assert figures.integrated_jitter(offsets, level, F_OUT) == pytest.approx(expected, rel=0.01)


def test_transfer_shapes_the_integral():
    offsets = np.array([1e4, 1e9])
    level = np.array([-120.0, -120.0])
    flat = figures.integrated_jitter(offsets, level, F_OUT)
    halved = figures.integrated_jitter(offsets, level, F_OUT, transfer=lambda f: 0.5 + 0 * f)
    assert halved == pytest.approx(flat / 2, rel=1e-6)


def test_noise_that_misses_the_band_fails():
    with pytest.raises(FigureError):
        figures.integrated_jitter([1e6, 1e7], [-100, -120], F_OUT)
    with pytest.raises(FigureError):
        figures.integrated_jitter([1e4, 1e9], [-100, "x"], F_OUT)


def test_phase_series_jitter_of_a_tone():
    time = np.arange(20000) * 1e-9
    amplitude = 0.01
    inside = amplitude * np.sin(2 * np.pi * 1e6 * time)
    outside = amplitude * np.sin(2 * np.pi * 2e8 * time)
    expected = amplitude / math.sqrt(2) / F_OUT
    assert figures.phase_series_jitter(time, inside, F_OUT) == pytest.approx(expected, rel=0.02)
    assert figures.phase_series_jitter(time, outside, F_OUT) < 0.01 * expected


def test_uneven_phase_series_fails():
    time = np.cumsum(np.linspace(1e-9, 2e-9, 100))
    with pytest.raises(FigureError):
        figures.phase_series_jitter(time, np.zeros(100), F_OUT)


# ----------------------------------------------------------------------------
# Transfer, bandwidth and slips
# ----------------------------------------------------------------------------

def test_tone_amplitude():
    time = np.linspace(0, 10e-6, 5001)
    values = 3.0 * np.cos(2 * np.pi * 1e6 * time + 0.4) + 0.5
    assert figures.tone_amplitude(time, values, 1e6) == pytest.approx(3.0, rel=0.01)
    with pytest.raises(FigureError):
        figures.tone_amplitude(time[:20], values[:20], 1e3)


def test_bandwidth_of_a_first_order_loop():
    frequency = np.geomspace(1e5, 1e8, 31)
    gain = 1 / np.sqrt(1 + (frequency / 2e6) ** 2)
    assert figures.bandwidth_3db(frequency, gain) == pytest.approx(2e6, rel=0.03)
    peaked = gain * np.where(frequency < 1e6, 1.3, 1.0)
    assert figures.bandwidth_3db(frequency, peaked) == pytest.approx(2e6, rel=0.03)
    with pytest.raises(FigureError):
        figures.bandwidth_3db(frequency[:3], gain[:3])
    with pytest.raises(FigureError):
        figures.bandwidth_3db(frequency[20:], gain[20:])


def test_slips_counted_in_half_cycles():
    assert figures.count_slips([0.1, 0.12, 0.09, 0.11]) == 0
    assert figures.count_slips([0.1, 0.3, 0.6, 0.61]) == 1
    assert figures.count_slips([0.1, -0.2, -0.4, -0.9]) == 2
    with pytest.raises(FigureError):
        figures.count_slips([0.1])


@pytest.mark.parametrize("values", [[0.2, -0.4], [-0.4, 0.2]])
def test_worst_magnitude_in_both_orders(values):
    assert figures.worst_magnitude(values) == -0.4


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_high_and_low_in_both_orders(values):
    assert figures.worst_high(values) == 7.0
    assert figures.worst_low(values) == 3.0
    with pytest.raises(FigureError):
        figures.worst_high([])


# ----------------------------------------------------------------------------
# Worst over the forwarded clocks, with figures left out
# ----------------------------------------------------------------------------

PICKS = {"lock_range_pct": figures.worst_low, "centre_error_pct": figures.worst_magnitude,
         "cold_start_us": figures.worst_high}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_rows_picks_each_worst_in_either_order(order):
    values = [{"lock_range_pct": 2.4, "centre_error_pct": 0.1, "cold_start_us": 11.0},
              {"lock_range_pct": 1.1, "centre_error_pct": -0.4, "cold_start_us": 19.0}]
    rows = dict(zip((0.8e9, 1.2e9), values[::order]))
    result, missing = figures.worst_of_rows(rows, PICKS)
    assert result == {"lock_range_pct": 1.1, "centre_error_pct": -0.4, "cold_start_us": 19.0}
    assert missing == {}


def test_worst_of_rows_leaves_out_a_figure_missing_at_one_frequency():
    rows = {0.8e9: {"lock_range_pct": 2.4, "centre_error_pct": 0.1, "cold_start_us": None},
            1.2e9: {"lock_range_pct": 0.2, "centre_error_pct": None, "cold_start_us": None}}
    result, missing = figures.worst_of_rows(rows, PICKS)
    assert result == {"lock_range_pct": 0.2}
    assert missing == {"centre_error_pct": [1.2e9], "cold_start_us": [0.8e9, 1.2e9]}


@pytest.mark.parametrize("value", [math.nan, math.inf, "late"])
def test_worst_of_rows_fails_on_a_garbled_value(value):
    rows = {0.8e9: {"lock_range_pct": 2.4, "centre_error_pct": 0.1, "cold_start_us": 11.0},
            1.2e9: {"lock_range_pct": 2.0, "centre_error_pct": value, "cold_start_us": 12.0}}
    with pytest.raises(FigureError):
        figures.worst_of_rows(rows, PICKS)



# ----------------------------------------------------------------------------
# Band check steps in a sequencer trace
# ----------------------------------------------------------------------------

def test_check_steps_count_a_step_and_the_return_as_the_check_ends():
    from model.bench import trace_text
    from model.cold_start_sweep import check_steps

    passed = [(0.0, 1, 16), (0.6, 2, 16), (5.0, 3, 13), (5.1, 4, 13)]
    returned = [(0.0, 1, 16), (0.6, 2, 16), (5.0, 3, 13), (5.9, 3, 14), (6.8, 4, 13)]
    assert check_steps(passed) == 0
    assert check_steps(returned) == 2
    assert trace_text(returned) == ("START 0.00, SEARCH 0.60, CHECK 5.00 band 13, band 14, "
                                    "ACQUIRE 6.80 band 13")

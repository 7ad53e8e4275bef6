# ============================================================================
# test_tuning.py   Tuning figures on synthetic tables and clocks
# ============================================================================

import numpy as np
import pytest

from sunquad import tuning
from sunquad.measure import MeasurementError

STEP  = 2e-12     # s, sample spacing of the synthetic clocks


# ----------------------------------------------------------------------------
# Synthetic signals and tables
# ----------------------------------------------------------------------------

def sine(frequency, stop, phase=0.0):
    time = np.arange(0.0, stop, STEP)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def chirp(time, frequency_of):
    """Sine whose instantaneous frequency follows frequency_of(time)."""
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(
        frequency_of(time[:-1]) * np.diff(time))))
    return np.sin(phase)


def band_table(bottom, band_ratio, fine_step, bands, codes):
    """Geometric bands and codes: each band bottom_b, each code (1 + step)^code."""
    return {(band, code): bottom * band_ratio ** band * (1 + fine_step) ** code
            for band in bands for code in codes}


# ----------------------------------------------------------------------------
# Frequency of a window
# ----------------------------------------------------------------------------

def test_cycle_frequency_known_answer():
    time, value = sine(0.5e9, 20e-9, phase=0.3)
    assert tuning.cycle_frequency(time, value, 2, 5) == pytest.approx(0.5e9, rel=1e-6)


def test_cycle_frequency_on_coarse_samples_of_a_curved_edge():
    # 30 uneven samples a cycle, crossing at 30 deg where the edge is curved;
    # straight lines between samples are off by about 8e-5 here
    frequency = 0.5e9
    generator = np.random.default_rng(3)
    steps = generator.uniform(0.8, 1.2, 400) / (30 * frequency)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    value = np.sin(2 * np.pi * frequency * time + 0.3) - 0.5
    assert tuning.cycle_frequency(time, value, 2, 5) == pytest.approx(frequency, rel=5e-6)


def test_cubic_crossings_match_the_edges():
    time = np.arange(0.0, 10e-9, 60e-12)
    value = np.sin(2 * np.pi * 0.45e9 * time) - 0.3
    expected = (np.arcsin(0.3) / (2 * np.pi) + np.arange(5)) / 0.45e9
    edges = tuning.cubic_crossings(time, value)
    assert len(edges) == 5
    assert edges == pytest.approx(expected, abs=0.05e-12)


def test_cycle_frequency_counts_from_the_record_start():
    # 0.4 GHz for 8 ns (crossings 0 to 2), then 0.6 GHz (crossings 3 on)
    time = np.arange(0.0, 20e-9, STEP)
    value = chirp(time, lambda t: np.where(t < 8e-9, 0.4e9, 0.6e9))
    assert tuning.cycle_frequency(time, value, 0, 2) == pytest.approx(0.4e9, rel=1e-4)
    assert tuning.cycle_frequency(time, value, 5, 9) == pytest.approx(0.6e9, rel=1e-4)


def test_cycle_frequency_needs_the_crossings():
    time, value = sine(0.5e9, 5e-9)
    with pytest.raises(MeasurementError):
        tuning.cycle_frequency(time, value, 2, 5)
    with pytest.raises(MeasurementError):
        tuning.cycle_frequency(time, value, 2, 2)


def test_settled_frequency_of_a_settled_run():
    time, value = sine(0.45e9, 60e-9)
    settled = tuning.settled_frequency(time, value, 20e-9, 60e-9, 1e-4)
    assert settled.frequency == pytest.approx(0.45e9, rel=1e-6)
    assert settled.correction == 0.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_frequency_adds_the_geometric_tail(sign):
    # 1 % away at t = 0, 15 ns time constant: 0.13 % left at 30 ns
    final = 0.3e9
    time = np.arange(0.0, 40e-9, STEP)
    value = chirp(time, lambda t: final * (1 + sign * 0.01 * np.exp(-t / 15e-9)))
    settled = tuning.settled_frequency(time, value, 6e-9, 40e-9, 1e-4)
    assert abs(settled.last / final - 1) > 1e-3
    assert settled.frequency == pytest.approx(final, rel=1e-4)
    assert np.sign(settled.correction) == -sign


def test_settled_frequency_rejects_a_ramp():
    time = np.arange(0.0, 40e-9, STEP)
    value = chirp(time, lambda t: 0.45e9 * (1 + 3e-3 * t / 40e-9))
    with pytest.raises(MeasurementError):
        tuning.settled_frequency(time, value, 6e-9, 40e-9, 1e-4)


# ----------------------------------------------------------------------------
# Fine code and bands
# ----------------------------------------------------------------------------

def test_fine_steps_known_answer():
    codes = {0: 500e6, 1: 500.2e6, 63: 510e6, 64: 510.3e6}
    steps = tuning.fine_steps(codes)
    assert set(steps) == {(0, 1), (63, 64)}
    assert steps[(0, 1)] == pytest.approx(0.04, rel=1e-9)
    assert steps[(63, 64)] == pytest.approx(100 * 0.3 / 510, rel=1e-9)


def test_fine_steps_keep_the_sign_of_a_falling_step():
    steps = tuning.fine_steps({127: 500e6, 128: 499.9e6})
    assert steps[(127, 128)] == pytest.approx(-0.02, rel=1e-9)


def test_fine_range_known_answer():
    assert tuning.fine_range({0: 450e6, 128: 470e6, 255: 495e6}) == pytest.approx(10.0)


def test_band_overlap_known_answer():
    lower = {0: 100.0, 255: 110.0}
    upper = {0: 105.0, 255: 118.0}
    # overlap 105 to 110, narrower span 10
    assert tuning.band_overlap(lower, upper) == pytest.approx(50.0)


def test_band_overlap_uses_the_narrower_band_either_way():
    wide = {0: 100.0, 255: 120.0}
    narrow = {0: 115.0, 255: 125.0}
    assert tuning.band_overlap(wide, narrow) == pytest.approx(50.0)
    narrow_low = {0: 95.0, 255: 105.0}
    assert tuning.band_overlap(narrow_low, wide) == pytest.approx(50.0)


def test_band_gap_is_negative():
    assert tuning.band_overlap({0: 100.0, 255: 110.0}, {0: 112.0, 255: 122.0}) == \
        pytest.approx(-20.0)


def test_worst_picks_in_both_orders():
    assert tuning.worst({"a": 0.031, "b": 0.052}, "min") == ("a", 0.031)
    assert tuning.worst({"b": 0.052, "a": 0.031}, "min") == ("a", 0.031)
    assert tuning.worst({"a": 0.031, "b": 0.052}, "max") == ("b", 0.052)
    assert tuning.worst({"b": 0.052, "a": 0.031}, "max") == ("b", 0.052)


def test_tuning_figures_known_answer():
    # bands 2.5 % apart, fine step 0.04 %, so a band spans 10.7 % of its
    # bottom and the next band starts 2.5 % above that bottom
    table = band_table(380e6, 1.025, 4e-4, range(32), (0, 1, 127, 128, 254, 255))
    figures = tuning.tuning_figures(table)
    span = 1.0004 ** 255 - 1
    assert figures["f_low_ghz"] == pytest.approx(0.38)
    assert figures["f_high_ghz"] == pytest.approx(0.38 * 1.025 ** 31 * 1.0004 ** 255)
    assert figures["fine_step_min_pct"] == pytest.approx(0.04)
    assert figures["fine_step_max_pct"] == pytest.approx(0.04)
    assert figures["fine_range_min_pct"] == pytest.approx(100 * span)
    assert figures["band_overlap_pct"] == pytest.approx(
        100 * (1 + span - 1.025) / span)


def test_tuning_figures_find_the_worst_step_and_overlap():
    table = band_table(380e6, 1.025, 4e-4, (0, 1, 15, 16, 31), (0, 1, 127, 128, 254, 255))
    table[(15, 128)] = table[(15, 127)] * 1.0006
    table[(16, 1)] = table[(16, 0)] * 1.0003
    for code in (0, 1, 127, 128, 254, 255):
        table[(1, code)] *= 1.01
    figures = tuning.tuning_figures(table)
    assert figures["fine_step_max_pct"] == pytest.approx(0.06)
    assert figures["fine_step_max_at"] == (15, 127, 128)
    assert figures["fine_step_min_pct"] == pytest.approx(0.03)
    assert figures["fine_step_min_at"] == (16, 0, 1)
    assert figures["band_overlap_at"] == (0, 1)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_frequency_settling_known_answer():
    # 1 % step at 10 ns, settling with a 5 ns time constant: within 0.1 %
    # after 5 ln 10 = 11.5 ns, to within a cycle
    time = np.arange(0.0, 80e-9, STEP)
    final = 0.5e9

    def frequency_of(t):
        return np.where(t < 10e-9, 0.49e9,
                        final * (1 - 0.01 * np.exp(-(t - 10e-9) / 5e-9)))

    settle, measured = tuning.frequency_settling(time, chirp(time, frequency_of),
                                                 10e-9, 1e-3)
    assert measured == pytest.approx(final, rel=1e-4)
    assert 11.5e-9 - 2e-9 < settle < 11.5e-9 + 2.5e-9


def test_frequency_settling_fails_when_not_settled():
    time = np.arange(0.0, 40e-9, STEP)
    value = chirp(time, lambda t: 0.5e9 * (1 + 0.02 * t / 40e-9))
    with pytest.raises(MeasurementError):
        tuning.frequency_settling(time, value, 10e-9, 1e-3)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [
    {},
    {0: 500e6},
    {0: 500e6, 2: 501e6},
    {0: 500e6, 1: float("nan")},
    {0: 500e6, 1: -1.0},
    {0: 500e6, 256: 501e6},
    {"0": 500e6, "1": 501e6},
    {0: 500e6, "1": 501e6},
])
def test_fine_steps_reject_garbled_codes(codes):
    with pytest.raises(MeasurementError):
        tuning.fine_steps(codes)


def test_fine_range_needs_both_ends():
    with pytest.raises(MeasurementError):
        tuning.fine_range({0: 450e6, 128: 470e6})


def test_band_overlap_rejects_a_falling_band():
    with pytest.raises(MeasurementError):
        tuning.band_overlap({0: 110.0, 255: 100.0}, {0: 105.0, 255: 118.0})


@pytest.mark.parametrize("figures, pick", [
    ({}, "min"),
    ({"a": 1.0}, "lowest"),
    ({"a": 1.0, "b": float("inf")}, "max"),
    (None, "min"),
])
def test_worst_rejects_garbled_input(figures, pick):
    with pytest.raises(MeasurementError):
        tuning.worst(figures, pick)


def test_tuning_figures_need_the_range_ends_and_a_band_pair():
    table = band_table(380e6, 1.025, 4e-4, (0, 1, 31), (0, 1, 255))
    del table[(31, 255)]
    with pytest.raises(MeasurementError):
        tuning.tuning_figures(table)

    lonely = band_table(380e6, 1.025, 4e-4, (0, 31), (0, 1, 255))
    with pytest.raises(MeasurementError):
        tuning.tuning_figures(lonely)

    with pytest.raises(MeasurementError):
        tuning.tuning_figures({("0", 0): 380e6})

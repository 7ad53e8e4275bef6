# ============================================================================
# test_settling.py   Cycle frequency settling measurement
# ============================================================================

import numpy as np
import pytest

from sunquad.measure import MeasurementError
from sunquad.settling import cycle_frequencies, frequency_settling


def exponential_record(step_time, tau, before, after, stop, cycles_from=0.0):
    """Cycle ends and frequencies of an oscillator whose frequency moves exponentially."""
    ends, freqs, now = [], [], cycles_from
    while now < stop:
        f = before if now < step_time else after + (before - after) * np.exp(-(now - step_time) / tau)
        now += 1.0 / f
        ends.append(now)
        freqs.append(f)
    return np.array(ends), np.array(freqs)


def test_known_exponential_settling():
    ends, freqs = exponential_record(10e-9, 20e-9, 0.50e9, 0.55e9, 400e-9)
    settled, final = frequency_settling(ends, freqs, 10e-9, 400e-9, 1e-3)
    # 9.1 % step to 0.1 % takes ln(91) tau, about 90 ns, within one cycle
    assert settled == pytest.approx(20e-9 * np.log(0.05 / 0.55 / 1e-3), abs=2.5e-9)
    assert final == pytest.approx(0.55e9, rel=1e-4)


def test_faster_step_settles_sooner_in_both_orders():
    slow = frequency_settling(*exponential_record(0, 30e-9, 0.5e9, 0.55e9, 500e-9), 0, 500e-9, 1e-3)[0]
    fast = frequency_settling(*exponential_record(0, 10e-9, 0.5e9, 0.55e9, 500e-9), 0, 500e-9, 1e-3)[0]
    down = frequency_settling(*exponential_record(0, 10e-9, 0.55e9, 0.5e9, 500e-9), 0, 500e-9, 1e-3)[0]
    assert fast < slow / 2
    assert down == pytest.approx(10e-9 * np.log(0.05 / 0.5 / 1e-3), abs=2.5e-9)


def test_no_step_settles_at_once():
    ends, freqs = exponential_record(1.0, 10e-9, 0.5e9, 0.5e9, 200e-9)
    assert frequency_settling(ends, freqs, 0, 200e-9, 1e-3)[0] == 0.0


def test_still_moving_fails():
    ends, freqs = exponential_record(0, 200e-9, 0.5e9, 0.55e9, 100e-9)
    with pytest.raises(MeasurementError):
        frequency_settling(ends, freqs, 0, 100e-9, 1e-3)


def test_short_or_garbled_record_fails():
    ends, freqs = exponential_record(0, 10e-9, 0.5e9, 0.55e9, 20e-9)
    with pytest.raises(MeasurementError):
        frequency_settling(ends, freqs, 0, 20e-9, 1e-3)
    ends, freqs = exponential_record(0, 10e-9, 0.5e9, 0.55e9, 200e-9)
    freqs[5] = np.nan
    with pytest.raises(MeasurementError):
        frequency_settling(ends, freqs, 0, 200e-9, 1e-3)
    with pytest.raises(MeasurementError):
        frequency_settling(ends[:-1], freqs, 0, 200e-9, 1e-3)


def test_cycle_frequencies_of_a_sine():
    t = np.linspace(0, 20e-9, 20001)
    ends, freqs = cycle_frequencies(t, np.sin(2 * np.pi * 0.5e9 * t + 0.3))
    assert np.allclose(freqs, 0.5e9, rtol=1e-4)
    with pytest.raises(MeasurementError):
        cycle_frequencies(t, np.ones_like(t))

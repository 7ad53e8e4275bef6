# ============================================================================
# test_divider_bench.py   Edge measurement checks for the divider bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_bench as bench  # noqa: E402


def square(time, period, delay=0.0, vdd=1.2, edge=10e-12):
    """Trapezoid clock, high for the first half of each period after delay."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


TIME = np.arange(0, 20e-9, 1e-12)


def test_crossings_known_times():
    wave = square(TIME, 2e-9, delay=0.3e-9)
    rising = bench.crossings(TIME, wave, 0.6, True)
    falling = bench.crossings(TIME, wave, 0.6, False)
    assert rising[:3] == pytest.approx([0.305e-9, 2.305e-9, 4.305e-9], abs=1e-13)
    assert falling[:2] == pytest.approx([1.305e-9, 3.305e-9], abs=1e-13)


def test_delay_and_ratio_of_a_divide_by_two():
    clock = bench.crossings(TIME, square(TIME, 1e-9), 0.6, True)
    output = bench.crossings(TIME, square(TIME, 2e-9, delay=0.12e-9), 0.6, True)
    assert np.median(bench.delays_after(clock, output)) == pytest.approx(0.12e-9, abs=1e-13)
    assert bench.period_ratio(clock, output) == pytest.approx(2.0, abs=1e-3)


def test_ratio_catches_a_factor_of_two():
    clock = bench.crossings(TIME, square(TIME, 1e-9), 0.6, True)
    output = bench.crossings(TIME, square(TIME, 4e-9), 0.6, True)
    assert bench.period_ratio(clock, output) == pytest.approx(4.0, abs=1e-3)


def test_delay_uses_latest_reference_edge():
    reference = np.array([1e-9, 3e-9, 2e-9])
    reference.sort()
    edges = np.array([3.25e-9])
    assert bench.delays_after(reference, edges)[0] == pytest.approx(0.25e-9)


def test_no_reference_edge_fails():
    with pytest.raises(SystemExit):
        bench.delays_after(np.array([5e-9]), np.array([1e-9]))


def test_flat_output_fails():
    clock = bench.crossings(TIME, square(TIME, 1e-9), 0.6, True)
    flat = bench.crossings(TIME, np.zeros_like(TIME), 0.6, True)
    with pytest.raises(SystemExit):
        bench.period_ratio(clock, flat)


def test_header_without_supply_fails():
    with pytest.raises(SystemExit):
        bench.supply_of("* corner\n.temp 27\n")


def test_header_override():
    text = bench.corner_lines("tt", temp=-40, vdd=1.14)
    assert ".temp -40" in text
    assert bench.supply_of(text) == pytest.approx(1.14)

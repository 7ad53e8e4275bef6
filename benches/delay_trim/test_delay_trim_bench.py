# ============================================================================
# test_delay_trim_bench.py   Code timing checks for the trim bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay_trim_bench as bench  # noqa: E402

PERIOD = 1 / bench.FREQUENCY
VDD = 1.2


def trapezoid(time, delays):
    """Clock at 75 MHz whose edges in period k are shifted by delays[k]."""
    wave = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = index * PERIOD + delay
        wave += np.clip((time - start) / 20e-12, 0, 1)
        wave -= np.clip((time - start - PERIOD / 2) / 20e-12, 0, 1)
    return VDD * wave


def waves(codes, delay_of_code):
    periods = len(codes) * bench.HOLD
    time = np.arange(0, periods * PERIOD, 2e-12)
    shifts = [delay_of_code(codes[k // bench.HOLD]) for k in range(periods)]
    return np.column_stack([time, trapezoid(time, [0.0] * periods), trapezoid(time, shifts)])


def test_known_delays_by_code():
    codes = [0, 1, 128, 255]
    data = waves(codes, lambda code: 1e-9 + code * 10e-12)
    delays = bench.code_delays(data, VDD, codes, True)
    assert delays[0] == pytest.approx(1e-9, abs=0.1e-12)
    assert delays[255] == pytest.approx(3.55e-9, abs=0.1e-12)
    assert delays[128] - delays[1] == pytest.approx(1.27e-9, abs=0.1e-12)


def test_falling_edges_are_timed_separately():
    codes = [0, 255]
    data = waves(codes, lambda code: 0.5e-9 + code * 4e-12)
    rise = bench.code_delays(data, VDD, codes, True)
    fall = bench.code_delays(data, VDD, codes, False)
    assert rise[255] == pytest.approx(fall[255], abs=0.1e-12)
    assert rise[255] - rise[0] == pytest.approx(1.02e-9, abs=0.1e-12)


def test_missing_output_fails():
    codes = [0, 1]
    data = waves(codes, lambda code: 1e-9)
    data[:, 2] = 0.0
    with pytest.raises(SystemExit):
        bench.code_delays(data, VDD, codes, True)


def test_code_sources_switch_between_holds():
    text = bench.code_sources([0, 1], PERIOD, VDD)
    bit0 = next(line for line in text.splitlines() if line.startswith("vtrim0 "))
    values = [float(word) for word in bit0.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0 and levels[-1] == VDD
    switch = times[levels.index(VDD)]
    assert switch == pytest.approx(bench.HOLD * PERIOD - 0.1 * PERIOD + 50e-12, rel=1e-3)

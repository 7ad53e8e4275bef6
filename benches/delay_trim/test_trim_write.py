# ============================================================================
# test_trim_write.py   Edge counts and write timing of the trim-write bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_write as bench  # noqa: E402

PERIOD = 1 / bench.FREQUENCY
VDD = 1.2
STEP = 2e-12


def pulses(time, starts, width):
    """Rail-to-rail pulses with 20 ps edges, one at each start."""
    wave = np.zeros_like(time)
    for start in starts:
        wave += np.clip((time - start) / 20e-12, 0, 1)
        wave -= np.clip((time - start - width) / 20e-12, 0, 1)
    return VDD * wave


def waves(delays, writes, extra=(), missing=()):
    """div_ref, strobe, clk_det and one trim bit for given strobe delays."""
    periods = len(delays)
    time = np.arange(0, (periods + 0.5) * PERIOD, STEP)
    references = np.arange(periods) * PERIOD + 1e-9
    strobes = [reference + delay for index, (reference, delay) in
               enumerate(zip(references, delays)) if index not in missing]
    strobes += list(extra)
    div_ref = pulses(time, references, PERIOD / 2)
    strobe = pulses(time, strobes, 0.3e-9 if extra else PERIOD / 2)
    clk_det = pulses(time, [start + PERIOD / 2 + 0.1e-9 for start in strobes], 1e-9)
    trim = np.zeros_like(time)
    level = 0.0
    for index in range(periods):
        if index in writes:
            level = VDD - level
        start = references[index] - PERIOD / 2 + 0.2e-9
        trim = np.where(time > start, level, trim) if index in writes else trim
    return time, div_ref, strobe, clk_det, [trim]


def test_settled_writes_pass_with_known_shift():
    delays = [1.0e-9] * 4 + [1.5e-9 + 3e-12, 1.5e-9, 1.5e-9] + [1.0e-9 - 2e-12, 1.0e-9, 1.0e-9]
    time, div_ref, strobe, clk_det, trims = waves(delays, writes={4, 7})
    counts, written, late, early = bench.check(time, div_ref, strobe, clk_det, trims, VDD, 0)
    assert counts == {"div_ref": 10, "strobe": 10, "clk_det": 10}
    assert written == 2
    assert late == pytest.approx(3e-12, abs=0.2e-12)
    assert early == pytest.approx(-2e-12, abs=0.2e-12)


def test_late_and_early_are_taken_in_either_order():
    delays = [1.0e-9] * 4 + [1.5e-9 - 4e-12, 1.5e-9, 1.5e-9] + [1.0e-9 + 6e-12, 1.0e-9, 1.0e-9]
    time, div_ref, strobe, clk_det, trims = waves(delays, writes={4, 7})
    _, _, late, early = bench.check(time, div_ref, strobe, clk_det, trims, VDD, 0)
    assert late == pytest.approx(6e-12, abs=0.2e-12)
    assert early == pytest.approx(-4e-12, abs=0.2e-12)


def test_extra_strobe_edge_fails():
    delays = [1.0e-9] * 8
    time, div_ref, strobe, clk_det, trims = waves(delays, writes={4},
                                                  extra=[4 * PERIOD + 1e-9 + 3e-9])
    with pytest.raises(SystemExit, match="one each expected"):
        bench.check(time, div_ref, strobe, clk_det, trims, VDD, 0)


def test_missing_strobe_edge_fails():
    delays = [1.0e-9] * 8
    time, div_ref, strobe, clk_det, trims = waves(delays, writes={4}, missing={5})
    with pytest.raises(SystemExit, match="one each expected"):
        bench.check(time, div_ref, strobe, clk_det, trims, VDD, 0)


def test_no_write_fails():
    delays = [1.0e-9] * 6
    time, div_ref, strobe, clk_det, trims = waves(delays, writes=set())
    with pytest.raises(SystemExit, match="no trim bit changed"):
        bench.check(time, div_ref, strobe, clk_det, trims, VDD, 0)


def test_write_sequence_sets_and_clears_every_bit_in_both_halves():
    sequence = bench.writes()
    assert len(sequence) == 4 * bench.BITS
    for bit in range(bench.BITS):
        for half in bench.HALVES:
            assert (1 << bit, half) in sequence
    assert sum(1 for code, _ in sequence if code == 0) == 2 * bench.BITS


def test_late_edge_inside_the_hold_counts():
    delays = [1.0e-9] * 4 + [1.5e-9, 1.5e-9 + 7e-12, 1.5e-9, 1.5e-9]
    time, div_ref, strobe, clk_det, trims = waves(delays, writes={4})
    _, written, late, early = bench.check(time, div_ref, strobe, clk_det, trims, VDD, 0)
    assert written == 1
    assert late == pytest.approx(7e-12, abs=0.2e-12)
    assert early == pytest.approx(0.0, abs=0.2e-12)

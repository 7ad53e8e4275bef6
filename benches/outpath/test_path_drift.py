# ============================================================================
# test_path_drift.py   Stage timing of the path drift bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import path_drift as bench  # noqa: E402
from sunquad.waveform import Waveforms  # noqa: E402

PERIOD = 1.0e-9
STEP = 1e-12


def square(time, delay, inverted=False, low=0.0, high=1.2):
    """Square wave with 20 ps edges, rising at delay plus whole periods."""
    phase = np.mod(time - delay, PERIOD)
    ramp = np.clip(phase / 20e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 20e-12, 0, 1)
    wave = low + (high - low) * ramp
    return high + low - wave if inverted else wave


def waves(columns):
    time = np.arange(0, 6 * PERIOD, STEP)
    names = tuple(columns)
    values = np.column_stack([time] + [columns[name](time) for name in names])
    return Waveforms(Path("synthetic"), "time", names, values)


def test_stage_delays_follow_the_chain():
    chain = [("start", "a", "rising"), ("first", "b", None), ("second", "c", "rising")]
    wave = waves({"v(a)": lambda t: square(t, 0.1e-9),
                  "v(b)": lambda t: square(t, 0.13e-9, inverted=True, low=0.3, high=0.9),
                  "v(c)": lambda t: square(t, 0.18e-9)})
    delays = bench.chain_delays(wave, chain, 0.0, "synthetic")
    assert delays["first"] == pytest.approx(30e-12, abs=0.5e-12)
    assert delays["second"] == pytest.approx(50e-12, abs=0.5e-12)


def test_stage_order_is_kept_for_unequal_delays():
    chain = [("start", "a", "rising"), ("first", "b", "rising"), ("second", "c", "rising")]
    wave = waves({"v(a)": lambda t: square(t, 0.1e-9),
                  "v(b)": lambda t: square(t, 0.17e-9),
                  "v(c)": lambda t: square(t, 0.18e-9)})
    delays = bench.chain_delays(wave, chain, 0.0, "synthetic")
    assert delays["first"] == pytest.approx(70e-12, abs=0.5e-12)
    assert delays["second"] == pytest.approx(10e-12, abs=0.5e-12)


def test_differential_node_is_timed_at_zero():
    chain = [("start", ("p", "n"), "rising"), ("out", "c", "rising")]
    wave = waves({"v(p)": lambda t: square(t, 0.1e-9, low=0.9, high=1.2),
                  "v(n)": lambda t: square(t, 0.1e-9, inverted=True, low=0.9, high=1.2),
                  "v(c)": lambda t: square(t, 0.35e-9)})
    delays = bench.chain_delays(wave, chain, 0.0, "synthetic")
    assert delays["out"] == pytest.approx(250e-12, abs=0.5e-12)


def test_silent_stage_fails():
    chain = [("start", "a", "rising"), ("out", "c", "rising")]
    wave = waves({"v(a)": lambda t: square(t, 0.1e-9), "v(c)": lambda t: 0.0 * t})
    with pytest.raises(bench.blocks.BenchError, match="no edge of start"):
        bench.chain_delays(wave, chain, 0.0, "synthetic")


def test_missing_internal_nodes_are_skipped(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt delay_trim in out vdd vss\nXM1 xc in vdd vdd p\n.ends\n"
                       ".subckt quad_converter osc_ip tap_i vdd vss\nXM2 tapb_ip osc_ip vss vss n\n.ends\n")
    kept = [name for name, _, _ in bench.present(netlist, bench.TRIM_CHAIN)]
    assert "trim node c" in kept and "trim node d" not in kept
    assert kept[0] == "div16" and kept[-1] == "detector clock"
    taps = [name for name, _, _ in bench.present(netlist, bench.TAP_CHAIN)]
    assert "tap inverter" in taps and "tap node" not in taps and "converter pair" not in taps

# ============================================================================
# test_injection.py   Sources of the chained runs
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection   # noqa: E402

F_REF = 1.2e9


def points(source):
    body = source.split("pwl(", 1)[1].replace("\n+", " ").replace(")", " ")
    return np.array([float(x) for x in body.split()]).reshape(-1, 2)


def test_fresh_clock_starts_at_the_common_mode_and_ends_high():
    stop = 3.25 / F_REF
    wave = points(injection.clock_source("v", "n", F_REF, 0.0, stop, False))
    assert wave[0, 1] == pytest.approx(0.6)
    assert np.interp(stop, wave[:, 0], wave[:, 1]) == pytest.approx(0.7)


def test_chained_clock_continues_the_phase():
    # a run from a quarter cycle falls half a cycle before its first rising edge
    wave = points(injection.clock_source("v", "n", F_REF, 0.25, 4 / F_REF, False))
    assert wave[0, 1] == pytest.approx(0.7)
    rising = [t for (t, v), (_, before) in zip(wave[1:], wave[:-1]) if v > before]
    assert rising[0] == pytest.approx(0.75 / F_REF + 0.5 * injection.loop.EDGE / 0.6)
    assert np.interp(4 / F_REF, wave[:, 0], wave[:, 1]) == pytest.approx(0.7)


def test_clock_shifted_into_the_low_half_steps_down_first():
    wave = points(injection.clock_source("v", "n", F_REF, 0.75, 2.5 / F_REF, False))
    assert wave[0, 1] == pytest.approx(0.7)
    assert wave[1, 1] == pytest.approx(0.5)
    rising = [t for (t, v), (_, before) in zip(wave[1:], wave[:-1]) if v > before]
    assert rising[0] == pytest.approx(0.25 / F_REF + 0.5 * injection.loop.EDGE / 0.6)
    assert np.all(np.diff(wave[:, 0]) > 0)


def test_inverted_pin_mirrors_the_other():
    p = points(injection.clock_source("v", "n", F_REF, 0.25, 2 / F_REF, False))
    n = points(injection.clock_source("v", "n", F_REF, 0.25, 2 / F_REF, True))
    assert np.allclose(p[:, 0], n[:, 0])
    assert np.allclose(p[:, 1] + n[:, 1], 1.2)


def test_step_source_holds_or_ramps():
    assert injection.step_source("v", "n", 1.2, 1.2) == "v n 0 1.2"
    ramp = points(injection.step_source("v", "n", 0.0, 1.2))
    assert ramp[:2].tolist() == [[0.0, 0.0], [injection.CODE_RAMP, 1.2]]


class FakeChain:
    """Locks between two codes; a runaway is folded if it follows a lock
    no more than `reach` codes away."""

    def __init__(self, low, high, reach=20):
        self.low, self.high, self.reach = low, high, reach
        self.locked, self.code, self.trials = True, 128, []


def fake_hold(chain, code, outward, aim=None):
    from sunquad.edge_search import Verdict
    locked = chain.low <= code <= chain.high
    from_lock = chain.locked
    folded = from_lock and abs(code - chain.code) <= chain.reach
    chain.trials.append(code)
    chain.locked, chain.code = locked, code
    verdict = Verdict("locked" if locked else "outside", 0.0, 0.0, 1.0, folded, 0.0)
    return injection.Trial(code, verdict, 0.0, 20, 0.0, from_lock)


@pytest.mark.parametrize("side, inside, outside", [(1, 150, 162), (-1, 100, 88)])
def test_bracket_edge_walks_out_past_a_wide_range(monkeypatch, side, inside, outside):
    monkeypatch.setattr(injection, "hold", fake_hold)
    chain = FakeChain(60, 190)
    lock, runaway = injection.bracket_edge(chain, side, inside, outside)
    edge = chain.high if side > 0 else chain.low
    assert lock.verdict.state == "locked" and runaway.verdict.state == "outside"
    assert runaway.from_lock and runaway.verdict.folded
    assert side * (lock.code - edge) <= 0 < side * (runaway.code - edge)


@pytest.mark.parametrize("side", [1, -1])
def test_bracket_edge_steps_back_from_a_first_runaway(monkeypatch, side):
    monkeypatch.setattr(injection, "hold", fake_hold)
    chain = FakeChain(110, 146)
    chain.locked = False
    start = 150 if side > 0 else 106
    lock, runaway = injection.bracket_edge(chain, side, start, start + side * 12)
    edge = chain.high if side > 0 else chain.low
    assert side * (lock.code - edge) <= 0 < side * (runaway.code - edge)
    assert runaway.from_lock


def test_bracket_edge_halves_a_bracket_without_a_fold(monkeypatch):
    monkeypatch.setattr(injection, "hold", fake_hold)
    chain = FakeChain(60, 140, reach=10)
    first = fake_hold(chain, 100, -1)
    lock, runaway = injection.bracket_edge(chain, -1, 100, 40, first)
    assert runaway.verdict.folded or abs(runaway.code - lock.code) <= 5
    assert lock.code >= 60 > runaway.code


def test_bracket_edge_raises_a_band_step_at_the_code_end(monkeypatch):
    monkeypatch.setattr(injection, "hold", fake_hold)
    chain = FakeChain(0, 255)
    with pytest.raises(injection.BandStep):
        injection.bracket_edge(chain, 1, 230, 250)

# ============================================================================
# test_injection.py   Sources and edge search of the chained runs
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
    assert rising[0] == pytest.approx(0.75 / F_REF + 0.5 * injection.spice.EDGE / 0.6)
    assert np.interp(4 / F_REF, wave[:, 0], wave[:, 1]) == pytest.approx(0.7)


def test_clock_shifted_into_the_low_half_steps_down_first():
    wave = points(injection.clock_source("v", "n", F_REF, 0.75, 2.5 / F_REF, False))
    assert wave[0, 1] == pytest.approx(0.7)
    assert wave[1, 1] == pytest.approx(0.5)
    rising = [t for (t, v), (_, before) in zip(wave[1:], wave[:-1]) if v > before]
    assert rising[0] == pytest.approx(0.25 / F_REF + 0.5 * injection.spice.EDGE / 0.6)
    assert np.all(np.diff(wave[:, 0]) > 0)


def test_source_swing_scales_about_the_common_mode():
    wave = points(injection.clock_source("v", "n", F_REF, 0.25, 2 / F_REF, False, 1.05))
    assert wave[:, 1].max() == pytest.approx(0.6 + 0.1 * 1.05)
    assert wave[:, 1].min() == pytest.approx(0.6 - 0.1 * 1.05)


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
    """Locks between two codes. A stepped runaway shows its slowest point
    when it starts no more than reach codes from the lock before it; an
    aimed one always does."""

    def __init__(self, low, high, reach=20):
        self.low, self.high, self.reach = low, high, reach
        self.locked, self.code, self.trials, self.measured = True, 128, [], []
        self.tag = "fake"


def fake_hold(chain, code, outward, aim=None):
    from sunquad.edge_search import Verdict
    aimed = aim is not None and code == chain.code
    from_lock = chain.locked or aimed
    locked = chain.low <= code <= chain.high
    folded = aimed or (from_lock and abs(code - chain.code) <= chain.reach)
    chain.trials.append((code, aimed))
    chain.locked, chain.code = locked, code
    verdict = Verdict("locked" if locked else "outside", 0.0, 0.0, 1.0, folded and not locked,
                      0.0)
    return injection.Trial(code, verdict, 0.0, 20, 0.0, from_lock, aimed)


def fake_visit(chain, code, outward, aim, measure_first=False):
    if measure_first:
        fake_free(chain, code)
    chain.code, chain.locked = code, False
    return fake_hold(chain, code, outward, aim)


def fake_free(chain, code):
    chain.measured.append(code)
    chain.code, chain.locked = code, False
    return 0.5e9


def fake_fold(chain, runaway, side):
    return (chain.high if side > 0 else chain.low) + 0.5 * side


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(injection, "hold", fake_hold)
    monkeypatch.setattr(injection, "visit", fake_visit)
    monkeypatch.setattr(injection, "free_running", fake_free)
    monkeypatch.setattr(injection, "fold_code", fake_fold)


def lock_at(chain, code):
    chain.code, chain.locked = code, True
    return fake_hold(chain, code, 0)


def check_bracket(chain, side, lock, runaway):
    edge = chain.high if side > 0 else chain.low
    assert lock.verdict.state == "locked" and runaway.verdict.state == "outside"
    assert runaway.verdict.folded
    assert side * (lock.code - edge) <= 0 < side * (runaway.code - edge)


@pytest.mark.parametrize("side", [1, -1])
def test_an_aimed_runaway_beyond_the_edge_ends_the_search(fake, side):
    chain = FakeChain(80, 170)
    inside = lock_at(chain, 160 if side > 0 else 90)
    lock, runaway = injection.bracket_edge(chain, side, inside, 180 if side > 0 else 70)
    check_bracket(chain, side, lock, runaway)
    assert lock is inside and runaway.aimed
    assert chain.measured == [runaway.code]


@pytest.mark.parametrize("side", [1, -1])
def test_a_runaway_far_beyond_its_edge_is_run_again_closer(fake, side):
    chain = FakeChain(80, 170)
    inside = lock_at(chain, 160 if side > 0 else 90)
    far = 200 if side > 0 else 50
    lock, runaway = injection.bracket_edge(chain, side, inside, far)
    check_bracket(chain, side, lock, runaway)
    edge = chain.high if side > 0 else chain.low
    assert runaway.code == edge + side * injection.RUNAWAY_CODES
    assert chain.measured == [far, runaway.code]


@pytest.mark.parametrize("side", [1, -1])
def test_the_walk_goes_on_past_a_wide_range(fake, side):
    chain = FakeChain(40, 215)
    inside = lock_at(chain, 160 if side > 0 else 90)
    lock, runaway = injection.bracket_edge(chain, side, inside, 176 if side > 0 else 74)
    check_bracket(chain, side, lock, runaway)
    assert abs(runaway.code - lock.code) == injection.RUNAWAY_CODES


def test_a_stepped_runaway_is_run_again_from_an_aimed_start(fake):
    chain = FakeChain(60, 140, reach=10)
    pull_in = lock_at(chain, 128)
    stepped = fake_hold(chain, 100, 1)
    assert stepped.verdict.state == "locked"
    stepped = fake_hold(chain, 150, 1)
    assert not stepped.aimed
    lock, runaway = injection.bracket_edge(chain, 1, pull_in, None, stepped, fresh=True)
    check_bracket(chain, 1, lock, runaway)
    assert runaway.aimed and runaway.code == 150
    assert lock is not pull_in and 128 < lock.code <= 140


def test_a_runaway_where_a_lock_was_expected_halves_towards_the_lock(fake):
    chain = FakeChain(60, 170)
    inside = lock_at(chain, 100)
    first = injection.visit(chain, 190, 1, 0.0)
    lock, runaway = injection.bracket_edge(chain, 1, inside, None, first, fresh=True)
    check_bracket(chain, 1, lock, runaway)
    assert lock.code > inside.code


def test_bracket_edge_raises_a_band_step_at_the_code_end(fake):
    chain = FakeChain(0, 255)
    inside = lock_at(chain, 230)
    with pytest.raises(injection.BandStep):
        injection.bracket_edge(chain, 1, inside, 246)


def test_a_lock_after_a_runaway_from_the_same_code_fails_the_bench(fake):
    chain = FakeChain(60, 140)
    inside = lock_at(chain, 120)
    stepped = fake_hold(chain, 150, 1)
    chain.high = 160
    with pytest.raises(injection.BenchError, match="locks from an aimed start"):
        injection.bracket_edge(chain, 1, inside, None, stepped)


def test_the_process_comes_from_the_header():
    assert injection.process_of(".lib /kit/cornerMOSlv.lib mos_ff\n") == "ff"
    assert injection.process_of("* no models\n") == "tt"


def test_the_first_band_follows_the_process():
    assert injection.BandGuess("tt").band(0.5e9) == 15
    assert injection.BandGuess("ff").band(0.5e9) == 6
    assert injection.BandGuess("ss").band(0.5e9) == 23

# ============================================================================
# test_edge_search.py   Chained-run state, lock decisions and code edges
# ============================================================================

import numpy as np
import pytest

from sunquad import edge_search
from sunquad.edge_search import CodeEdge
from sunquad.measure import MeasurementError

HALF_RANGE = 0.02      # relative, of the second harmonic against the clock


def adler_run(detuning, start_deg, cycles, half_range=HALF_RANGE, substeps=50):
    """Output phase at each reference cycle of Adler's equation.

    d psi / d cycle = 2 pi (detuning - half_range sin psi), with psi the
    second harmonic's phase; the record is psi / 2 in degrees.
    """
    psi = np.radians(2.0 * start_deg)
    record = []
    for _ in range(cycles):
        record.append(np.degrees(psi) / 2.0)
        for _ in range(substeps):
            psi += 2 * np.pi * (detuning - half_range * np.sin(psi)) / substeps
    return np.array(record)


def lock_point(detuning, half_range=HALF_RANGE):
    return np.degrees(np.arcsin(detuning / half_range)) / 2.0


# ----------------------------------------------------------------------------
# Final state of a run
# ----------------------------------------------------------------------------

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_final_state_takes_the_last_point_and_leaves_internal_nodes(tmp_path):
    names = ["time", "v(a)", "v(xb.c)", "v(n.xm1.n#gp)", "i(vdd)"]
    write_raw(tmp_path / "s.raw", names, [[0.0, 0.1, 0.2, 0.3, 0.4],
                                          [1e-9, 0.5, 0.7, 0.9, 1.1]])
    end, state = edge_search.final_state(tmp_path / "s.raw")
    assert end == 1e-9
    assert state == {"a": 0.5, "xb.c": 0.7}


def test_final_state_fails_on_a_file_cut_short(tmp_path):
    write_raw(tmp_path / "s.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.5]], points=3)
    with pytest.raises(MeasurementError, match="cut short"):
        edge_search.final_state(tmp_path / "s.raw")


def test_final_state_fails_on_text_and_on_a_missing_file(tmp_path):
    (tmp_path / "t.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(MeasurementError, match="binary"):
        edge_search.final_state(tmp_path / "t.raw")
    with pytest.raises(MeasurementError, match="no such"):
        edge_search.final_state(tmp_path / "none.raw")


# ----------------------------------------------------------------------------
# Phase records and decisions
# ----------------------------------------------------------------------------

def test_join_phase_removes_the_half_turn_of_a_new_run():
    joined = edge_search.join_phase(95.0, np.array([-84.0, -83.0]))
    assert joined == pytest.approx([96.0, 97.0])
    assert edge_search.join_phase(95.0, np.array([94.0, 93.0])) == pytest.approx([94.0, 93.0])


def test_rate_is_degrees_a_cycle():
    assert edge_search.rate(np.arange(10) * 0.25, 6) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        edge_search.rate(np.arange(3.0), 4)


def test_a_step_inside_the_edge_locks():
    start = lock_point(0.016)
    record = adler_run(0.019, start, 120)
    verdict = edge_search.judge_trial(record, 0, +1)
    assert verdict.state == "locked"
    assert record[-1] == pytest.approx(lock_point(0.019), abs=0.5)


def test_a_step_outside_the_edge_runs_away_before_a_whole_slip():
    start = lock_point(0.019)
    record = adler_run(0.021, start, 200)
    for end in range(20, 201):
        verdict = edge_search.judge_trial(record[:end], 0, +1)
        if verdict.state != "open":
            break
    assert verdict.state == "outside"
    assert verdict.moved < edge_search.FULL_SLIP
    # the whole slip would take one beat, 1 / sqrt(0.021^2 - 0.02^2) cycles
    assert end < 1 / np.sqrt(0.021 ** 2 - HALF_RANGE ** 2)


def test_runaway_needs_the_outward_sense():
    record = adler_run(0.021, lock_point(0.019), 60)
    assert edge_search.judge_trial(record, 0, -1).state == "open"


def test_a_lower_edge_runs_away_downwards():
    record = adler_run(-0.021, lock_point(-0.019), 200)
    states = [edge_search.judge_trial(record[:end], 0, -1).state for end in range(20, 201)]
    assert "outside" in states
    assert "locked" not in states


def test_a_run_still_moving_is_open():
    record = adler_run(0.019, lock_point(0.0), 12)
    assert edge_search.judge_trial(record, 0, +1).state == "open"


def test_judge_trial_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        edge_search.judge_trial([], 0, 1)
    with pytest.raises(MeasurementError):
        edge_search.judge_trial(np.zeros(20), 0, 2)
    with pytest.raises(MeasurementError):
        edge_search.judge_trial(np.zeros(20), 30, 1)


# ----------------------------------------------------------------------------
# Edges, sides and centring
# ----------------------------------------------------------------------------

def test_code_edge_upper_and_lower():
    assert edge_search.code_edge([(170, True), (176, False)], 150) == CodeEdge(170, 176)
    assert edge_search.code_edge([(66, False), (72, True)], 100) == CodeEdge(72, 66)
    assert edge_search.code_edge([(66, False)], 70) == CodeEdge(70, 66)


def test_code_edge_fails_without_a_runaway_or_out_of_order():
    with pytest.raises(MeasurementError, match="no trial"):
        edge_search.code_edge([(170, True)], 150)
    with pytest.raises(MeasurementError, match="beyond"):
        edge_search.code_edge([(170, False), (176, True)], 150)
    with pytest.raises(MeasurementError, match="far side"):
        edge_search.code_edge([(170, True), (140, False)], 150)


def test_fold_detuning_upper_and_lower():
    # 1 GHz clock, free-running 0.512 GHz beyond the upper edge: +2.4 %, and
    # 0.9 deg a cycle at the slowest puts the edge 0.5 % inside, at +1.9 %
    assert edge_search.fold_detuning(1.0e9, 0.512e9, 0.9, 1) == pytest.approx(0.019)
    assert edge_search.fold_detuning(1.0e9, 0.488e9, 0.9, -1) == pytest.approx(-0.019)


def test_fold_detuning_fails_when_the_edge_falls_past_half_the_clock():
    with pytest.raises(MeasurementError, match="wrong side"):
        edge_search.fold_detuning(1.0e9, 0.502e9, 0.9, 1)
    with pytest.raises(MeasurementError):
        edge_search.fold_detuning(1.0e9, 0.512e9, -0.9, 1)
    with pytest.raises(MeasurementError):
        edge_search.fold_detuning(1.0e9, 0.512e9, 0.9, 0)


def tuning(code, step=0.0006):
    return 0.5e9 * (1 + step * (code - 128))


@pytest.mark.parametrize("wide", ["above", "below"])
def test_fold_sides_known_answer_in_both_orders(wide):
    edges = [-0.016, 0.021] if wide == "above" else [-0.021, 0.016]
    codes = [90, 170]
    sides = edge_search.fold_sides(1.0e9, edges, codes, [tuning(c) for c in codes])
    assert sides.step == pytest.approx(0.0006)
    assert (sides.above, sides.below) == pytest.approx(
        (2.1, 1.6) if wide == "above" else (1.6, 2.1))
    # the edges sit at 128 + edge / step: 101.3 and 163.0 above, 93.0 and 154.7 below
    expected = (102, 163) if wide == "above" else (93, 154)
    assert (sides.low_code, sides.high_code) == expected


def test_fold_sides_fails_on_one_sided_edges_or_one_code():
    codes = [90, 170]
    frequencies = [tuning(c) for c in codes]
    with pytest.raises(MeasurementError, match="one side"):
        edge_search.fold_sides(1.0e9, [0.01, 0.02], codes, frequencies)
    with pytest.raises(MeasurementError, match="one code"):
        edge_search.fold_sides(1.0e9, [-0.02, 0.02], [90, 90], frequencies)
    with pytest.raises(MeasurementError):
        edge_search.fold_sides(1.0e9, [-0.02, 0.02], codes, frequencies[:1])


def test_a_fast_decay_locks_early_and_adds_the_rest():
    start = lock_point(0.004)
    record = adler_run(0.008, start, 40)
    final = lock_point(0.008)
    for end in range(20, 41):
        verdict = edge_search.judge_trial(record[:end], 0, +1)
        if verdict.state != "open":
            break
    assert verdict.state == "locked"
    assert abs(record[end - 1] - final) > 0.2
    assert verdict.final == pytest.approx(final, abs=0.2)


def test_a_slow_runaway_is_never_taken_for_a_lock():
    # 5.5 % of the half-range beyond the edge the slowest rate is 0.2 deg a cycle
    record = adler_run(0.0211, lock_point(0.019), 300)
    states = [edge_search.judge_trial(record[:end], 0, +1).state for end in range(20, 301)]
    assert "locked" not in states
    assert "outside" in states


def test_a_runaway_is_called_once_its_rate_has_risen_past_the_slowest():
    record = adler_run(0.026, lock_point(0.01), 120)
    for end in range(12, 121):
        verdict = edge_search.judge_trial(record[:end], 0, +1)
        if verdict.state != "open":
            break
    assert verdict.state == "outside" and verdict.folded
    assert verdict.rate >= edge_search.RISE * verdict.slowest
    # the slowest rate gives the edge, 180 (detuning - half-range) deg a cycle
    assert verdict.slowest == pytest.approx(180 * (0.026 - HALF_RANGE), rel=0.02)


@pytest.mark.parametrize("detuning", [0.004, 0.012, 0.0195])
def test_an_aimed_start_inwards_of_the_lock_point_only_locks(detuning):
    record = adler_run(detuning, lock_point(detuning) - 8.0, 200)
    states = [edge_search.judge_trial(record[:end], 0, +1).state for end in range(12, 201)]
    assert "outside" not in states
    assert "locked" in states

# ============================================================================
# test_start_state.py   Node record and start lines on written cases
# ============================================================================

from pathlib import Path

import pytest

from sunquad.measure import MeasurementError
from sunquad.start_state import NodeRecord, start_lines

CASES = Path(__file__).parent / "cases"


def test_repeated_scale_branch_currents_and_model_nodes_are_dropped():
    record = NodeRecord(CASES / "start_state_all.txt")
    assert list(record.nodes) == ["osc_ip", "osc_in", "xilo.tail_i"]
    assert record["XILO.TAIL_I"][-1] == pytest.approx(0.36)


def test_state_is_interpolated_between_samples():
    state = NodeRecord(CASES / "start_state_all.txt").at(0.5e-10)
    assert state["osc_ip"] == pytest.approx(0.9)
    assert state["osc_in"] == pytest.approx(0.3)
    assert state["xilo.tail_i"] == pytest.approx(0.31)

    state = NodeRecord(CASES / "start_state_all.txt").at(1.5e-10)
    assert state["osc_ip"] == pytest.approx(0.7)
    assert state["xilo.tail_i"] == pytest.approx(0.34)


def test_instant_outside_the_record_fails():
    record = NodeRecord(CASES / "start_state_all.txt")
    with pytest.raises(MeasurementError):
        record.at(3e-10)
    with pytest.raises(MeasurementError):
        record.at(-1e-12)


def test_held_nodes_go_to_ic_and_the_rest_to_nodeset():
    state = {"osc_ip": 0.9, "osc_in": 0.3, "v_band": 0.36}
    lines = start_lines(state, ("osc_in", "osc_ip")).splitlines()
    assert lines[0] == ".ic v(osc_ip)=0.9 v(osc_in)=0.3"
    assert lines[1:] == [".nodeset v(v_band)=0.36"]


def test_held_node_without_a_value_fails():
    with pytest.raises(MeasurementError, match="xilo.si_p"):
        start_lines({"osc_ip": 0.9}, ("osc_ip", "xilo.si_p"))


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        NodeRecord(tmp_path / "none.txt")
    with pytest.raises(MeasurementError, match="not finite"):
        NodeRecord(CASES / "start_state_garbled.txt")

    short = tmp_path / "short.txt"
    short.write_text(" time osc_ip\n 0 1\n")
    with pytest.raises(MeasurementError):
        NodeRecord(short)

    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" time osc_ip\n 0 1\n 1e-10 0.5 0.2\n 2e-10 0.1\n")
    with pytest.raises(MeasurementError, match="line 3"):
        NodeRecord(ragged)

    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" time osc_ip\n 0 1\n 2e-10 0.5\n 1e-10 0.1\n")
    with pytest.raises(MeasurementError, match="time does not rise"):
        NodeRecord(backwards)

    scale = tmp_path / "scale.txt"
    scale.write_text(" frequency osc_ip\n 0 1\n 1 0.5\n 2 0.1\n")
    with pytest.raises(MeasurementError, match="time"):
        NodeRecord(scale)

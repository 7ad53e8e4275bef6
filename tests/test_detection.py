# ============================================================================
# test_detection.py   Snapshot, placement, count window and edge log
# ============================================================================

import numpy as np
import pytest

from sunquad import detection
from sunquad.measure import MeasurementError


# ----------------------------------------------------------------------------
# Snapshot
# ----------------------------------------------------------------------------

def raw_text(points, names=("time", "v(xilo.osc)", "tap_i", "xilo.m1#dbody", "i(vdd)")):
    lines = ["Title: snapshot test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_last_point_takes_the_last_row(tmp_path):
    path = tmp_path / "snapshot.raw"
    path.write_text(raw_text([(1.0e-9, 0.2, 1.1, 5.0, -1e-3), (1.1e-9, 0.3, 0.9, 5.0, -2e-3)]))
    time, voltages = detection.last_point(path)
    assert time == pytest.approx(1.1e-9)
    assert voltages == pytest.approx({"xilo.osc": 0.3, "tap_i": 0.9})


def test_last_point_refuses_a_file_cut_short(tmp_path):
    path = tmp_path / "snapshot.raw"
    text = raw_text([(1.0e-9, 0.2, 1.1, 5.0, -1e-3), (1.1e-9, 0.3, 0.9, 5.0, -2e-3)])
    path.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasurementError):
        detection.last_point(path)


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Points: 1\n",
                                  raw_text([(1e-9, 0.2, 1.1, 5.0, 1.0)]).replace("1.1", "x")])
def test_last_point_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "snapshot.raw"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        detection.last_point(path)


def test_last_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        detection.last_point(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("early, late, placed_early", [
    (30.0, 120.0, 45.0),
    (10.0, 80.0, 55.0),
    (150.0, 250.0, 40.0),
    (120.0, 30.0, 45.0),
])
def test_centring_shift_puts_the_pair_about_90_deg(early, late, placed_early):
    shift = detection.centring_shift(early, late)
    assert 0.0 <= shift < 180.0
    spread = (late - early) % 180.0
    assert (early + shift) % 180.0 == pytest.approx(placed_early)
    assert (late + shift) % 180.0 == pytest.approx(placed_early + spread)


@pytest.mark.parametrize("early, late", [(30.0, 50.0), (30.0, 190.0), (30.0, "late")])
def test_centring_shift_refuses_a_bad_spread(early, late):
    with pytest.raises(MeasurementError):
        detection.centring_shift(early, late)


# ----------------------------------------------------------------------------
# Count window
# ----------------------------------------------------------------------------

def test_count_window_holds_the_detections():
    start, stop = detection.count_window(100e-9, 13.3e-9, 10)
    assert start == pytest.approx(93.35e-9)
    assert stop - start == pytest.approx(133e-9)


@pytest.mark.parametrize("first, period, count", [(1e-9, 0.0, 10), (1e-9, 1e-9, 0),
                                                  (None, 1e-9, 10)])
def test_count_window_refuses_bad_input(first, period, count):
    with pytest.raises(MeasurementError):
        detection.count_window(first, period, count)


# ----------------------------------------------------------------------------
# Edge log
# ----------------------------------------------------------------------------

def test_read_edges_returns_seconds_by_name(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("ref 1.000\ntap 1.250\nref 1.833\nstrobe 2.000\ntap 2.917\n"
                    "ref 2.667\nstrobe 15.333\n")
    edges = detection.read_edges(path, ("ref", "tap"))
    assert edges["ref"] == pytest.approx(np.array([1.0, 1.833, 2.667]) * 1e-9)
    assert edges["tap"] == pytest.approx(np.array([1.25, 2.917]) * 1e-9)
    assert set(edges) == {"ref", "tap"}


@pytest.mark.parametrize("text", [
    "ref 1.0\nref 2.0\ntap 1.5\n",
    "ref 1.0\nref 2.0\ntap 1.5\ntap 3.0 extra\n",
    "ref 1.0\nref 0.5\ntap 1.5\ntap 3.0\n",
    "ref 1.0\nref nan\ntap 1.5\ntap 3.0\n",
    "ref 1.0\nref 2.0\ntap 1.5\ntap fast\n",
])
def test_read_edges_refuses_garbled_logs(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        detection.read_edges(path, ("ref", "tap"))


def test_read_edges_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError):
        detection.read_edges(tmp_path / "edges.txt", ("ref",))

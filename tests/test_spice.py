# ============================================================================
# test_spice.py   Corners, run folders and deck pieces of the benches
# ============================================================================

import pytest

from sunquad import spice
from sunquad.spice import BenchError

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


@pytest.fixture
def by_hand(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def test_code_sources_drive_each_bit():
    lines = spice.code_sources("band", 5, 0b10110, 1.2).splitlines()
    assert lines == ["vband0 band0 0 0", "vband1 band1 0 1.2", "vband2 band2 0 1.2",
                     "vband3 band3 0 0", "vband4 band4 0 1.2"]


def test_includes_put_the_standard_cells_last():
    lines = spice.includes("h.spice", "n.spice", ["spice/div16.spice"]).splitlines()
    assert lines[:2] == [".include h.spice", ".include n.spice"]
    assert lines[2].endswith("spice/div16.spice")
    assert lines[3] == f".include {spice.STDCELLS}"


def test_operating_point_reads_an_ascii_raw_file(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n"
                   "\t1\tv(b)\tvoltage\nValues:\n 0\t0.5\n\t1.25e-1\n")
    assert spice.operating_point(raw) == {"v(a)": 0.5, "v(b)": 0.125}


def test_operating_point_refuses_other_files(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("binary\n")
    with pytest.raises(BenchError):
        spice.operating_point(raw)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_supply_voltage_from_the_header():
    assert spice.supply_voltage("* tt\n.temp 27\n.param vdd=1.08\n") == 1.08
    with pytest.raises(BenchError):
        spice.supply_voltage("* tt\n.temp 27\n")


def test_corner_header_replaces_temperature_and_supply(by_hand):
    text = spice.corner_header("tt", temp=125, vdd=1.14)
    assert ".temp 125" in text.splitlines()
    assert ".param vdd=1.14" in text.splitlines()


def test_corner_setup_by_hand_writes_header_and_netlist(by_hand, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "receiver.spice").write_text(".subckt receiver a\n.ends\n")
    corner, run, header, netlist, vdd = spice.corner_setup(
        "tt", tmp_path / "run", ["receiver"], cell_folder=cells)
    assert corner == "tt" and run == tmp_path / "run"
    assert (run / ".spiceinit").exists()
    assert header.read_text() == spice.corner_header("tt")
    assert netlist.read_text() == ".subckt receiver a\n.ends\n"
    assert vdd == spice.supply_voltage(header.read_text())


def test_corner_setup_takes_what_signoff_names(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "signoff"), ("SIGNOFF_VDD", "1.08"),
                        ("SIGNOFF_CORNER", "ss")):
        monkeypatch.setenv(name, str(value))
    corner, run, used_header, used_netlist, vdd = spice.corner_setup("tt", tmp_path / "run")
    assert (corner, run, used_header, used_netlist, vdd) == (
        "ss", tmp_path / "signoff", header, netlist, 1.08)


def test_leaf_netlists_name_a_missing_cell(by_hand):
    with pytest.raises(BenchError, match="no_such_cell"):
        spice.leaf_netlists(["no_such_cell"])


def test_bench_error_stops_like_system_exit_and_is_caught_as_runtime_error():
    with pytest.raises(RuntimeError):
        raise BenchError("x")
    with pytest.raises(SystemExit):
        raise BenchError("x")

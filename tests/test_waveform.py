# ============================================================================
# test_waveform.py   Reading ngspice wrdata files, good and garbled
# ============================================================================

import shutil
import subprocess

import pytest

from sunquad import measure
from sunquad.waveform import WaveformError, read_wrdata

# Layout of ngspice 45 with wr_singlescale and wr_vecnames: padded columns,
# a leading space and trailing blanks.
GOOD = """\
 time            v(out_i_p)      v(out_i_n)     
 0.00000000e+00  1.20000000e+00  0.00000000e+00 
 1.00000000e-11  1.10000000e+00  1.00000000e-01 
 2.50000000e-11  6.00000000e-01  6.00000000e-01 
 4.00000000e-11  1.00000000e-01  1.10000000e+00 
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------

def test_reads_names_and_columns(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))

    assert waves.scale == "time"
    assert waves.names == ("v(out_i_p)", "v(out_i_n)")
    assert waves.time == pytest.approx([0.0, 10e-12, 25e-12, 40e-12], abs=0)
    assert waves["v(out_i_p)"] == pytest.approx([1.2, 1.1, 0.6, 0.1], abs=0)
    assert waves["V(OUT_I_N)"] == pytest.approx([0.0, 0.1, 0.6, 1.1], abs=0)
    assert waves["TIME"] == pytest.approx(waves.time, abs=0)


def test_unknown_vector_lists_the_names(tmp_path):
    waves = read_wrdata(write(tmp_path, GOOD))

    with pytest.raises(WaveformError, match=r"no vector 'v\(out_q_p\)'.*v\(out_i_p\), v\(out_i_n\)"):
        waves["v(out_q_p)"]


def test_hierarchical_names(tmp_path):
    text = (" time  v(strobe)  v(xdut.hold_i)  i(vdet)\n"
            " 0.0  0.0  1.2  -1e-5\n"
            " 5e-12  0.6  1.1  -2e-5\n")
    waves = read_wrdata(write(tmp_path, text))
    assert waves["v(xdut.hold_i)"] == pytest.approx([1.2, 1.1], abs=0)
    assert waves["i(vdet)"] == pytest.approx([-1e-5, -2e-5], abs=0)


def test_blank_lines_are_skipped(tmp_path):
    waves = read_wrdata(write(tmp_path, "\n" + GOOD + "\n\n"))
    assert waves.values.shape == (4, 3)


def test_reads_an_ngspice_run(tmp_path):
    """Two 600 MHz pulses of 47 % duty, Q a quarter period after I."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    period = 1 / 0.6e9
    width = 0.47 * period - 30e-12
    deck = tmp_path / "pulse.cir"
    deck.write_text(f"""quadrature pulses read back through wrdata
vi clk_i 0 pulse(0 1.2 0.1n 30p 30p {width:.9e} {period:.9e})
vq clk_q 0 pulse(0 1.2 {0.1e-9 + period / 4:.9e} 30p 30p {width:.9e} {period:.9e})
ri clk_i 0 1k
rq clk_q 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 12n
wrdata {tmp_path / 'pulse.txt'} v(clk_i) v(clk_q)
quit
.endc
.end
""")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)

    waves = read_wrdata(tmp_path / "pulse.txt")
    time, clock_i, clock_q = waves.time, waves["v(clk_i)"], waves["v(clk_q)"]
    assert measure.period(time, clock_i, 0.6) == pytest.approx(period, rel=1e-6)
    assert measure.duty_cycle(time, clock_i, 0.6) == pytest.approx(47.0, abs=0.01)
    assert measure.iq_order(time, clock_i, clock_q, 0.6)
    assert measure.iq_lags(time, clock_i, clock_q, 0.6) == pytest.approx(90.0, abs=0.01)


# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "  \n\n \n"], ids=["empty", "blank"])
def test_empty_file_fails(tmp_path, text):
    with pytest.raises(WaveformError, match="empty waveform file"):
        read_wrdata(write(tmp_path, text))


GARBLED = {
    "header only": (
        " time  v(a)\n",
        "0 data rows"),
    "one row": (
        " time  v(a)\n 0.0  1.0\n",
        "1 data rows"),
    "no names": (
        " 0.0  1.0\n 1e-12  1.1\n",
        "line 1 holds numbers.*wr_vecnames"),
    "scale only": (
        " time\n 0.0\n 1e-12\n",
        "names a scale and no vector"),
    "text in a number column": (
        " time  v(a)  v(b)\n 0.0  1.0  0.0\n 1e-12  high  0.1\n 2e-12  1.2  0.2\n",
        r"line 3, column 2 \(v\(a\)\): 'high' is not a number"),
    "short row": (
        " time  v(a)  v(b)\n 0.0  1.0  0.0\n 1e-12  1.1\n 2e-12  1.2  0.2\n",
        "line 3 has 2 values, the header names 3"),
    "long row": (
        " time  v(a)\n 0.0  1.0\n 1e-12  1.1  7.0\n",
        "line 3 has 3 values, the header names 2"),
    "not a number": (
        " time  v(a)\n 0.0  1.0\n 1e-12  nan\n",
        r"line 3, column 2 \(v\(a\)\): value 'nan' is not finite"),
    "time repeats": (
        " time  v(a)\n 0.0  1.0\n 1e-12  1.1\n 1e-12  1.2\n",
        "time does not rise at line 4.*numdgt"),
    "time goes back": (
        " time  v(a)\n 0.0  1.0\n 2e-12  1.1\n 1e-12  1.2\n",
        "time does not rise at line 4"),
    "pairs without wr_singlescale": (
        " time  v(a)  time  v(b)\n 0.0  1.0  0.0  0.0\n 1e-12  1.1  1e-12  0.1\n",
        "'time' appears more than once.*wr_singlescale"),
    "complex data": (
        " frequency  v(b)  v(b)\n 1e6  1.0  -0.001\n 1e7  0.9  -0.01\n",
        "'v\\(b\\)' appears more than once.*complex"),
    "truncated last row": (
        " time  v(a)  v(b)\n 0.0  1.0  0.0\n 1e-12  1.1  0.1\n 2e-12  1.2\n",
        "line 4 has 2 values, the header names 3"),
    "appended runs": (
        " time  v(a)\n 0.0  1.0\n 1e-12  1.1\n time  v(a)\n 0.0  1.0\n",
        "line 4 repeats the header.*appended"),
}


@pytest.mark.parametrize("text, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write(tmp_path, text))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(b"\xff\xfe\x00binary\x80\x81")
    with pytest.raises(WaveformError, match="not a text file"):
        read_wrdata(path)


def test_folder_fails(tmp_path):
    with pytest.raises(WaveformError, match="folder"):
        read_wrdata(tmp_path)

# ============================================================================
# test_noise.py   Kick responses, ISF phase noise and jitter integral
# ============================================================================

import math

import numpy as np
import pytest

from sunquad import noise
from sunquad.measure import MeasurementError

PERIOD = 2e-9


def crossings_with_steps(kicks, steps, count=80, drift=0.0):
    """Zero crossings every half period, delayed by step s after each kick."""
    index = np.arange(count)
    times = 1e-9 + index * PERIOD / 2 + drift * index ** 2
    for (start, _), step in zip(kicks, steps):
        times = np.where(times > start, times + step, times)
    return times


# ----------------------------------------------------------------------------
# Kick responses
# ----------------------------------------------------------------------------

def test_kick_shifts_recovers_sign_and_size():
    kicks = [(4.3e-9, 4.8e-9), (10.1e-9, 10.6e-9), (16.7e-9, 17.2e-9)]
    delays = [10e-12, -25e-12, 4e-12]
    edges = crossings_with_steps(kicks, delays)
    phase, shift = noise.kick_shifts(edges, kicks, guard=0.5e-9)
    # a delay is a retard: 10 ps of a 2 ns period is -1.8 deg
    assert shift == pytest.approx([-1.8, 4.5, -0.72], abs=1e-6)
    # kick 0 starts 3.3 ns after the rising crossing at 1 ns, 0.65 of a period
    assert phase[0] == pytest.approx(0.65 * 360, abs=1e-6)


def test_kick_shifts_follows_slow_drift():
    kicks = [(8.3e-9, 8.8e-9), (16.1e-9, 16.6e-9)]
    edges = crossings_with_steps(kicks, [5e-12, 5e-12], drift=2e-15)
    _, shift = noise.kick_shifts(edges, kicks, guard=0.5e-9)
    assert shift == pytest.approx([-0.9, -0.9], abs=0.02)


def test_kick_shifts_needs_crossings_both_sides():
    edges = crossings_with_steps([], [])
    with pytest.raises(MeasurementError):
        noise.kick_shifts(edges, [(1.2e-9, 1.3e-9)], guard=0.5e-9)


@pytest.mark.parametrize("kicks", [[(5e-9,)], [(6e-9, 5e-9)], [(9e-9, 9.1e-9), (5e-9, 5.1e-9)],
                                   [(float("nan"), 5e-9)]])
def test_kick_shifts_rejects_garbled_kicks(kicks):
    with pytest.raises(MeasurementError):
        noise.kick_shifts(crossings_with_steps([], []), kicks, guard=0.5e-9)


def test_kick_shifts_rejects_unordered_crossings():
    edges = crossings_with_steps([], [])
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(MeasurementError):
        noise.kick_shifts(edges, [(10e-9, 10.5e-9)], guard=0.5e-9)


def test_settled_frequency_of_an_exponential_approach():
    frequency = lambda t: 600e6 * (1 + 0.003 * math.exp(-t / 12e-9))  # noqa: E731
    edges, time = [], 2e-9
    while time < 30e-9:
        edges.append(time)
        time += 1 / frequency(time)
    # the last cycle alone still runs 0.03 % fast
    assert 1 / (edges[-1] - edges[-2]) > 600.15e6
    assert noise.settled_frequency(edges) == pytest.approx(600e6, rel=5e-5)


def test_settled_frequency_rejects_short_record():
    with pytest.raises(MeasurementError):
        noise.settled_frequency([1e-9, 2e-9, 3e-9])


# ----------------------------------------------------------------------------
# Locking range
# ----------------------------------------------------------------------------

def test_lock_range_of_a_known_response():
    offsets = np.linspace(0, 180, 37)
    shift = np.where(offsets < 90, 3.6 * np.sin(np.radians(2 * offsets)),
                     5.4 * np.sin(np.radians(2 * offsets)))
    high, low, smaller = noise.lock_range(shift)
    # retarding lobe 5.4 deg: 2 x 5.4 / 360 = 3 %, advancing lobe 2 %
    assert high == pytest.approx(3.0, rel=1e-3)
    assert low == pytest.approx(2.0, rel=1e-3)
    assert smaller == pytest.approx(2.0, rel=1e-3)
    high, low, smaller = noise.lock_range(-shift)
    assert (high, low) == pytest.approx((2.0, 3.0), rel=1e-3)
    assert smaller == pytest.approx(2.0, rel=1e-3)


def test_lock_range_rejects_garbled_response():
    with pytest.raises(MeasurementError):
        noise.lock_range([1.0, float("nan"), -1.0])
    with pytest.raises(MeasurementError):
        noise.lock_range([])


# ----------------------------------------------------------------------------
# Phase noise from an ISF
# ----------------------------------------------------------------------------

def test_white_noise_folds_the_mean_square_isf():
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    isf = 2e12 + 4e12 * np.cos(phase)
    white = np.full(64, 1e-22)
    level = noise.phase_noise([1e6], isf, white, np.zeros(64))
    # mean(h^2) = h0^2 + h1^2 / 2 = 1.2e25; S_phi = 1.2e3 / (2 pi 1e6)^2
    expected = 10 * math.log10(1.2e25 * 1e-22 / (2 * math.pi * 1e6) ** 2 / 2)
    assert level[0] == pytest.approx(expected, abs=1e-6)


def test_flicker_noise_sees_only_the_mean_isf():
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    flicker = np.full(64, 1e-16)
    odd = noise.phase_noise([1e5], 4e12 * np.cos(phase), np.zeros(64), flicker)
    even = noise.phase_noise([1e5], 1e12 + 4e12 * np.cos(phase), np.zeros(64), flicker)
    expected = 10 * math.log10(1e24 * 1e-16 / 1e5 / (2 * math.pi * 1e5) ** 2 / 2)
    assert even[0] == pytest.approx(expected, abs=1e-6)
    assert odd[0] < even[0] - 100


def test_phase_noise_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        noise.phase_noise([1e6], [1.0, 2.0], [1e-22], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        noise.phase_noise([1e6], [1.0, 2.0], [-1e-22, 1e-22], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        noise.phase_noise([0.0], [1.0, 2.0], [1e-22, 1e-22], [0.0, 0.0])


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def noise_dict(level_at_1mhz=-100.0):
    offsets = np.geomspace(1e3, 1e9, 61)
    level = level_at_1mhz - 20 * np.log10(offsets / 1e6)
    return {"offsets_hz": offsets.tolist(), "total": level.tolist(), "ref_jitter_s": 0.0}


def test_jitter_of_a_20_db_slope():
    # L = A / f^2 with A = 1e-10 * 1e12; 2 A (1/f_lo - 1/f_hi) rad^2
    variance = 2 * 1e2 * (1 / 1e5 - 1 / 1e8)
    expected = math.sqrt(variance) / (2 * math.pi * 0.5e9)
    jitter = noise.integrated_jitter(noise_dict(), carrier_hz=0.5e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_jitter_through_a_transfer():
    full = noise.integrated_jitter(noise_dict(), carrier_hz=0.5e9)
    half = noise.integrated_jitter(noise_dict(), lambda f: 0.25, carrier_hz=0.5e9)
    assert half == pytest.approx(full / 2, rel=1e-6)


def test_jitter_rejects_garbled_noise():
    broken = noise_dict()
    broken["total"] = broken["total"][:-1]
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(broken, carrier_hz=0.5e9)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter({"offsets_hz": [1e5, 1e8]}, carrier_hz=0.5e9)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(noise_dict(), f_lo=1e2, carrier_hz=0.5e9)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(noise_dict(), carrier_hz=0.0)


# ----------------------------------------------------------------------------
# Jitter of a locked mode
# ----------------------------------------------------------------------------

def arctan_span(corner, f_lo=1e5, f_hi=1e8):
    return math.atan(f_hi / corner) - math.atan(f_lo / corner)


def test_oscillator_noise_is_suppressed_inside_the_bandwidth():
    # A / f^2 through (f/fc)^2 / (1 + (f/fc)^2) integrates to A / fc * arctan span
    corner = 3e6
    variance = 2 * 1e2 * arctan_span(corner) / corner
    expected = math.sqrt(variance) / (2 * math.pi * 0.5e9)
    oscillator, _ = noise.mode_jitter(noise_dict(), corner, carrier_hz=0.5e9)
    assert oscillator == pytest.approx(expected, rel=2e-3)


def test_reference_jitter_passes_inside_the_bandwidth():
    # flat density S through 1 / (1 + (f/fc)^2) integrates to S fc * arctan span
    corner = 10e6
    source = dict(noise_dict(), ref_jitter_s=1e-12)
    density = 1e-24 / (1e8 - 1e5)
    _, reference = noise.mode_jitter(source, corner, carrier_hz=0.5e9)
    assert reference == pytest.approx(math.sqrt(density * corner * arctan_span(corner)),
                                      rel=2e-3)


@pytest.mark.parametrize("narrow, wide", [(0.3e6, 20e6), (20e6, 0.3e6)])
def test_wider_loop_passes_more_reference_and_less_oscillator(narrow, wide):
    source = dict(noise_dict(), ref_jitter_s=1e-12)
    results = {corner: noise.mode_jitter(source, corner, carrier_hz=0.5e9)
               for corner in (narrow, wide)}
    small, large = sorted((narrow, wide))
    assert results[large][0] < results[small][0]
    assert results[large][1] > results[small][1]


def test_mode_jitter_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        noise.mode_jitter(noise_dict(), 0.0, carrier_hz=0.5e9)
    with pytest.raises(MeasurementError):
        noise.mode_jitter(noise_dict(), "wide", carrier_hz=0.5e9)
    without = noise_dict()
    del without["ref_jitter_s"]
    with pytest.raises(MeasurementError):
        noise.mode_jitter(without, 1e6, carrier_hz=0.5e9)
    with pytest.raises(MeasurementError):
        noise.mode_jitter(dict(noise_dict(), ref_jitter_s=-1e-12), 1e6, carrier_hz=0.5e9)


# ----------------------------------------------------------------------------
# ngspice noise output
# ----------------------------------------------------------------------------

# ngspice's ASCII noise output for two devices, three frequencies
NOISE_RAW = """\
Title: two devices held at one operating point
Date: written for the noise tests
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage-density
	2	onoise_n.xilo.xmband_i.nsg13_lv_nmos	voltage-density
	3	onoise_n.xilo.xmband_i.nsg13_lv_nmos_flicker	voltage-density
	4	onoise_n.xilo.xmband_i.nsg13_lv_nmos_flicker	voltage-density
	5	onoise_rprobe_v_band	voltage-density
	6	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+05
	1.0e+00
	3.0e-11
	2.9e-11
	2.9e-11
	4.0e-12
	3.1e-11

 1	1.000000000000000e+07
	1.0e+00
	5.0e-12
	3.0e-12
	3.0e-12
	4.0e-12
	6.4e-12

 2	1.000000000000000e+09
	1.0e+00
	4.0e-12
	3.0e-13
	3.0e-13
	4.0e-12
	5.7e-12
"""


@pytest.fixture
def noise_raw(tmp_path):
    path = tmp_path / "noise_contributions.raw"
    path.write_text(NOISE_RAW)
    return path


def test_device_densities_keep_totals_only(noise_raw):
    data = noise.read_raw(noise_raw)
    devices = noise.device_densities(data, (1e5, 1e9))
    assert sorted(devices) == ["rprobe_v_band", "xilo.xmband_i.nsg13_lv_nmos"]
    assert devices["xilo.xmband_i.nsg13_lv_nmos"] == pytest.approx([9e-22, 1.6e-23])
    assert devices["rprobe_v_band"] == pytest.approx([1.6e-23, 1.6e-23])


def test_white_and_flicker_of_two_densities():
    # 1e-23 A^2/Hz white and 1e-18 / f
    white, flicker = noise.white_and_flicker(1e-23 + 1e-18 / 1e5, 1e-23 + 1e-18 / 1e9,
                                             1e5, 1e9)
    assert white == pytest.approx(1e-23, rel=1e-9)
    assert flicker == pytest.approx(1e-18, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.white_and_flicker(1e-23, 1e-23, 1e9, 1e5)


def test_device_densities_need_the_asked_offsets(noise_raw):
    data = noise.read_raw(noise_raw)
    with pytest.raises(MeasurementError):
        noise.device_densities(data, (1e6,))


def test_read_raw_rejects_garbled_files(tmp_path):
    text = NOISE_RAW
    with pytest.raises(MeasurementError):
        noise.read_raw(tmp_path / "missing.raw")
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("4.0e-12")])
    with pytest.raises(MeasurementError):
        noise.read_raw(cut)
    words = tmp_path / "words.raw"
    words.write_text(text.replace("5.0e-12", "five"))
    with pytest.raises(MeasurementError):
        noise.read_raw(words)
    plain = tmp_path / "plain.raw"
    plain.write_text("frequency onoise_spectrum\n1e5 1e-9\n")
    with pytest.raises(MeasurementError):
        noise.read_raw(plain)

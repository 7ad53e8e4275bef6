# ============================================================================
# test_measure.py   Measurements on synthetic clocks with known answers
# ============================================================================

import numpy as np
import pytest

from sunquad import measure
from sunquad.measure import MeasurementError

EDGE      = 30e-12
LOW       = 0.0
HIGH      = 1.2
LEVEL     = 0.6
PERIOD    = 1 / 0.6e9
REFERENCE = 1 / 1.2e9


# ----------------------------------------------------------------------------
# Synthetic signals
# ----------------------------------------------------------------------------

def uneven_time(stop, seed=1):
    """Samples 2 to 8 ps apart, so every crossing falls on a straight ramp."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 8e-12, size=int(stop / 2e-12) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, rises, falls):
    """Trapezoid clock whose mid-level crossings are exactly at the edges given."""
    corners = [(-1.0, LOW)]
    for edge, rising in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        before, after = (LOW, HIGH) if rising else (HIGH, LOW)
        corners += [(edge - EDGE / 2, before), (edge + EDGE / 2, after)]
    corners.append((1.0, corners[-1][1]))
    corner_time, corner_value = zip(*corners)
    return np.interp(time, corner_time, corner_value)


def square(time, period, duty=0.5, delay=0.0):
    count = int(time[-1] / period) + 2
    rises = delay + period * np.arange(count)
    return rises, rises + duty * period


# ----------------------------------------------------------------------------
# Crossings, period and frequency
# ----------------------------------------------------------------------------

def test_crossings_land_on_the_edges():
    time = uneven_time(20e-9)
    rises, falls = square(time, PERIOD, 0.47, delay=0.3e-9)
    v = clock(time, rises, falls)

    rising = measure.crossings(time, v, LEVEL, "rising")
    falling = measure.crossings(time, v, LEVEL, "falling")
    both = measure.crossings(time, v, LEVEL)

    expected_rises = rises[rises < time[-1] - EDGE]
    expected_falls = falls[falls < time[-1] - EDGE]
    assert rising == pytest.approx(expected_rises, abs=1e-16)
    assert falling == pytest.approx(expected_falls, abs=1e-16)
    assert both == pytest.approx(np.sort(np.concatenate((rising, falling))), abs=0)


def test_crossings_window_and_direction():
    time = uneven_time(10e-9)
    rises, falls = square(time, PERIOD, 0.5)
    v = clock(time, rises, falls)

    inside = measure.crossings(time, v, LEVEL, "rising", start=2e-9, stop=6e-9)
    assert inside == pytest.approx(rises[(rises >= 2e-9) & (rises <= 6e-9)], abs=1e-16)
    with pytest.raises(MeasurementError, match="direction"):
        measure.crossings(time, v, LEVEL, "up")


def test_period_and_frequency_of_a_600_mhz_clock():
    time = uneven_time(20e-9)
    v = clock(time, *square(time, PERIOD, 0.47, delay=0.1e-9))

    assert measure.period(time, v, LEVEL) == pytest.approx(PERIOD, rel=1e-9)
    assert measure.period(time, v, LEVEL, "falling") == pytest.approx(PERIOD, rel=1e-9)
    assert measure.frequency(time, v, LEVEL) == pytest.approx(0.6e9, rel=1e-9)
    assert measure.periods(time, v, LEVEL) == pytest.approx(PERIOD, rel=1e-9)
    with pytest.raises(MeasurementError, match="rising or falling"):
        measure.period(time, v, LEVEL, "both")


def test_periods_per_cycle():
    time = uneven_time(12e-9)
    lengths = [1.6e-9, 1.7e-9, 1.6e-9, 1.8e-9, 1.65e-9]
    rises = 0.5e-9 + np.concatenate(([0.0], np.cumsum(lengths)))
    falls = rises + 0.8e-9
    v = clock(time, rises, falls)

    assert measure.periods(time, v, LEVEL) == pytest.approx(lengths, abs=1e-16)
    assert measure.period(time, v, LEVEL) == pytest.approx(np.mean(lengths), abs=1e-16)
    window = measure.periods(time, v, LEVEL, start=2e-9, stop=6e-9)
    assert window == pytest.approx([1.7e-9, 1.6e-9], abs=1e-16)


# ----------------------------------------------------------------------------
# Duty cycle and half periods
# ----------------------------------------------------------------------------

def test_duty_cycle_of_47_percent():
    time = uneven_time(20e-9)
    v = clock(time, *square(time, PERIOD, 0.47, delay=0.2e-9))

    assert measure.duty_cycle(time, v, LEVEL) == pytest.approx(47.0, abs=1e-6)
    assert measure.duty_cycles(time, v, LEVEL) == pytest.approx(47.0, abs=1e-6)
    assert measure.duty_cycle(time, HIGH - v, LEVEL) == pytest.approx(53.0, abs=1e-6)


@pytest.mark.parametrize("duties", [(45.0, 50.0, 55.0), (55.0, 50.0, 45.0)])
def test_duty_extremes_in_either_order(duties):
    time = uneven_time(8e-9)
    rises = 0.5e-9 + PERIOD * np.arange(4)
    falls = rises[:3] + np.array(duties) / 100 * PERIOD
    v = clock(time, rises, falls)

    assert measure.duty_cycles(time, v, LEVEL) == pytest.approx(duties, abs=1e-6)
    assert measure.duty_extremes(time, v, LEVEL) == pytest.approx((45.0, 55.0), abs=1e-6)


def test_half_periods_of_a_clean_clock():
    time = uneven_time(10e-9)
    v = clock(time, *square(time, PERIOD, 0.47, delay=0.2e-9))

    shares = measure.half_periods(time, v, LEVEL, PERIOD)
    assert shares[::2] == pytest.approx(47.0, abs=1e-6)
    assert shares[1::2] == pytest.approx(53.0, abs=1e-6)
    assert measure.half_periods(time, v, LEVEL, PERIOD / 2) == pytest.approx(2 * shares)


@pytest.mark.parametrize("shares", [(38.0, 35.0), (35.0, 38.0)])
def test_shortest_half_period_in_either_order(shares):
    time = uneven_time(10e-9)
    rises = 0.5e-9 + PERIOD * np.arange(5)
    falls = rises + 0.5 * PERIOD
    falls[1] = rises[1] + shares[0] / 100 * PERIOD
    rises[3] = falls[2] + shares[1] / 100 * PERIOD
    v = clock(time, rises, falls)

    assert measure.shortest_half_period(time, v, LEVEL, PERIOD) == pytest.approx(35.0, abs=1e-6)
    late = measure.shortest_half_period(time, v, LEVEL, PERIOD, start=falls[2] + 0.1e-9)
    assert late == pytest.approx(50.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

def quadrature(lags_deg, period=PERIOD):
    time = uneven_time(len(lags_deg) * period + 2e-9)
    rises = 0.5e-9 + period * np.arange(len(lags_deg) + 1)
    falls = rises + period / 2
    lag_time = np.array(lags_deg) / 360 * period
    q_rises = rises[:-1] + lag_time
    q_falls = q_rises + period / 2
    return time, clock(time, rises, falls), clock(time, q_rises, q_falls)


@pytest.mark.parametrize("lag, error", [(93.0, 3.0), (87.0, -3.0)])
def test_iq_error_sign(lag, error):
    time, v_i, v_q = quadrature([lag] * 6)

    assert measure.iq_order(time, v_i, v_q, LEVEL)
    assert measure.iq_lags(time, v_i, v_q, LEVEL) == pytest.approx(lag, abs=1e-6)
    mean, worst = measure.iq_phase_error(time, v_i, v_q, LEVEL)
    assert mean == pytest.approx(error, abs=1e-6)
    assert worst == pytest.approx(error, abs=1e-6)
    falling = measure.iq_phase_errors(time, v_i, v_q, LEVEL, "falling")
    assert falling == pytest.approx(error, abs=1e-6)


def test_iq_swapped_order():
    time, v_i, v_q = quadrature([90.0] * 6)

    assert not measure.iq_order(time, v_q, v_i, LEVEL)
    assert measure.iq_lags(time, v_q, v_i, LEVEL) == pytest.approx(270.0, abs=1e-6)
    errors = measure.iq_phase_errors(time, v_q, v_i, LEVEL)
    assert np.abs(errors) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("lags, worst", [((92.0, 85.0, 90.0), -5.0),
                                         ((88.0, 95.0, 90.0), 5.0)])
def test_iq_worst_error_in_either_order(lags, worst):
    time, v_i, v_q = quadrature(list(lags) * 2)

    mean, found = measure.iq_phase_error(time, v_i, v_q, LEVEL)
    assert found == pytest.approx(worst, abs=1e-6)
    assert mean == pytest.approx(np.mean(lags) - 90.0, abs=1e-6)


def test_iq_missing_q_edge_fails():
    time, v_i, _ = quadrature([90.0] * 6)
    v_q = clock(time, *square(time, 2 * PERIOD, 0.5, delay=0.6e-9))

    with pytest.raises(MeasurementError, match="holds 0 rising Q crossings"):
        measure.iq_lags(time, v_i, v_q, LEVEL)


# ----------------------------------------------------------------------------
# Phase against the reference
# ----------------------------------------------------------------------------

def reference_and_output(output_period, cycles, offset_deg):
    """Reference at 1.2 GHz, and an output that rises offset_deg of its own
    period ahead of the first reference edge."""
    time = uneven_time(cycles * REFERENCE + 1e-9)
    ref_rises = 0.3e-9 + REFERENCE * np.arange(cycles + 2)
    out_rises = ref_rises[0] - offset_deg / 360 * output_period \
        + output_period * np.arange(cycles // 2 + 3)
    v_ref = clock(time, ref_rises, ref_rises + REFERENCE / 2)
    v_out = clock(time, out_rises, out_rises + output_period / 2)
    return time, v_out, v_ref


def test_phase_locked_offset():
    time, v_out, v_ref = reference_and_output(2 * REFERENCE, 40, 30.0)

    times, phase = measure.output_phase(time, v_out, v_ref, LEVEL)
    assert phase == pytest.approx(30.0, abs=1e-6)
    assert np.diff(times) == pytest.approx(REFERENCE, rel=1e-9)


def test_phase_window_keeps_edge_parity():
    time, v_out, v_ref = reference_and_output(2 * REFERENCE, 40, 30.0)

    _, whole = measure.output_phase(time, v_out, v_ref, LEVEL)
    for start in (5.1e-9, 5.1e-9 + REFERENCE):
        _, window = measure.output_phase(time, v_out, v_ref, LEVEL, start=start)
        assert window == pytest.approx(whole[0], abs=1e-6)


@pytest.mark.parametrize("detuning", [0.01, -0.01])
def test_phase_ramp_slope(detuning):
    output_period = 2 * REFERENCE / (1 + detuning)
    time, v_out, v_ref = reference_and_output(output_period, 400, 10.0)

    times, phase = measure.output_phase(time, v_out, v_ref, LEVEL)
    slope = np.diff(phase)
    assert slope == pytest.approx(180.0 * detuning, rel=1e-6)
    assert abs(phase[-1] - phase[0]) > 360.0
    assert len(times) >= 390


def test_edge_phase_counts_a_slip():
    lengths = np.concatenate((np.full(10, 2.0), np.full(10, 1.8), np.full(10, 2.0)))
    output = 1e-9 + REFERENCE * np.concatenate(([0.0], np.cumsum(lengths)))
    reference = 1.1e-9 + REFERENCE * np.arange(60)

    _, phase = measure.edge_phase(output, reference)
    assert phase[:15] == pytest.approx(phase[0], abs=1e-6)
    assert phase[-5:] - phase[0] == pytest.approx(360.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

def test_lock_cycles_after_settling():
    settle = np.linspace(80.0, 30.0, 100)
    wobble = 10.0 + 3.0 * np.sin(np.arange(300) * 0.7)
    assert measure.lock_cycles(np.concatenate((settle, wobble))) == 299


def test_lock_cycles_whole_record():
    phase = -40.0 + 4.0 * np.cos(np.arange(250) * 0.3)
    assert measure.lock_cycles(phase) == 249


def test_lock_cycles_of_a_ramp():
    ramp = 1.8 * np.arange(400)
    assert measure.lock_cycles(ramp) == 5
    assert measure.lock_cycles(ramp, window=10.0) == 11
    assert measure.lock_cycles(-ramp) == 5


def test_lock_cycles_outlier():
    phase = np.zeros(300)
    phase[-51] = 20.0
    assert measure.lock_cycles(phase) == 49


def adler_output_edges(detuning, strength_deg, cycles, offset_deg=100.0):
    """Output edges of an oscillator pulled once per reference cycle.

    The free-running output drifts 180 * detuning deg per reference cycle,
    and each injected period corrects it by -strength_deg * sin(phase), so
    the oscillator locks for |180 * detuning| <= strength_deg.
    """
    reference = REFERENCE * np.arange(cycles + 1) + 1e-9
    phase = np.empty(cycles + 1)
    phase[0] = offset_deg
    for cycle in range(cycles):
        pull = strength_deg * np.sin(np.radians(phase[cycle]))
        phase[cycle + 1] = phase[cycle] + 180.0 * detuning - pull
    turns = phase + 180.0 * np.arange(cycles + 1)
    wanted = 360.0 * np.arange(np.ceil(turns[0] / 360), np.floor(turns[-1] / 360) + 1)
    return reference, np.interp(wanted, turns, reference)


@pytest.mark.parametrize("share", [-2.0, -1.5, -1.1, -0.9, -0.5, 0.0, 0.5, 0.9, 1.1, 1.5, 2.0])
def test_locking_range_of_a_known_phase_response(share):
    strength = 1.8
    detuning = share * strength / 180.0
    reference, output = adler_output_edges(detuning, strength, 1200)

    _, phase = measure.edge_phase(output, reference)
    assert (measure.lock_cycles(phase) >= 200) == (abs(share) < 1.0)


# ----------------------------------------------------------------------------
# Amplitude
# ----------------------------------------------------------------------------

def test_differential_swing():
    time = np.linspace(0.0, 5e-9, 6001)
    wave = 0.05 * np.sin(2 * np.pi * 1.2e9 * time)
    v_p, v_n = 0.6 + wave, 0.6 - wave

    assert measure.differential_swing(time, v_p, v_n) == pytest.approx(0.2, rel=1e-4)
    assert measure.differential_swing(time, v_p, v_n, start=1e-9, stop=1.1e-9) \
        < 0.2


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

GOOD_TIME = uneven_time(10e-9)
GOOD_WAVE = clock(GOOD_TIME, *square(GOOD_TIME, PERIOD, 0.5, delay=0.2e-9))


def bad_inputs():
    nan_wave = GOOD_WAVE.copy()
    nan_wave[100] = np.nan
    nan_time = GOOD_TIME.copy()
    nan_time[50] = np.nan
    backwards = GOOD_TIME.copy()
    backwards[[200, 201]] = backwards[[201, 200]]
    flat = np.zeros(len(GOOD_TIME))
    return [
        ("missing",    None,            GOOD_WAVE,                "missing"),
        ("empty",      [],              [],                       "empty"),
        ("one sample", [0.0],           [0.0],                    "1 sample"),
        ("nan value",  GOOD_TIME,       nan_wave,                 "not finite at sample 100"),
        ("nan time",   nan_time,        GOOD_WAVE,                "not finite at sample 50"),
        ("backwards",  backwards,       GOOD_WAVE,                "does not rise at sample 201"),
        ("lengths",    GOOD_TIME[:-1],  GOOD_WAVE,                "samples"),
        ("text",       GOOD_TIME,       ["high"] * len(GOOD_TIME), "not a sequence of numbers"),
        ("flat",       GOOD_TIME,       flat,                     "has 0 (rising )?crossings"),
    ]


MEASURES = [
    ("crossings",     lambda t, v: measure.crossings(t, v, LEVEL)),
    ("period",        lambda t, v: measure.period(t, v, LEVEL)),
    ("periods",       lambda t, v: measure.periods(t, v, LEVEL)),
    ("frequency",     lambda t, v: measure.frequency(t, v, LEVEL)),
    ("duty_cycle",    lambda t, v: measure.duty_cycle(t, v, LEVEL)),
    ("duty_extremes", lambda t, v: measure.duty_extremes(t, v, LEVEL)),
    ("half_periods",  lambda t, v: measure.shortest_half_period(t, v, LEVEL, PERIOD)),
    ("iq_error",      lambda t, v: measure.iq_phase_error(t, v, v, LEVEL)),
    ("output_phase",  lambda t, v: measure.output_phase(t, v, v, LEVEL)),
    ("swing",         lambda t, v: measure.differential_swing(t, v, v)),
]

# A flat trace is a valid input where no edge is needed.
BAD_CASES = [
    pytest.param(function, t, v, message, id=f"{name}-{label}")
    for name, function in MEASURES
    for label, t, v, message in bad_inputs()
    if not (label == "flat" and name in ("crossings", "swing"))
]


@pytest.mark.parametrize("function, t, v, message", BAD_CASES)
def test_bad_input_fails(function, t, v, message):
    with pytest.raises(MeasurementError, match=message):
        function(t, v)


def test_flat_signal_has_no_crossings():
    assert len(measure.crossings(GOOD_TIME, np.zeros(len(GOOD_TIME)), LEVEL)) == 0


def test_window_must_run_forward():
    with pytest.raises(MeasurementError, match="before it starts"):
        measure.period(GOOD_TIME, GOOD_WAVE, LEVEL, start=5e-9, stop=2e-9)


def test_window_with_too_few_edges_fails():
    with pytest.raises(MeasurementError, match="0 rising crossings of 0.6 in the window"):
        measure.period(GOOD_TIME, GOOD_WAVE, LEVEL, start=2e-9, stop=3e-9)


def test_bad_nominal_period_fails():
    with pytest.raises(MeasurementError, match="positive"):
        measure.half_periods(GOOD_TIME, GOOD_WAVE, LEVEL, 0.0)


@pytest.mark.parametrize("phase, message", [
    (None, "missing"),
    ([], "empty"),
    ([1.0], "1 sample"),
    ([0.0, np.nan, 1.0], "not finite at sample 1"),
])
def test_lock_cycles_bad_record_fails(phase, message):
    with pytest.raises(MeasurementError, match=message):
        measure.lock_cycles(phase)


def test_lock_cycles_bad_window_fails():
    with pytest.raises(MeasurementError, match="positive"):
        measure.lock_cycles([0.0, 1.0, 2.0], window=-5.0)


def test_edge_phase_bad_edges_fail():
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.edge_phase([1e-9, 3e-9, 2e-9], [1.5e-9])
    with pytest.raises(MeasurementError, match="no reference edge"):
        measure.edge_phase([1e-9, 3e-9], [4e-9])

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
# Fourier component
# ----------------------------------------------------------------------------

def tones(time, *parts, mean=0.3):
    """Sum of cosines given as (frequency, amplitude, phase in degrees)."""
    wave = np.full(len(time), mean)
    for frequency, amplitude, phase in parts:
        wave += amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase))
    return wave


@pytest.mark.parametrize("phase", [40.0, -120.0])
def test_phasor_of_a_known_sine(phase):
    time = uneven_time(40e-9)
    x = tones(time, (1.2e9, 0.7, phase), (2.4e9, 0.2, -10.0))

    found = measure.phasor(time, x, 1.2e9, start=5e-9)
    assert abs(found) == pytest.approx(0.7, rel=1e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(phase, abs=0.05)
    second = measure.phasor(time, x, 2.4e9, start=5e-9)
    assert abs(second) == pytest.approx(0.2, rel=1e-3)
    assert np.degrees(np.angle(second)) == pytest.approx(-10.0, abs=0.05)


def test_phasor_window_picks_the_late_tone():
    time = uneven_time(40e-9)
    early = tones(time, (1.2e9, 0.5, 0.0), mean=0.0) * (time < 10e-9)
    late = tones(time, (1.2e9, 0.25, 90.0), mean=0.0) * (time >= 10e-9)

    found = measure.phasor(time, early + late, 1.2e9, start=12e-9, stop=38e-9)
    assert found == pytest.approx(0.25j, abs=1e-3)


@pytest.mark.parametrize("frequency", [0.6e9, 0.96e9, 1.5e9])
def test_phasor_at_a_wrong_frequency_is_small(frequency):
    time = uneven_time(40e-9)
    x = tones(time, (1.2e9, 0.7, 40.0))

    assert abs(measure.phasor(time, x, frequency, start=5e-9)) < 0.003


@pytest.mark.parametrize("start, stop, message", [
    (5e-9, 6.5e-9, "spans 1.8 cycles of 1.2e\\+09 Hz, at least 4 needed"),
    (-1e-9, None, "outside the record"),
    (5e-9, 60e-9, "outside the record"),
    (20e-9, 10e-9, "before it starts"),
])
def test_phasor_bad_window_fails(start, stop, message):
    time = uneven_time(40e-9)
    x = tones(time, (1.2e9, 0.7, 40.0))

    with pytest.raises(MeasurementError, match=message):
        measure.phasor(time, x, 1.2e9, start=start, stop=stop)


def test_phasor_of_a_sparse_record_fails():
    time = np.arange(0.0, 40e-9, 100e-12)
    x = tones(time, (1.2e9, 0.7, 40.0))

    with pytest.raises(MeasurementError, match="tenth of a cycle"):
        measure.phasor(time, x, 1.2e9)
    assert abs(measure.phasor(time, x, 0.6e9)) < 0.01


# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

GATE_NAMES = ("i", "q", "i_bar", "q_bar")
GATE_OPEN  = 3e-9
GATE_CLOSE = 14e-9


def gated_outputs(first=GATE_OPEN + 1.85 * PERIOD, pulses=6, stagger=0.25):
    """Bursts of whole pulses, each output stagger periods after the one before."""
    outputs = {}
    for index, name in enumerate(GATE_NAMES):
        rises = first + index * stagger * PERIOD + PERIOD * np.arange(pulses)
        outputs[name] = (rises, rises + PERIOD / 2)
    return outputs


def gate_traces(time, outputs, enable=(GATE_OPEN, GATE_CLOSE)):
    traces = {name: clock(time, rises, falls) for name, (rises, falls) in outputs.items()}
    return traces, clock(time, [enable[0]], [enable[1]])


def test_gate_passes_whole_pulses_in_order():
    time = uneven_time(20e-9)
    traces, enable = gate_traces(time, gated_outputs())

    order = measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)
    last_i = GATE_OPEN + 6.85 * PERIOD
    assert order.in_order
    assert order.fault == ""
    assert order.open_latency == pytest.approx(1.85, abs=1e-6)
    assert order.close_latency == pytest.approx((last_i - GATE_CLOSE) / PERIOD, abs=1e-6)


def test_gate_ignores_edges_before_start():
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["q"]
    outputs["q"] = (np.concatenate(([0.5e-9], rises)), np.concatenate(([0.6e-9], falls)))
    traces, enable = gate_traces(time, outputs)

    assert not measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD).in_order
    assert measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD, start=2e-9).in_order


@pytest.mark.parametrize("names", [("q", "i", "i_bar", "q_bar"),
                                   ("i", "i_bar", "q", "q_bar"),
                                   ("i", "q_bar", "i_bar", "q"),
                                   ("q_bar", "i_bar", "q", "i")])
def test_gate_wrong_order(names):
    time = uneven_time(20e-9)
    traces, enable = gate_traces(time, gated_outputs())

    order = measure.gate_pulse_order(time, {name: traces[name] for name in names},
                                     enable, LEVEL, PERIOD)
    assert not order.in_order
    assert "open out of order" in order.fault


def test_gate_outputs_together_are_out_of_order():
    time = uneven_time(20e-9)
    traces, enable = gate_traces(time, gated_outputs(stagger=0.0))

    order = measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)
    assert not order.in_order
    assert order.fault == "outputs open out of order, 0, 0, 0 periods apart"


@pytest.mark.parametrize("first, width", [(True, 0.1), (False, 0.15)])
def test_gate_runt_pulse(first, width):
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["q"]
    if first:
        rises[0] = falls[0] - width * PERIOD
    else:
        falls[-1] = rises[-1] + width * PERIOD
    traces, enable = gate_traces(time, outputs)

    order = measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)
    assert not order.in_order
    assert order.fault == f"q has a half period of {width:g} periods"


def test_gate_gap_inside_a_burst():
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["q"]
    rises[3:] += 0.2 * PERIOD
    falls[3:] += 0.2 * PERIOD
    traces, enable = gate_traces(time, outputs)

    order = measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)
    assert not order.in_order
    assert order.fault == "q has a half period of 0.7 periods"


def test_gate_glitch_inside_a_burst():
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["i_bar"]
    split = rises[2] + 0.25 * PERIOD
    outputs["i_bar"] = (np.sort(np.append(rises, split + 0.04 * PERIOD)),
                        np.sort(np.append(falls, split)))
    traces, enable = gate_traces(time, outputs)

    order = measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)
    assert not order.in_order
    assert order.fault == "outputs pass i 6, q 6, i_bar 7, q_bar 6 pulses"


def test_gate_missing_pulse():
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["q_bar"]
    outputs["q_bar"] = (np.delete(rises, 3), np.delete(falls, 3))
    traces, enable = gate_traces(time, outputs)

    order = measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)
    assert not order.in_order
    assert "q_bar 5 pulses" in order.fault


def test_gate_missing_last_fall_fails():
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["q_bar"]
    outputs["q_bar"] = (rises, falls[:-1])
    traces, enable = gate_traces(time, outputs)

    with pytest.raises(MeasurementError, match="q_bar is still high at the end"):
        measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)


def test_gate_output_high_at_start_fails():
    time = uneven_time(20e-9)
    outputs = gated_outputs()
    rises, falls = outputs["q"]
    outputs["q"] = (np.concatenate(([1.5e-9], rises)), np.concatenate(([2.5e-9], falls)))
    traces, enable = gate_traces(time, outputs)

    with pytest.raises(MeasurementError, match="q is high at the start"):
        measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD, start=2e-9)


@pytest.mark.parametrize("edges, message", [
    (([], [GATE_CLOSE]), "enable has 0 rising crossings"),
    (([GATE_OPEN], []), "enable has 0 falling crossings"),
    (([GATE_OPEN, 9e-9], [8e-9, GATE_CLOSE]), "enable has 2 rising crossings"),
    (([GATE_CLOSE], [GATE_OPEN]), "enable falls at 3e-09 s, before it rises"),
])
def test_gate_missing_enable_edge_fails(edges, message):
    time = uneven_time(20e-9)
    traces, _ = gate_traces(time, gated_outputs())
    enable = clock(time, *edges)

    with pytest.raises(MeasurementError, match=message):
        measure.gate_pulse_order(time, traces, enable, LEVEL, PERIOD)


@pytest.mark.parametrize("enable, fault", [
    ((GATE_OPEN + 2 * PERIOD, GATE_CLOSE), "i opens before enable rises"),
    ((GATE_OPEN, GATE_CLOSE - 1.5 * PERIOD), "outputs close 2.5 periods after enable falls"),
])
def test_gate_late_enable_and_early_disable(enable, fault):
    time = uneven_time(20e-9)
    traces, gate = gate_traces(time, gated_outputs(), enable)

    order = measure.gate_pulse_order(time, traces, gate, LEVEL, PERIOD)
    assert not order.in_order
    assert order.fault == fault


def test_gate_bad_outputs_fail():
    time = uneven_time(20e-9)
    traces, enable = gate_traces(time, gated_outputs())

    with pytest.raises(MeasurementError, match="1 outputs given"):
        measure.gate_pulse_order(time, {"i": traces["i"]}, enable, LEVEL, PERIOD)
    with pytest.raises(MeasurementError, match="map each output name"):
        measure.gate_pulse_order(time, list(traces.values()), enable, LEVEL, PERIOD)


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
    ("phasor",        lambda t, v: measure.phasor(t, v, 0.6e9)),
    ("gate_order",    lambda t, v: measure.gate_pulse_order(t, {"i": v, "q": v}, v,
                                                            LEVEL, PERIOD)),
]

# A flat trace is a valid input where no edge is needed.
BAD_CASES = [
    pytest.param(function, t, v, message, id=f"{name}-{label}")
    for name, function in MEASURES
    for label, t, v, message in bad_inputs()
    if not (label == "flat" and name in ("crossings", "swing", "phasor"))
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


# ----------------------------------------------------------------------------
# Values, averages and settling
# ----------------------------------------------------------------------------

def test_value_at_interpolates():
    time = uneven_time(2e-9)
    ramp = 3e8 * time + 0.1
    assert measure.value_at(time, ramp, 1.234e-9) == pytest.approx(0.4702, abs=1e-9)
    assert measure.value_at(time, ramp, time[-1]) == pytest.approx(ramp[-1], abs=0)


@pytest.mark.parametrize("when", [-1e-12, 2.5e-9], ids=["before", "after"])
def test_value_at_outside_the_record_fails(when):
    time = uneven_time(2e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.value_at(time, np.ones(len(time)), when)


def test_window_mean_weights_by_time():
    """Samples 1 ps apart while high and 10 ps apart while low, 30 % high."""
    high = np.arange(0.0, 300e-12, 1e-12)
    low = np.arange(301e-12, 1000e-12, 10e-12)
    time = np.concatenate((high, low, [1000e-12]))
    values = np.where(time < 300.5e-12, 1.0, 0.0)
    mean = measure.window_mean(time, values)
    assert mean == pytest.approx(0.3, abs=1e-9)
    assert np.mean(values) > 0.75


def test_window_mean_of_a_ramp_in_a_window():
    time = uneven_time(10e-9)
    ramp = 2e8 * time - 0.5
    mean = measure.window_mean(time, ramp, start=2e-9, stop=8e-9)
    inside = time[(time >= 2e-9) & (time <= 8e-9)]
    assert mean == pytest.approx(1e8 * (inside[0] + inside[-1]) - 0.5, abs=1e-12)
    assert mean == pytest.approx(0.5, abs=1e-3)


def test_levels_of_a_late_window():
    time = uneven_time(10e-9)
    wave = 0.7 + np.where(time < 5e-9, 0.4, 0.25) * np.sin(2 * np.pi * 0.6e9 * time)
    found = measure.levels(time, wave, start=5e-9)
    assert found.high == pytest.approx(0.95, abs=1e-3)
    assert found.low == pytest.approx(0.45, abs=1e-3)
    assert found.swing == pytest.approx(0.5, abs=2e-3)
    assert found.common == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_peak_departure_in_either_order(first, second):
    time = np.linspace(0, 10e-9, 1001)
    wave = np.full(len(time), 0.8)
    wave[300] += first
    wave[700] += second
    assert measure.peak_departure(time, wave, 0.8) == pytest.approx(0.5, abs=1e-12)
    assert measure.peak_departure(time, wave, 0.8, stop=5e-9) == \
        pytest.approx(abs(first), abs=1e-12)


def exponential_step(time, start, tau, low=0.2, high=0.7):
    rise = 1.0 - np.exp(-np.clip(time - start, 0, None) / tau)
    return low + (high - low) * rise


@pytest.mark.parametrize("direction", [1, -1], ids=["up", "down"])
def test_settling_time_of_an_exponential(direction):
    time = np.arange(0.0, 400e-9, 0.1e-9)
    tau = 10e-9
    low, high = (0.2, 0.7) if direction > 0 else (0.7, 0.2)
    wave = exponential_step(time, 100e-9, tau, low, high)
    found = measure.settling_time(time, wave, 0.5e-3, start=100e-9, stop=300e-9)
    assert found.time == pytest.approx(tau * np.log(0.5 / 0.5e-3), abs=0.15e-9)
    assert found.final == pytest.approx(high, abs=1e-8)


def test_settling_time_against_a_given_final():
    time = np.arange(0.0, 400e-9, 0.1e-9)
    wave = exponential_step(time, 0.0, 20e-9)
    found = measure.settling_time(time, wave, 0.025, stop=300e-9, final=0.7)
    assert found.time == pytest.approx(20e-9 * np.log(0.5 / 0.025), abs=0.15e-9)
    assert found.final == 0.7


def test_settling_time_of_a_steady_signal_is_zero():
    time = np.linspace(0, 10e-9, 101)
    assert measure.settling_time(time, np.full(101, 0.6), 1e-3).time == 0.0


def test_unsettled_signal_fails():
    time = np.arange(0.0, 100e-9, 0.1e-9)
    wave = exponential_step(time, 0.0, 50e-9)
    with pytest.raises(MeasurementError, match="end of the window"):
        measure.settling_time(time, wave, 1e-3, final=0.7)


# ----------------------------------------------------------------------------
# Code sweeps
# ----------------------------------------------------------------------------

def test_step_ratios_of_a_geometric_series():
    values = 0.1 * 1.05 ** np.arange(8)
    assert measure.step_ratios(values) == pytest.approx(np.full(7, 5.0), abs=1e-9)
    assert measure.step_ratios(values[::-1]) == pytest.approx(np.full(7, -100 / 21), abs=1e-9)


def test_step_ratios_of_non_positive_values_fail():
    with pytest.raises(MeasurementError, match="positive, value 2"):
        measure.step_ratios([0.1, 0.2, 0.0, 0.3])


@pytest.mark.parametrize("wide", [3, 200])
def test_code_steps_in_mean_steps(wide):
    codes = np.arange(256)
    values = 0.4 + 1e-3 * codes
    values[wide:] += 1e-3
    steps = measure.code_steps(codes, values)
    mean = 256 / 255
    assert len(steps) == 255
    assert steps[wide - 1] == pytest.approx(2 / mean, abs=1e-9)
    assert np.delete(steps, wide - 1) == pytest.approx(np.full(254, 1 / mean), abs=1e-9)


def test_code_steps_of_a_sparse_falling_sweep():
    codes = [0, 1, 31, 32, 33, 255]
    values = 0.9 - 2e-3 * np.array(codes, dtype=float)
    values[4:] -= 1e-3
    steps = measure.code_steps(codes, values)
    mean = -(2e-3 * 255 + 1e-3) / 255
    assert steps == pytest.approx(-2e-3 / mean * np.array([1.0, 1.0, 1.5]), abs=1e-9)


@pytest.mark.parametrize("codes, values, message", [
    ([0, 2, 4], [0.0, 0.2, 0.4], "no two codes are one apart"),
    ([0, 2, 1], [0.0, 0.2, 0.1], "do not rise at entry 2"),
    ([0, 1, 2], [0.3, 0.2, 0.3], "same value"),
    ([0, 1, 2], [0.0, 0.1], "3 entries and values 2"),
    ([0, 0.5, 1], [0.0, 0.1, 0.2], "whole numbers"),
])
def test_code_steps_bad_sweep_fails(codes, values, message):
    with pytest.raises(MeasurementError, match=message):
        measure.code_steps(codes, values)


# ----------------------------------------------------------------------------
# Decision threshold
# ----------------------------------------------------------------------------

def test_decision_flip_falling_and_rising():
    offsets = [40.0, -20.0, 10.0, 3.0, -5.0]
    falling = [0, 1, 0, 0, 1]
    assert measure.decision_flip(offsets, falling, falling=True) == (-5.0, 3.0)
    assert measure.decision_flip(offsets, falling, falling=False) is None
    rising = [1 - d for d in falling]
    assert measure.decision_flip(offsets, rising, falling=False) == (-5.0, 3.0)
    assert measure.decision_flip(offsets, rising, falling=True) is None


@pytest.mark.parametrize("offsets, expected", [
    ([0.0, 8.0, 20.0, 23.0], (20.0, 23.0)),
    ([0.0, 3.0, 20.0, 28.0], (0.0, 3.0)),
])
def test_decision_flip_takes_the_narrowest(offsets, expected):
    assert measure.decision_flip(offsets, [1, 0, 1, 0]) == expected


@pytest.mark.parametrize("offsets, decisions, message", [
    ([1.0, 2.0, 3.0], [1, 0], "3 entries and decisions 2"),
    ([1.0, 2.0], [1, 0.5], "decision 1 is 0.5"),
    ([1.0, np.nan], [1, 0], "not finite at sample 1"),
    ([1.0], [1], "1 sample"),
    (None, [1, 0], "missing"),
])
def test_decision_flip_bad_points_fail(offsets, decisions, message):
    with pytest.raises(MeasurementError, match=message):
        measure.decision_flip(offsets, decisions)


# ----------------------------------------------------------------------------
# Injection lock
# ----------------------------------------------------------------------------

def locked_pair(output_period, stop=60e-9, offset_deg=40.0):
    time = uneven_time(stop)
    first = 0.1e-9
    ref_rises = first + REFERENCE * np.arange(int(stop / REFERENCE) + 2)
    out_rises = first + offset_deg / 360 * output_period + \
        output_period * np.arange(int(stop / output_period) + 2)
    v_ref = clock(time, ref_rises, ref_rises + REFERENCE / 2)
    v_out = clock(time, out_rises, out_rises + output_period / 2)
    return time, v_out, v_ref


def test_injection_lock_of_a_locked_output():
    time, v_out, v_ref = locked_pair(PERIOD)
    lock = measure.injection_lock(time, v_out, v_ref, LEVEL, 1.2e9,
                                  hold_cycles=40, settled=40e-9)
    assert lock.locked
    assert lock.held_cycles >= 65
    assert lock.drift == pytest.approx(0.0, abs=1e-6)
    assert lock.frequency == pytest.approx(0.6e9, rel=1e-9)
    assert lock.error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("share", [1e-3, -1e-3])
def test_injection_lock_of_a_slow_and_fast_output(share):
    time, v_out, v_ref = locked_pair(PERIOD * (1 + share))
    lock = measure.injection_lock(time, v_out, v_ref, LEVEL, 1.2e9,
                                  hold_cycles=40, settled=30e-9)
    assert not lock.locked
    assert lock.drift == pytest.approx(39 * 180 * abs(share) / (1 + share), rel=1e-6)
    assert lock.error == pytest.approx(1 / (1 + share) - 1, rel=1e-6)


def test_injection_lock_at_the_reference_frequency_fails_the_error():
    time, v_out, v_ref = locked_pair(REFERENCE)
    lock = measure.injection_lock(time, v_out, v_ref, LEVEL, 1.2e9,
                                  hold_cycles=20, settled=30e-9)
    assert not lock.locked
    assert lock.error == pytest.approx(1.0, abs=1e-9)


def test_injection_lock_short_record_fails():
    time, v_out, v_ref = locked_pair(PERIOD, stop=20e-9)
    with pytest.raises(MeasurementError, match="cycles, 40 needed"):
        measure.injection_lock(time, v_out, v_ref, LEVEL, 1.2e9,
                               hold_cycles=40, settled=10e-9)
    with pytest.raises(MeasurementError, match="hold_cycles"):
        measure.injection_lock(time, v_out, v_ref, LEVEL, 1.2e9,
                               hold_cycles=2.5, settled=10e-9)


# ----------------------------------------------------------------------------
# Edge delays
# ----------------------------------------------------------------------------

def test_delays_after_latest_reference_edge():
    reference = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    edges = np.array([0.5e-9, 2.25e-9, 3.0e-9, 4.75e-9])
    assert measure.delays_after(reference, edges) == \
        pytest.approx([0.25e-9, 1.0e-9, 0.75e-9], abs=1e-21)


def test_delays_after_with_no_reference_before_fails():
    with pytest.raises(MeasurementError, match="no edge follows"):
        measure.delays_after([5e-9], [1e-9, 2e-9])
    with pytest.raises(MeasurementError, match="0 edges"):
        measure.delays_after([1e-9], [])


# ----------------------------------------------------------------------------
# Inputs that must fail, for the sample measures
# ----------------------------------------------------------------------------

SAMPLE_MEASURES = [
    ("value_at",       lambda t, v: measure.value_at(t, v, 1e-9)),
    ("window_mean",    lambda t, v: measure.window_mean(t, v)),
    ("levels",         lambda t, v: measure.levels(t, v)),
    ("peak_departure", lambda t, v: measure.peak_departure(t, v, 0.6)),
    ("settling_time",  lambda t, v: measure.settling_time(t, v, 0.1)),
    ("injection_lock", lambda t, v: measure.injection_lock(t, v, v, LEVEL, 1.2e9,
                                                           hold_cycles=4, settled=0.0)),
]

SAMPLE_CASES = [
    pytest.param(function, t, v, message, id=f"{name}-{label}")
    for name, function in SAMPLE_MEASURES
    for label, t, v, message in bad_inputs()
    if label != "flat" or name == "injection_lock"
]


@pytest.mark.parametrize("function, t, v, message", SAMPLE_CASES)
def test_sample_measure_bad_input_fails(function, t, v, message):
    with pytest.raises(MeasurementError, match=message):
        function(t, v)


def test_window_with_one_sample_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="fewer than 2 samples"):
        measure.window_mean(time, np.ones(11), start=4.5e-9, stop=5.5e-9)

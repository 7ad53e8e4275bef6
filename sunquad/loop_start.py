# ============================================================================
# loop_start.py   Trim preset, start error and model agreement of a loop run
# ============================================================================

import numpy as np

from sunquad.measure import MeasurementError, crossings, lock_cycles


# ----------------------------------------------------------------------------
# Trim preset
# ----------------------------------------------------------------------------

def trim_for_zero(locked_phase_deg, output_period, tap_delay, fixed_delay, trim_delays):
    """Trim code whose strobe samples tap_i at a locked zero crossing of I.

    locked_phase_deg is the oscillator's phase at a rising reference edge at
    the pins, in output degrees after its rising zero crossing. The strobe
    follows that edge by fixed_delay (receiver and div16) plus the trim delay
    of the code, and tap_i crosses tap_delay after the oscillator does. I
    crosses every half output period, so the code is chosen modulo half a
    period, and of the codes that fit, the one nearest mid-range is taken.
    A code fits within half the typical step. Where no code does, because
    the only crossing in range falls beside a wide step such as the major
    carry, the nearest code on either side of that step is taken, so a trim
    that spans half a period always gives a code. The major carry may fall
    back by less than a typical step. Returns the code and the miss of its
    strobe against the crossing, in s.
    """
    delays = np.asarray(trim_delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("trim_delays must be a list of at least two finite delays")
    steps = np.diff(delays)
    typical = np.median(steps)
    if typical <= 0 or delays[-1] <= delays[0] or np.any(steps <= -typical):
        raise MeasurementError("trim_delays must rise with the code")
    for name, value in (("locked_phase_deg", locked_phase_deg), ("output_period", output_period),
                        ("tap_delay", tap_delay), ("fixed_delay", fixed_delay)):
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"{name} is missing or not finite")
    if output_period <= 0:
        raise MeasurementError("output_period must be positive")

    half = output_period / 2
    crossing = tap_delay - locked_phase_deg / 360.0 * output_period
    wanted = delays - (crossing - fixed_delay)
    miss = wanted - half * np.round(wanted / half)
    fits = np.abs(miss) <= 0.5 * typical + 1e-15
    if not np.any(fits):
        sides = np.abs(np.concatenate(([steps[0]], steps, [steps[-1]])))
        fits = np.abs(miss) <= 0.5 * np.maximum(sides[:-1], sides[1:]) + 1e-15
    if not np.any(fits):
        raise MeasurementError(f"no trim code puts the strobe on a zero crossing of I; the "
                               f"trim spans {(delays.max() - delays.min()) * 1e12:.0f} ps "
                               f"against {half * 1e12:.0f} ps needed")
    codes = np.flatnonzero(fits)
    # a run of fitting codes is one crossing; take its best code, then the crossing nearest mid-range
    runs = np.split(codes, np.flatnonzero(np.diff(codes) > 1) + 1)
    best = [run[np.argmin(np.abs(miss[run]))] for run in runs]
    code = int(min(best, key=lambda index: abs(index - (delays.size - 1) / 2)))
    return code, float(miss[code])


# ----------------------------------------------------------------------------
# Start error and agreement
# ----------------------------------------------------------------------------

def runt_edges(time, signal, level, shortest_high):
    """Rising edges of pulses that stay above level for less than shortest_high."""
    rises = crossings(time, signal, level, "rising")
    falls = crossings(time, signal, level, "falling")
    if shortest_high is None or not shortest_high > 0:
        raise MeasurementError("shortest_high must be a positive time")
    after = np.searchsorted(falls, rises)
    inside = after < len(falls)
    high = np.full(len(rises), np.inf)
    high[inside] = falls[after[inside]] - rises[inside]
    return rises[high < shortest_high]


def start_error(start_deg, phase_deg, window=5.0, period=180.0):
    """Start phase against the mean of the locked tail of the record after it.

    The start is moved by whole lock spacings (period) onto the record's
    first sample, so a start given modulo the spacing is read on the lock
    point that the record settles on.
    """
    phase = np.asarray(phase_deg, dtype=float)
    if phase.ndim != 1 or phase.size < 3 or not np.all(np.isfinite(phase)):
        raise MeasurementError("phase_deg must hold at least three finite samples")
    if start_deg is None or not np.isfinite(start_deg):
        raise MeasurementError("start_deg is missing or not finite")
    start = start_deg + period * np.round((phase[0] - start_deg) / period)
    return float(start - np.mean(phase[settled_from(phase, window):]))


def settled_from(phase_deg, window=5.0):
    """Index at which the locked tail of a phase record begins."""
    phase = np.asarray(phase_deg, dtype=float)
    return phase.size - 1 - lock_cycles(phase, window)


def model_agreement(time, phase_deg, model_time, model_phase_deg, window=5.0, period=180.0):
    """Agreement of a model phase record with a transistor one after a phase step.

    Both records start at the step. The model record is moved by whole lock
    spacings (period) onto the transistor's start, and interpolated onto the
    transistor's reference edges. The settling interval runs from the step to
    the later of the two settling points, where each record enters its locked
    tail within window degrees. Returns the rms difference over that interval
    as a share of the transistor's step, in %, the final difference and the
    interval's end time.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    model_time = np.asarray(model_time, dtype=float)
    model = np.asarray(model_phase_deg, dtype=float)
    for name, values in (("time", time), ("phase_deg", phase), ("model_time", model_time),
                         ("model_phase_deg", model)):
        if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} must hold at least three finite samples")
    if time.size != phase.size or model_time.size != model.size:
        raise MeasurementError("each time record must match its phase record")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(model_time) <= 0):
        raise MeasurementError("time records must rise")
    if model_time[0] > time[0] or model_time[-1] < time[-1]:
        raise MeasurementError("the model record does not span the transistor record")

    model = np.interp(time, model_time, model)
    model = model + period * np.round((phase[0] - model[0]) / period)
    final = float(np.mean(phase[settled_from(phase, window):]))
    model_final = float(np.mean(model[settled_from(model, window):]))
    step = phase[0] - final
    if abs(step) < window:
        raise MeasurementError(f"the transistor step of {step:.1f} deg is inside the "
                               f"{window:g} deg window, so there is nothing to compare")
    end = max(settled_from(phase, window), settled_from(model, window))
    difference = (model - phase)[:end + 1]
    error = 100.0 * float(np.sqrt(np.mean(difference ** 2))) / abs(step)
    return error, model_final - final, float(time[end])

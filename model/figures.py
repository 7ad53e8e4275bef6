# ============================================================================
# figures.py   Locking range, slips, jitter and bandwidth from model runs
# ============================================================================

import math

import numpy as np

from model.analog import AnalogModel


class FigureError(ValueError):
    pass


def _finite(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FigureError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise FigureError(f"{name} needs at least {minimum} finite values")
    return array


# ----------------------------------------------------------------------------
# Locking range, stepping the detuning in the model
# ----------------------------------------------------------------------------

def holds_lock(params, detune, periods=3000, seed=1):
    """True when the injected oscillator, detuned by detune, holds its phase.

    The free-running frequency is set to (1 + detune) f_ref / 2 at the centre
    codes, and the output phase against the reference is read over the last
    third of the run; a slip moves it by half an output cycle.
    """
    model = AnalogModel(params, seed=seed, noise=False)
    model.scale = (1 + detune) * params["f_ref"] / 2 / params["f_free"]
    model.inj_en = 1
    model.run_until(periods / params["f_ref"])
    error = model.probe_error
    tail = error[2 * len(error) // 3:]
    return abs(tail[-1] - tail[0]) < 0.05


def response_bounds(params):
    """Detuning bounds, as fractions, that the phase response allows.

    A free-running frequency above f_ref/2 must be retarded on every
    injected period, so the largest retard bounds that side, and the largest
    advance bounds the other (two injected periods an output cycle).
    """
    shifts = np.asarray(params["prc_shift_deg"])
    return 2 * max(-shifts.min(), 0.0) / 360, 2 * max(shifts.max(), 0.0) / 360


def lock_offset(params):
    """Offset, output degrees, at which a centred oscillator locks.

    The stable lock point is the zero of the response at which it falls,
    since a later offset must then be pulled back.
    """
    offsets = np.asarray(params["prc_offset_deg"])
    shifts = np.asarray(params["prc_shift_deg"])
    wrapped_offsets = np.append(offsets, offsets[0] + 180)
    wrapped_shifts = np.append(shifts, shifts[0])
    for index in range(len(offsets)):
        a, b = wrapped_shifts[index], wrapped_shifts[index + 1]
        if a > 0 >= b:
            x0, x1 = wrapped_offsets[index], wrapped_offsets[index + 1]
            return float((x0 + (x1 - x0) * a / (a - b)) % 180)
    raise FigureError("the phase response has no falling zero")


def locking_range(params, iterations=8, seed=1):
    """Model locking range above and below f_ref/2, % of the output frequency.

    Each side is bisected between half and one and a half times the bound
    that the phase response gives for it.
    """
    sides = []
    for sign, bound in zip((1, -1), response_bounds(params)):
        if bound <= 0:
            raise FigureError("the phase response does not pull both ways")
        inside, outside = 0.5 * bound, 1.5 * bound
        if not holds_lock(params, sign * inside, seed=seed):
            raise FigureError(f"no lock at half the bound {100 * sign * bound:+.3f} %")
        if holds_lock(params, sign * outside, seed=seed):
            raise FigureError(f"still locked at 1.5 times the bound {100 * sign * bound:+.3f} %")
        for _ in range(iterations):
            middle = 0.5 * (inside + outside)
            if holds_lock(params, sign * middle, seed=seed):
                inside = middle
            else:
                outside = middle
        sides.append(100 * inside)
    return tuple(sides)


# ----------------------------------------------------------------------------
# Slips of the output against the reference
# ----------------------------------------------------------------------------

def count_slips(error_cycles, period=0.5):
    """Slips in a series of output phase errors (output cycles).

    A second-harmonic lock has its lock points half an output cycle apart,
    so the net movement is counted in steps of period from the first value.
    """
    error = _finite(error_cycles, "phase error")
    excursion = error - error[0]
    return int(np.max(np.abs(np.round(excursion / period))))


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def integrated_jitter(offsets_hz, level_dbc, f_out, transfer=None, f_low=1e5, f_high=1e8,
                      points=400):
    """Rms jitter, s, of the phase noise L(f) from f_low to f_high.

    L(f) is interpolated in log-log between the points given, shaped by
    |transfer(f)|^2 when a transfer is given, and integrated as 2 L(f).
    """
    offsets = _finite(offsets_hz, "offsets")
    level = _finite(level_dbc, "phase noise")
    if offsets.size != level.size or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise FigureError("offsets must be positive, rising and match the levels")
    if f_low < offsets[0] or f_high > offsets[-1]:
        raise FigureError("the phase noise does not span the integration band")
    grid = np.geomspace(f_low, f_high, points)
    density = 10 ** (np.interp(np.log10(grid), np.log10(offsets), level) / 10)
    if transfer is not None:
        density = density * np.abs(transfer(grid)) ** 2
    variance = np.trapezoid(2 * density, grid)
    return math.sqrt(variance) / (2 * math.pi * f_out)


def phase_series_jitter(times, error_cycles, f_out, f_low=1e5, f_high=1e8):
    """Rms jitter, s, of a uniformly sampled phase series within a band."""
    time = _finite(times, "times", minimum=16)
    error = _finite(error_cycles, "phase error", minimum=16)
    if time.size != error.size:
        raise FigureError("times and phase error differ in length")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise FigureError("phase series must be uniformly sampled")
    count = error.size
    spectrum = np.fft.rfft((error - np.polyval(np.polyfit(time, error, 1), time)))
    frequency = np.fft.rfftfreq(count, np.mean(step))
    band = (frequency >= f_low) & (frequency <= f_high)
    power = 2 * np.sum(np.abs(spectrum[band]) ** 2) / count ** 2
    return math.sqrt(power) / f_out


# ----------------------------------------------------------------------------
# Transfer and bandwidth
# ----------------------------------------------------------------------------

def tone_amplitude(times, values, frequency):
    """Amplitude of the tone at frequency in values, over whole periods."""
    time = _finite(times, "times", minimum=8)
    value = _finite(values, "values", minimum=8)
    if time.size != value.size:
        raise FigureError("times and values differ in length")
    periods = math.floor((time[-1] - time[0]) * frequency)
    if periods < 1:
        raise FigureError("less than one period of the tone")
    keep = time <= time[0] + periods / frequency
    time, value = time[keep], value[keep] - np.mean(value[keep])
    phase = 2 * np.pi * frequency * time
    weight = np.gradient(time)
    span = np.sum(weight)
    in_phase = 2 * np.sum(value * np.cos(phase) * weight) / span
    quadrature = 2 * np.sum(value * np.sin(phase) * weight) / span
    return math.hypot(in_phase, quadrature)


def bandwidth_3db(frequencies, gains):
    """Lowest frequency at which a jitter transfer falls below 1/sqrt(2).

    The transfer of a phase-locked output is unity at low frequency, so the
    level is absolute rather than taken from the first point, which peaking
    can lift. The crossing is interpolated in log frequency.
    """
    frequency = _finite(frequencies, "frequencies")
    gain = _finite(gains, "gains")
    if frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise FigureError("frequencies must rise and match the gains")
    target = 1 / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise FigureError("the gain never falls 3 dB within the frequencies given")
    index = below[0]
    if index == 0:
        raise FigureError("the gain is below 3 dB at the first frequency")
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = gain[index - 1], gain[index]
    return math.exp(x0 + (x1 - x0) * (y0 - target) / (y0 - y1))


# ----------------------------------------------------------------------------
# Worst of several runs
# ----------------------------------------------------------------------------

def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    array = _finite(values, "values", minimum=1)
    return float(array[np.argmax(np.abs(array))])


def worst_low(values):
    return float(np.min(_finite(values, "values", minimum=1)))


def worst_high(values):
    return float(np.max(_finite(values, "values", minimum=1)))


def worst_of_rows(rows, picks):
    """Worst of each figure over the rows, {name: pick}, where every row has it.

    rows maps each f_ref to {name: value or None}. Returns the figures and,
    for each figure left out, the f_refs whose value is None. A value that
    is neither None nor a finite number fails.
    """
    figures, missing = {}, {}
    for name, pick in picks.items():
        values = [row[name] for row in rows.values()]
        if any(value is None for value in values):
            missing[name] = [f_ref for f_ref, row in rows.items() if row[name] is None]
        else:
            figures[name] = pick(values)
    return figures, missing


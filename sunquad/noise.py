# ============================================================================
# noise.py   Kick responses, ISF phase noise and integrated jitter
# ============================================================================

import math
from pathlib import Path

import numpy as np

from sunquad.measure import MeasurementError


# ----------------------------------------------------------------------------
# Settled frequency
# ----------------------------------------------------------------------------

def settled_frequency(rising_edges, *, start=None, time_constants=None):
    """Frequency that a slowly settling oscillator approaches.

    The frequency of each cycle is fitted as f_inf + a exp(-t / tau), tau
    searched on a log grid, and f_inf is returned. A record that has already
    settled gives its mean frequency.
    """
    edges = _events(rising_edges, "rising_edges", 8)
    if start is not None:
        edges = edges[edges >= float(start)]
        if len(edges) < 8:
            raise MeasurementError(f"{len(edges)} rising edges after {start:g} s, "
                                   "at least 8 needed")
    middle = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1.0 / np.diff(edges)
    span = middle[-1] - middle[0]
    if time_constants is None:
        time_constants = np.geomspace(span / 20, span, 60)

    # a longer time constant than the record cannot be told from a ramp
    best, settled = np.sum((frequency - frequency.mean()) ** 2), float(frequency.mean())
    for tau in time_constants:
        basis = np.column_stack([np.ones_like(middle), np.exp(-(middle - middle[0]) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, frequency, rcond=None)
        error = np.sum((basis @ coefficients - frequency) ** 2)
        if error < best:
            best, settled = error, float(coefficients[0])
    return settled


# ----------------------------------------------------------------------------
# Phase shift of single kicks
# ----------------------------------------------------------------------------

def kick_shifts(crossings, kicks, *, guard, fit=3):
    """Phase advance caused by each kick, from the zero crossings around it.

    crossings holds every zero crossing of the differential output, rising
    and falling alternately, starting with a rising one. kicks holds
    (start, end) times. For each kick the crossings before it (after the
    previous kick's guard) and after it (from end + guard) are fitted with one
    half period and a step, using at most fit crossings each side. Returns
    (phase, shift): the oscillator phase at the kick's start in output degrees
    after a rising crossing, 0 to 360, and the advance in output degrees.
    """
    edges = _events(crossings, "crossings", 4)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 2 or kicks.shape[1] != 2 or len(kicks) == 0:
        raise MeasurementError("kicks must be a list of (start, end) pairs")
    if not np.all(np.isfinite(kicks)) or np.any(kicks[:, 1] < kicks[:, 0]):
        raise MeasurementError("kicks must be finite and end after they start")
    if np.any(np.diff(kicks[:, 0]) <= 0):
        raise MeasurementError("kicks must follow one another")
    guard = float(guard)
    count = np.arange(len(edges))

    phases, shifts = [], []
    for index, (begin, end) in enumerate(kicks):
        earliest = kicks[index - 1, 1] + guard if index else -np.inf
        latest = kicks[index + 1, 0] if index + 1 < len(kicks) else np.inf
        before = np.flatnonzero((edges > earliest) & (edges < begin))[-fit:]
        after = np.flatnonzero((edges >= end + guard) & (edges < latest))[:fit]
        if len(before) < 2 or len(after) < 2:
            raise MeasurementError(
                f"kick {index} at {begin:.6g} s has {len(before)} crossings before it "
                f"and {len(after)} after it, at least 2 each needed")
        chosen = np.concatenate([before, after])
        step = np.concatenate([np.zeros(len(before)), np.ones(len(after))])
        basis = np.column_stack([np.ones(len(chosen)), count[chosen], step])
        (origin, half, jump), *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        if not half > 0:
            raise MeasurementError(f"no half period could be fitted around kick {index}")

        # phase from the last even (rising) crossing of the line before the kick
        cycles = (begin - origin) / (2 * half)
        phases.append(360.0 * (cycles - np.floor(cycles)))
        shifts.append(-360.0 * jump / (2 * half))
    return np.array(phases), np.array(shifts)


def response_curve(phase_deg, shift_deg, period_deg):
    """Kick responses sorted by phase and folded into one period of phase."""
    phase = _samples(phase_deg, "phase_deg")
    shift = _samples(shift_deg, "shift_deg")
    if len(phase) != len(shift):
        raise MeasurementError(f"{len(phase)} phases and {len(shift)} shifts")
    period = float(period_deg)
    folded = np.mod(phase, period)
    order = np.argsort(folded)
    return folded[order], shift[order]


# ----------------------------------------------------------------------------
# Locking range from the phase response
# ----------------------------------------------------------------------------

def lock_range(shift_deg, injections_per_cycle=2):
    """Locking range from the phase response to one injected period.

    The oscillator can follow a reference whose phase runs away by at most
    the largest shift per injected period, times the periods in one output
    cycle. A free-running frequency above f_ref / 2 is held by retarding
    shifts, one below it by advancing shifts. Returns (high, low, smaller)
    in percent of the output frequency.
    """
    shift = _samples(shift_deg, "shift_deg")
    high = 100.0 * injections_per_cycle * max(-float(np.min(shift)), 0.0) / 360.0
    low = 100.0 * injections_per_cycle * max(float(np.max(shift)), 0.0) / 360.0
    return high, low, min(high, low)


# ----------------------------------------------------------------------------
# Phase noise from the ISF and cyclostationary noise
# ----------------------------------------------------------------------------

def phase_noise(offsets, isf, white, flicker):
    """Single-sideband phase noise L(f) in dBc/Hz of one noise source.

    isf is the phase shift in rad per coulomb of charge into the source's
    branch, white its current noise in A^2/Hz and flicker the coefficient K
    of K / f in A^2, all sampled at equal steps over one oscillator period.
    White noise folds from every harmonic of the ISF, flicker noise only
    through the period's mean of isf times the flicker amplitude.
    """
    offsets = _positive_array(offsets, "offsets")
    isf = _samples(isf, "isf")
    white = _array(white, "white")
    flicker = _array(flicker, "flicker")
    if not len(isf) == len(white) == len(flicker):
        raise MeasurementError(f"isf, white and flicker have {len(isf)}, {len(white)} "
                               f"and {len(flicker)} samples")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("noise densities must not be negative")

    rate_white = np.mean(isf ** 2 * white)
    rate_flicker = np.mean(isf * np.sqrt(flicker)) ** 2
    rate = rate_white + rate_flicker / offsets
    phase = rate / (2 * np.pi * offsets) ** 2
    return 10 * np.log10(phase / 2)


# ----------------------------------------------------------------------------
# ngspice noise output
# ----------------------------------------------------------------------------

def read_raw(path):
    """Real vectors of an ascii raw file, {lower-case name: array}.

    A repeated vector name keeps its first occurrence.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    try:
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except ValueError:
        raise MeasurementError(f"{path} is not an ascii raw file") from None
    names = [line.split()[1] for line in lines[first:values - 1] if len(line.split()) > 1]
    try:
        numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a real number") from None
    if not names or len(numbers) % len(names) or len(numbers) < 2 * len(names):
        raise MeasurementError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    table = np.array(numbers).reshape(-1, len(names))
    data = {}
    for column, name in enumerate(names):
        data.setdefault(name.lower(), table[:, column])
    return data


def device_densities(data, points):
    """Noise power density of each device at the given offsets, A^2/Hz.

    ngspice names a device's total onoise_NAME and its parts onoise_NAME_PART,
    so a name that extends another by an underscore is a part. The instance
    letter that ngspice puts in front of a model-card device is dropped. The
    output must be a unit transresistance, so V/sqrt(Hz) reads as A/sqrt(Hz).
    """
    frequency = data.get("frequency")
    if frequency is None:
        raise MeasurementError("the noise data hold no frequency vector")
    picks = []
    for point in points:
        pick = int(np.argmin(np.abs(np.log(frequency / point))))
        if not np.isclose(frequency[pick], point, rtol=1e-3):
            raise MeasurementError(f"no noise point at {point:g} Hz")
        picks.append(pick)
    names = {name[len("onoise_"):] for name in data
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        pieces = name.split("_")
        if any("_".join(pieces[:cut]) in names for cut in range(1, len(pieces))):
            continue
        device = name[2:] if name[:2] in ("n.", "m.") else name
        devices[device] = data["onoise_" + name][picks] ** 2
    if not devices:
        raise MeasurementError("the noise data hold no device contributions")
    return devices


def white_and_flicker(low_density, high_density, low, high):
    """White level and flicker coefficient K (K / f) from two densities."""
    values = [float(value) for value in (low_density, high_density, low, high)]
    if not all(np.isfinite(values)) or min(values) < 0 or not 0 < low < high:
        raise MeasurementError("densities must be finite and not negative, offsets rising")
    flicker = max((values[0] - values[1]) / (1 / low - 1 / high), 0.0)
    white = max(values[1] - flicker / high, 0.0)
    return white, flicker


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def integrated_jitter(noise, transfer=None, f_lo=1e5, f_hi=1e8, *, carrier_hz,
                      source="total"):
    """rms jitter in s of one source of a noise dict, over f_lo to f_hi.

    The dict holds offsets_hz and L(f) in dBc/Hz per source. transfer, if
    given, is a function of offset giving the power transfer |H(f)|^2 from
    the free-running oscillator's phase to the output. The curve is
    interpolated linearly in log-log and integrated on a fine grid.
    """
    if not isinstance(noise, dict):
        raise MeasurementError("noise must be a dict")
    for key in ("offsets_hz", source):
        if key not in noise:
            raise MeasurementError(f"noise has no {key!r}")
    offsets = _positive_array(noise["offsets_hz"], "offsets_hz")
    level = _array(noise[source], source)
    try:
        carrier = float(carrier_hz)
    except (TypeError, ValueError):
        raise MeasurementError("carrier_hz is not a number") from None
    if len(level) != len(offsets):
        raise MeasurementError(f"{len(offsets)} offsets and {len(level)} levels of {source}")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets_hz must rise")
    if not (offsets[0] <= f_lo < f_hi <= offsets[-1]):
        raise MeasurementError(f"{f_lo:g} to {f_hi:g} Hz lies outside the offsets, "
                               f"{offsets[0]:g} to {offsets[-1]:g} Hz")
    if not (np.isfinite(carrier) and carrier > 0):
        raise MeasurementError("carrier_hz must be positive")

    grid = np.geomspace(f_lo, f_hi, 2000)
    density = 10 ** (np.interp(np.log10(grid), np.log10(offsets), level) / 10)
    if transfer is not None:
        gain = np.asarray([transfer(offset) for offset in grid], dtype=float)
        if not np.all(np.isfinite(gain)) or np.any(gain < 0):
            raise MeasurementError("transfer must give finite, non-negative gains")
        density = density * gain
    phase_variance = 2 * np.trapezoid(density, grid)
    return float(np.sqrt(phase_variance) / (2 * np.pi * carrier))


# ----------------------------------------------------------------------------
# Jitter of a locked mode
# ----------------------------------------------------------------------------

def low_pass(bandwidth_hz):
    """Power transfer |H|^2 of a first-order loop, reference to output."""
    corner = _corner(bandwidth_hz)
    return lambda offset: 1.0 / (1.0 + (offset / corner) ** 2)


def high_pass(bandwidth_hz):
    """Power transfer |1 - H|^2 of a first-order loop, oscillator to output."""
    corner = _corner(bandwidth_hz)
    return lambda offset: (offset / corner) ** 2 / (1.0 + (offset / corner) ** 2)


def reference_density(noise, f_lo=1e5, f_hi=1e8):
    """Flat timing-jitter density, s^2/Hz, behind the reference's rms jitter.

    ref_jitter_s is the forwarded clock's rms jitter from f_lo to f_hi, taken
    as white phase noise.
    """
    if not isinstance(noise, dict) or "ref_jitter_s" not in noise:
        raise MeasurementError("noise has no 'ref_jitter_s'")
    jitter = _array(noise["ref_jitter_s"], "ref_jitter_s")
    if jitter.size != 1 or jitter[0] < 0:
        raise MeasurementError("ref_jitter_s must be one rms jitter, not negative")
    return float(jitter[0]) ** 2 / (f_hi - f_lo)


def mode_jitter(noise, bandwidth_hz, *, carrier_hz, f_lo=1e5, f_hi=1e8, points=2000):
    """rms jitter, s, of a locked mode: (oscillator, reference).

    The oscillator's own noise, total of the noise dict, is suppressed inside
    the loop's bandwidth and the reference's jitter passes inside it, each
    through a first-order transfer with the given -3 dB bandwidth.
    """
    oscillator = integrated_jitter(noise, high_pass(bandwidth_hz), f_lo, f_hi,
                                   carrier_hz=carrier_hz)
    grid = np.geomspace(f_lo, f_hi, points)
    passed = low_pass(bandwidth_hz)(grid)
    reference = math.sqrt(reference_density(noise, f_lo, f_hi) * np.trapezoid(passed, grid))
    return oscillator, reference


def _corner(bandwidth_hz):
    try:
        corner = float(bandwidth_hz)
    except (TypeError, ValueError):
        raise MeasurementError("bandwidth_hz is not a number") from None
    if not (math.isfinite(corner) and corner > 0):
        raise MeasurementError(f"bandwidth_hz must be positive, not {bandwidth_hz!r}")
    return corner


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _array(x, name):
    if x is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.atleast_1d(np.asarray(x, dtype=float))
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} is not finite at sample "
                               f"{int(np.argmax(~np.isfinite(array)))}")
    return array


def _samples(x, name):
    array = _array(x, name)
    if array.size < 2:
        raise MeasurementError(f"{name} has 1 sample, at least 2 needed")
    return array


def _positive_array(x, name):
    array = _array(x, name)
    if np.any(array <= 0):
        raise MeasurementError(f"{name} must be positive")
    return array


def _events(x, name, needed):
    array = _array(x, name)
    if len(array) < needed:
        raise MeasurementError(f"{name} has {len(array)} edges, at least {needed} needed")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} does not rise from edge to edge")
    return array

# ============================================================================
# tuning.py   Band and fine-code figures from measured frequencies
# ============================================================================

from typing import NamedTuple

import numpy as np

from sunquad import measure
from sunquad.measure import MeasurementError

FINE_TOP  = 255
BAND_TOP  = 31


# ----------------------------------------------------------------------------
# Frequency of a window
# ----------------------------------------------------------------------------

def cubic_crossings(t, v, level=0.0):
    """Rising crossings of level, each refined on the cubic through four samples.

    A straight line between two samples places a crossing on a curved edge
    wrong by up to about a tenth of a picosecond at 30 samples a cycle, and
    that error changes from cycle to cycle as the samples slide along the
    wave. The cubic through the samples either side removes most of it.
    Crossings without two samples on each side keep the straight-line time.
    """
    time, values = measure._trace(t, v)
    edges = measure.crossings(time, values, level, "rising")
    after = np.searchsorted(time, edges, side="left")
    refined = edges.copy()
    for index, right in enumerate(after):
        if right < 2 or right + 1 >= len(time):
            continue
        span = time[right - 2:right + 2]
        shifted = values[right - 2:right + 2] - level
        scale = span[2] - span[1]
        cubic = np.polynomial.Polynomial.fit((span - span[1]) / scale, shifted, 3,
                                             domain=[-1, 1], window=[-1, 1])
        roots = cubic.roots()
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= 0.0) & (roots <= 1.0)]
        if len(roots) == 1:
            refined[index] = span[1] + roots[0] * scale
    return refined


def cycle_frequency(t, v, first, last, level=0.0):
    """Mean frequency from rising crossing first to rising crossing last.

    Crossings are counted from the start of the record, so runs that start
    alike are measured over the same cycles whatever their frequency.
    """
    if int(first) != first or int(last) != last or not 0 <= first < last:
        raise MeasurementError(f"cycles {first!r} to {last!r} are not a rising "
                               "range of crossing numbers")
    edges = cubic_crossings(t, v, level)
    if len(edges) <= last:
        raise MeasurementError(f"the record holds {len(edges)} rising crossings, "
                               f"crossing {last} needed")
    return float((last - first) / (edges[int(last)] - edges[int(first)]))


class Settled(NamedTuple):
    frequency:  float
    last:       float
    correction: float


def settled_frequency(t, v, start, stop, tolerance, level=0.0):
    """Final frequency of a run still settling, from three windows.

    The crossings from start to stop are cut into three parts of equal cycle
    count. When the two steps between their frequencies are both within
    tolerance (relative), the last part stands. When they have one sign and
    the second is at most 0.8 of the first, the settling is taken as
    geometric and its tail is added (Aitken extrapolation). Anything else
    has not settled and raises. Returns the frequency, the last part's
    frequency and the relative correction between them.
    """
    tolerance = measure._positive(tolerance, "tolerance")
    time, values = measure._trace(t, v)
    edges = cubic_crossings(time, values, level)
    edges = edges[(edges >= measure._number(start, "start"))
                  & (edges <= measure._number(stop, "stop"))]
    cycles = (len(edges) - 1) // 3
    if cycles < 2:
        raise MeasurementError(f"{len(edges)} rising crossings in the window, "
                               "at least 7 needed")
    parts = [cycles / (edges[(k + 1) * cycles] - edges[k * cycles]) for k in range(3)]
    first, second = parts[1] - parts[0], parts[2] - parts[1]
    last = parts[2]
    if abs(first) <= tolerance * last and abs(second) <= tolerance * last:
        return Settled(float(last), float(last), 0.0)
    ratio = second / first if first else np.inf
    if not 0.0 < ratio <= 0.8:
        raise MeasurementError(f"frequency moves by {100 * first / last:+.4f} % and then "
                               f"{100 * second / last:+.4f} % across the window, which "
                               "is not a settling tail")
    final = last + second * ratio / (1.0 - ratio)
    return Settled(float(final), float(last), float(final / last - 1.0))


# ----------------------------------------------------------------------------
# Fine code
# ----------------------------------------------------------------------------

def _codes(frequencies, name):
    if not isinstance(frequencies, dict) or not frequencies:
        raise MeasurementError(f"{name} must be a non-empty mapping of code to frequency")
    for code in frequencies:
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= FINE_TOP:
            raise MeasurementError(f"{name} holds code {code!r}, not 0 to {FINE_TOP}")
    codes = sorted(frequencies)
    values = measure._array([frequencies[code] for code in codes], name)
    if np.any(values <= 0):
        raise MeasurementError(f"{name} holds a frequency that is not positive")
    return codes, values


def fine_steps(frequencies):
    """Step of every pair of codes one apart, in percent of the lower code's frequency."""
    codes, values = _codes(frequencies, "frequencies")
    steps = {}
    for index in range(len(codes) - 1):
        if codes[index + 1] == codes[index] + 1:
            ratio = measure.step_ratios(values[index:index + 2])
            steps[(int(codes[index]), int(codes[index + 1]))] = float(ratio[0])
    if not steps:
        raise MeasurementError("no two codes are one apart")
    return steps


def fine_range(frequencies):
    """Span from fine code 0 to 255, in percent of the frequency at code 0."""
    _codes(frequencies, "frequencies")
    missing = [code for code in (0, FINE_TOP) if code not in frequencies]
    if missing:
        raise MeasurementError(f"fine code {missing[0]} is not measured")
    return float(measure.step_ratios([frequencies[0], frequencies[FINE_TOP]])[0])


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

def band_overlap(lower, upper):
    """Overlap of two adjacent bands' fine ranges, in percent of the narrower one.

    lower and upper map fine codes to frequencies and must hold codes 0 and
    255. A gap between the bands gives a negative overlap.
    """
    spans = []
    for name, band in (("lower", lower), ("upper", upper)):
        _codes(band, name)
        if 0 not in band or FINE_TOP not in band:
            raise MeasurementError(f"the {name} band lacks fine code 0 or {FINE_TOP}")
        if band[FINE_TOP] <= band[0]:
            raise MeasurementError(f"the {name} band does not rise from fine code 0 "
                                   f"to {FINE_TOP}")
        spans.append(band[FINE_TOP] - band[0])
    overlap = min(lower[FINE_TOP], upper[FINE_TOP]) - max(lower[0], upper[0])
    return float(100.0 * overlap / min(spans))


def worst(figures, pick):
    """Key and value of the smallest (pick "min") or largest ("max") figure."""
    if pick not in ("min", "max"):
        raise MeasurementError(f"pick must be min or max, not {pick!r}")
    if not isinstance(figures, dict) or not figures:
        raise MeasurementError("no figures to pick from")
    keys = list(figures)
    values = measure._array([figures[key] for key in keys], "figures")
    index = int(np.argmin(values) if pick == "min" else np.argmax(values))
    return keys[index], float(values[index])


# ----------------------------------------------------------------------------
# Figures of a tuning table
# ----------------------------------------------------------------------------

def tuning_figures(table):
    """Range, band overlap, fine step and fine range figures.

    table maps (band, fine) to frequency in Hz. It must hold band 0 fine 0
    and band 31 fine 255, codes 0 and 255 in every band, and at least one
    pair of adjacent bands and one pair of adjacent fine codes.
    """
    if not isinstance(table, dict) or not table:
        raise MeasurementError("the tuning table is empty")
    bands = {}
    for key, value in table.items():
        if (not isinstance(key, tuple) or len(key) != 2
                or not all(isinstance(code, (int, np.integer)) for code in key)
                or not 0 <= key[0] <= BAND_TOP):
            raise MeasurementError(f"tuning table key {key!r} is not (band, fine)")
        bands.setdefault(int(key[0]), {})[int(key[1])] = value
    for corner in ((0, 0), (BAND_TOP, FINE_TOP)):
        if corner not in table:
            raise MeasurementError(f"band {corner[0]} fine {corner[1]} is not measured")

    ranges = {band: fine_range(codes) for band, codes in bands.items()}
    overlaps = {(band, band + 1): band_overlap(bands[band], bands[band + 1])
                for band in bands if band + 1 in bands}
    if not overlaps:
        raise MeasurementError("no two adjacent bands are measured")
    steps = {(band,) + pair: step for band, codes in bands.items()
             if len(codes) > 2 for pair, step in fine_steps(codes).items()}
    if not steps:
        raise MeasurementError("no fine step is measured")

    overlap_at, overlap = worst(overlaps, "min")
    low_at, step_low = worst(steps, "min")
    high_at, step_high = worst(steps, "max")
    range_at, span = worst(ranges, "min")
    return {
        "f_low_ghz":          float(table[(0, 0)]) / 1e9,
        "f_high_ghz":         float(table[(BAND_TOP, FINE_TOP)]) / 1e9,
        "band_overlap_pct":   overlap,
        "fine_step_min_pct":  step_low,
        "fine_step_max_pct":  step_high,
        "fine_range_min_pct": span,
        "band_overlap_at":    overlap_at,
        "fine_step_min_at":   low_at,
        "fine_step_max_at":   high_at,
        "fine_range_at":      range_at,
    }


# ----------------------------------------------------------------------------
# Settling after a code write
# ----------------------------------------------------------------------------

def frequency_settling(t, v, write, tolerance, final_cycles=6, level=0.0):
    """Time from a code write until every later cycle is within tolerance.

    Each whole cycle after the write gives one frequency, placed at its
    closing rising crossing. The final frequency is the mean over the last
    final_cycles cycles of the record, and tolerance is relative to it. The
    time returned runs to the close of the last cycle outside the band, or of
    the first cycle when none is. The last final_cycles cycles must all lie
    inside the band.
    Returns the time and the final frequency.
    """
    write = measure._number(write, "write")
    tolerance = measure._positive(tolerance, "tolerance")
    if int(final_cycles) != final_cycles or final_cycles < 2:
        raise MeasurementError(f"final_cycles must be a whole number of at least 2, "
                               f"not {final_cycles!r}")
    final_cycles = int(final_cycles)
    edges = cubic_crossings(t, v, level)
    edges = edges[edges >= write]
    if len(edges) < final_cycles + 2:
        raise MeasurementError(f"{len(edges)} rising crossings follow the write, "
                               f"at least {final_cycles + 2} needed")
    final = final_cycles / (edges[-1] - edges[-1 - final_cycles])
    cycles = 1.0 / np.diff(edges)
    if np.any(np.abs(cycles[-final_cycles:] - final) > tolerance * final):
        raise MeasurementError(f"the last {final_cycles} cycles spread beyond "
                               f"{100 * tolerance:g} % of their mean, so the record "
                               "ends before the frequency settles")
    settled = measure.settling_time(edges[1:], cycles, tolerance * final, final=final)
    return float(edges[1] - write + settled.time), float(final)

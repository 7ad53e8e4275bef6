# ============================================================================
# params.py   Model parameter sets: reader and synthetic set
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

SCALARS = (
    "f_ref", "f_free", "fine_step", "band_ratio",
    "lock_range_pct", "lock_range_hi_pct", "lock_range_lo_pct",
    "settle_band_s", "settle_fine_s",
    "delay_div16_s", "delay_div8_s", "delay_tap_s", "detector_offset_s",
)
DRIFT_KEYS = ("strobe_cold_s", "strobe_hot_s", "tap_cold_s", "tap_hot_s")
DRIFT_SPAN = {"temp_cold_c": -40.0, "temp_hot_c": 125.0}

BANDS = 32
CODES = 256


def _number(params, key, low=-math.inf, high=math.inf):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key} is missing or not a number: {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"{key} = {value} lies outside {low} to {high}")
    return float(value)


def _code(params, key, count):
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < count:
        raise ParameterError(f"{key} is not a code from 0 to {count - 1}: {value!r}")
    return value


def _series(values, key, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{key} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{key} must be a list of at least two finite numbers")
    if length is not None and array.size != length:
        raise ParameterError(f"{key} has {array.size} values, expected {length}")
    return array


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def check(params):
    """Return a checked copy of one parameter set, raising ParameterError."""
    if not isinstance(params, dict):
        raise ParameterError("a parameter set must be a dict")
    out = dict(params)
    if not isinstance(params.get("corner"), str) or not params["corner"]:
        raise ParameterError("corner is missing")

    for key in SCALARS:
        out[key] = _number(params, key)
    for key in ("f_ref", "f_free"):
        _number(params, key, 1e8, 1e10)
    _number(params, "fine_step", 1e-6, 1e-2)
    _number(params, "band_ratio", 1.0 + 1e-4, 1.5)

    # The proportional tails' step comes from the block runs; the loop bench's
    # own parameter set has no such runs yet.
    if "prop_step" in params:
        out["prop_step"] = _number(params, "prop_step", 0.0, 1e-2)
    for key in ("settle_band_s", "settle_fine_s", "delay_div16_s", "delay_div8_s",
                "delay_tap_s"):
        _number(params, key, 0.0, 1e-6)
    out["band"] = _code(params, "band", BANDS)
    out["fine"] = _code(params, "fine", CODES)

    table = params.get("f_table")
    if not isinstance(table, (list, tuple)) or not table:
        raise ParameterError("f_table is missing or empty")
    rows = []
    for row in table:
        if not isinstance(row, (list, tuple)) or len(row) != 3:
            raise ParameterError(f"f_table row {row!r} is not (band, fine, f_Hz)")
        band, fine, frequency = row
        if (isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS
                or isinstance(fine, bool) or not isinstance(fine, int)
                or not 0 <= fine < CODES
                or not isinstance(frequency, (int, float)) or not 1e8 < frequency < 1e10):
            raise ParameterError(f"f_table row {row!r} is garbled")
        rows.append((band, fine, float(frequency)))
    out["f_table"] = rows

    offsets = _series(params.get("prc_offset_deg"), "prc_offset_deg")
    shifts = _series(params.get("prc_shift_deg"), "prc_shift_deg", offsets.size)
    if np.any(np.diff(offsets) <= 0) or offsets[0] < 0 or offsets[-1] > 180:
        raise ParameterError("prc_offset_deg must rise strictly within 0 to 180")
    if np.max(np.abs(shifts)) > 45:
        raise ParameterError("prc_shift_deg exceeds 45 deg, not a weak-injection response")
    out["prc_offset_deg"] = offsets.tolist()
    out["prc_shift_deg"] = shifts.tolist()

    trim = _series(params.get("delay_trim_s"), "delay_trim_s", CODES)
    if np.any(trim < 0) or np.any(trim > 1e-8):
        raise ParameterError("delay_trim_s holds delays outside 0 to 10 ns")
    out["delay_trim_s"] = trim.tolist()

    drift = params.get("drift")
    if not isinstance(drift, dict):
        raise ParameterError("drift is missing")
    out["drift"] = {key: _number(drift, key, 0.0, 1e-6) for key in DRIFT_KEYS}

    # Sets without temperatures span the whole range
    span = {key: drift.get(key, default) for key, default in DRIFT_SPAN.items()}
    for key in DRIFT_SPAN:
        out["drift"][key] = _number(span, key, -40.0, 125.0)
    if out["drift"]["temp_cold_c"] > out["drift"]["temp_hot_c"]:
        raise ParameterError("drift temp_cold_c lies above temp_hot_c")

    noise = params.get("noise")
    if not isinstance(noise, dict):
        raise ParameterError("noise is missing")
    offsets_hz = _series(noise.get("offsets_hz"), "noise offsets_hz")
    if np.any(offsets_hz <= 0) or np.any(np.diff(offsets_hz) <= 0):
        raise ParameterError("noise offsets_hz must be positive and rising")
    sources = {}
    for name, values in noise.items():
        if name in ("offsets_hz", "ref_jitter_s"):
            continue
        level = _series(values, f"noise {name}", offsets_hz.size)
        if np.any(level > 0) or np.any(level < -250):
            raise ParameterError(f"noise {name} is not a phase noise in dBc/Hz")
        sources[name] = level.tolist()
    if "total" not in sources:
        raise ParameterError("noise has no total")
    out["noise"] = dict(sources, offsets_hz=offsets_hz.tolist(),
                        ref_jitter_s=_number(noise, "ref_jitter_s", 0.0, 1e-10))
    return out


def check_sets(sets):
    """Check the {f_ref: set} result of a block run."""
    if not isinstance(sets, dict) or not sets:
        raise ParameterError("no parameter sets")
    out = {}
    for f_ref, params in sets.items():
        checked = check(params)
        if not math.isclose(float(f_ref), checked["f_ref"], rel_tol=1e-6):
            raise ParameterError(f"set filed under {f_ref} holds f_ref {checked['f_ref']}")
        out[float(f_ref)] = checked
    return out


def load(path):
    """Read one parameter set, or a {f_ref: set} mapping, from a JSON file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"cannot read parameters from {path}: {error}") from None
    if isinstance(data, dict) and "corner" in data:
        return check(data)
    return check_sets(data)


# ----------------------------------------------------------------------------
# Synthetic typical set
# ----------------------------------------------------------------------------

# Tuning law of the synthetic oscillator: band 16, fine 128 at 0.5 GHz, 3 % a
# band and 0.045 % a fine code, which puts band 0 at 0.31 GHz and band 31 at
# 0.78 GHz, about the reach of the typical schematic.
SYNTHETIC_CENTRE = 0.5e9
SYNTHETIC_BAND_RATIO = 1.03
SYNTHETIC_FINE_STEP = 4.5e-4
SYNTHETIC_PROP_STEP = 6.0e-4


def synthetic_frequency(band, fine, band_ratio=SYNTHETIC_BAND_RATIO):
    return (SYNTHETIC_CENTRE * band_ratio ** (band - 16)
            * (1 + SYNTHETIC_FINE_STEP * (fine - 128)))


def nearest_codes(target, frequency=synthetic_frequency):
    best = min(((band, fine) for band in range(BANDS) for fine in range(16, CODES - 16)),
               key=lambda codes: abs(frequency(*codes) - target))
    return best


def phase_response(lock_hi_pct, lock_lo_pct, points=36):
    """Sinusoidal response whose peaks give the two locking-range sides.

    The positive lobe (advance) holds an oscillator running below f_ref/2, so
    it sets the low side, and the negative lobe sets the high side. The
    response falls through zero at 90 deg, where a centred oscillator locks.
    """
    offsets = np.arange(points) * 180.0 / points
    wave = np.sin(2 * np.pi * offsets / 180.0)
    peak_lo = lock_lo_pct / 100 * 360 / 2
    peak_hi = lock_hi_pct / 100 * 360 / 2
    shifts = np.where(wave >= 0, peak_lo * wave, peak_hi * wave)
    return offsets.tolist(), shifts.tolist()


def synthetic(f_ref, corner="tt", lock_hi_pct=2.2, lock_lo_pct=2.2,
              band_ratio=SYNTHETIC_BAND_RATIO):
    def frequency(band, fine):
        return synthetic_frequency(band, fine, band_ratio)

    band, fine = nearest_codes(f_ref / 2, frequency=frequency)
    offsets, shifts = phase_response(lock_hi_pct, lock_lo_pct)
    table = [(b, f, frequency(b, f))
             for b in (band - 1, band, band + 1) if 0 <= b < BANDS
             for f in (0, 64, 128, 192, 255)]
    offsets_hz = [1e4, 1e5, 1e6, 1e7, 1e8]

    # White frequency noise at -100 dBc/Hz at 1 MHz, flicker corner 300 kHz
    total = [10 * math.log10(1e-10 * (1e6 / f) ** 2 * (1 + 3e5 / f)) for f in offsets_hz]
    params = {
        "corner": corner,
        "f_ref": float(f_ref),
        "band": band,
        "fine": fine,
        "f_free": frequency(band, fine),
        "fine_step": SYNTHETIC_FINE_STEP,
        "prop_step": SYNTHETIC_PROP_STEP,
        "band_ratio": band_ratio,
        "f_table": table,
        "prc_offset_deg": offsets,
        "prc_shift_deg": shifts,
        "lock_range_pct": min(lock_hi_pct, lock_lo_pct),
        "lock_range_hi_pct": lock_hi_pct,
        "lock_range_lo_pct": lock_lo_pct,
        "settle_band_s": 60e-9,
        "settle_fine_s": 8e-9,
        "delay_div16_s": 180e-12,
        "delay_div8_s": 150e-12,
        "delay_trim_s": [0.25e-9 + 5.5e-12 * code for code in range(CODES)],
        "delay_tap_s": 0.9e-9,
        "detector_offset_s": 0.0,
        "drift": {"strobe_cold_s": 1.02e-9, "strobe_hot_s": 1.16e-9,
                  "tap_cold_s": 0.84e-9, "tap_hot_s": 0.97e-9},
        "noise": {"offsets_hz": offsets_hz, "total": total, "ref_jitter_s": 0.3e-12},
    }
    return check(params)

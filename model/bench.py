#!/usr/bin/env python3
# ============================================================================
# bench.py   Model bench: block runs, then the model with the logic
# ============================================================================

import argparse
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as parameters                          # noqa: E402
from model.figures import (FigureError, locking_range, worst_high,  # noqa: E402
                           worst_low, worst_magnitude, worst_of_rows)
from model.simulate import run_cases                             # noqa: E402
from sunquad import noise as kicks                               # noqa: E402
from sunquad.measure import MeasurementError                     # noqa: E402

F_REFS = (0.8e9, 1.0e9, 1.2e9)

# Clocks whose output lies between two bands' fine-128 frequencies, run for
# the cold start alone
COLD_CLOCKS = {"tt": (0.84e9,)}
BAND_LOW = 1e5
BAND_HIGH = 1e8
JITTER_MODES = {
    "injection": ("injection_bandwidth_mhz", "dither_injection_ps", "with injection"),
    "fallback":  ("bandwidth_fallback_mhz", "dither_fallback_ps", "in fallback"),
}


class BenchFailure(SystemExit):
    pass


# ----------------------------------------------------------------------------
# Corner and parameter sets
# ----------------------------------------------------------------------------

def corner_setup(corner, folder="model"):
    if os.environ.get("SIGNOFF_HEADER"):
        run = Path(os.environ["SIGNOFF_DIR"])
        return (os.environ.get("SIGNOFF_CORNER", corner), run, Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    run = ROOT / "build" / folder / corner
    run.mkdir(parents=True, exist_ok=True)
    header = run / "header.spice"
    header.write_text(subprocess.run([sys.executable, str(ROOT / "scripts/corner_header.py"),
                                      corner], check=True, capture_output=True, text=True).stdout)
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise BenchFailure("model: no leaf netlists in build/xschem, run make netlists")
    netlist = run / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    vdd = float(next(line.split("=")[1] for line in header.read_text().splitlines()
                     if line.startswith(".param vdd=")))
    return corner, run, header, netlist, vdd


def parameter_sets(corner, run, header, netlist, vdd, synthetic, f_refs=F_REFS, cold_clocks=()):
    if synthetic:
        print("# parameters: synthetic typical set, no block runs")
        sets = {f_ref: parameters.synthetic(f_ref, corner=corner) for f_ref in f_refs}
        for f_ref in cold_clocks:
            sets[f_ref] = dict(parameters.synthetic(f_ref, corner=corner), cold_start_only=True)
        return sets
    try:
        from model.blocks import BenchError, measure_blocks
    except ImportError as error:
        raise BenchFailure(f"model: the block runs cannot be loaded: {error}") from None
    try:
        sets = measure_blocks(run / "blocks", header, netlist, vdd, list(f_refs), corner=corner,
                              cold_clocks=list(cold_clocks))
        checked = parameters.check_sets(sets)
    except (BenchError, MeasurementError, parameters.ParameterError) as error:
        raise BenchFailure(f"model: block runs at {corner}: {error}") from None
    print(f"# parameters: block runs at {corner} on the schematic")
    return checked


# ----------------------------------------------------------------------------
# Jitter estimate
# ----------------------------------------------------------------------------

def mode_jitter_ps(noise, f_out, bandwidth_mhz, mode):
    """Oscillator and reference parts, ps rms, of one mode's jitter estimate."""
    try:
        parts = kicks.mode_jitter(noise, 1e6 * bandwidth_mhz, carrier_hz=f_out,
                                  f_lo=BAND_LOW, f_hi=BAND_HIGH)
    except MeasurementError as error:
        raise BenchFailure(f"model: jitter {mode} at {f_out / 1e9:.2f} GHz out: {error}") from None
    return tuple(1e12 * part for part in parts)


def root_sum_square(*values):
    return math.sqrt(sum(value ** 2 for value in values))


# ----------------------------------------------------------------------------
# Free-running phase noise
# ----------------------------------------------------------------------------

def level_at(noise, source, offset):
    """L(f) of one source of the estimate at an offset, dBc/Hz."""
    offsets = np.log10(noise["offsets_hz"])
    return float(np.interp(math.log10(offset), offsets, noise[source]))


def flicker_corner(noise, f_lo=BAND_LOW, f_hi=1e9):
    """Offset where the total's 1/f^3 part meets its 1/f^2 part, Hz.

    A two-slope fit, f^2 S(f) = white + flicker / f, weighted to relative
    error from f_lo to f_hi. The device sources have exactly this form, but
    the bias lines carry their DAC's own spectrum, so the parts are fitted
    rather than read back.
    """
    offsets = np.asarray(noise["offsets_hz"], dtype=float)
    keep = (offsets >= f_lo) & (offsets <= f_hi)
    offsets = offsets[keep]
    scaled = 10 ** (np.asarray(noise["total"], dtype=float)[keep] / 10) * offsets ** 2
    basis = np.column_stack([np.ones_like(offsets), 1 / offsets]) / scaled[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(offsets), rcond=None)
    if not (white > 0 and flicker > 0):
        return None
    return float(flicker / white)


def print_phase_noise(f_ref, noise, offset=1e6):
    f_out = f_ref / 2
    sources = sorted(key for key in noise
                     if key not in ("offsets_hz", "total", "ref_jitter_s"))
    corner = flicker_corner(noise)
    corner_text = f"{corner / 1e6:.3g} MHz" if corner else "none fitted"
    print(f"# {f_ref / 1e9:.1f} GHz free-running phase noise at {f_out / 1e9:.2f} GHz out, "
          f"{offset / 1e6:g} MHz offset: total {level_at(noise, 'total', offset):.1f} dBc/Hz, "
          f"flicker corner {corner_text}")
    print(f"# {f_ref / 1e9:.1f} GHz phase noise by source at {offset / 1e6:g} MHz, dBc/Hz: "
          + ", ".join(f"{source} {level_at(noise, source, offset):.1f}" for source in sources))


def print_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"# CPU time {cpu / 60:.2f} minutes")


# ----------------------------------------------------------------------------
# Sequencer trace
# ----------------------------------------------------------------------------

STATE_NAMES = ("IDLE", "START", "SEARCH", "CHECK", "ACQUIRE", "PLL", "INJECT", "EDGE",
               "CENTRE", "TRIM", "TRACK", "FALLBACK", "HOLD", "FAIL", "ENTRY")


def trace_text(trace):
    """States with their entry times in us, and the bands of the check and acquisition."""
    words, last_state = [], None
    for time, state, band in trace:
        name = STATE_NAMES[state] if 0 <= state < len(STATE_NAMES) else str(state)
        shown = name in ("CHECK", "ACQUIRE")
        if state != last_state:
            words.append(f"{name} {time:.2f}" + (f" band {band}" if shown else ""))
        elif shown:
            words.append(f"band {band}")
        last_state = state
    return ", ".join(words)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Sunquad model bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--synthetic", action="store_true",
                        help="use the synthetic typical set instead of block runs")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = corner_setup(args.corner)
    cold_clocks = COLD_CLOCKS.get(corner, ())
    sets = parameter_sets(corner, run, header, netlist, vdd, args.synthetic,
                          cold_clocks=cold_clocks)
    cold_sets = {f_ref: sets.pop(f_ref) for f_ref in cold_clocks}

    # Locking range, stepping the detuning in the model without the logic
    lock = {}
    for f_ref, params in sets.items():
        hi, lo = locking_range(params)
        lock[f_ref] = min(hi, lo)
        print(f"# {f_ref / 1e9:.1f} GHz: model locking range +{hi:.3f} / -{lo:.3f} %, "
              f"phase-response bound +{params['lock_range_hi_pct']:.3f} / "
              f"-{params['lock_range_lo_pct']:.3f} %")

    # Model with the logic under cocotb
    folder = run / "model_logic"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    results_path = folder / "results.json"
    params_path.write_text(json.dumps({f"{f:.6e}": p for f, p in {**sets, **cold_sets}.items()}))
    if results_path.exists():
        results_path.unlink()
    try:
        outcome = run_cases(ROOT / "model/scenarios.py", folder, log=folder / "scenarios.log",
                            environment={"SUNQUAD_MODEL_PARAMS": str(params_path),
                                         "SUNQUAD_MODEL_RESULTS": str(results_path)})
    except RuntimeError as error:
        raise BenchFailure(f"model: {error}") from None
    failed = [name for name, passed in outcome.items() if not passed]
    if failed or not results_path.exists():
        raise BenchFailure(f"model: scenarios {', '.join(failed)} failed, see "
                           f"{folder / 'scenarios.log'}")
    results = {float(key): value for key, value in json.loads(results_path.read_text()).items()}

    # Per forwarded clock; a figure whose scenario stopped stays None
    rows, stops = {}, {}
    for f_ref, params in sets.items():
        result = results.get(f_ref)
        if result is None:
            raise BenchFailure(f"model: no results at {f_ref / 1e9:.1f} GHz")
        stops[f_ref] = [f"{key[:-len('_error')]}: {text}" for key, text in result.items()
                        if key.endswith("_error")]
        f_out = f_ref / 2
        noise = params["noise"]

        def taken(*keys):
            values = [result.get(key) for key in keys]
            if not all(isinstance(value, (int, float)) and math.isfinite(value)
                       for value in values):
                return None
            return values if len(values) > 1 else values[0]

        parts = {}
        for mode, (bandwidth, dither, label) in JITTER_MODES.items():
            if taken(bandwidth, dither) is not None:
                oscillator, reference = mode_jitter_ps(noise, f_out, result[bandwidth], label)
                parts[mode] = (oscillator, reference, result[dither])
        loss = taken("loss_flag_tracking", "loss_flag_fallback", "loss_flag_search")
        row = {
            "lock_range_pct": lock[f_ref],
            "centre_error_pct": taken("centre_error_pct"),
            "drift_error_pct": taken("drift_error_pct"),
            "jitter_injection_ps": root_sum_square(*parts["injection"])
            if "injection" in parts else None,
            "jitter_fallback_ps": root_sum_square(*parts["fallback"])
            if "fallback" in parts else None,
            "bandwidth_fallback_mhz": taken("bandwidth_fallback_mhz"),
            "bandwidth_tracking_mhz": taken("bandwidth_tracking_mhz"),
            "loss_flag_cycles": max(loss) if loss else None,
            "holdover_error_pct": taken("holdover_error_pct"),
            "cold_start_us": taken("cold_start_us"),
        }
        rows[f_ref] = row
        print(f"# {f_ref / 1e9:.1f} GHz: " + ", ".join(
            f"{k} {v:.4g}" if v is not None else f"{k} none" for k, v in row.items()))
        free = 1e12 * kicks.integrated_jitter(noise, carrier_hz=f_out, f_lo=BAND_LOW,
                                              f_hi=BAND_HIGH)
        text = f"# {f_ref / 1e9:.1f} GHz jitter parts, ps rms: free-running oscillator {free:.3g}"
        for mode, (oscillator, reference, dither) in parts.items():
            bandwidth, _, label = JITTER_MODES[mode]
            text += (f"; {label} ({result[bandwidth]:.3g} MHz) oscillator {oscillator:.3g}, "
                     f"reference {reference:.3g}, dither {dither:.3g}")
        print(text)
        print_phase_noise(f_ref, noise)
        for stop in stops[f_ref]:
            print(f"# {f_ref / 1e9:.1f} GHz scenario stopped, {stop}")

    # Cold starts alone, between two bands
    for f_ref in cold_sets:
        result = results.get(f_ref, {})
        value = result.get("cold_start_us")
        rows[f_ref] = {"cold_start_us": value if isinstance(value, (int, float)) else None}
        stops[f_ref] = [f"cold_start: {result['cold_start_error']}"] \
            if "cold_start_error" in result else []
        centre = result.get("cold_centre_error_pct")
        print(f"# {f_ref / 1e9:.3f} GHz, cold start alone: "
              + (f"cold_start_us {value:.4g}, centre error {centre:+.4f} %"
                 if rows[f_ref]["cold_start_us"] is not None else "no figure")
              + "; states " + trace_text(result.get("trace", [])))
        for stop in stops[f_ref]:
            print(f"# {f_ref / 1e9:.3f} GHz scenario stopped, {stop}")

    # Worst over the main clocks, and for the cold start over the cold-start
    # clocks too, where every clock gave the figure
    worst = {"lock_range_pct": worst_low, "centre_error_pct": worst_magnitude,
             "drift_error_pct": worst_magnitude, "jitter_injection_ps": worst_high,
             "jitter_fallback_ps": worst_high, "bandwidth_fallback_mhz": worst_high,
             "bandwidth_tracking_mhz": worst_high, "loss_flag_cycles": worst_high,
             "holdover_error_pct": worst_high}
    main_rows = {f_ref: row for f_ref, row in rows.items() if f_ref not in cold_sets}
    figures, missing = worst_of_rows(main_rows, worst)
    cold, cold_missing = worst_of_rows(rows, {"cold_start_us": worst_high})
    figures.update(cold)
    missing.update(cold_missing)

    # The drift row needs both path runs at the tracked frequency
    drift = next(iter(sets.values()))["drift"]
    span = (drift["temp_cold_c"], drift["temp_hot_c"])
    if (span != (parameters.DRIFT_SPAN["temp_cold_c"], parameters.DRIFT_SPAN["temp_hot_c"])
            and "drift_error_pct" in figures):
        partial = figures.pop("drift_error_pct")
        note = next(iter(sets.values())).get("drift_note") or "a path run is missing"
        print(f"# drift_error_pct has no figure at {corner}: {note}, so the tap path cannot be "
              f"run at the tracked frequency there; with the delays from {span[0]:g} to "
              f"{span[1]:g} C only, the model gave {partial:.4f} %")
    for name, where in missing.items():
        print(f"# {name} has no figure at {corner}: a scenario stopped at "
              + ", ".join(f"{f_ref / 1e9:.1f} GHz ({'; '.join(stops[f_ref]) or 'no value'})"
                          for f_ref in where))
    print("# jitter figures are estimates: ISF and .noise of the oscillator and receiver "
          "from the block runs, each shaped by a first-order transfer at the bandwidth the "
          "model measured for its mode, root-sum-square with the bang-bang dither of the "
          "noiseless model run with the logic")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        raise BenchFailure(f"model: {error}") from None

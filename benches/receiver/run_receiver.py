#!/usr/bin/env python3
# ============================================================================
# run_receiver.py   Receiver bench at one corner
# ============================================================================
"""Run receiver_tran.sp at one corner and print its figures.

usage: run_receiver.py CORNER [--header FILE] [--swing MV] [--mismatch SEED]
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import measure                                                    # noqa: E402
from sunquad.spice import (BenchError, corner_header, included_deck,           # noqa: E402
                           run_ngspice, supply_voltage)
from sunquad.waveform import read_wrdata                                       # noqa: E402

DECK = Path(__file__).with_name("receiver_tran.sp")

# ----------------------------------------------------------------------------
# Stimulus and targets
# ----------------------------------------------------------------------------

FREQUENCIES = (0.8e9, 1.2e9)
PIN_SWING   = 200.0     # mV ppd at the 100 ohm pins, from 2 x 50 ohm
SETTLE      = 10        # cycles before the window
CYCLES      = 20        # cycles in the window

GAIN_MIN     = 3.0      # pins to rx at 1.2 GHz
POWER_MAX_MW = 2.0      # at tt, 1.2 GHz
DUTY_MIN     = 40.0
DUTY_MAX     = 60.0

# Tuning voltages for about 0.6 GHz at tt. Injection is on, so the
# coupling switches load rx.
V_BAND = 0.75
V_FINE = 0.55

CELLS = ("receiver", "ilo", "tspc_div2")


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def mismatch_header(corner, header_file=None, seed=None):
    header = corner_header(corner, header_file)
    if seed is None:
        return header
    header, count = re.subn(r"(cornerMOSlv\.lib\s+mos_\w+?)(_mismatch)?$", r"\1_mismatch",
                            header, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("no cornerMOSlv.lib line in the corner header to draw mismatch from")
    return header + f".option seed={seed}\n"


def simulate(workdir, header, vdd, freq, half_swing):
    included_deck(workdir, DECK, header, CELLS,
                  f".param freq={freq:.6e} half_swing={half_swing} "
                  f"cycles={CYCLES} settle={SETTLE}\n"
                  f".param v_band={V_BAND} v_fine={V_FINE} inj_level={vdd}\n"
                  ".csparam freq={freq}\n")
    waves = workdir / "receiver_tran.txt"
    if waves.exists():
        waves.unlink()

    result = run_ngspice(workdir, DECK.name)
    log = result.stdout + result.stderr
    (workdir / "receiver_tran.log").write_text(log)
    if result.returncode != 0 or not waves.exists():
        raise BenchError(f"ngspice failed in {workdir}, see receiver_tran.log")

    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        figures[name] = float(value)
    return figures, read_wrdata(waves)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--header", help="model lines to use instead of the corner's")
    parser.add_argument("--swing", type=float, default=PIN_SWING,
                        help="mV peak-to-peak differential at the pins")
    parser.add_argument("--mismatch", type=int, metavar="SEED",
                        help="draw MOS mismatch with this seed")
    args = parser.parse_args()

    corner = args.corner
    header = mismatch_header(corner, args.header, args.mismatch)
    vdd = supply_voltage(header)
    # Each side of the source moves by half the pins' ppd, because the 2 x 50 ohm
    # source and the 100 ohm termination halve its open-circuit swing.
    half_swing = args.swing / 2e3
    run_name = corner
    if args.swing != PIN_SWING:
        run_name += f"_{args.swing:g}mv"
    if args.mismatch is not None:
        run_name += f"_seed{args.mismatch}"
    rundir = ROOT / "build/receiver" / run_name
    failures = []

    def report(name, value, ok=True):
        print(f"{name} = {value:.4g}")
        if not ok:
            failures.append(name)

    for freq in FREQUENCIES:
        tag = f"{freq / 1e9:.1f}".replace(".", "p")
        figures, waves = simulate(rundir / tag, header, vdd, freq, half_swing)
        for name in ("gain", "power_mw", "rx_common_v"):
            if name not in figures:
                raise BenchError(f"no {name} at {tag} GHz; see {rundir / tag}/receiver_tran.log")
        period = 1.0 / freq
        start, stop = SETTLE * period, (SETTLE + CYCLES) * period
        clock = measure.crossings(waves.time, waves["vin"], 0.0, "rising",
                                  start=start, stop=stop)
        ref = measure.crossings(waves.time, waves["vref"], vdd / 2, "rising",
                                start=start, stop=stop)
        pins = measure.differential_swing(waves.time, waves["vin"], 0.0 * waves["vin"],
                                          start=start, stop=stop)

        report(f"rx_pins_ppd_mv_{tag}", 1e3 * pins)
        report(f"rx_gain_{tag}", figures["gain"], freq < 1e9 or figures["gain"] >= GAIN_MIN)
        report(f"rx_common_v_{tag}", figures["rx_common_v"])
        report(f"rx_power_mw_{tag}", figures["power_mw"],
               corner != "tt" or freq < 1e9 or figures["power_mw"] <= POWER_MAX_MW)
        report(f"rx_ref_cycles_{tag}", len(clock))
        report(f"rx_ref_edges_{tag}", len(ref), len(ref) == len(clock))
        if len(ref) < 2:
            failures.append(f"rx_ref_duty_{tag}")
            continue
        duty_low, duty_high = measure.duty_extremes(waves.time, waves["vref"], vdd / 2,
                                                    start=start, stop=stop)
        report(f"rx_ref_duty_min_pct_{tag}", duty_low, duty_low >= DUTY_MIN)
        report(f"rx_ref_duty_max_pct_{tag}", duty_high, duty_high <= DUTY_MAX)

    # silent input
    _, waves = simulate(rundir / "silent", header, vdd, FREQUENCIES[0], 0.0)
    levels = waves["vref"][waves.time >= SETTLE / FREQUENCIES[0]]
    silent_edges = len(measure.crossings(waves.time, waves["vref"], vdd / 2, "both",
                                         start=SETTLE / FREQUENCIES[0]))
    report("rx_ref_edges_silent", silent_edges, silent_edges == 0)
    report("rx_ref_silent_level_v", float(levels.mean()),
           levels.max() < 0.1 * vdd or levels.min() > 0.9 * vdd)

    if failures:
        print(f"receiver bench at {corner}: missed {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"receiver bench: {error}", file=sys.stderr)
        sys.exit(2)

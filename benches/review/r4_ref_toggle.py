#!/usr/bin/env python3
# ============================================================================
# r4_ref_toggle.py   ref_cmos edges with injection off
# ============================================================================
"""Run r4_ref_toggle.sp at one corner and count reference edges.

usage: r4_ref_toggle.py CORNER [--header FILE]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import measure                                                # noqa: E402
from sunquad.spice import (corner_header, included_deck, run_ngspice,     # noqa: E402
                           supply_voltage)
from sunquad.waveform import read_wrdata                                   # noqa: E402

DECK = Path(__file__).with_suffix(".sp")

FREQ       = 0.8e9
HALF_SWING = 0.1        # V a side, open circuit: 200 mV ppd at the 100 ohm pins
V_BAND     = 0.395   # about 0.6 GHz at tt
V_FINE     = 0.375
SETTLE     = 10
CYCLES     = 30
CELLS      = ("receiver", "ilo", "tspc_div2")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--header", help="model lines to use instead of the corner's")
    args = parser.parse_args()

    header = corner_header(args.corner, args.header)
    vdd = supply_voltage(header)
    workdir = ROOT / "build/review/r4_ref_toggle" / args.corner
    included_deck(workdir, DECK, header, CELLS,
                  f".param freq={FREQ:.6e} half_swing={HALF_SWING} "
                  f"cycles={CYCLES} settle={SETTLE}\n"
                  f".param v_band={V_BAND} v_fine={V_FINE}\n"
                  ".csparam freq={freq}\n")
    waves_file = workdir / "r4_ref_toggle.txt"
    if waves_file.exists():
        waves_file.unlink()

    result = run_ngspice(workdir, DECK.name)
    (workdir / "r4_ref_toggle.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not waves_file.exists():
        raise SystemExit(f"r4_ref_toggle: ngspice failed, see {workdir}/r4_ref_toggle.log")

    waves = read_wrdata(waves_file)
    start = SETTLE / FREQ
    stop = (SETTLE + CYCLES) / FREQ
    try:
        cycles = measure.crossings(waves.time, waves["vin"], 0.0, "rising",
                                   start=start, stop=stop)
        edges = measure.crossings(waves.time, waves["vref"], vdd / 2, "rising",
                                  start=start, stop=stop)
        divided = measure.crossings(waves.time, waves["vdiv"], vdd / 2, "rising",
                                    start=start, stop=stop)
        pins = measure.differential_swing(waves.time, waves["vin"], 0.0 * waves["vin"],
                                          start=start, stop=stop)
    except measure.MeasurementError as error:
        raise SystemExit(f"r4_ref_toggle: {error}") from None

    print(f"r4_ref_pins_ppd_mv = {1e3 * pins:.1f}")
    print(f"r4_ref_cycles = {len(cycles)}")
    print(f"r4_ref_edges = {len(edges)}")
    print(f"r4_ref_divided_edges = {len(divided)}")
    return 0 if len(cycles) == CYCLES and len(edges) == len(cycles) else 1


if __name__ == "__main__":
    sys.exit(main())

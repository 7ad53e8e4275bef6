#!/usr/bin/env python3
# ============================================================================
# r4_operating_point.py   Injector headroom and receiver saturation margin
# ============================================================================
"""Run r4_operating_point.sp at one corner and print the R4 margins.

usage: r4_operating_point.py CORNER [--header FILE]
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad.spice import corner_header, included_deck, run_ngspice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")

FREQ    = 1.2e9
# The nominal run is the full swing of the specified input, 200 mV ppd at the
# pins. The overdrive run (600 mV) switches the whole tail current of the
# receiver pair, which then leaves saturation as any current-mode limiter
# does, so its figures are printed and gate nothing.
SWINGS  = {"nominal": 0.1, "overdrive": 0.3}     # V a side, open circuit
V_BAND  = 0.395   # about 0.6 GHz at tt
V_FINE  = 0.375
SETTLE  = 10
CYCLES  = 20
FIGURES = ("inj_headroom_op_v", "rx_sat_margin_op_v", "rx_common_op_v",
           "inj_gate_common_op_v", "inj_headroom_v", "rx_sat_margin_v", "rx_swing_ppd_v")
CELLS   = ("receiver", "ilo", "tspc_div2")


def simulate(workdir, header, half_swing):
    included_deck(workdir, DECK, header, CELLS,
                  f".param freq={FREQ:.6e} half_swing={half_swing} "
                  f"cycles={CYCLES} settle={SETTLE}\n"
                  f".param v_band={V_BAND} v_fine={V_FINE}\n"
                  ".csparam freq={freq}\n")
    result = run_ngspice(workdir, DECK.name)
    log = result.stdout + result.stderr
    (workdir / "r4_operating_point.log").write_text(log)
    figures = {name: float(value) for name, value
               in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
    missing = [name for name in FIGURES if name not in figures]
    if result.returncode != 0 or missing:
        raise SystemExit(f"r4_operating_point: no {', '.join(missing) or 'result'} "
                         f"in {workdir}/r4_operating_point.log")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--header", help="model lines to use instead of the corner's")
    args = parser.parse_args()

    header = corner_header(args.corner, args.header)
    rundir = ROOT / "build/review/r4_operating_point" / args.corner
    runs = {name: simulate(rundir / name, header, swing) for name, swing in SWINGS.items()}

    nominal = runs["nominal"]
    print(f"r4_rx_common_v = {nominal['rx_common_op_v']:.4f}")
    print(f"r4_inj_gate_common_v = {nominal['inj_gate_common_op_v']:.4f}")
    print(f"r4_inj_headroom_op_v = {nominal['inj_headroom_op_v']:.4f}")
    print(f"r4_rx_sat_margin_op_v = {nominal['rx_sat_margin_op_v']:.4f}")
    for name, figures in runs.items():
        print(f"r4_rx_swing_ppd_v_{name} = {figures['rx_swing_ppd_v']:.4f}")

    overdrive = runs["overdrive"]
    print(f"r4_inj_headroom_overdrive_v = {overdrive['inj_headroom_v']:.4f}")
    print(f"r4_rx_sat_margin_overdrive_v = {overdrive['rx_sat_margin_v']:.4f}")
    print(f"r4_inj_headroom_v = {nominal['inj_headroom_v']:.4f}")
    print(f"r4_rx_sat_margin_v = {nominal['rx_sat_margin_v']:.4f}")
    return 0 if nominal["inj_headroom_v"] > 0 and nominal["rx_sat_margin_v"] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# path_drift.py   Tap and strobe path drift from -40 to 125 C
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

F_REF = 1.2e9
COLD  = -40
HOT   = 125

# Codes near 0.6 GHz at 27 C, as the model bench's code survey found them.
# The drift only needs a running oscillator near the top frequency.
BANDS = {"tt": 25, "ss": 25, "ff": 20}
PARTS = ["receiver", "div16", "trim", "strobe", "tap"]


def setup(corner, run):
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(blocks.loop_bench.SPICEINIT.read_text())
    header = run / "header.spice"
    header.write_text(subprocess.run([sys.executable, str(ROOT / "scripts/corner_header.py"), corner],
                                     check=True, capture_output=True, text=True).stdout)
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise SystemExit("path_drift: no leaf netlists in build/xschem, run make netlists")
    netlist = run / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    line = next((line for line in header.read_text().splitlines()
                 if line.startswith(".param vdd=")), None)
    if line is None:
        raise SystemExit(f"path_drift: {header} sets no vdd")
    vdd = float(line.split("=")[1])
    return {"run": run, "header": header, "netlist": netlist, "vdd": vdd, "cpu": {}}


def main():
    parser = argparse.ArgumentParser(description="tap and strobe path drift over temperature")
    parser.add_argument("--corner", default="tt", choices=sorted(BANDS))
    parser.add_argument("--band", type=int, default=None)
    args = parser.parse_args()

    band = BANDS[args.corner] if args.band is None else args.band
    run = ROOT / "build/outpath/path_drift" / args.corner
    bench = setup(args.corner, run)

    # strobe and tap runs at both ends
    ends = {}
    for temp in (COLD, HOT):
        ends[temp] = blocks.paths(bench, F_REF, band, 128, F_REF / 2, temp)

    for part in PARTS:
        print(f"{part}_cold_ps = {ends[COLD][part] * 1e12:.1f}")
        print(f"{part}_drift_ps = {(ends[HOT][part] - ends[COLD][part]) * 1e12:.1f}")
    difference = (ends[HOT]["tap"] - ends[COLD]["tap"]) - (ends[HOT]["strobe"] - ends[COLD]["strobe"])
    print(f"tap_minus_strobe_ps = {difference * 1e12:.1f}")
    print(f"cpu_s = {sum(bench['cpu'].values()):.0f}")


if __name__ == "__main__":
    main()

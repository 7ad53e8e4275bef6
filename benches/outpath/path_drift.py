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

F_REF    = 1.2e9
F_TARGET = F_REF / 2
F_SPREAD = 0.07     # a tap delay taken further off 0.6 GHz is not the tracked one
COLD     = -40
HOT      = 125
PARTS    = ["receiver", "div16", "trim", "strobe", "tap"]

# Band and fine codes that hold the oscillator within F_SPREAD of 0.6 GHz at
# both ends of the range. At ss the frequency at fixed codes moves by 12 %.
CODES = {
    "tt": (18, 128),
    "ss": (26, 128),
    "ff": (10, 160),
}


def leaf_netlists(replacements):
    cells = {cell.stem: cell for cell in sorted((ROOT / "build/xschem").glob("*.spice"))}
    if not cells:
        raise SystemExit("path_drift: no leaf netlists in build/xschem, run make netlists")
    if replacements is not None:
        found = sorted(Path(replacements).glob("*.spice"))
        if not found:
            raise SystemExit(f"path_drift: no netlists in {replacements}")
        for cell in found:
            if cell.stem not in cells:
                raise SystemExit(f"path_drift: {cell} replaces no leaf cell of build/xschem")
            cells[cell.stem] = cell
    return [cells[name] for name in sorted(cells)]


def setup(corner, run, replacements):
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(blocks.loop_bench.SPICEINIT.read_text())
    header = run / "header.spice"
    header.write_text(subprocess.run([sys.executable, str(ROOT / "scripts/corner_header.py"), corner],
                                     check=True, capture_output=True, text=True).stdout)
    netlist = run / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in leaf_netlists(replacements)))
    line = next((line for line in header.read_text().splitlines()
                 if line.startswith(".param vdd=")), None)
    if line is None:
        raise SystemExit(f"path_drift: {header} sets no vdd")
    vdd = float(line.split("=")[1])
    return {"run": run, "header": header, "netlist": netlist, "vdd": vdd, "cpu": {}}


def main():
    parser = argparse.ArgumentParser(description="tap and strobe path drift over temperature")
    parser.add_argument("--corner", default="tt", choices=sorted(CODES))
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--fine", type=int, default=None)
    parser.add_argument("--cells", default=None,
                        help="folder of netlists that replace the same cells of build/xschem")
    parser.add_argument("--run", default=None, help="run folder name under build/outpath/path_drift")
    args = parser.parse_args()

    band, fine = CODES[args.corner]
    band = band if args.band is None else args.band
    fine = fine if args.fine is None else args.fine
    run = ROOT / "build/outpath/path_drift" / (args.run or args.corner)
    bench = setup(args.corner, run, args.cells)

    # strobe and tap runs at both ends
    ends = {}
    for temp in (COLD, HOT):
        try:
            ends[temp] = blocks.paths(bench, F_REF, band, fine, F_TARGET, temp)
        except blocks.BenchError as error:
            raise SystemExit(f"path_drift: {error}") from None

    for temp, name in ((COLD, "cold"), (HOT, "hot")):
        print(f"f_osc_{name}_ghz = {ends[temp]['f_osc'] / 1e9:.4f}")
    for part in PARTS:
        print(f"{part}_cold_ps = {ends[COLD][part] * 1e12:.1f}")
        print(f"{part}_hot_ps = {ends[HOT][part] * 1e12:.1f}")
        print(f"{part}_drift_ps = {(ends[HOT][part] - ends[COLD][part]) * 1e12:.1f}")
    difference = (ends[HOT]["tap"] - ends[COLD]["tap"]) - (ends[HOT]["strobe"] - ends[COLD]["strobe"])
    print(f"tap_minus_strobe_ps = {difference * 1e12:.1f}")
    print(f"cpu_s = {sum(bench['cpu'].values()):.0f}")

    off = [temp for temp in (COLD, HOT) if abs(ends[temp]["f_osc"] / F_TARGET - 1) > F_SPREAD]
    if off:
        raise SystemExit(f"path_drift: band {band} fine {fine} runs more than {F_SPREAD:.0%} "
                         f"off {F_TARGET / 1e9:.2f} GHz at " + " and ".join(f"{t} C" for t in off))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# block_runs.py   Model block runs at one corner, printed as JSON
# ============================================================================

import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.loop.loop import BenchError      # noqa: E402
from model.blocks import measure_blocks        # noqa: E402
from sunquad.measure import MeasurementError   # noqa: E402

F_REFS = [0.8e9, 1.0e9, 1.2e9]


def corner_files(corner):
    """Header, netlist and supply from signoff, else built for the corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                os.environ.get("SIGNOFF_CORNER", corner))
    run = ROOT / "build" / "jitter" / corner
    run.mkdir(parents=True, exist_ok=True)
    header = run / "header.spice"
    header.write_text(subprocess.run(
        [sys.executable, str(ROOT / "scripts/corner_header.py"), corner],
        check=True, capture_output=True, text=True).stdout)
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise BenchError("no leaf netlists in build/xschem: run make netlists")
    netlist = run / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))
    vdd = next(float(line.split("=")[1]) for line in header.read_text().splitlines()
               if line.startswith(".param vdd="))
    return run, header, netlist, vdd, corner


def main():
    parser = argparse.ArgumentParser(description="model block runs at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", help="JSON file for the parameter sets")
    args = parser.parse_args()

    run, header, netlist, vdd, corner = corner_files(args.corner)
    sets = measure_blocks(run, header, netlist, vdd, F_REFS, corner=corner)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = json.dumps({f"{f_ref:.0f}": params for f_ref, params in sets.items()}, indent=1)
    (Path(args.output) if args.output else run / "blocks.json").write_text(text)
    print(f"block_runs_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"block_runs: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ============================================================================
# block_runs.py   Model block runs at one corner, printed as JSON
# ============================================================================

import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.blocks import measure_blocks              # noqa: E402
from sunquad.measure import MeasurementError         # noqa: E402
from sunquad.spice import BenchError, corner_setup   # noqa: E402

F_REFS = [0.8e9, 1.0e9, 1.2e9]


def main():
    parser = argparse.ArgumentParser(description="model block runs at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", help="JSON file for the parameter sets")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = corner_setup(args.corner,
                                                     ROOT / "build" / "jitter" / args.corner)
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

#!/usr/bin/env python3
# ============================================================================
# detector_mismatch.py   I and Q zero mismatch over seeded samples
# ============================================================================

import argparse
import statistics
from pathlib import Path

import detector_bench as bench

GRID = [-6.0, 6.0, -3.0, 3.0, -1.5, 1.5, -0.5, 0.5]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--centre", type=float, required=True,
                        help="source offset of the rising zero in ps, from detector_bench")
    parser.add_argument("--samples", type=int, default=5)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    folder = Path(args.folder or f"/tmp/sq_det/mismatch_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = bench.corner_header(args.corner).replace(
        f"mos_{args.corner}\n", f"mos_{args.corner}_mismatch\n")
    vdd = bench.supply_voltage(header)

    # rising edges of both taps, decisions alternating so the latch toggles
    plan = [(edge, args.centre + step) for edge in (bench.EDGES[0], bench.EDGES[1])
            for step in GRID]

    differences = []
    for seed in range(args.first_seed, args.first_seed + args.samples):
        rises = bench.build_deck(args.corner, plan, folder, header=header, seed=seed)
        bench.run_ngspice(folder)
        cycles = bench.analyse(bench.read_waves(folder / "waves.txt"), plan, rises, vdd)
        zero_i = bench.zero_of(cycles, "i_rise")
        zero_q = bench.zero_of(cycles, "q_rise")
        for c in cycles:
            print(f"# seed {seed} {c['edge']} offset {c['offset']:8.2f} ps  "
                  f"decision {c['decision']}")
        if zero_i is None or zero_q is None:
            print(f"# seed {seed}: zero outside the grid")
            continue
        differences.append(zero_q - zero_i)
        print(f"# seed {seed}: zero_i {zero_i:.2f} ps  zero_q {zero_q:.2f} ps")

    print(f"corner = {args.corner}")
    print(f"samples_bracketed = {len(differences)}")
    if differences:
        print(f"zero_mismatch_max_ps = {max(abs(d) for d in differences):.2f}")
        if len(differences) > 1:
            print(f"zero_mismatch_sigma_ps = {statistics.stdev(differences):.2f}")


if __name__ == "__main__":
    main()

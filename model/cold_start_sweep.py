#!/usr/bin/env python3
# ============================================================================
# cold_start_sweep.py   Cold starts across the low end of the clock range
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import (STATE_NAMES, BenchFailure, corner_setup,  # noqa: E402
                         parameter_sets, print_cpu, trace_text)
from model.scenarios import COLD_START_LIMIT                               # noqa: E402
from model.simulate import run_cases                                       # noqa: E402

CLOCKS = tuple(0.80e9 + 10e6 * step for step in range(11))
CHECK = STATE_NAMES.index("CHECK")


def check_steps(trace):
    """Band changes made by the band check, a return as it ends included."""
    return sum(1 for (_, state, band), (_, _, after) in zip(trace, trace[1:])
               if state == CHECK and after != band)


def main():
    parser = argparse.ArgumentParser(description="Sunquad cold starts from 0.80 to 0.90 GHz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--clock", type=float, action="append",
                        help="forwarded clock in Hz, instead of the sweep")
    args = parser.parse_args()
    clocks = tuple(args.clock or CLOCKS)

    # The main set at 1.2 GHz gives the same paths and settling as the model bench
    corner, run, header, netlist, vdd = corner_setup(args.corner, folder="cold_start")
    sets = parameter_sets(corner, run, header, netlist, vdd, False, f_refs=(1.2e9,),
                          cold_clocks=clocks)
    cold = {f_ref: sets[f_ref] for f_ref in clocks}

    folder = run / "model_logic"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    results_path = folder / "results.json"
    params_path.write_text(json.dumps({f"{f:.6e}": p for f, p in cold.items()}))
    if results_path.exists():
        results_path.unlink()
    try:
        outcome = run_cases(ROOT / "model/scenarios.py", folder, cases=["cold_start"],
                            log=folder / "scenarios.log",
                            environment={"SUNQUAD_MODEL_PARAMS": str(params_path),
                                         "SUNQUAD_MODEL_RESULTS": str(results_path)})
    except RuntimeError as error:
        raise BenchFailure(f"cold_start_sweep: {error}") from None
    if not all(outcome.values()) or not results_path.exists():
        raise BenchFailure(f"cold_start_sweep: the scenario failed, see {folder / 'scenarios.log'}")
    results = {float(key): value for key, value in json.loads(results_path.read_text()).items()}

    print(f"# cold starts at {corner}, model with the logic on schematic block runs")
    print(f"# {'clock':>9}  {'lower band':>14}  {'upper band':>14}  {'to track':>9}  "
          f"{'centre':>8}  {'check steps':>11}  verdict")
    misses = 0
    for f_ref in clocks:
        result = results.get(f_ref, {})
        text = [f"{band:2d} {100 * (frequency / (f_ref / 2) - 1):+6.2f} %"
                for band, frequency in cold[f_ref]["bracket"]]
        time = result.get("cold_start_us")
        centre = result.get("cold_centre_error_pct")
        trace = result.get("trace", [])
        passed = time is not None and time <= COLD_START_LIMIT * 1e6
        misses += not passed
        print(f"  {f_ref / 1e9:7.3f} GHz  {text[0]:>14}  {text[1]:>14}  "
              + (f"{time:6.2f} us  {centre:+7.3f} %" if time is not None else
                 f"{'none':>9}  {'':>8}")
              + f"  {check_steps(trace):>11d}  {'pass' if passed else 'MISS'}")
    for f_ref in clocks:
        print(f"# {f_ref / 1e9:.3f} GHz states: {trace_text(results.get(f_ref, {}).get('trace', []))}")
        if "cold_start_error" in results.get(f_ref, {}):
            print(f"# {f_ref / 1e9:.3f} GHz stopped: {results[f_ref]['cold_start_error']}")
    print(f"misses = {misses} of {len(clocks)}")
    print_cpu()


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# run.py   Logic bench: sunquad_ctrl closed around the model
# ============================================================================

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model.simulate import run_cases  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of sunquad_ctrl around the model")
    parser.add_argument("--run", default=str(ROOT / "build/logic_bench"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--case", action="append", default=[])
    args = parser.parse_args()

    folder = Path(args.run).resolve() / "logic_bench"
    log = folder / "cases.log"
    try:
        outcome = run_cases(HERE / "cases.py", folder, rtl=args.rtl, cases=args.case, log=log)
    except RuntimeError as error:
        sys.exit(f"logic_bench: {error}; see {folder}")

    lines = [line.split("case: ", 1)[1] for line in log.read_text().splitlines()
             if "case: " in line]
    for line in lines:
        print(line)
    reported = {line.split()[0] for line in lines}
    for name, passed in outcome.items():
        if name not in reported:
            print(f"{name:<26} {'pass' if passed else 'MISS'}   crashed before its check, "
                  f"see {log}")

    print(f"cases = {len(outcome)}")
    print(f"failures = {sum(not passed for passed in outcome.values())}")


if __name__ == "__main__":
    main()

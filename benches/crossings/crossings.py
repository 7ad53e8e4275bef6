#!/usr/bin/env python3
# ============================================================================
# crossings.py   ilo and bias_dac benches at the corner crossings
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from corner_header import header as corner_lines  # noqa: E402

# ----------------------------------------------------------------------------
# Crossings: base corner, then the lines that change
# ----------------------------------------------------------------------------

CROSSINGS = {
    "slow_cold":     ("ss", {"temp": -40}),
    "fast_hot_low":  ("ff", {"temp": 125, "vdd": 1.14}),
    "res_cap_wcs_mos_ff": ("tt", {"mos": "ff", "res": "wcs", "cap": "wcs"}),
    "res_cap_bcs_mos_ss": ("tt", {"mos": "ss", "res": "bcs", "cap": "bcs"}),
}

BENCHES = {
    "bias_dac_settle": ["benches/bias_dac/bias_dac_settle.py"],
    "bias_dac_ilo":    ["benches/bias_dac/bias_dac_ilo.py", "--bands", "0,31", "--fines", "0,255"],
}


def crossing_header(base, changes):
    lines, changed = [], set()
    for line in corner_lines(base).splitlines():
        word = line.strip().lower()
        library = word.split()[-1] if word.startswith(".lib") else ""
        if "mos" in changes and library.startswith("mos_"):
            line = line.rsplit(" ", 1)[0] + f" mos_{changes['mos']}"
            changed.add("mos")
        if "res" in changes and library.startswith("res_"):
            line = line.rsplit(" ", 1)[0] + f" res_{changes['res']}"
            changed.add("res")
        if "cap" in changes and library.startswith("cap_"):
            line = line.rsplit(" ", 1)[0] + f" cap_{changes['cap']}"
            changed.add("cap")
        if "temp" in changes and word.startswith(".temp"):
            line = f".temp {changes['temp']}"
            changed.add("temp")
        if "vdd" in changes and word.startswith(".param vdd"):
            line = f".param vdd={changes['vdd']}"
            changed.add("vdd")
        lines.append(line)
    missing = set(changes) - changed
    if missing:
        raise SystemExit(f"crossings: no line of corner {base} for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", choices=sorted(CROSSINGS), action="append")
    parser.add_argument("--bench", choices=sorted(BENCHES), action="append")
    parser.add_argument("--workdir", default="build/crossings")
    args = parser.parse_args()

    failures = 0
    for name in args.crossing or CROSSINGS:
        base, changes = CROSSINGS[name]
        folder = (ROOT / args.workdir / name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(crossing_header(base, changes))
        for bench in args.bench or BENCHES:
            command = [sys.executable, *BENCHES[bench][:1], "--header", str(header),
                       "--workdir", str(folder / bench), *BENCHES[bench][1:]]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
            print(f"# {name} {bench} exit {result.returncode}", flush=True)
            for line in result.stdout.splitlines():
                print(f"{name}.{bench}.{line}")
            if result.returncode != 0:
                failures += 1
                print(result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no output")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

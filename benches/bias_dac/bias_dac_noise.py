#!/usr/bin/env python3
# ============================================================================
# bias_dac_noise.py   Noise of v_band and v_fine, largest sources
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias_common import (corner_header, fixed_code_block, run_ngspice,  # noqa: E402
                         supply_voltage)

FREQUENCY = 1e6
LISTED = 12


def deck(header, vdd, band, fine, line, workdir):
    return fixed_code_block("bias_dac output noise", header, vdd, band, fine,
                            supply_ac=True) + f""".control
set num_threads=1
noise v({line}) vdd lin 1 {FREQUENCY:g} {FREQUENCY:g} 1
setplot noise1
print all > {workdir}/noise_{line}.txt
.endc
.end
"""


def contributions(path):
    """Output noise density of every source, total first, in V/sqrt(Hz)."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(onoise\S*)\s*=\s*([0-9.eE+-]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "onoise_spectrum" not in values:
        raise SystemExit(f"bias_dac_noise: no onoise_spectrum in {path}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    # codes of the model bench's 1.2 GHz set at tt
    parser.add_argument("--band", type=int, default=19)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--workdir", default="build/benches/bias_dac_noise")
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(args.corner, args.header)
    vdd = supply_voltage(header)

    for line in ("v_band", "v_fine"):
        path = workdir / f"noise_{line}.txt"
        if path.exists():
            path.unlink()
        run_ngspice(deck(header, vdd, args.band, args.fine, line, workdir),
                    workdir, f"bias_dac_noise_{line}")
        values = contributions(path)
        print(f"{line}_noise_1mhz_nv = {values.pop('onoise_spectrum') * 1e9:.2f}")
        devices = {name: value for name, value in values.items()
                   if not re.search(r"_(idid|igig|igs|igd|flicker|\w*rs|\w*rd)$", name)}
        for name, value in sorted(devices.items(), key=lambda item: -item[1])[:LISTED]:
            path = name.replace("onoise_", "").split(".")[1:-1]
            device = "_".join(part for part in path if part != "xbias")
            print(f"{line}_noise_{device}_nv = {value * 1e9:.2f}")


if __name__ == "__main__":
    main()

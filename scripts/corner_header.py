#!/usr/bin/env python3
# ============================================================================
# corner_header.py   Model header for a corner, for runs outside signoff
# ============================================================================
"""Print the ngspice model lines of one corner of signoff/sunquad.limits.toml.

Benches run by signoff include $SIGNOFF_HEADER instead; this serves the make
targets and design runs that happen outside it.
"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sunquad.limits.toml"

PASSIVE_CORNER = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
DIODE_CORNER = {"tt": "tt", "ss": "ss", "ff": "ff"}


def header(name: str) -> str:
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"corner_header: no corner {name!r} in {LIMITS.name}; "
                         f"known: {', '.join(corners)}")
    corner = corners[name]
    process = corner["process"]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    res = PASSIVE_CORNER[corner.get("res", "typ")]
    cap = PASSIVE_CORNER[corner.get("cap", "typ")]
    hbt = PASSIVE_CORNER[corner.get("hbt", "typ")]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{DIODE_CORNER[process]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: corner_header.py CORNER")
    sys.stdout.write(header(sys.argv[1]))

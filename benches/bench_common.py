# ============================================================================
# bench_common.py   Corner, supply, netlist and run helpers for benches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "scripts") not in sys.path:
    sys.path.insert(0, str(ROOT / "scripts"))

from corner_header import header as model_lines  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class BenchError(SystemExit):
    """A bench that cannot produce its figures.

    It derives from SystemExit, so a bench that does not catch it stops with
    the message alone and exit code 1.
    """


def corner_header(corner, header_file=None, *, temp=None, vdd=None):
    """Model lines of a corner, with temperature or supply replaced if given.

    An explicit header file comes first, then $SIGNOFF_HEADER, then the
    corner's own lines from scripts/corner_header.py.
    """
    source = header_file or os.environ.get("SIGNOFF_HEADER")
    text = Path(source).read_text() if source else model_lines(corner)
    if temp is None and vdd is None:
        return text

    lines = []
    for line in text.splitlines():
        word = line.strip().lower()
        if temp is not None and word.startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and word.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("corner header sets no vdd")
    return float(match.group(1))


def netlist_include(cells):
    """Include lines for $SIGNOFF_NETLIST, else for the cells' own netlists."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if not Path(netlist).exists():
            raise BenchError(f"missing netlist {netlist} named by SIGNOFF_NETLIST")
        return f".include {netlist}\n"
    lines = []
    for cell in cells:
        path = ROOT / "build/xschem" / f"{cell}.spice"
        if not path.exists():
            raise BenchError(f"missing netlist {path}; run make build/xschem/{cell}.spice")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run_deck(folder, text, bench):
    """Run text as deck.spice in folder, returning waves.txt and idut.

    The deck must print idut, the average current of the block's supply
    source, and write waves.txt. The current is returned as a positive draw.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / "deck.spice").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    current = None
    for line in result.stdout.splitlines():
        if line.strip().startswith("idut") and "=" in line:
            current = -float(line.split("=")[1].split()[0])
    if result.returncode != 0 or current is None or not (folder / "waves.txt").exists():
        raise BenchError(f"{bench}: ngspice run {folder.name} failed, see {folder}/ngspice.log")
    return np.loadtxt(folder / "waves.txt", skiprows=1), current

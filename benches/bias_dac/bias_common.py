# ============================================================================
# bias_common.py   Shared deck pieces for the bias_dac benches
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import benches.bench_common as common                             # noqa: E402
from benches.bench_common import corner_header, supply_voltage  # noqa: E402,F401

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist_include(cells=("bias_dac",)):
    return common.netlist_include(cells)


# ----------------------------------------------------------------------------
# Loads standing in for the receiver and ilo
# ----------------------------------------------------------------------------

# Tail devices of both ilo stages on the tuning lines, drains held at a
# typical tail voltage, plus the rest of the estimated gate load.
TAIL_LOADS = """\
vtail tail 0 0.15
xtbi tail v_band 0 0 sg13_lv_nmos w=48u l=0.26u ng=12 m=1
xtbq tail v_band 0 0 sg13_lv_nmos w=48u l=0.26u ng=12 m=1
xtfi tail v_fine 0 0 sg13_lv_nmos w=36u l=0.26u ng=12 m=1
xtfq tail v_fine 0 0 sg13_lv_nmos w=36u l=0.26u ng=12 m=1
cband v_band 0 190f
cfine v_fine 0 45f
"""

# Diode-connected NMOS at each current pin, as in the receiver and the injector.
BIAS_LOADS = """\
vrx ibias_rx rx_diode 0
xdrx rx_diode rx_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
vinj ibias_inj inj_diode 0
xdinj inj_diode inj_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
"""


def run_ngspice(deck, workdir, name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    target = workdir / ".spiceinit"
    if not target.exists():
        target.write_text(spiceinit.read_text())
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {path}, see {name}.log")
    return result.stdout


def bits(value, width):
    return [(value >> (width - 1 - k)) & 1 for k in range(width)]

# ============================================================================
# bias_common.py   Shared deck pieces for the bias_dac benches
# ============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import spice                                                # noqa: E402
from sunquad.spice import STDCELLS, corner_header, supply_voltage       # noqa: E402,F401

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist_include(cells=("bias_dac",)):
    return spice.netlist_include(cells)


# ----------------------------------------------------------------------------
# Loads standing in for the receiver and ilo
# ----------------------------------------------------------------------------

# Tail devices of both ilo stages on the tuning lines, drains held at a
# typical tail voltage, plus the rest of the estimated gate load. The sizes
# are read from the ilo's netlist, so the load follows the cell.
TAIL_DEVICES = {"v_band": "XMBAND", "v_fine": "XMFINE"}
TAIL_WIRES   = {"v_band": "190f", "v_fine": "45f"}


def ilo_netlist_text():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    path = Path(netlist) if netlist else ROOT / "build/xschem/ilo.spice"
    if not path.exists():
        raise spice.BenchError(f"missing netlist {path} for the ilo's tail sizes")
    return path.read_text()


def tail_loads():
    text = ilo_netlist_text()
    lines = ["vtail tail 0 0.15"]
    for line, device in TAIL_DEVICES.items():
        for stage in ("I", "Q"):
            match = re.search(rf"^{device}_{stage} \S+ {line} \S+ \S+ sg13_lv_nmos (.*)$",
                              text, re.MULTILINE | re.IGNORECASE)
            if not match:
                raise spice.BenchError(f"no {device}_{stage} on {line} in the ilo's netlist")
            lines.append(f"xload_{device[1:].lower()}_{stage.lower()} tail {line} 0 0 sg13_lv_nmos "
                         f"{match.group(1)}")
        lines.append(f"cwire_{line} {line} 0 {TAIL_WIRES[line]}")
    return "\n".join(lines) + "\n"

# Diode-connected NMOS at each current pin, as in the receiver and the injector.
BIAS_LOADS = """\
vrx ibias_rx rx_diode 0
xdrx rx_diode rx_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
vinj ibias_inj inj_diode 0
xdinj inj_diode inj_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
"""


def run_ngspice(deck, workdir, name):
    workdir = spice.run_folder(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    result = spice.run_ngspice(workdir, path.name)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {path}, see {name}.log")
    return result.stdout


def bits(value, width):
    return [(value >> (width - 1 - k)) & 1 for k in range(width)]


# ----------------------------------------------------------------------------
# bias_dac alone at fixed codes
# ----------------------------------------------------------------------------

CODE_PINS = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]


def fixed_code_block(title, header, vdd, band, fine, supply_ac=False):
    """bias_dac at one code pair with the ilo's tails and the bias loads."""
    sources = "\n".join(f"v{pin} {pin} 0 {level * vdd}"
                        for pin, level in zip(CODE_PINS, bits(band, 5) + bits(fine, 8)))
    return f"""* {title}
{header}
{netlist_include(("bias_dac",))}
vdd vdd 0 {vdd}{" ac 1" if supply_ac else ""}
{sources}
xbias {' '.join(CODE_PINS)} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
{tail_loads()}
{BIAS_LOADS}
"""

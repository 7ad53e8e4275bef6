#!/usr/bin/env python3
# ============================================================================
# tail_current.py   ilo tail currents from bias_dac over corners and crossings
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sunquad.spice import SPICEINIT, BenchError, supply_voltage         # noqa: E402
from corner_header import header as corner_lines                        # noqa: E402
from crossings import CROSSINGS, crossing_header                        # noqa: E402

CODE_PINS = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]
POINTS = ((0, 0), (31, 255))
TAIL_VOLTAGE = 0.15
GATE_STEP = 1e-3


# ----------------------------------------------------------------------------
# Netlist and tail devices
# ----------------------------------------------------------------------------

def netlist_paths():
    """bias_dac and ilo netlists, from $SIGNOFF_NETLIST or build/xschem."""
    combined = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(combined)] if combined else \
        [ROOT / "build/xschem/bias_dac.spice", ROOT / "build/xschem/ilo.spice"]
    for path in paths:
        if not path.exists():
            raise BenchError(f"tail_current: missing netlist {path}")
    return paths


def tail_device(text, name):
    """Width, length and fingers of one ilo tail device, as netlisted."""
    match = re.search(rf"^X{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+"
                      r"w=(\S+)\s+l=(\S+)\s+ng=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"tail_current: no {name} in the ilo netlist")
    return match.groups()


def bits(value, width):
    return [(value >> (width - 1 - k)) & 1 for k in range(width)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, vdd, paths, band_size, fine_size):
    band_w, band_l, band_ng = band_size
    fine_w, fine_l, fine_ng = fine_size
    steps = []
    for band, fine in POINTS:
        for pin, level in zip(CODE_PINS, bits(band, 5) + bits(fine, 8)):
            steps.append(f"alter v{pin} dc = {level * vdd}")
        steps.append("op")
        steps.append(f'echo "point {band} {fine} $&v(v_band) $&v(v_fine) $&i(vtb) '
                     f'$&i(vtf) $&i(vts) $&i(vrx)"')
    includes = "\n".join(f".include {path}" for path in paths)
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in CODE_PINS)
    return f"""* ilo tail currents set by bias_dac
{header}
{includes}
vdd vdd 0 {vdd}
{sources}
xbias {' '.join(CODE_PINS)} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac

* one stage's tail devices, drains held at a typical tail voltage
vtb tb 0 {TAIL_VOLTAGE}
vtf tf 0 {TAIL_VOLTAGE}
xtb tb v_band 0 0 sg13_lv_nmos w={band_w} l={band_l} ng={band_ng} m=1
xtf tf v_fine 0 0 sg13_lv_nmos w={fine_w} l={fine_l} ng={fine_ng} m=1

* band device copy with its gate raised by one step, for gm / I
estep gate_copy 0 v_band 0 1
vstep gate_step gate_copy {GATE_STEP}
vts ts 0 {TAIL_VOLTAGE}
xts ts gate_step 0 0 sg13_lv_nmos w={band_w} l={band_l} ng={band_ng} m=1

* the other stage's tails and the rest of the gate load
vtq tq 0 {TAIL_VOLTAGE}
xtbq tq v_band 0 0 sg13_lv_nmos w={band_w} l={band_l} ng={band_ng} m=1
xtfq tq v_fine 0 0 sg13_lv_nmos w={fine_w} l={fine_l} ng={fine_ng} m=1
vrx ibias_rx rx_diode 0
xdrx rx_diode rx_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
vinj ibias_inj inj_diode 0
xdinj inj_diode inj_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def run(folder, text, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"tail_current: ngspice failed at {name}, see {folder}/ngspice.log")

    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 9 and words[0] == "point":
            found[(int(words[1]), int(words[2]))] = [float(word) for word in words[3:]]
    missing = [point for point in POINTS if point not in found]
    if missing:
        raise BenchError(f"tail_current: no operating point {missing} at {name}")
    return found


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default="build/crossings/tail_current")
    args = parser.parse_args()

    paths = netlist_paths()
    text = "\n".join(path.read_text() for path in paths)
    band_size = tail_device(text, "MBAND_I")
    fine_size = tail_device(text, "MFINE_I")

    conditions = {corner: corner_lines(corner) for corner in ("tt", "ss", "ff")}
    conditions.update({name: crossing_header(*CROSSINGS[name]) for name in CROSSINGS})

    totals = {}
    for name, header in conditions.items():
        vdd = supply_voltage(header)
        found = run((ROOT / args.workdir / name).resolve(),
                    deck(header, vdd, paths, band_size, fine_size), name)
        for (band, fine), values in found.items():
            v_band, v_fine, i_band, i_fine, i_step, i_rx = values
            total = -(i_band + i_fine)
            if total <= 0 or i_band >= 0:
                raise BenchError(f"tail_current: no tail current at {name}, band {band}")
            totals[(name, band, fine)] = total
            print(f"{name}.tail_b{band}_f{fine}_ua = {total * 1e6:.2f}")
            print(f"{name}.v_band_b{band}_f{fine} = {v_band:.4f}")
            print(f"{name}.v_fine_b{band}_f{fine} = {v_fine:.4f}")
            print(f"{name}.gm_over_i_b{band}_per_v = {(i_step / i_band - 1) / GATE_STEP:.2f}")
        print(f"{name}.ibias_rx_ua = {i_rx * 1e6:.2f}")

    for name in conditions:
        for band, fine in POINTS:
            ratio = totals[(name, band, fine)] / totals[("tt", band, fine)]
            print(f"{name}.tail_b{band}_f{fine}_to_tt = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

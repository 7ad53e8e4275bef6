#!/usr/bin/env python3
# ============================================================================
# delay_trim_bench.py   Strobe delay trim: range, steps and drift
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sunquad.spice import corner_header as corner_lines  # noqa: E402
from sunquad.spice import run_deck                       # noqa: E402
from sunquad.spice import supply_voltage as supply_of    # noqa: E402
from sunquad import measure                                     # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NETLIST = ROOT / "build/xschem/delay_trim.spice"

FREQUENCY = 75e6
BITS = 8

# Each code is held for two input periods and timed on the second rising
# edge, so the delay is that of a steady 75 MHz strobe at that code.
CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 65,
         127, 128, 129, 191, 192, 254, 255]
HOLD = 2

# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def code_sources(codes, period, vdd):
    """One PWL source a trim bit, changing late in the low half of in."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        levels = [vdd if code >> bit & 1 else 0.0 for code in codes]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(codes)):
            start = index * HOLD * period - 0.1 * period
            points.append(f"{start:.6g} {levels[index - 1]}")
            points.append(f"{start + 50e-12:.6g} {levels[index]}")
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(corner_text, codes):
    vdd = supply_of(corner_text)
    period = 1 / FREQUENCY
    stop = len(codes) * HOLD * period
    bits = " ".join(f"trim{bit}" for bit in range(BITS - 1, -1, -1))
    return f"""* delay_trim bench
{corner_text}
.include {STDCELL}
.include {NETLIST}
vdd_drv vdd_drv 0 {{vdd}}
vdd_dut vdd 0 {{vdd}}

* div_ref from a 50 ohm source through two kit inverters
vsrc src 0 pulse(0 {{vdd}} 0 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
rsrc src drv0 50
xdrv1 drv1 drv0 vdd_drv 0 sg13g2_inv_2
xdrv2 in drv1 vdd_drv 0 sg13g2_inv_1

{code_sources(codes, period, vdd)}

xdut in strobe {bits} vdd 0 delay_trim

* detector strobe input: its kit inverter, then the StrongARM clock gates,
* retiming inverter and wire, estimated together as 30 fF
xdet strobe_b strobe vdd_drv 0 sg13g2_inv_2
cdet strobe 0 30f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 5p
meas tran idut avg i(vdd_dut) from=0 to={stop:.6g}
print idut
wrdata waves.txt v(in) v(strobe)
.endc
.end
"""


def simulate(workdir, name, text):
    return run_deck(Path(workdir) / name, text, "delay_trim_bench")

# ----------------------------------------------------------------------------
# Edge measurement
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level in one direction."""
    return measure.crossings(time, wave, level, "rising" if rising else "falling")


def code_delays(data, vdd, codes, rising=True):
    """Delay of the last edge held at each code, from its in edge."""
    period = 1 / FREQUENCY
    time = data[:, 0]
    inputs = crossings(time, data[:, 1], vdd / 2, rising)
    outputs = crossings(time, data[:, 2], vdd / 2, rising)
    delays = {}
    for index, code in enumerate(codes):
        start = (index * HOLD + HOLD - 1) * period
        window = (inputs > start) & (inputs < start + period)
        if window.sum() != 1:
            raise SystemExit(f"delay_trim_bench: no input edge for code {code}")
        edge = inputs[window][0]
        later = outputs[(outputs > edge) & (outputs < edge + period / 2)]
        if len(later) != 1:
            raise SystemExit(f"delay_trim_bench: no output edge for code {code}")
        delays[code] = later[0] - edge
    return delays

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="delay_trim bench")
    parser.add_argument("corner", help="corner name, for example tt, ss or ff")
    parser.add_argument("--workdir", default=None, help="run folder")
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature in C in place of the corner's, for crossings")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V in place of the corner's, for crossings")
    args = parser.parse_args()
    workdir = Path(args.workdir or ROOT / "build/benches/delay_trim" / args.corner)
    if not NETLIST.exists():
        raise SystemExit(f"delay_trim_bench: missing {NETLIST}, run make netlists")

    nominal = corner_lines(args.corner, temp=args.temp, vdd=args.vdd)
    vdd = supply_of(nominal)
    results = {}

    # Codes and single steps
    data, current = simulate(workdir, "codes", deck(nominal, CODES))
    rise = code_delays(data, vdd, CODES, True)
    fall = code_delays(data, vdd, CODES, False)
    for code in (0, 128, 255):
        results[f"delay_{code}_ps"] = rise[code] * 1e12
    results["range_ps"] = (rise[255] - rise[0]) * 1e12
    results["fall_minus_rise_128_ps"] = (fall[128] - rise[128]) * 1e12
    steps = {code: rise[code] - rise[code - 1] for code in CODES if code - 1 in rise}
    worst_large = max(steps, key=steps.get)
    worst_small = min(steps, key=steps.get)
    results["step_max_ps"] = steps[worst_large] * 1e12
    results["step_max_code"] = worst_large
    results["step_min_ps"] = steps[worst_small] * 1e12
    results["step_min_code"] = worst_small
    results["step_mean_ps"] = results["range_ps"] / (2 ** BITS - 1)
    results["power_uw"] = current * vdd * 1e6

    # Drift over temperature at trim 128
    drift = []
    for temp in (-40, 125):
        data, _ = simulate(workdir, f"temp_{temp}", deck(corner_lines(args.corner, temp=temp, vdd=args.vdd), [128, 128]))
        drift.append(code_delays(data, vdd, [128, 128], True)[128])
    results["delay_128_cold_ps"] = drift[0] * 1e12
    results["delay_128_hot_ps"] = drift[1] * 1e12
    results["drift_128_ps"] = (drift[1] - drift[0]) * 1e12

    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

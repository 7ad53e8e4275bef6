#!/usr/bin/env python3
# ============================================================================
# divider_bench.py   TSPC dividers: toggle, delay, drift and power
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sunquad.spice import corner_header as corner_lines         # noqa: E402
from sunquad.spice import run_deck                              # noqa: E402
from sunquad.spice import supply_voltage as supply_of           # noqa: E402
from sunquad import measure                                     # noqa: E402
from sunquad.measure import MeasurementError                    # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NETLISTS = [ROOT / "build/xschem/tspc_div2.spice",
            ROOT / "build/xschem/tspc_dff.spice",
            ROOT / "spice/div16.spice",
            ROOT / "spice/div8.spice"]

# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

# The clock comes from a 50 ohm source with 30 ps edges through two kit
# inverters, so the divider sees the edge of a CMOS driver.
DRIVER = """\
vsrc src 0 pulse(0 {{vdd}} 0 30p 30p {half:.6g} {period:.6g})
rsrc src drv0 50
xdrv1 drv1 drv0 vdd_drv 0 sg13g2_inv_2
xdrv2 {node} drv1 vdd_drv 0 sg13g2_inv_4
"""


def deck(corner_text, body, frequency, stop, step, probes):
    period = 1.0 / frequency
    includes = "\n".join(f".include {path}" for path in [STDCELL, *NETLISTS])
    driver = DRIVER.format(half=period / 2 - 30e-12, period=period, node="in")
    return f"""* divider bench
{corner_text}
{includes}
* The operating point of the dynamic stages fails at some corners, so the
* run starts from zero with the supplies ramped over 1 ns.
vdd_drv vdd_drv 0 pwl(0 0 1n {{vdd}})
vdd_dut vdd 0 pwl(0 0 1n {{vdd}})
{driver}
{body}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g} uic
meas tran idut avg i(vdd_dut) from={stop / 2:.6g} to={stop:.6g}
print idut
wrdata waves.txt {" ".join(f"v({probe})" for probe in probes)}
.endc
.end
"""


def simulate(workdir, name, text):
    return run_deck(Path(workdir) / name, text, "divider_bench")

# ----------------------------------------------------------------------------
# Edge measurement
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level in one direction."""
    return measure.crossings(time, wave, level, "rising" if rising else "falling")


def delays_after(reference, edges):
    """Delay of each edge from the latest reference edge before it."""
    try:
        return measure.delays_after(reference, edges)
    except MeasurementError as error:
        raise SystemExit(f"divider_bench: no edge to measure, {error}") from None


def period_ratio(reference, edges):
    if len(edges) < 3 or len(reference) < 3:
        raise SystemExit("divider_bench: output does not toggle")
    # Mean, not median: the load of a following stage changes with its state,
    # so alternate periods differ by a few picoseconds.
    return np.mean(np.diff(edges)) / np.mean(np.diff(reference))

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def div2_toggle(workdir, corner_text, frequency):
    """tspc_div2 driven by kit inverters and loaded by a second stage."""
    body = "xdut in out outb vdd 0 tspc_div2\nxnext outb next nextb vdd 0 tspc_div2\n"
    stop = 24 / frequency
    data, _ = simulate(workdir, f"div2_{frequency / 1e9:.2f}g", deck(
        corner_text, body, frequency, stop, 1 / frequency / 100, ["in", "outb", "out"]))
    vmid = supply_of(corner_text) / 2
    time = data[:, 0]
    settled = time > stop / 3
    clock = crossings(time[settled], data[settled, 1], vmid, True)
    outb = crossings(time[settled], data[settled, 2], vmid, True)
    out = crossings(time[settled], data[settled, 3], vmid, True)
    delay = delays_after(clock, outb)
    return period_ratio(clock, outb), period_ratio(clock, out), np.median(delay)


def div16_run(workdir, name, corner_text, frequency):
    body = ("xdut in div_ref vdd 0 div16\n"
            "xtrim trim_in div_ref vdd_drv 0 sg13g2_inv_1\n"
            "cwire div_ref 0 5f\n")
    stop = 72 / frequency
    data, current = simulate(workdir, name, deck(
        corner_text, body, frequency, stop, 1 / frequency / 150,
        ["in", "div_ref", "xdut.ripple"]))
    vmid = supply_of(corner_text) / 2
    time = data[:, 0]
    settled = time > 12 / frequency
    clock = crossings(time[settled], data[settled, 1], vmid, True)
    result = {"ratio": period_ratio(clock, crossings(time[settled], data[settled, 2], vmid, True)),
              "current": current}
    for label, column in (("retimed", 2), ("ripple", 3)):
        for edge, rising in (("rise", True), ("fall", False)):
            edges = crossings(time[settled], data[settled, column], vmid, rising)
            # A ripple longer than one in period would be timed from the
            # wrong edge here, but it also shows as a negative setup slack.
            delay = delays_after(clock, edges)
            result[f"{label}_{edge}"] = float(np.mean(delay))
    return result


def div8_run(workdir, corner_text, frequency):
    body = ("xdut in clk_logic vdd 0 div8\n"
            "xbuf logic clk_logic vdd_drv 0 sg13g2_buf_1\n"
            "cwire clk_logic 0 10f\n")
    stop = 40 / frequency
    data, current = simulate(workdir, f"div8_{frequency / 1e9:.2f}g", deck(
        corner_text, body, frequency, stop, 1 / frequency / 100, ["in", "clk_logic"]))
    vmid = supply_of(corner_text) / 2
    time = data[:, 0]
    settled = time > 8 / frequency
    clock = crossings(time[settled], data[settled, 1], vmid, True)
    edges = crossings(time[settled], data[settled, 2], vmid, True)
    return period_ratio(clock, edges), float(np.median(delays_after(clock, edges))), current

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="TSPC divider bench")
    parser.add_argument("corner", help="corner name, for example tt, ss or ff")
    parser.add_argument("--workdir", default=None, help="run folder")
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature in C in place of the corner's, for crossings")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V in place of the corner's, for crossings")
    args = parser.parse_args()
    workdir = Path(args.workdir or ROOT / "build/benches/divider" / args.corner)
    for path in NETLISTS:
        if not path.exists():
            raise SystemExit(f"divider_bench: missing {path}, run make netlists")

    nominal = corner_lines(args.corner, temp=args.temp, vdd=args.vdd)
    vdd = supply_of(nominal)
    results = {}

    # tspc_div2 toggle at 1.6 GHz, then faster in steps until it fails
    ratio, ratio_out, delay = div2_toggle(workdir, nominal, 1.6e9)
    results["div2_ratio_1g6"] = ratio
    results["div2_out_ratio_1g6"] = ratio_out
    results["div2_clk_to_outb_ps"] = delay * 1e12
    top = 1.6
    for frequency in (2.0, 2.4, 2.8, 3.2):
        ratio, ratio_out, _ = div2_toggle(workdir, nominal, frequency * 1e9)
        if abs(ratio - 2) > 0.01 or abs(ratio_out - 2) > 0.01:
            break
        top = frequency
    results["div2_fmax_ghz"] = top

    # div16 delay at both ends of the reference range
    for frequency in (1.2e9, 0.8e9):
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        run = div16_run(workdir, f"div16_{tag}", nominal, frequency)
        results[f"div16_ratio_{tag}"] = run["ratio"]
        results[f"div16_delay_rise_{tag}_ps"] = run["retimed_rise"] * 1e12
        results[f"div16_delay_fall_{tag}_ps"] = run["retimed_fall"] * 1e12
        results[f"div16_ripple_rise_{tag}_ps"] = run["ripple_rise"] * 1e12
        results[f"div16_ripple_fall_{tag}_ps"] = run["ripple_fall"] * 1e12
        results[f"div16_setup_slack_{tag}_ps"] = (
            1 / frequency - max(run["ripple_rise"], run["ripple_fall"])) * 1e12
        if frequency == 1.2e9:
            results["div16_power_1g2_uw"] = run["current"] * vdd * 1e6

    # div16 drift over temperature and supply at 1.2 GHz
    sweeps = {"temp": [("-40", args.vdd), ("125", args.vdd)],
              "vdd": [(args.temp, 1.14), (args.temp, 1.26)]}
    for sweep, points in sweeps.items():
        runs = [div16_run(workdir, f"div16_{sweep}_{index}", corner_lines(args.corner, temp=temp, vdd=supply), 1.2e9)
                for index, (temp, supply) in enumerate(points)]
        for label in ("retimed", "ripple"):
            results[f"div16_{label}_drift_{sweep}_ps"] = (
                runs[1][f"{label}_rise"] - runs[0][f"{label}_rise"]) * 1e12

    # div8 at lock and while bands are tried
    for frequency in (0.4e9, 0.6e9, 0.95e9):
        tag = f"{frequency / 1e9:.2f}".replace(".", "g")
        ratio, delay, current = div8_run(workdir, nominal, frequency)
        results[f"div8_ratio_{tag}"] = ratio
        results[f"div8_delay_{tag}_ps"] = delay * 1e12
        if frequency == 0.6e9:
            results["div8_power_0g6_uw"] = current * vdd * 1e6

    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

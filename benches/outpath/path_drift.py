#!/usr/bin/env python3
# ============================================================================
# path_drift.py   Tap and strobe path drift from -40 to 125 C
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from sunquad import measure, spice  # noqa: E402

F_REF    = 1.2e9
F_TARGET = F_REF / 2
F_SPREAD = 0.07     # a tap delay taken further off 0.6 GHz is not the tracked one
COLD     = -40
HOT      = 125
DIVIDE   = 16

# Band and fine codes that hold the oscillator within F_SPREAD of 0.6 GHz at
# each end of the range, as the tracking loop would
CODES = {
    "tt": {COLD: (18, 188), HOT: (21, 150)},
    "ss": {COLD: (26, 100), HOT: (29, 160)},
    "ff": {COLD: (12, 150), HOT: (13, 160)},
}

# Trim codes whose added delay is about 1.25 ns, half a 0.4 GHz output
# period, from the delay_trim bench at each corner
HALF_CODES = {
    "tt": 157,
    "ss": 125,
    "ff": 197,
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

# Each chain is walked from every edge of its first node: a stage is the
# time from one node's edge to the next node's first edge of the given
# direction (or of either, for None). A node given as a pair is a
# differential zero crossing, and an internal node is timed at the middle of
# its own swing, because an RC or amplifier node need not reach the rails.
# Internal nodes are kept only where the cell's netlist has them, so the same
# bench times earlier cells.
RECEIVER_CHAIN = [
    ("pins",             ("in_p", "in_n"),        "rising"),
    ("receiver pair",    ("rx_p", "rx_n"),        "rising"),
    ("receiver slicer",  "ref_cmos",              "rising"),
]

TRIM_CHAIN = [
    ("div16",            "div_ref",               "rising"),
    ("trim input",       "xtrim.in_b",            None),
    ("trim node c",      "xtrim.xc",              None),
    ("trim compare c",   "xtrim.xc_cmp",          None),
    ("trim buffer c",    "xtrim.yc",              None),
    ("trim inverter",    "xtrim.yc_b",            None),
    ("trim node d",      "xtrim.xd",              None),
    ("trim compare d",   "xtrim.xd_cmp",          None),
    ("trim buffer d",    "xtrim.yd",              None),
    ("trim output b",    "xtrim.yd_b",            None),
    ("trim output",      "strobe",                "rising"),
    ("detector inverter", "xdetector.strobe_b",   "falling"),
    ("detector clock",   "xdetector.clk_sa",      "rising"),
]

TAP_CHAIN = [
    ("oscillator",       ("osc_ip", "osc_in"),    "rising"),
    ("converter pair",   "xconverter.amp_ip",     "rising"),
    ("converter first",  "xconverter.mid_ip",     "falling"),
    ("converter second", "cmos_ip",               "rising"),
    ("tap inverter",     "xconverter.tapb_ip",    "falling"),
    ("tap node",         "xconverter.trc_ip",     None),
    ("tap compare",      "xconverter.tcmp_ip",    None),
    ("tap buffer",       "xconverter.trb_ip",     None),
    ("tap driver",       "tap_i",                 "rising"),
]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def setup(corner, run, replacements):
    cells = sorted(cell.stem for cell in (ROOT / "build/xschem").glob("*.spice"))
    if replacements is not None:
        found = sorted(Path(replacements).glob("*.spice"))
        if not found:
            raise SystemExit(f"path_drift: no netlists in {replacements}")
        for cell in found:
            if cell.stem not in cells:
                raise SystemExit(f"path_drift: {cell} replaces no leaf cell of build/xschem")
    _, run, header, netlist, vdd = spice.corner_setup(corner, run, cells or None,
                                                      cell_folder=replacements)
    return {"run": run, "header": header, "netlist": netlist, "vdd": vdd, "cpu": {}}


# ----------------------------------------------------------------------------
# Path run
# ----------------------------------------------------------------------------

def present(netlist, chain):
    """The chain without the internal nodes that the cells' netlist lacks."""
    text = Path(netlist).read_text().lower()
    cells = {"xtrim": "delay_trim", "xconverter": "quad_converter"}
    kept = []
    for entry in chain:
        node = entry[1]
        instance = node.split(".")[0] if isinstance(node, str) and "." in node else None
        if instance in cells:
            start = text.find(f".subckt {cells[instance]} ")
            if start < 0:
                raise SystemExit(f"path_drift: no {cells[instance]} subcircuit in {netlist}")
            if node.split(".", 1)[1] not in text[start:text.find(".ends", start)].split():
                continue
        kept.append(entry)
    return kept


def vectors(chain):
    names = []
    for _, node, _ in chain:
        for name in (node if isinstance(node, tuple) else (node,)):
            names.append(f"v({name})")
    return names


def node_edges(wave, node, edge, start):
    """Edge times of one chain node after start, in one direction or both."""
    if isinstance(node, tuple):
        trace = blocks.differential(wave, *node)
        level = 0.0
    else:
        trace = wave[f"v({node})"]
        window = trace[wave.time > start]
        level = 0.5 * (float(window.min()) + float(window.max()))
    return measure.crossings(wave.time, trace, level, edge or "both", start=start)


def chain_delays(wave, chain, start, what):
    """Median delay of every stage of a chain, keyed by stage name."""
    try:
        edges = [node_edges(wave, node, edge, start) for _, node, edge in chain]
    except measure.MeasurementError as error:
        raise blocks.BenchError(f"{what}: {error}") from None
    walks = []
    for anchor in edges[0]:
        times = [anchor]
        for later in edges[1:]:
            after = later[later > times[-1]]
            if len(after) == 0:
                break
            times.append(after[0])
        if len(times) == len(chain):
            walks.append(np.diff(times))
    if not walks:
        raise blocks.BenchError(f"{what}: no edge of {chain[0][0]} runs through to {chain[-1][0]}")
    delays = np.median(np.array(walks), axis=0)
    return {name: float(delay) for (name, _, _), delay in zip(chain[1:], delays)}


def run_paths(bench, band, fine, trim, temp):
    """Strobe and tap chains in one run of the top, as the model's path run."""
    vdd = bench["vdd"]
    what = f"path run at {temp:g} C, trim {trim}"
    # The clock starts from the common mode, as in the model's path run
    clock = blocks.forwarded_clock(F_REF, [index / F_REF
                                           for index in range(round(blocks.PATH_STOP * F_REF))])
    body = blocks.oscillator_block(band, fine, vdd, clock, inj_en=False)
    body += f"""
{blocks.code_sources("trim", 8, trim, vdd)}
vdd_div vdd_div 0 pwl(0 0 {blocks.DIVIDER_RAMP} {vdd})
xdiv16 ref_cmos div_ref vdd_div 0 div16
xtrim div_ref strobe trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 delay_trim
xdetector strobe tap_i tap_q bb_i bb_q clk_det vdd 0 detector
xdiv8 tap_i clk_logic vdd_div 0 div8
xlogic_clk clk_logic_b clk_logic vdd_bench 0 sg13g2_buf_1
{blocks.start_kick(vdd)}"""
    text = blocks.deck(bench, f"strobe and tap paths at {temp:g} C, trim {trim}", body,
                       blocks.HAND_WRITTEN, temp=temp)
    step = min(1.0 / F_REF / 40, blocks.time_step(F_TARGET))
    chain = present(bench["netlist"], TRIM_CHAIN)
    taps = present(bench["netlist"], TAP_CHAIN)
    text += blocks.control(blocks.PATH_STOP, step,
                           vectors(RECEIVER_CHAIN) + vectors(chain) + vectors(taps),
                           until=f"v(xdetector.clk_sa) > {0.9 * vdd:.4f} when time > "
                                 f"{blocks.DIVIDER_RAMP + 2 * DIVIDE / F_REF:.4g}")
    wave = blocks.simulate(bench, f"paths_{temp:g}c_trim{trim}", text)

    # The first div_ref pulse after power-up comes out of delay_trim off its
    # settled delay, so the strobe chain is timed from the second one on, and
    # the run goes on until a later pulse has reached the samplers' clock
    divided = measure.crossings(wave.time, wave["v(div_ref)"], vdd / 2, "rising",
                                start=blocks.DIVIDER_RAMP)
    if len(divided) < 2:
        raise blocks.BenchError(f"{what}: div_ref rose {len(divided)} times in "
                                f"{wave.time[-1] * 1e9:.0f} ns, two needed")
    first = divided[0] + 0.6 * DIVIDE / F_REF
    strobe = chain_delays(wave, RECEIVER_CHAIN, first, what)
    try:
        strobe["div16"] = float(np.median(measure.delays_after(
            node_edges(wave, "ref_cmos", "rising", first), divided[1:])))
    except measure.MeasurementError as error:
        raise blocks.BenchError(f"{what}: div16: {error}") from None
    strobe.update(chain_delays(wave, chain, first, what))
    tap = chain_delays(wave, taps, blocks.PATH_FROM, what)
    zero = node_edges(wave, taps[0][1], "rising", blocks.PATH_FROM)
    if len(zero) < 2:
        raise blocks.BenchError(f"{what}: the oscillator stopped at band {band} fine {fine}")
    return {"strobe": strobe, "tap": tap, "f_osc": (len(zero) - 1) / (zero[-1] - zero[0])}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def report(trim, ends):
    cold, hot = ends[COLD], ends[HOT]
    prefix = f"trim{trim}_"
    for temp, name in ((COLD, "cold"), (HOT, "hot")):
        print(f"{prefix}f_osc_{name}_ghz = {ends[temp]['f_osc'] / 1e9:.4f}")
    totals = {}
    for path in ("strobe", "tap"):
        for stage in cold[path]:
            label = stage.replace(" ", "_")
            print(f"{prefix}{label}_ps = {cold[path][stage] * 1e12:.1f} cold, "
                  f"{hot[path][stage] * 1e12:.1f} hot, "
                  f"drift {(hot[path][stage] - cold[path][stage]) * 1e12:+.1f}")
        totals[path] = {temp: ends[temp][path] for temp in (COLD, HOT)}

    def drift(path, stages):
        return sum(totals[path][HOT][stage] - totals[path][COLD][stage] for stage in stages)

    strobe_stages = list(cold["strobe"])
    to_strobe = strobe_stages[:strobe_stages.index("trim output") + 1]
    trim_stages = [name for name in to_strobe if name.startswith("trim")]
    tap_stages = list(cold["tap"])
    strobe_drift = drift("strobe", to_strobe)
    sample_drift = drift("strobe", strobe_stages)
    tap_drift = drift("tap", tap_stages)
    print(f"{prefix}receiver_drift_ps = {drift('strobe', strobe_stages[:2]) * 1e12:+.1f}")
    print(f"{prefix}delay_trim_drift_ps = {drift('strobe', trim_stages) * 1e12:+.1f}")
    print(f"{prefix}strobe_drift_ps = {strobe_drift * 1e12:+.1f}")
    print(f"{prefix}sample_drift_ps = {sample_drift * 1e12:+.1f}")
    print(f"{prefix}tap_drift_ps = {tap_drift * 1e12:+.1f}")
    print(f"{prefix}tap_minus_strobe_ps = {(tap_drift - strobe_drift) * 1e12:+.1f}")
    print(f"{prefix}tap_minus_sample_ps = {(tap_drift - sample_drift) * 1e12:+.1f}")


def main():
    parser = argparse.ArgumentParser(description="tap and strobe path drift over temperature")
    parser.add_argument("--corner", default="tt", choices=sorted(CODES))
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--fine", type=int, default=None)
    parser.add_argument("--trim", type=int, nargs="+", default=None,
                        help="trim codes, 0 and the corner's half-period code if not given")
    parser.add_argument("--cells", default=None,
                        help="folder of netlists that replace the same cells of build/xschem")
    parser.add_argument("--run", default=None, help="run folder name under build/outpath/path_drift")
    args = parser.parse_args()

    codes = {temp: (band if args.band is None else args.band,
                    fine if args.fine is None else args.fine)
             for temp, (band, fine) in CODES[args.corner].items()}
    trims = args.trim if args.trim is not None else [0, HALF_CODES[args.corner]]
    if any(not 0 <= code <= 255 for code in trims):
        raise SystemExit("path_drift: trim codes run from 0 to 255")
    run = ROOT / "build/outpath/path_drift" / (args.run or args.corner)
    bench = setup(args.corner, run, args.cells)

    off = set()
    for trim in trims:
        ends = {}
        for temp in (COLD, HOT):
            try:
                ends[temp] = run_paths(bench, *codes[temp], trim, temp)
            except blocks.BenchError as error:
                raise SystemExit(f"path_drift: {error}") from None
            if abs(ends[temp]["f_osc"] / F_TARGET - 1) > F_SPREAD:
                off.add(temp)
        report(trim, ends)
    print(f"cpu_s = {sum(bench['cpu'].values()):.0f}")

    if off:
        raise SystemExit(f"path_drift: the oscillator runs more than {F_SPREAD:.0%} off "
                         f"{F_TARGET / 1e9:.2f} GHz at "
                         + " and ".join(f"{temp} C (band {codes[temp][0]} fine {codes[temp][1]})"
                                        for temp in sorted(off)))


if __name__ == "__main__":
    main()

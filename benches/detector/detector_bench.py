#!/usr/bin/env python3
# ============================================================================
# detector_bench.py   Detector zero, resolution time and supply current
# ============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad.spice import corner_header, netlist_include, supply_voltage        # noqa: E402
from sunquad import measure                                                       # noqa: E402
from sunquad.waveform import read_wrdata                                          # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Stimulus timing (ps)
# ----------------------------------------------------------------------------

STROBE_PERIOD = 40000.0 / 3.0           # 75 MHz
TAP_PERIOD    = STROBE_PERIOD / 8.0     # 600 MHz, eight tap cycles a strobe
TAP_RAMP      = 50.0                    # source ramp, 0 to 100 %
STROBE_RAMP   = 80.0
FIRST_STROBE  = 4 * TAP_PERIOD
SETTLE_WINDOW = 1000.0                  # decision must hold by this time

# Edge types: name, tap, tap phase within its period, polarity
EDGES = [
    ("i_rise", "i", 0.0, +1),
    ("q_rise", "q", 0.25, +1),
    ("i_fall", "i", 0.5, -1),
    ("q_fall", "q", 0.75, -1),
]

COARSE_STEPS = [40, 80, 120, 160, 200, 240, 280, 340]
FINE_STEPS   = [8, 5, 3, 1.5]


# ----------------------------------------------------------------------------
# Piecewise-linear sources
# ----------------------------------------------------------------------------

def square_pwl(first_rise, period, ramp, stop):
    points = [(0.0, 0.0)]
    start = first_rise
    while start < stop:
        for edge, level in ((start, 1), (start + period / 2, 0)):
            if edge - ramp / 2 > points[-1][0]:
                points.append((edge - ramp / 2, 1 - level))
                points.append((edge + ramp / 2, level))
        start += period
    return points


def strobe_pwl(rise_times, stop):
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rise_times):
        fall = FIRST_STROBE + index * STROBE_PERIOD + STROBE_PERIOD / 2
        points += [(rise - STROBE_RAMP / 2, 0), (rise + STROBE_RAMP / 2, 1),
                   (fall - STROBE_RAMP / 2, 1), (fall + STROBE_RAMP / 2, 0)]
    return points


def pwl_text(name, node, points):
    body = " ".join(f"{t:.3f}p {{{level}*vdd}}" for t, level in points)
    return f"V{name} {node} 0 PWL({body})\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(corner, plan, folder, header=None, seed=None):
    """plan: list of (edge, target offset in ps); one strobe cycle each."""
    rises = []
    for index, (edge, offset) in enumerate(plan):
        _, _, phase, _ = edge
        nominal = FIRST_STROBE + index * STROBE_PERIOD
        rises.append(nominal + phase * TAP_PERIOD - offset)
    stop = FIRST_STROBE + len(plan) * STROBE_PERIOD + 200.0

    deck = [f"* detector bench, {corner}\n", header or corner_header(corner),
            f".include {STDCELLS}\n", netlist_include(("detector",))]
    deck.append("\n* supplies, the detector on its own source\n")
    deck.append("Vdet vdd_det 0 {vdd}\nVbench vdd 0 {vdd}\n")
    deck.append("\n* drivers\n")
    deck.append(pwl_text("strobe_src", "strobe_src", strobe_pwl(rises, stop)))
    deck.append(pwl_text("tap_i_src", "tap_i_src",
                         square_pwl(TAP_PERIOD, TAP_PERIOD, TAP_RAMP, stop)))
    deck.append(pwl_text("tap_q_src", "tap_q_src",
                         square_pwl(1.25 * TAP_PERIOD, TAP_PERIOD, TAP_RAMP, stop)))
    deck.append("Xdrv_strobe strobe strobe_src vdd 0 sg13g2_buf_2\n")
    deck.append("Xdrv_tap_i tap_i tap_i_src vdd 0 sg13g2_buf_2\n")
    deck.append("Xdrv_tap_q tap_q tap_q_src vdd 0 sg13g2_buf_2\n")
    deck.append("Cw_tap_i tap_i 0 5f\nCw_tap_q tap_q 0 5f\nCw_strobe strobe 0 5f\n")
    deck.append("\n* block\n")
    deck.append("Xdut strobe tap_i tap_q bb_i bb_q clk_det vdd_det 0 detector\n")
    deck.append("\n* logic loads\n")
    for net in ("bb_i", "bb_q", "clk_det"):
        deck.append(f"Xload_{net} load_{net} {net} vdd 0 sg13g2_buf_1\n")
        deck.append(f"Cw_{net} {net} 0 10f\n")

    vectors = ("strobe tap_i tap_q bb_i bb_q clk_det xdut.hold_i xdut.hold_q "
               "xdut.out_tap_i xdut.out_ref_i xdut.out_tap_q xdut.out_ref_q")
    window_start = FIRST_STROBE - STROBE_PERIOD / 2
    window_stop = window_start + len(plan) * STROBE_PERIOD
    deck.append(f"""
.option method=trap reltol=1e-4{f" seed={seed}" if seed is not None else ""}
.control
set num_threads=1
save v(strobe) v(tap_i) v(tap_q) v(bb_i) v(bb_q) v(clk_det) v(xdut.hold_i) v(xdut.hold_q)
+ v(xdut.out_tap_i) v(xdut.out_ref_i) v(xdut.out_tap_q) v(xdut.out_ref_q) i(vdet)
tran 1p {stop:.1f}p 0 5p
meas tran supply_avg avg i(vdet) from={window_start:.1f}p to={window_stop:.1f}p
echo "supply_avg_raw = $&supply_avg"
set wr_singlescale
set wr_vecnames
wrdata {folder}/waves.txt {' '.join('v(' + v + ')' for v in vectors.split())}
quit
.endc
.end
""")
    (folder / "bench.cir").write_text("".join(deck))
    return rises


def run_ngspice(folder):
    env = dict(os.environ, PDK="ihp-sg13g2")
    spiceinit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    supply = None
    for line in result.stdout.splitlines():
        if line.startswith("supply_avg_raw"):
            supply = float(line.split("=")[1])
    if supply is None or not (folder / "waves.txt").exists():
        raise SystemExit(f"ngspice run failed, see {folder / 'ngspice.log'}")
    return supply


# ----------------------------------------------------------------------------
# Waveform analysis
# ----------------------------------------------------------------------------

def read_waves(path):
    """Vectors of a wrdata file by name, with the time in ps under "time"."""
    waves = read_wrdata(path)
    columns = {name: waves[name] for name in waves.names}
    columns["time"] = waves.time * 1e12
    return columns


DIRECTIONS = {+1: "rising", -1: "falling", 0: "both"}


def crossings(time, values, level, after, before, direction):
    return measure.crossings(time, values, level, DIRECTIONS[direction],
                             start=after, stop=before)


def analyse(waves, plan, rises, vdd):
    time = waves["time"]
    half = vdd / 2
    cycles = []
    for index, (edge, _) in enumerate(plan):
        name, tap, _, polarity = edge
        strobes = crossings(time, waves["v(strobe)"], half, rises[index] - 300,
                            rises[index] + 300, +1)
        if len(strobes) == 0:
            raise SystemExit(f"detector_bench: no strobe edge within 300 ps of "
                             f"{rises[index]:.1f} ps")
        strobe_at = strobes[0]
        tap_edges = crossings(time, waves[f"v(tap_{tap})"], half, strobe_at - 500,
                              strobe_at + 500, polarity)
        if len(tap_edges) == 0:
            raise SystemExit(f"detector_bench: no tap_{tap} edge within 500 ps of "
                             f"the strobe at {strobe_at:.1f} ps")
        tap_at = min(tap_edges, key=lambda t: abs(t - strobe_at))

        # final decision: bb read at the next rising clk_det edge
        read_at = FIRST_STROBE + (index + 1) * STROBE_PERIOD - TAP_PERIOD
        decision = int(measure.value_at(time, waves[f"v(bb_{tap})"], read_at) > half)
        hold = waves[f"v(xdut.hold_{tap})"]
        held = measure.value_at(time, hold, strobe_at + SETTLE_WINDOW)
        held_ok = (held > 0.9 * vdd) if decision else (held < 0.1 * vdd)

        toggles = crossings(time, hold, half, strobe_at, strobe_at + 3000, 0)
        if len(toggles):
            resolve = toggles[-1] - strobe_at
        else:
            falls = np.concatenate([
                crossings(time, waves[f"v(xdut.out_{side}_{tap})"], half, strobe_at,
                          strobe_at + 3000, -1) for side in ("tap", "ref")])
            resolve = falls.min() - strobe_at if len(falls) else float("inf")
        cycles.append(dict(edge=name, polarity=polarity, offset=tap_at - strobe_at,
                           decision=decision, held_ok=held_ok, resolve=resolve))
    return cycles


def bracket(cycles, edge):
    """Closest pair of offsets on either side of the flip, or None.

    A rising tap edge that arrives after the strobe is read as 0, so its
    decision falls as the offset rises. A falling edge does the opposite.
    """
    chosen = [c for c in cycles if c["edge"] == edge]
    if not chosen:
        return None
    return measure.decision_flip([c["offset"] for c in chosen],
                                 [c["decision"] for c in chosen],
                                 falling=chosen[0]["polarity"] > 0)


def zero_of(cycles, edge):
    """Offset where the decision flips, from the closest pair that brackets it."""
    limits = bracket(cycles, edge)
    return None if limits is None else 0.5 * (limits[0] + limits[1])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def simulate(corner, plan, folder, vdd):
    rises = build_deck(corner, plan, folder)
    supply = run_ngspice(folder)
    return analyse(read_waves(folder / "waves.txt"), plan, rises, vdd), supply


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()

    folder = Path(args.folder or f"/tmp/sq_det/run_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply_voltage(corner_header(args.corner))
    searched = [EDGES[0], EDGES[2]]

    # coarse pass on both I edges
    plan = [(edge, step) for edge in searched for step in COARSE_STEPS]
    found, _ = simulate(args.corner, plan, folder, vdd)

    # Driver delays differ, so the pin offset is the source offset plus a skew
    # that the coarse pass measures and later passes remove.
    skew = {}
    for edge in searched:
        pairs = [(c["offset"], step) for c, (e, step) in zip(found, plan) if e is edge]
        skew[edge[0]] = sum(offset - step for offset, step in pairs) / len(pairs)

    # medium pass inside each coarse bracket
    plan = []
    for edge in searched:
        limits = bracket(found, edge[0])
        if limits is None:
            raise SystemExit(f"no decision flip for {edge[0]} in the coarse pass")
        low, high = limits
        plan += [(edge, low + (high - low) * k / 5 - skew[edge[0]]) for k in range(1, 5)]
    more, _ = simulate(args.corner, plan, folder, vdd)
    found += more

    # the skew drifts a little with the strobe position, so take it again here
    for edge in searched:
        pairs = [(c["offset"], target) for c, (e, target) in zip(more, plan) if e is edge]
        skew[edge[0]] = sum(offset - target for offset, target in pairs) / len(pairs)
    for c in found:
        print(f"# search {c['edge']:7s} offset {c['offset']:8.2f} ps  decision {c['decision']}")

    # fine pass on every edge, decisions alternating so the latch toggles
    plan = []
    for edge in EDGES:
        reference = "i_rise" if edge[3] > 0 else "i_fall"
        centre = zero_of(found, reference) - skew[reference]
        for step in FINE_STEPS:
            pair = (-step, step) if edge[3] > 0 else (step, -step)
            plan += [(edge, centre + pair[0]), (edge, centre + pair[1])]
    cycles, supply = simulate(args.corner, plan, folder, vdd)

    # The I zeros also use the search cycles, which may bracket more tightly.
    # I and Q are compared on the fine cycles alone, which they share offsets in.
    fine_zeros = {edge[0]: zero_of(cycles, edge[0]) for edge in EDGES}
    zeros = dict(fine_zeros)
    for edge in searched:
        zeros[edge[0]] = zero_of(cycles + found, edge[0])
    for edge in EDGES:
        if zeros[edge[0]] is None:
            zeros[edge[0]] = zeros["i_rise" if edge[3] > 0 else "i_fall"]
    for c in cycles:
        z = zeros[c["edge"]]
        c["margin"] = None if z is None else c["offset"] - z
        expected = None if z is None else int((c["margin"] > 0) == (c["polarity"] < 0))
        c["correct"] = expected == c["decision"]
        print(f"# {c['edge']:7s} offset {c['offset']:8.2f} ps  decision {c['decision']}  "
              f"resolve {c['resolve']:7.1f} ps  held {int(c['held_ok'])}")

    outer = [c for c in cycles if c["margin"] is not None and abs(c["margin"]) >= 4.5]
    errors = sum(1 for c in outer if not (c["correct"] and c["held_ok"]))
    print(f"corner = {args.corner}")
    for name, z in zeros.items():
        print(f"zero_{name}_ps = {z if z is not None else float('nan'):.2f}")
    for kind in ("rise", "fall"):
        zi, zq = fine_zeros[f"i_{kind}"], fine_zeros[f"q_{kind}"]
        mismatch = float("nan") if zi is None or zq is None else zq - zi
        print(f"zero_mismatch_{kind}_ps = {mismatch:.2f}")
    print(f"cycles_beyond_5ps = {len(outer)}")
    print(f"errors_beyond_5ps = {errors}")
    print(f"resolve_max_5ps_ps = {max((c['resolve'] for c in outer), default=float('nan')):.1f}")
    print(f"resolve_max_all_ps = {max(c['resolve'] for c in cycles):.1f}")
    print(f"supply_current_ua = {-supply * 1e6:.2f}")
    print(f"supply_power_uw = {-supply * vdd * 1e6:.2f}")


if __name__ == "__main__":
    main()

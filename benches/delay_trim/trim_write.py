#!/usr/bin/env python3
# ============================================================================
# trim_write.py   Trim writes on a running strobe
# ============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sunquad.spice import corner_header as corner_lines  # noqa: E402
from sunquad.spice import run_deck                       # noqa: E402
from sunquad.spice import supply_voltage as supply_of    # noqa: E402
from sunquad import measure                                     # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = [ROOT / "build/xschem" / f"{cell}.spice" for cell in ("delay_trim", "detector")]

FREQUENCY = 75e6
BITS      = 8
HOLD      = 3          # strobe periods at each code
START     = 2          # periods before the first write, with the flops in reset
LATE      = 5e-12      # an edge after a write may come this much after the settled one
STEP      = 20e-12     # largest time step; the edges themselves are resolved finer

# A request in the high half lands a quarter period after div_ref rises,
# with strobe high; one in the low half lands after clk_det has risen.
HALVES = {"high": 0.25, "low": 0.85}
OFFSET = 0.25          # first div_ref edge, in periods

# ----------------------------------------------------------------------------
# Write sequence
# ----------------------------------------------------------------------------

def writes(bits=range(BITS - 1, -1, -1)):
    """Requested codes, one a hold: each bit set and cleared in both halves."""
    sequence = []
    for bit in bits:
        for half in HALVES:
            sequence += [(1 << bit, half), (0, half)]
    return sequence


def request_sources(sequence, period, vdd):
    """One PWL source a bit for the flops' D inputs."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        points = ["0 0"]
        level = 0.0
        for index, (code, half) in enumerate(sequence):
            new = vdd if code >> bit & 1 else 0.0
            if new != level:
                time = (OFFSET + START + index * HOLD + HALVES[half]) * period
                points += [f"{time:.6g} {level}", f"{time + 50e-12:.6g} {new}"]
                level = new
        lines.append(f"vrequest{bit} request{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(corner_text, sequence):
    vdd = supply_of(corner_text)
    period = 1 / FREQUENCY
    stop = (START + len(sequence) * HOLD + 0.9) * period
    includes = "\n".join(f".include {cell}" for cell in CELLS)
    flops = "\n".join(f"xflop{bit} trim{bit} trim{bit}_b clk_det request{bit} reset_b vdd_bench 0 "
                      "sg13g2_dfrbp_1" for bit in range(BITS))
    bits = " ".join(f"trim{bit}" for bit in range(BITS - 1, -1, -1))
    return f"""* trim_write bench
{corner_text}
.include {STDCELL}
{includes}
vdd_bench vdd_bench 0 {{vdd}}
vdd_dut vdd 0 {{vdd}}

* div_ref from a 50 ohm source through a kit buffer
vsrc src 0 pulse(0 {{vdd}} {OFFSET * period:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
rsrc src drive 50
xsource div_ref drive vdd_bench 0 sg13g2_buf_2

* trim retimed on clk_det, as the logic does
vreset reset_b 0 pwl(0 0 {period:.6g} 0 {period + 100e-12:.6g} {{vdd}})
{request_sources(sequence, period, vdd)}
{flops}

xdut div_ref strobe {bits} vdd 0 delay_trim
vtap_i tap_i 0 {{vdd}}
vtap_q tap_q 0 0
xdetector strobe tap_i tap_q bb_i bb_q clk_det vdd 0 detector

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(div_ref) v(strobe) v(clk_det) {" ".join(f"v(trim{bit})" for bit in range(BITS))} i(vdd_dut)
tran 5p {stop:.6g} 0 {STEP:.3g}
meas tran idut avg i(vdd_dut) from=0 to={stop:.6g}
print idut
wrdata waves.txt v(div_ref) v(strobe) v(clk_det) {" ".join(f"v(trim{bit})" for bit in range(BITS))}
.endc
.end
"""

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(time, div_ref, strobe, clk_det, trims, vdd, first):
    """Edge counts a strobe period, and each write's first edge against the settled one.

    trims holds one trace a trim bit. The periods from the div_ref edge
    numbered first on are checked; every one needs exactly one rising
    strobe edge and one rising clk_det edge. Returns the counts, the
    number of writes and the worst lateness and earliness of the strobe
    edges after a write against the last edge held at the same code.
    """
    half = vdd / 2
    references = measure.crossings(time, div_ref, half, "rising")
    if len(references) < first + 2:
        raise SystemExit(f"trim_write: {len(references)} div_ref edges, "
                         f"{first + 2} or more needed")
    references = references[first:]
    strobes = measure.crossings(time, strobe, half, "rising", start=references[0])
    clocks = measure.crossings(time, clk_det, half, "rising", start=references[0])
    bounds = np.append(references, np.inf)
    per_strobe = np.histogram(strobes, bounds)[0]
    per_clock = np.histogram(clocks, bounds)[0]
    counts = {"div_ref": len(references), "strobe": len(strobes), "clk_det": len(clocks)}
    bad = [index for index in range(len(references))
           if per_strobe[index] != 1 or per_clock[index] != 1]
    if bad:
        index = bad[0]
        raise SystemExit(f"trim_write: {per_strobe[index]} strobe and {per_clock[index]} "
                         f"clk_det edges after div_ref at {references[index] * 1e9:.3f} ns, "
                         f"one each expected ({len(bad)} periods wrong; counts {counts})")
    delays = strobes - references

    # Every change of a trim bit is a write; the code holds until the next one
    changes = np.sort(np.concatenate([measure.crossings(time, trace, half, "both")
                                      for trace in trims]))
    changes = changes[changes > references[0]]
    if len(changes) == 0:
        raise SystemExit("trim_write: no trim bit changed")
    late, early = -np.inf, np.inf
    for index, change in enumerate(changes):
        following = np.flatnonzero(references > change)
        if len(following) < 2:
            raise SystemExit(f"trim_write: the write at {change * 1e9:.3f} ns has fewer "
                             "than two strobe periods after it")
        end = changes[index + 1] if index + 1 < len(changes) else np.inf
        held = [k for k in following if references[k] < end]
        if len(held) < 2:
            raise SystemExit(f"trim_write: the code written at {change * 1e9:.3f} ns "
                             "is held for fewer than two strobe periods")
        shifts = delays[held[:-1]] - delays[held[-1]]
        late, early = max(late, shifts.max()), min(early, shifts.min())
    return counts, len(changes), late, early

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="trim writes on a running strobe")
    parser.add_argument("corner", nargs="?", default="tt", help="corner name, for example tt")
    parser.add_argument("--workdir", default=None, help="run folder")
    parser.add_argument("--bits", type=int, nargs="+", default=list(range(BITS - 1, -1, -1)),
                        help="trim bits to write, all of them if not given")
    args = parser.parse_args()
    if any(not 0 <= bit < BITS for bit in args.bits):
        raise SystemExit(f"trim_write: bits run from 0 to {BITS - 1}")
    for cell in CELLS:
        if not cell.exists():
            raise SystemExit(f"trim_write: missing {cell}, run make netlists")
    workdir = Path(args.workdir or ROOT / "build/benches/delay_trim" / f"trim_write_{args.corner}")

    corner_text = corner_lines(args.corner)
    vdd = supply_of(corner_text)
    sequence = writes(args.bits)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    data, current = run_deck(workdir, deck(corner_text, sequence), "trim_write")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    counts, written, late, early = check(data[:, 0], data[:, 1], data[:, 2], data[:, 3],
                                         [data[:, 4 + bit] for bit in range(BITS)], vdd, START)
    print(f"div_ref_edges = {counts['div_ref']}")
    print(f"strobe_edges = {counts['strobe']}")
    print(f"clk_det_edges = {counts['clk_det']}")
    print(f"writes = {written}")
    print(f"late_worst_ps = {late * 1e12:.2f}")
    print(f"early_worst_ps = {early * 1e12:.2f}")
    print(f"power_uw = {current * vdd * 1e6:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    if late > LATE:
        raise SystemExit(f"trim_write: a strobe edge after a write came {late * 1e12:.1f} ps "
                         f"after the settled one, {LATE * 1e12:.0f} ps allowed")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# tuning.py   Band ends, band overlap and fine steps through bias_dac
# ============================================================================

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning_deck as deck                     # noqa: E402
from tuning_deck import BenchError             # noqa: E402
from sunquad import tuning                     # noqa: E402
from sunquad.measure import MeasurementError   # noqa: E402

# ----------------------------------------------------------------------------
# Codes and windows
# ----------------------------------------------------------------------------

STEP_BANDS = (0, 15, 31)
END_BANDS  = (1, 14, 16, 30)
STEP_CODES = (0, 1, 63, 64, 127, 128, 191, 192, 254, 255)
END_CODES  = (0, 255)

# Every code runs from its own operating point and is measured over the same
# crossings, so the slow settling of v_band after the operating point is
# common to both codes of a step and drops out of their ratio.
FIRST_CROSSING  = 2
LAST_CROSSING   = 5

# A loose truncation-error limit keeps every step at the largest step, so all
# runs of a band share one time grid and most of its error drops out of their
# ratio. At 30 steps a cycle the rest still moved single crossings by up to
# 0.5 ps and the fine steps by up to 0.02 %, so the grid is 60 steps a cycle.
STEPS_PER_CYCLE = 60

# Without truncation control the trapezoidal rule leaves stiff nodes, such as
# a code pin behind its inverter, ringing from step to step, and at ff this
# once ended a run with a time step too small. xmu just under 0.5 damps it.
GRID_OPTIONS    = ["option trtol=1000", "option xmu=0.49"]

# Each band's time step and run length come from the range ends, taking the
# bands as spread evenly in log frequency and each one as spanning FINE_SPAN.
FINE_SPAN       = 1.12

# The range ends run longer, and the tail of their settling is extrapolated
# from 6 ns on. The bottom end runs 56 ns, so even at 0.15 GHz (band 0 at ss
# runs near 0.17 GHz) its window holds the 7 crossings that the extrapolation
# needs.
END_START       = 6e-9
END_STOP        = {(0, 0): 56e-9, (31, 255): 30e-9}
END_MAX_STEP    = {(0, 0): 60e-12, (31, 255): 15e-12}    # s, 40 a cycle at 0.42 and 1.7 GHz
END_TOLERANCE   = 2e-4


# The proportional tail is measured at fine 128 in each step band, from
# runs long enough that the cycle-by-cycle share of the step after a prop
# edge can be read against the two static runs on the same time grid.
PROP_FINE        = 128
PROP_LAST        = 12
PROP_EDGE_CYCLE  = 4.5
PROP_SETTLE_BAND = 15
PROP_SETTLE_SHARE = 0.1


def code_plan():
    plan = [(band, fine) for band in STEP_BANDS for fine in STEP_CODES]
    plan += [(band, fine) for band in END_BANDS for fine in END_CODES]
    return sorted(plan)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def range_ends(run, header, netlist, vdd):
    """Settled frequency at band 0 fine 0 and band 31 fine 255, as tuning.Settled."""
    ends = [(0, 0), (31, 255)]
    lines, outputs = [], []
    for band, fine in ends:
        output = f"end_b{band}_f{fine}.txt"
        lines += deck.alter_codes(vdd, band, fine)
        lines += deck.transient(END_STOP[band, fine], END_MAX_STEP[band, fine], output)
        outputs.append(output)
    text = deck.circuit("* tuning: range ends, settled", header, netlist, vdd,
                        [(0.0, 0, 0)]) + deck.control(lines)
    waves = deck.run_ngspice(run, "tuning_ends", text, outputs)
    frequencies = {}
    for (band, fine), output in zip(ends, outputs):
        try:
            frequencies[band, fine] = tuning.settled_frequency(
                *deck.differential(waves[output]), END_START, END_STOP[band, fine],
                END_TOLERANCE)
        except MeasurementError as error:
            raise BenchError(f"tuning: band {band} fine {fine} gave no settled "
                             f"frequency: {error}")
    return frequencies


def code_timing(band, fine, f_low, f_high):
    """Largest time step for the band and run length for the code.

    The step is one band's own, so all its codes share a time grid. The run
    holds crossing LAST_CROSSING with 8 % of room for the estimate.
    """
    step = (f_high / (FINE_SPAN * f_low)) ** (1 / 31)
    bottom = f_low * step ** band
    estimate = bottom * FINE_SPAN ** (fine / 255)
    return 1.0 / (STEPS_PER_CYCLE * bottom * FINE_SPAN), \
        (LAST_CROSSING + 1.0) / (0.92 * estimate)


def code_frequencies(run, header, netlist, vdd, ends):
    plan = code_plan()
    lines, outputs = [], []
    for band, fine in plan:
        max_step, stop = code_timing(band, fine, ends[0, 0].frequency,
                                     ends[31, 255].frequency)
        output = f"code_b{band}_f{fine}.txt"
        lines += deck.alter_codes(vdd, band, fine)
        lines += deck.transient(stop, max_step, output)
        outputs.append(output)
    text = deck.circuit("* tuning: fine codes from their own operating points",
                        header, netlist, vdd, [(0.0, 0, 0)])
    text += deck.control(GRID_OPTIONS + lines)
    waves = deck.run_ngspice(run, "tuning_codes", text, outputs)
    table = {}
    for code, output in zip(plan, outputs):
        try:
            table[code] = tuning.cycle_frequency(*deck.differential(waves[output]),
                                                 FIRST_CROSSING, LAST_CROSSING)
        except MeasurementError as error:
            raise BenchError(f"tuning: band {code[0]} fine {code[1]}: {error}")
    return table


def prop_runs(run, header, netlist, vdd, ends):
    """Prop step at fine 128 in each step band, and its settling in one band.

    Returns the step in percent a band and, for PROP_SETTLE_BAND, the share
    of the step in each whole cycle after the edge, with the edge's time.
    """
    lines, outputs, timing = [], {}, {}
    for band in STEP_BANDS:
        max_step, stop = code_timing(band, PROP_FINE, ends[0, 0].frequency,
                                     ends[31, 255].frequency)
        stop *= (PROP_LAST + 1.0) / (LAST_CROSSING + 1.0)
        timing[band] = (max_step, stop)
        lines += deck.alter_codes(vdd, band, PROP_FINE)
        for level in (0, 1):
            output = f"prop_b{band}_p{level}.txt"
            lines += deck.alter_prop(vdd, level)
            lines += deck.transient(stop, max_step, output)
            outputs[band, level] = output
    text = deck.circuit("* tuning: proportional tail, static", header, netlist, vdd,
                        [(0.0, 0, 0)]) + deck.control(GRID_OPTIONS + lines)
    waves = deck.run_ngspice(run, "tuning_prop", text, list(outputs.values()))

    steps, edges = {}, {}
    for band in STEP_BANDS:
        low, high = (deck.differential(waves[outputs[band, level]]) for level in (0, 1))
        try:
            steps[band] = 100 * (tuning.cycle_frequency(*high, FIRST_CROSSING, LAST_CROSSING)
                                 / tuning.cycle_frequency(*low, FIRST_CROSSING, LAST_CROSSING) - 1)
            edges[band] = (tuning.cubic_crossings(*low), tuning.cubic_crossings(*high))
        except MeasurementError as error:
            raise BenchError(f"tuning: prop at band {band}: {error}")

    band = PROP_SETTLE_BAND
    low, high = edges[band]
    if len(low) <= PROP_LAST or len(high) <= PROP_LAST:
        raise BenchError(f"tuning: prop runs at band {band} hold fewer than "
                         f"{PROP_LAST + 1} rising crossings")
    edge = low[int(PROP_EDGE_CYCLE)] + (PROP_EDGE_CYCLE % 1) * (low[int(PROP_EDGE_CYCLE) + 1]
                                                              - low[int(PROP_EDGE_CYCLE)])
    max_step, stop = timing[band]
    text = deck.circuit("* tuning: proportional tail, prop edge", header, netlist, vdd,
                        [(0.0, 0, 0)], prop_edge=edge)
    text += deck.control(GRID_OPTIONS + deck.alter_codes(vdd, band, PROP_FINE)
                         + deck.transient(stop, max_step, "prop_edge.txt"))
    stepped = tuning.cubic_crossings(*deck.differential(
        deck.run_ngspice(run, "tuning_prop_edge", text, ["prop_edge.txt"])["prop_edge.txt"]))
    if len(stepped) <= PROP_LAST:
        raise BenchError("tuning: the prop edge run holds too few crossings")

    shares = []
    for k in range(int(PROP_EDGE_CYCLE) + 1, PROP_LAST):
        rate = [1.0 / (record[k + 1] - record[k]) for record in (low, high, stepped)]
        shares.append((stepped[k] - edge, (rate[2] - rate[0]) / (rate[1] - rate[0])))
    return steps, edge, shares


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def report_prop(steps, fine_steps, shares):
    """Prop step against the fine step from 127 to 128, and its settling."""
    for band, step in sorted(steps.items()):
        print(f"prop_step_b{band}_pct = {step:.5f}")
        print(f"prop_to_fine_b{band} = {step / fine_steps[band]:.4f}")
    for delay, share in shares:
        print(f"# prop edge +{delay * 1e9:.3f} ns: cycle holds {share:.3f} of the static step")
    settled = [delay for delay, share in shares if abs(share - 1) > PROP_SETTLE_SHARE]
    first = shares[0][0]
    last_off = max(settled) if settled else None
    if last_off is None:
        print(f"prop_settle_ns = {first * 1e9:.4f}")
    elif last_off < shares[-1][0]:
        later = [delay for delay, _ in shares if delay > last_off]
        print(f"prop_settle_ns = {later[0] * 1e9:.4f}")
    else:
        raise BenchError("tuning: the prop step had not settled within "
                         f"{PROP_SETTLE_SHARE:.0%} by crossing {PROP_LAST}")


def report(table, ends):
    try:
        figures = tuning.tuning_figures(table)
    except MeasurementError as error:
        raise BenchError(f"tuning: {error}")
    rows = {
        "f_low_ghz":          ends[0, 0].frequency / 1e9,
        "f_high_ghz":         ends[31, 255].frequency / 1e9,
        "band_overlap_pct":   figures["band_overlap_pct"],
        "fine_step_min_pct":  figures["fine_step_min_pct"],
        "fine_step_max_pct":  figures["fine_step_max_pct"],
        "fine_range_min_pct": figures["fine_range_min_pct"],
    }
    for name, value in rows.items():
        print(f"{name} = {value:.5f}")

    for (band, fine), settled in sorted(ends.items()):
        print(f"f_b{band}_f{fine}_last_ghz = {settled.last / 1e9:.5f}")
        print(f"f_b{band}_f{fine}_tail_pct = {100 * settled.correction:.4f}")
    print(f"band_overlap_lower_band = {figures['band_overlap_at'][0]}")
    print(f"fine_step_min_band = {figures['fine_step_min_at'][0]}")
    print(f"fine_step_min_code = {figures['fine_step_min_at'][1]}")
    print(f"fine_step_max_band = {figures['fine_step_max_at'][0]}")
    print(f"fine_step_max_code = {figures['fine_step_max_at'][1]}")
    print(f"fine_range_min_band = {figures['fine_range_at']}")
    for (band, fine), frequency in sorted(table.items()):
        print(f"f_b{band}_f{fine}_early_ghz = {frequency / 1e9:.6f}")
    for band in STEP_BANDS:
        codes = {fine: table[band, fine] for fine in STEP_CODES}
        for (low, _), step in tuning.fine_steps(codes).items():
            print(f"step_b{band}_f{low}_pct = {step:.5f}")


def write_table(path, table, ends, corner):
    lines = [f"# corner {corner}: band fine f_hz, early window of each code's own run"]
    lines += [f"{band} {fine} {frequency:.9e}" for (band, fine), frequency in sorted(table.items())]
    lines += [f"# settled {band} {fine} {settled.frequency:.9e}"
              for (band, fine), settled in sorted(ends.items())]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="tuning range, overlap and fine steps")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = deck.corner_setup(args.corner, "tuning")
    ends = range_ends(run, header, netlist, vdd)
    table = code_frequencies(run, header, netlist, vdd, ends)
    write_table(run / "tuning_table.txt", table, ends, corner)
    report(table, ends)
    steps, _, shares = prop_runs(run, header, netlist, vdd, ends)
    fine = {band: 100 * (table[band, PROP_FINE] / table[band, PROP_FINE - 1] - 1)
            for band in STEP_BANDS}
    report_prop(steps, fine, shares)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# injection.py   Locking range and centring on transistors
# ============================================================================
"""Locking range and centring of the receiver, bias DAC and ilo at one corner.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR; by hand, `injection.py --corner tt` builds both from the project.
"""

import argparse
import math
import os
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.bench_common import corner_header, supply_voltage   # noqa: E402
from benches.loop import loop                                     # noqa: E402
from sunquad import lock, measure                                 # noqa: E402
from sunquad.waveform import WaveformError, read_wrdata           # noqa: E402

CELLS = ("receiver", "bias_dac", "ilo", "quad_converter")

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

FORWARDED     = (0.8e9, 1.0e9, 1.2e9)
ADLER_DETUNE  = 0.010     # of the forwarded clock, each side, for the two fits
CHECK_MARGIN  = 0.20      # of the predicted half-range, inside and outside each edge
CODE_RAMP     = 50e-12    # code and inj_en edges
START         = 30e-9     # bias and tail filters, and the first pull-in
DAC_SETTLE    = 15e-9     # a fine step settles within 12 ns
STEP_CYCLES   = 32        # forwarded-clock cycles after each step of the fit runs
CROSS_CYCLES  = 64        # after the fit's step from one side to the other
STEP_TAU      = 3         # lock time constants after a step near an edge
CROSS_TAU     = 6         # after the step from one edge to the other
LOCK_CYCLES   = 12        # cycles judged for lock and averaged for the phase
LOCK_WINDOW   = 5.0       # deg of the output
SLIP_BEATS    = 1.5       # beat periods judged for a slip
FREE_CYCLES   = 12        # output cycles of a free-running measure
STEPS_A_CYCLE = 50        # output cycle over the largest time step
BAND_TRIES    = 4


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

def corner_setup(args):
    if os.environ.get("SIGNOFF_HEADER") and not args.header:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        vdd = float(os.environ["SIGNOFF_VDD"])
        run.mkdir(parents=True, exist_ok=True)
    else:
        corner = args.name or args.corner
        run = ROOT / "build" / "injection" / corner
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(corner_header(args.corner, args.header))
        netlist = run / "cells.spice"
        missing = [cell for cell in CELLS if not (ROOT / f"build/xschem/{cell}.spice").exists()]
        if missing:
            raise BenchError(f"no netlist of {', '.join(missing)} in build/xschem: "
                             f"run make netlists")
        netlist.write_text("".join((ROOT / f"build/xschem/{cell}.spice").read_text()
                                   for cell in CELLS))
        vdd = supply_voltage(header.read_text())
    shutil.copy(loop.SPICEINIT, run / ".spiceinit")
    return corner, run, header, netlist, vdd


# ----------------------------------------------------------------------------
# Stimulus: a schedule of segments, each with its own clock, code and enable
# ----------------------------------------------------------------------------

class Segment(NamedTuple):
    name:      str
    duration:  float
    reference: float      # forwarded clock, Hz
    fine:      int
    injection: bool
    judged:    int        # forwarded-clock cycles judged at the end


def schedule_times(segments):
    starts = np.concatenate(([0.0], np.cumsum([s.duration for s in segments])))
    return starts[:-1], starts[1:]


def clock_edges(segments):
    """Times of every half cycle of a forwarded clock with stepped frequency.

    The phase runs on through each step, so no edge is lost or doubled.
    """
    starts, stops = schedule_times(segments)
    rates = np.array([segment.reference for segment in segments])
    phase = np.concatenate(([0.0], np.cumsum(rates * (stops - starts))))
    halves = 0.5 * np.arange(int(2 * phase[-1]) + 1)
    which = np.clip(np.searchsorted(phase, halves, side="right") - 1, 0, len(segments) - 1)
    times = starts[which] + (halves - phase[which]) / rates[which]
    return times[times < stops[-1]]


def clock_source(name, node, segments, inverted):
    """One pin's source: a trapezoid clock with the link driver's edges.

    Both pins start at the common mode, so the operating point leaves no
    differential charge on the receiver's coupling capacitors.
    """
    swing = loop.PIN_SWING / 2 * (-1 if inverted else 1)
    rise = loop.EDGE / 0.6
    points = [(0.0, loop.SOURCE_CM)]
    for index, edge in enumerate(clock_edges(segments)):
        before = loop.SOURCE_CM + (swing if index % 2 else -swing)
        after = loop.SOURCE_CM + (-swing if index % 2 else swing)
        if index:
            points.append((edge - rise / 2, before))
        points.append((edge + rise / 2, after))
    return pwl_source(name, node, points)


def pwl_source(name, node, points):
    pairs = [f"{time:.6e} {value:.5g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def step_source(name, node, segments, level, vdd):
    """A logic input stepping at segment boundaries, level(segment) true or false."""
    starts, _ = schedule_times(segments)
    value = vdd if level(segments[0]) else 0.0
    points = [(0.0, value)]
    for segment, start in zip(segments[1:], starts[1:]):
        new = vdd if level(segment) else 0.0
        if new != value:
            points += [(start, value), (start + CODE_RAMP, new)]
            value = new
    points.append((points[-1][0] + 1e-6, value))
    return pwl_source(name, node, points)


def deck(header, netlist, vdd, band, segments, title):
    stop = sum(s.duration for s in segments)
    fastest = max(s.reference for s in segments) / 2
    fine_bits = "\n".join(
        step_source(f"vfine{bit}", f"fine{bit}", segments,
                    lambda s, bit=bit: (s.fine >> bit) & 1, vdd)
        for bit in range(8))
    saved = "v(osc_ip) v(osc_in) v(in_p) v(in_n) v(ref_cmos) v(rx_p) v(rx_n)"
    return f"""{title}
{loop.includes(header, netlist)}

* Supply, band code, fine code and injection enable
vdd vdd 0 {vdd}
{loop.code_sources("band", 5, band, vdd)}
{fine_bits}
{step_source("vinj", "inj_en", segments, lambda s: s.injection, vdd)}

* Forwarded clock, 2 x 50 ohm, 200 mV peak-to-peak differential at the pins
{clock_source("vsrc_p", "src_p", segments, False)}
{clock_source("vsrc_n", "src_n", segments, True)}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
cpad_p in_p 0 {loop.PAD_LOAD}
cpad_n in_n 0 {loop.PAD_LOAD}

xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter
.ic v(osc_ip)={vdd} v(osc_in)={vdd * 0.5}

.control
set num_threads=1
option method=trap
save {saved}
tran 10p {stop:.6e} 0 {1 / (STEPS_A_CYCLE * fastest):.3e}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata run.txt {saved}
.endc
.end
"""


# ----------------------------------------------------------------------------
# One transient and its segments
# ----------------------------------------------------------------------------

class Result(NamedTuple):
    segment: Segment
    start:   float
    stop:    float
    phase:   np.ndarray      # output deg at each forwarded-clock edge in the segment
    state:   object          # lock.LockState, None if free-running or undecided
    value:   float           # locked phase (deg) or free-running frequency (Hz)
    fault:   str

    def locked(self, tag):
        if self.state is None:
            raise BenchError(f"{tag} {self.segment.name}: {self.fault or 'no lock state'}")
        return self.state.locked


def simulate(run, header, netlist, vdd, band, segments, name):
    title = f"injection {name}: band {band}, {len(segments)} segments"
    loop.ngspice(run, f"{name}.sp", deck(header, netlist, vdd, band, segments, title),
                 f"{name}.log")
    try:
        waves = read_wrdata(run / "run.txt")
    except WaveformError as error:
        raise BenchError(str(error))
    (run / "run.txt").replace(run / f"{name}.txt")
    return judge(waves, segments)


def judge(waves, segments):
    time = waves.time
    output = waves["v(osc_ip)"] - waves["v(osc_in)"]
    reference = waves["v(in_p)"] - waves["v(in_n)"]
    edges, phase = measure.output_phase(time, output, reference, 0.0)
    starts, stops = schedule_times(segments)
    results = {}
    for segment, start, stop in zip(segments, starts, stops):
        inside = (edges > start) & (edges <= stop)
        state, fault = None, ""
        if segment.injection:
            try:
                state = lock.lock_state(phase[inside], segment.judged, window=LOCK_WINDOW)
            except measure.MeasurementError as error:
                fault = str(error)
            value = float(np.mean(phase[inside][-LOCK_CYCLES:]))
        else:
            window = FREE_CYCLES / (segment.reference / 2)
            value = measure.frequency(time, output, 0.0, start=stop - window, stop=stop)
        results[segment.name] = Result(segment, start, stop, phase[inside], state, value,
                                       fault)
    return results, waves


def slip_cycles(relative_half_range):
    """Forwarded-clock cycles of SLIP_BEATS beats just outside the edge."""
    beat = 1.0 / (relative_half_range * math.sqrt((1 + CHECK_MARGIN) ** 2 - 1))
    return int(math.ceil(SLIP_BEATS * beat))


def settle_cycles(relative_half_range, time_constants):
    """Forwarded-clock cycles to settle a lock just inside the edge.

    The locked phase relaxes with a time constant of 1 / (2 pi dL cos psi)
    forwarded-clock cycles, dL the relative half-range and sin psi the
    share of it taken by the detuning.
    """
    cosine = math.sqrt(1 - (1 - CHECK_MARGIN) ** 2)
    tau = 1.0 / (2 * math.pi * relative_half_range * cosine)
    return LOCK_CYCLES + int(math.ceil(time_constants * tau))


# ----------------------------------------------------------------------------
# Codes near half the forwarded clock
# ----------------------------------------------------------------------------

def band_codes(run, header, netlist, vdd, targets):
    """Band and first fine code for each target output frequency.

    The bands are searched once for all three targets, from the reset band,
    by Newton steps on log frequency at fine 128. The fine code comes from
    the design step; the fits with injection find the exact centre.
    """
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = loop.free_running(run, header, netlist, vdd, band, 128)
            print(f"injection: band {band:2d} fine 128: {measured[band] / 1e9:.4f} GHz",
                  flush=True)
        return measured[band]

    def ratio():
        bands = sorted(measured)
        if len(bands) < 2:
            return loop.BAND_RATIO
        return (measured[bands[-1]] / measured[bands[0]]) ** (1 / (bands[-1] - bands[0]))

    codes = {}
    frequency(16)
    for target in sorted(targets, reverse=True):
        band = min(measured, key=lambda code: abs(math.log(measured[code] / target)))
        for _ in range(BAND_TRIES):
            step = int(round(math.log(target / frequency(band)) / math.log(ratio())))
            trial = min(max(band + step, 0), 31)
            if trial == band:
                break
            frequency(trial)
            band = trial
        band = min(measured, key=lambda code: abs(math.log(measured[code] / target)))
        offset = math.log(target / measured[band]) / math.log(1 + loop.FINE_STEP)
        codes[target] = (band, min(max(128 + int(round(offset)), 0), 255))
    return codes, len(measured)


# ----------------------------------------------------------------------------
# Fits, then runs either side of each edge
# ----------------------------------------------------------------------------

def adler_segments(f_ref, fine):
    """Locked phase at two clocks and two fine codes, then the free-running frequency."""
    span = int(round(ADLER_DETUNE / loop.FINE_STEP))
    low, high = max(fine - span, 0), min(fine + span, 255)
    return [
        Segment("ref_high", START + STEP_CYCLES / f_ref, f_ref * (1 + ADLER_DETUNE), fine,
                True, LOCK_CYCLES),
        Segment("ref_low", STEP_CYCLES / f_ref, f_ref * (1 - ADLER_DETUNE), fine, True,
                LOCK_CYCLES),
        Segment("code_high", DAC_SETTLE + STEP_CYCLES / f_ref, f_ref, high, True,
                LOCK_CYCLES),
        Segment("code_low", DAC_SETTLE + CROSS_CYCLES / f_ref, f_ref, low, True,
                LOCK_CYCLES),
        Segment("free", DAC_SETTLE + 2 * FREE_CYCLES / f_ref, f_ref, fine, False, 0),
    ]


def adler_runs(run, header, netlist, vdd, f_ref, band, fine, tag):
    segments = adler_segments(f_ref, fine)
    results, waves = simulate(run, header, netlist, vdd, band, segments, f"adler_{tag}")
    receiver = receiver_figures(waves, results["code_high"], results["free"], f_ref, vdd)
    reference, codes = adler_fits(results, tag)
    pins = measure.differential_swing(waves.time, waves["v(in_p)"], waves["v(in_n)"],
                                      start=results["ref_low"].start,
                                      stop=results["ref_low"].stop)
    inside = {"reference": [(s.reference, True) for s in segments[:2]],
              "code": [(s.fine, True) for s in segments[2:4]]}
    return reference, codes, pins, receiver, inside


def adler_fits(results, tag):
    for name in ("ref_high", "ref_low", "code_high", "code_low"):
        if not results[name].locked(tag):
            raise BenchError(f"{tag}: the fit run {name} does not lock "
                             f"(drift {results[name].state.drift:+.1f} deg); the locking "
                             f"range is below {100 * ADLER_DETUNE:g} % or the codes are off")

    centre = 2 * results["free"].value
    reference = lock.adler_from_centre(
        [results["ref_high"].segment.reference, results["ref_low"].segment.reference],
        [results["ref_high"].value, results["ref_low"].value], centre)
    codes = lock.adler_from_offset(
        [results["code_high"].segment.fine, results["code_low"].segment.fine],
        [results["code_high"].value, results["code_low"].value], reference.offset)
    return reference, codes


def receiver_figures(waves, injecting, free, f_ref, vdd):
    """Receiver gain into the injector, and ref_cmos edges with injection off."""
    time = waves.time
    window = dict(start=injecting.stop - 24 / f_ref, stop=injecting.stop)
    pins = measure.phasor(time, waves["v(in_p)"] - waves["v(in_n)"], f_ref, **window)
    rx = measure.phasor(time, waves["v(rx_p)"] - waves["v(rx_n)"], f_ref, **window)

    cycles = len(measure.crossings(time, waves["v(in_p)"] - waves["v(in_n)"], 0.0, "rising",
                                   start=free.start, stop=free.stop))
    edges = len(measure.crossings(time, waves["v(ref_cmos)"], vdd / 2, "rising",
                                  start=free.start, stop=free.stop))
    return {"rx_gain": abs(rx) / abs(pins), "ref_cycles_off": cycles,
            "ref_edges_off": edges}


class Check(NamedTuple):
    name:  str
    fit:   lock.Adler     # reference in clock frequency, codes in fine code
    inner: float
    outer: float


def check_segment(check, duration, judged, f_ref, fine, prefix):
    if check.name.startswith("ref"):
        return Segment(f"{prefix}_{check.name}", duration, check.outer if prefix != "in"
                       else check.inner, fine, True, judged)
    code = check.outer if prefix != "in" else check.inner
    return Segment(f"{prefix}_{check.name}", duration, f_ref, int(code), True, judged)


def check_runs(run, header, netlist, vdd, f_ref, band, fine, reference, codes, inside, tag):
    """One run inside and one outside each edge, in clock and in fine code.

    The inside runs come first, each from a locked state close by, and the
    outside runs follow, each judged over the beat at the margin. The last
    segment measures the free-running frequency at the midpoint code. The
    locked fit runs join the brackets, so an inside run that slips widens
    its bracket. An outside run that does not slip is run again further
    out, placed from the half-range that its inside run's phase implies.
    """
    relative = reference.half_range / reference.centre
    lower, upper = (int(round(edge)) for edge in codes.edges)
    reach = max(1, int(round(CHECK_MARGIN * codes.half_range)))
    # the clock above the centre pulls like a low code when codes.sense is -1
    above, below = (lower, upper) if codes.sense < 0 else (upper, lower)
    toward = 1 if above < below else -1
    middle = (lower + upper) // 2

    checks = {
        "ref_above": Check("ref_above", reference,
                           reference.centre + (1 - CHECK_MARGIN) * reference.half_range,
                           reference.centre + (1 + CHECK_MARGIN) * reference.half_range),
        "code_above": Check("code_above", codes, above + toward * reach,
                            above - toward * reach),
        "code_below": Check("code_below", codes, below - toward * reach,
                            below + toward * reach),
        "ref_below": Check("ref_below", reference,
                           reference.centre - (1 - CHECK_MARGIN) * reference.half_range,
                           reference.centre - (1 + CHECK_MARGIN) * reference.half_range),
    }
    codes_reach = all(0 <= checks[name].outer <= 255 for name in ("code_above", "code_below"))
    if not codes_reach:
        print(f"# {tag}: the predicted code edges {lower} and {upper} leave no run outside "
              f"within the fine code, so the code runs are left out", flush=True)
        del checks["code_above"], checks["code_below"]
        middle = fine

    # inside runs, then outside runs in the reverse order
    step = settle_cycles(relative, STEP_TAU) / f_ref
    cross = settle_cycles(relative, CROSS_TAU) / f_ref
    slips = slip_cycles(relative)
    order = list(checks)
    segments = []
    for index, name in enumerate(order):
        crossing = index == len(order) // 2
        duration = (cross if crossing else step) + (START if index == 0 else DAC_SETTLE)
        segments.append(check_segment(checks[name], duration, LOCK_CYCLES, f_ref, fine, "in"))
    for name in reversed(order):
        segments.append(check_segment(checks[name], DAC_SETTLE + (slips + 2) / f_ref, slips,
                                      f_ref, fine, "out"))
    segments.append(Segment("free_middle", DAC_SETTLE + 2 * FREE_CYCLES / f_ref, f_ref,
                            middle, False, 0))
    results, _ = simulate(run, header, netlist, vdd, band, segments, f"check_{tag}")
    report_states(results, tag)

    runs = {name: [(check.inner, results[f"in_{name}"].locked(tag))] for name, check
            in checks.items()}
    again = []
    for name, check in checks.items():
        outside = results[f"out_{name}"]
        if outside.state is not None:
            runs[name].append((check.outer, outside.state.locked))
            if not outside.state.locked:
                continue
        # both runs again about the edge that the inside run's phase implies
        centre = check.fit.centre
        local = abs(check.outer - centre) / (1 + CHECK_MARGIN)
        if runs[name][0][1]:
            local = max(local, check.fit.local_half_range(check.inner,
                                                          results[f"in_{name}"].value))
        side = 1 if check.outer > centre else -1
        inner = centre + side * (1 - CHECK_MARGIN) * local
        outer = centre + side * (1 + CHECK_MARGIN) * local
        if name.startswith("code"):
            inner, outer = ((math.floor(inner), math.ceil(outer)) if side > 0
                            else (math.ceil(inner), math.floor(outer)))
            if not 0 <= outer <= 255:
                raise BenchError(f"{tag}: the {name} edge lies beyond the fine code")
        again.append(check._replace(inner=inner, outer=outer))

    if again:
        relative_again = max(abs(c.outer - c.fit.centre) / (1 + CHECK_MARGIN)
                             / c.fit.half_range for c in again) * relative
        slips = 2 * slip_cycles(relative_again)
        relock = settle_cycles(relative_again, CROSS_TAU) / f_ref
        segments = []
        for index, check in enumerate(again):
            segments += [
                check_segment(check, (START if index == 0 else DAC_SETTLE) + relock,
                              LOCK_CYCLES, f_ref, fine, "in"),
                check_segment(check, DAC_SETTLE + (slips + 2) / f_ref, slips, f_ref, fine,
                              "again")]
        retried, _ = simulate(run, header, netlist, vdd, band, segments, f"again_{tag}")
        report_states(retried, tag)
        for check in again:
            runs[check.name] += [(check.inner, retried[f"in_{check.name}"].locked(tag)),
                                 (check.outer, retried[f"again_{check.name}"].locked(tag))]

    def bracket(name):
        check = checks[name]
        centre, side = check.fit.centre, check.inner
        fits = [(x, True) for x, _ in inside["reference" if name.startswith("ref") else "code"]
                if (x - centre) * (side - centre) > 0]
        return lock.edge_bracket(centre, fits + runs[name])

    above_edge, below_edge = bracket("ref_above"), bracket("ref_below")
    if not codes_reach:
        return above_edge, below_edge, None
    code_above, code_below = bracket("code_above"), bracket("code_below")

    code_edges = sorted((code_above.middle, code_below.middle))
    if code_edges != [lower, upper]:
        # a bracket moved, so this midpoint is measured apart
        middle = int(math.floor(sum(code_edges) / 2))
        f_middle = loop.free_running(run, header, netlist, vdd, band, middle)
    else:
        f_middle = results["free_middle"].value

    # Each edge code is known only within its bracket, so the midpoint is
    # known within a quarter of the two bracket widths.
    spread = (abs(code_above.slipping - code_above.locked)
              + abs(code_below.slipping - code_below.locked)) / 4
    code_pct = 100 * relative / codes.half_range
    centring = {"edges": code_edges, "middle": middle,
                "error_pct": 100 * (f_middle / (f_ref / 2) - 1),
                "resolution_pct": spread * code_pct}
    return above_edge, below_edge, centring


def report_states(results, tag):
    for name, result in results.items():
        if result.segment.injection and result.state is None:
            print(f"# {tag} {name}: {result.fault}")
        elif result.segment.injection:
            print(f"# {tag} {name}: {'locked' if result.state.locked else 'slips'}, "
                  f"drift {result.state.drift:+.1f} deg over {result.segment.judged} cycles",
                  flush=True)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="model lines to use instead of the corner's")
    parser.add_argument("--name", help="run folder under build/injection, by hand")
    parser.add_argument("--forwarded-ghz", type=float, nargs="+",
                        help="forwarded clocks, by hand; the figures need all three")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = corner_setup(args)
    forwarded = [f * 1e9 for f in args.forwarded_ghz] if args.forwarded_ghz else FORWARDED
    codes, searched = band_codes(run, header, netlist, vdd, [f / 2 for f in forwarded])
    print(f"band_search_runs = {searched}")

    smaller, larger, errors, resolutions, unmeasured = {}, {}, {}, {}, []
    for f_ref in forwarded:
        tag = f"{f_ref / 1e9:.1f}".replace(".", "p")
        band, fine = codes[f_ref / 2]
        reference, code_fit, pins, receiver, inside = adler_runs(
            run, header, netlist, vdd, f_ref, band, fine, tag)
        print(f"pin_amplitude_mv_{tag} = {pins * 1e3:.1f}")
        print(f"rx_gain_{tag} = {receiver['rx_gain']:.3f}")
        print(f"ref_cycles_off_{tag} = {receiver['ref_cycles_off']}")
        print(f"ref_edges_off_{tag} = {receiver['ref_edges_off']}")
        print(f"band_{tag} = {band}")
        print(f"fine_{tag} = {fine}")
        print(f"f_free_ghz_{tag} = {reference.centre / 2e9:.5f}")
        print(f"adler_half_range_pct_{tag} = {100 * reference.half_range / reference.centre:.3f}")
        print(f"adler_offset_deg_{tag} = {reference.offset:.1f}")
        print(f"adler_centre_code_{tag} = {code_fit.centre:.1f}")
        print(f"adler_half_range_codes_{tag} = {code_fit.half_range:.1f}", flush=True)

        above, below, centring = check_runs(
            run, header, netlist, vdd, f_ref, band, fine, reference, code_fit, inside, tag)
        up = 100 * (above.middle / reference.centre - 1)
        down = 100 * (1 - below.middle / reference.centre)
        smaller[f_ref], larger[f_ref] = min(up, down), max(up, down)
        print(f"edge_up_pct_{tag} = {up:.3f}")
        print(f"edge_down_pct_{tag} = {down:.3f}")
        print(f"edge_up_ghz_{tag} = {above.middle / 1e9:.5f}")
        print(f"edge_down_ghz_{tag} = {below.middle / 1e9:.5f}")
        print(f"edge_bracket_pct_{tag} = "
              f"{100 * CHECK_MARGIN * reference.half_range / reference.centre:.3f}", flush=True)
        if centring is None:
            unmeasured.append(tag)
            continue
        errors[f_ref] = centring["error_pct"]
        resolutions[f_ref] = centring["resolution_pct"]
        print(f"edge_code_low_{tag} = {centring['edges'][0]:g}")
        print(f"edge_code_high_{tag} = {centring['edges'][1]:g}")
        print(f"centre_code_{tag} = {centring['middle']}")
        print(f"centre_error_pct_{tag} = {centring['error_pct']:.4f}")
        print(f"centre_resolution_pct_{tag} = {centring['resolution_pct']:.4f}", flush=True)

    picks = [("lock_range_pct", lock.smallest, smaller),
             ("lock_range_max_pct", lock.largest, larger)]
    if not unmeasured:
        picks += [("centre_error_pct", lock.largest_magnitude, errors),
                  ("centre_resolution_pct", lock.largest, resolutions)]
    for name, pick, values in picks:
        f_ref, value = pick(values)
        print(f"{name} = {value:.4f}")
        print(f"{name}_at_ghz = {f_ref / 1e9:.1f}")
    print(f"# corner {corner}")
    if unmeasured:
        raise BenchError(f"no centring figure: the code edges at {', '.join(unmeasured)} GHz "
                         f"run off the fine code")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, measure.MeasurementError, WaveformError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)

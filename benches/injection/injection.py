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
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sunquad import edge_search, lock, measure, spice             # noqa: E402
from sunquad.spice import BenchError, corner_setup                # noqa: E402
from sunquad.waveform import WaveformError, read_wrdata           # noqa: E402

CELLS = ("receiver", "bias_dac", "ilo", "quad_converter")

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

FORWARDED     = (1.0e9, 0.8e9, 1.2e9)    # middle clock first, to place the bands
START         = 30e-9     # operating point to the first free-running measure
CODE_RAMP     = 50e-12    # code and inj_en edges
DAC_SETTLE    = 12e-9     # a fine step settles within 12 ns
FREE_SKIP     = 2         # output cycles after injection off
FREE_CYCLES   = 6         # least output cycles of a free-running measure
MAX_BEAT      = 160       # most clock cycles of a free-running measure
AIM_CYCLES    = 7         # output cycles before an aimed start, to time the clock
CHUNK_CYCLES  = 12        # forwarded-clock cycles of one chained run
MAX_CHUNKS    = 24        # chained runs for one setting before the bench gives up
HALF_RANGE    = 0.018     # expected half-range, to place the first codes
STEP_GUESS    = 0.00048   # expected fine step, relative; 0.042 to 0.053 % over bands and corners (tuning bench)
INSIDE        = 0.45      # second lock, share of the expected half-range below the centre
MARGIN        = 0.2       # least distance of the second lock from the pull-in, same share
INSIDE_CODES  = 12        # codes from a predicted edge to the lock inside it
RUNAWAY_CODES = 12        # codes from a predicted edge to the runaway beyond it
FAR_CODES     = 20        # codes beyond its edge past which a runaway is run again closer
MAX_REACH     = 48        # codes from a lock to a runaway aimed at its phase
AIM_MARGIN    = 8.0       # output deg an aimed pull-in starts inwards of its predicted lock
PHASE_SLOPE   = 0.75      # output deg a fine code in lock, until two locks give it
MAX_TRIALS    = 12        # settings tried at one edge
END_MARGIN    = 16        # codes the logic keeps between an edge and the code end
TOLERANCE     = 8         # codes an edge estimate may stray from its bracket
STEPS_A_CYCLE = 50        # output cycle over the largest time step
SWING_CYCLES  = 10        # last clock cycles of a start run that set the source swing
BAND_TRIES    = 4
BAND_RATIO    = 1.046     # mean band step at every corner (tuning bench)
OFFSET_GUESS  = 200.0     # Adler offset at tt, deg, to aim the first pull-in

# band 16 at fine 128, and the edge codes less the centre code at 1.0 GHz
BAND16_GUESS  = {"tt": 0.52e9,    "ss": 0.36e9,    "ff": 0.80e9}
RANGE_GUESS   = {"tt": (-37, 43), "ss": (-33, 36), "ff": (-37, 42)}


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

def bench_setup(args):
    corner, run, header, netlist, vdd = corner_setup(
        args.corner, ROOT / "build" / "injection" / (args.name or args.corner), CELLS,
        args.header, args.cells)
    return args.name or corner, run, header, netlist, vdd


# ----------------------------------------------------------------------------
# Sources of one chained run
# ----------------------------------------------------------------------------

def pwl_source(name, node, points):
    pairs = [f"{time:.9e} {value:.6g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def clock_source(name, node, f_ref, start_phase, stop, inverted, scale=1.0):
    """One pin's trapezoid clock from start_phase (cycles) on, its swing
    scaled from the one that a 100 ohm termination would take to 200 mV.

    Phase 0 is a rising edge of in_p, and a run that starts there starts at
    the common mode, so the operating point leaves no differential charge on
    the receiver's coupling capacitors. Chained runs start from the high
    level that the run before ended on; one that starts at another phase
    steps there at once, which shifts the clock against the oscillator.
    """
    swing = spice.PIN_SWING / 2 * scale * (-1 if inverted else 1)
    rise = spice.EDGE / 0.6
    high = spice.SOURCE_CM + swing
    first = math.floor(2 * start_phase) + 1
    if start_phase == 0:
        points = [(0.0, spice.SOURCE_CM)]
        first = 0
    else:
        points = [(0.0, high)]
        if start_phase % 1 >= 0.5:
            points.append((rise, spice.SOURCE_CM - swing))
    half = first
    while True:
        edge = (half / 2 - start_phase) / f_ref
        if edge - rise / 2 >= stop:
            break
        after = spice.SOURCE_CM + (swing if half % 2 == 0 else -swing)
        before = spice.SOURCE_CM + (-swing if half % 2 == 0 else swing)
        if edge - rise / 2 > points[-1][0]:
            points.append((edge - rise / 2, before))
        points.append((max(edge + rise / 2, points[-1][0] + rise), after))
        half += 1
    points.append((stop + 1e-9, points[-1][1]))
    return pwl_source(name, node, points)


def step_source(name, node, old, new):
    if old == new:
        return f"{name} {node} 0 {new:.6g}"
    return pwl_source(name, node, [(0.0, old), (CODE_RAMP, new), (1.0, new)])


HELD = {"vdd", "0", "inj_en", "src_p", "src_n"} | {f"band{bit}" for bit in range(5)} \
    | {f"fine{bit}" for bit in range(8)}


def deck(header, netlist, vdd, band, f_ref, setting, previous, state, start_phase, stop,
         title, extra="", scale=1.0):
    bits = []
    for bit in range(8):
        old = vdd if (previous.fine >> bit) & 1 else 0.0
        new = vdd if (setting.fine >> bit) & 1 else 0.0
        bits.append(step_source(f"vfine{bit}", f"fine{bit}", old, new))
    enable = step_source("vinj", "inj_en", vdd if previous.injection else 0.0,
                         vdd if setting.injection else 0.0)
    if state is None:
        start = f".ic v(osc_ip)={vdd} v(osc_in)={vdd * 0.5}"
    else:
        start = "\n".join(f".ic v({node})={value:.12g}" for node, value in sorted(state.items())
                          if node not in HELD)
    saved = f"v(osc_ip) v(osc_in) v(in_p) v(in_n) {extra}".strip()
    return f"""{title}
{spice.includes(header, netlist)}

* Supply, band code, fine code and injection enable
vdd vdd 0 {vdd}
{spice.code_sources("band", 5, band, vdd)}
{chr(10).join(bits)}
{enable}

* Forwarded clock, 2 x 50 ohm, 200 mV peak-to-peak differential at the pins
{clock_source("vsrc_p", "src_p", f_ref, start_phase, stop, False, scale)}
{clock_source("vsrc_n", "src_n", f_ref, start_phase, stop, True, scale)}
{spice.pin_network()}

{spice.oscillator_instances()}

* State at the end of the run before
{start}

.control
set num_threads=1
option method=trap
save all
tran 10p {stop:.9e} 0 {1 / (STEPS_A_CYCLE * f_ref / 2):.3e}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata run.txt {saved}
set filetype=binary
write state.raw
.endc
.end
"""


# ----------------------------------------------------------------------------
# Chain of runs, each starting from the state the last one left
# ----------------------------------------------------------------------------

class Setting(NamedTuple):
    fine:      int
    injection: bool


class Chain:
    """Runs at one band and clock, each continuing the last one's state.

    The forwarded clock keeps its phase across runs, because every run
    lasts whole clock cycles from a quarter cycle on.
    """

    def __init__(self, bench, band, f_ref, tag, extra="", scale=1.0):
        self.bench, self.band, self.f_ref, self.tag = bench, band, f_ref, tag
        self.extra = extra
        self.scale = scale
        self.state = None
        self.setting = None
        self.elapsed = 0.0
        self.runs = 0
        self.last_phase = None
        self.last_edge = None
        self.tail = None
        self.last = None
        self.locked = False
        self.f_start = None
        self.free = {}

    def run(self, setting, cycles, aim=None):
        """One run of about cycles clock cycles, ending a quarter cycle past an edge.

        aim, in output deg, shifts the clock at the start so that the
        oscillator, running free before, meets it near that phase.
        """
        run, header, netlist, vdd = self.bench
        fresh = self.state is None
        start_phase = 0.0 if fresh else 0.25
        if aim is not None and not fresh:
            start_phase = self.aligned_phase(aim)
        stop = (cycles + (0.25 - start_phase) % 1.0) / self.f_ref
        previous = setting if fresh else self.setting
        name = f"{self.tag}_{self.runs:02d}"
        title = (f"injection {name}: band {self.band}, fine {setting.fine}, "
                 f"injection {'on' if setting.injection else 'off'}")
        text = deck(header, netlist, vdd, self.band, self.f_ref, setting, previous,
                    self.state, start_phase, stop, title, self.extra, self.scale)
        spice.ngspice(run, f"{name}.sp", text, f"{name}.log")
        try:
            waves = read_wrdata(run / "run.txt")
            end, self.state = edge_search.final_state(run / "state.raw")
        except (WaveformError, measure.MeasurementError) as error:
            raise BenchError(f"{name}: {error}")
        (run / "state.raw").unlink()
        (run / "run.txt").replace(run / f"{name}.txt")
        if abs(end - stop) > 1e-12:
            raise BenchError(f"{name}: the run stopped at {end:.4e} s, not {stop:.4e} s")

        time = waves.time
        output = waves["v(osc_ip)"] - waves["v(osc_in)"]
        reference = waves["v(in_p)"] - waves["v(in_n)"]

        # The clock edges next to a run boundary have an output edge on one
        # side only, so the last output cycles of the run before are put in
        # front; a clock shifted by an aim starts a record of its own.
        joined = self.tail is not None and start_phase == 0.25
        absolute = self.elapsed + time
        if joined:
            absolute = np.concatenate([self.tail[0], absolute[1:]])
            output_all = np.concatenate([self.tail[1], output[1:]])
            reference_all = np.concatenate([self.tail[2], reference[1:]])
        else:
            output_all, reference_all = output, reference
        edges, phase = measure.output_phase(absolute, output_all, reference_all, 0.0)
        if joined:
            new = edges > self.last_edge + 0.5 / self.f_ref
            edges, phase = edges[new], phase[new]
        if len(phase) == 0:
            raise BenchError(f"{name}: no clock edge with an output phase")
        if self.last_phase is not None:
            phase = edge_search.join_phase(self.last_phase, phase)
        self.last_phase = float(phase[-1])
        self.last_edge = float(edges[-1])
        keep = absolute >= absolute[-1] - 3.0 * 2.0 / self.f_ref
        self.tail = (absolute[keep], output_all[keep], reference_all[keep])
        record = Record(edges, phase, time, output, waves)
        self.elapsed += stop
        self.runs += 1
        self.setting = setting
        self.last = record
        return record

    def aligned_phase(self, aim):
        """Clock phase to start at so that the next clock edge finds the
        free-running output near aim (output deg, modulo 180)."""
        record = self.last
        rising = measure.crossings(record.time, record.output, 0.0, "rising")
        if len(rising) < 5:
            raise BenchError(f"{self.tag}: too few output edges to aim the clock")
        f_out = 4 / (rising[-1] - rising[-5])
        elapsed = (record.time[-1] - rising[-1]) * f_out
        share = (aim / 360.0 - elapsed) % 0.5
        return 1.0 - share * self.f_ref / f_out


class Record(NamedTuple):
    edges:  np.ndarray     # absolute reference-edge times
    phase:  np.ndarray     # output deg at each
    time:   np.ndarray     # run's own time
    output: np.ndarray
    waves:  object


class Trial(NamedTuple):
    code:      int
    verdict:   edge_search.Verdict
    phase:     float       # phase the lock settles to, output deg
    cycles:    int
    drift:     float       # deg a cycle at the end
    from_lock: bool        # started from a lock, or aimed at the stable branch
    aimed:     bool


def hold(chain, code, outward, aim=None):
    """Injection on at code until the phase locks or runs away.

    A runaway counts only where the phase starts on the stable branch: after
    a lock, or aimed there on a code that has already settled. From a slip
    or a free-running start only a lock or a whole slip decides.
    """
    changed = chain.setting is None or chain.setting.fine != code
    aimed = aim is not None and not changed
    from_lock = chain.locked or aimed
    if not from_lock:
        outward = 0
    settle = DAC_SETTLE if changed else 0.0
    first = math.ceil(settle * chain.f_ref) + 4 * edge_search.RATE_SPAN + 2
    start = chain.elapsed
    edges, phase, verdict = [], [], None
    for chunk in range(MAX_CHUNKS):
        record = chain.run(Setting(code, True), first if chunk == 0 else CHUNK_CYCLES,
                           aim if chunk == 0 else None)
        keep = record.edges >= start
        edges.append(record.edges[keep])
        phase.append(record.phase[keep])
        times, values = np.concatenate(edges), np.concatenate(phase)
        if len(values) < edge_search.LOCK_SAMPLES:
            continue
        settled = start + settle
        settled_from = min(int(np.searchsorted(times, settled)), len(values) - 1)
        verdict = edge_search.judge_trial(values, settled_from, outward)
        if verdict.state != "open":
            cycles = len(values)
            slowest = ""
            if verdict.state == "outside":
                slowest = (f", slowest {verdict.slowest:.3f}"
                           f"{' past its slowest' if verdict.folded else ''}")
            print(f"# {chain.tag} fine {code:3d}: {verdict.state}"
                  f"{' (aimed)' if aimed else ''}, drift {values[-1] - values[0]:+.1f} deg "
                  f"to {values[-1]:.1f}, rate {edge_search.rate(values):+.3f} deg a cycle"
                  f"{slowest}, {cycles} cycles", flush=True)
            chain.locked = verdict.state == "locked"
            return Trial(code, verdict, verdict.final, cycles, edge_search.rate(values),
                         from_lock, aimed)
    moved = "no phase record" if verdict is None else f"moved {verdict.moved:+.1f} deg"
    raise BenchError(f"{chain.tag} fine {code}: neither locked nor running away after "
                     f"{MAX_CHUNKS} runs ({moved})")


def free_running(chain, code):
    """Injection off at code; the mean free-running frequency over one beat.

    The clock leaks through the open injector and pulls the oscillator by
    up to 0.1 % over each beat against half the clock, so the frequency is
    taken over the whole output cycles closest to one beat, and at least
    FREE_CYCLES. A code measured before at this band and clock is not run
    again.
    """
    if code in chain.free:
        return chain.free[code]
    changed = chain.setting is None or chain.setting.fine != code
    settle = DAC_SETTLE if changed else 0.0
    f_out = chain.f_ref / 2
    begin = chain.elapsed + settle + FREE_SKIP / f_out
    detuning = abs(2 * expected_frequency(chain, code) / chain.f_ref - 1)
    beat = min(1 / max(detuning, 1e-9), MAX_BEAT) / chain.f_ref
    length = settle + (FREE_SKIP + 1) / f_out + max(FREE_CYCLES / f_out, 1.1 * beat)
    times, outputs = [], []
    for _ in range(4):
        offset = chain.elapsed
        record = chain.run(Setting(code, False), math.ceil(length * chain.f_ref))
        skip = 1 if times else 0
        times.append(offset + record.time[skip:])
        outputs.append(record.output[skip:])
        rising = measure.crossings(np.concatenate(times), np.concatenate(outputs), 0.0,
                                   "rising", start=begin)
        if len(rising) > FREE_CYCLES:
            mean = (len(rising) - 1) / (rising[-1] - rising[0])
            detuning = abs(2 * mean / chain.f_ref - 1)
            cycles = max(FREE_CYCLES, round(min(1 / max(detuning, 1e-9), MAX_BEAT) / 2))
            if len(rising) > cycles:
                frequency = cycles / (rising[-1] - rising[-1 - cycles])
                break
            length = (max(cycles - len(rising), AIM_CYCLES) + 2) / f_out
        else:
            length = (FREE_CYCLES + AIM_CYCLES) / f_out
    else:
        raise BenchError(f"{chain.tag} fine {code}: no free-running frequency over a beat")
    chain.locked = False
    print(f"# {chain.tag} fine {code:3d}: free-running {frequency / 1e9:.5f} GHz over "
          f"{cycles} cycles", flush=True)
    chain.free[code] = frequency
    return frequency


def expected_frequency(chain, code):
    """Free-running frequency at code on the line through those measured, or
    from the start's at fine 128 and the expected step."""
    if len(chain.free) >= 2:
        codes = sorted(chain.free)
        slope = (chain.free[codes[-1]] - chain.free[codes[0]]) / (codes[-1] - codes[0])
        near = min(codes, key=lambda known: abs(known - code))
        return chain.free[near] + slope * (code - near)
    if chain.free:
        near, frequency = next(iter(chain.free.items()))
        return frequency * (1 + STEP_GUESS) ** (code - near)
    return chain.f_start * (1 + STEP_GUESS) ** (code - 128)


def visit(chain, code, outward, aim, measure_first=False):
    """Injection off at code until the fine DAC settles, then on with the
    clock aimed at aim, so the phase starts on the stable branch. With
    measure_first the free-running frequency is measured on the way."""
    if measure_first:
        free_running(chain, code)
    elif chain.setting.fine != code:
        f_out = chain.f_ref / 2
        cycles = math.ceil(max(DAC_SETTLE, AIM_CYCLES / f_out) * chain.f_ref)
        chain.run(Setting(code, False), cycles)
        chain.locked = False
    return hold(chain, code, outward, aim)


# ----------------------------------------------------------------------------
# Band, fit and edges at one forwarded clock
# ----------------------------------------------------------------------------

class BandGuess:
    """Frequencies at fine 128 measured so far, and the band they point to.

    It also carries what the last clock found, to place the next clock's
    first codes: the Adler offset and the edge codes less the centre code.
    Before the first clock these come from the corner's process, and after
    it from the clock before. They outweigh the Adler fit, which takes the
    range as centred on the free-running frequency.
    """

    def __init__(self, process="tt"):
        self.measured = {}
        self.band16 = BAND16_GUESS.get(process, BAND16_GUESS["tt"])
        self.offset = OFFSET_GUESS     # Adler offset of the last clock, deg
        self.half = HALF_RANGE / STEP_GUESS
        self.low, self.high = RANGE_GUESS.get(process, (None, None))
        self.weight = 1.0              # share of low and high in a prediction, against the fit
        self.scale = 1.0               # source swing against the one for a 100 ohm termination

    def ratio(self):
        bands = sorted(self.measured)
        if len(bands) < 2:
            return BAND_RATIO
        return (self.measured[bands[-1]] / self.measured[bands[0]]) ** (
            1 / (bands[-1] - bands[0]))

    def band(self, target):
        if not self.measured:
            return 16 + int(round(math.log(target / self.band16) / math.log(BAND_RATIO)))
        near = min(self.measured, key=lambda band: abs(math.log(self.measured[band] / target)))
        step = int(round(math.log(target / self.measured[near]) / math.log(self.ratio())))
        return min(max(near + step, 0), 31)


def process_of(header):
    match = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", header)
    return match.group(1) if match else "tt"


def centre_window():
    # The fine step is within about 10 % of its mean over the codes of a
    # band, so the window is symmetric, with a quarter of margin on the
    # expected half-range. It spans about 6.2 % of frequency, more than the
    # 4.6 % mean band step but less than the 6.8 % step at the 15 to 16
    # carry at ss, where a clock can fall outside every band's window.
    reach = int(math.ceil(1.25 * HALF_RANGE / STEP_GUESS))
    return END_MARGIN + reach, 255 - END_MARGIN - reach


def start_chain(bench, guess, f_ref, tag, band=None):
    """Fresh run at fine 128, injection off, until the target sits in the window."""
    target = f_ref / 2
    low, high = centre_window()
    band = guess.band(target) if band is None else band
    for attempt in range(BAND_TRIES):
        chain = Chain(bench, band, f_ref, f"{tag}_b{band}", scale=guess.scale)
        frequency = free_running_start(chain)
        set_swing(chain)
        guess.scale = chain.scale
        chain.f_start = frequency
        guess.measured[band] = frequency
        centre = 128 + math.log(target / frequency) / math.log(1 + STEP_GUESS)
        print(f"# {tag} band {band:2d} fine 128: {frequency / 1e9:.5f} GHz, "
              f"centre near code {centre:.0f}", flush=True)
        if low <= centre <= high:
            return chain, int(round(centre)), frequency
        band = guess.band(target)
    raise BenchError(f"{tag}: no band within {BAND_TRIES} tries puts "
                     f"{target / 1e9:.3f} GHz between codes {low} and {high}")


def set_swing(chain):
    """Source swing for 200 mV at the pins, from the start run's pins.

    The termination's rppd runs about 3 % low at ff and 5 % high at ss, so a
    source set for 100 ohm misses 200 mV there. The pins are linear in the
    source, so one correction holds for the rest of the chain.
    """
    waves = chain.last.waves
    stop = waves.time[-1]
    pins = measure.differential_swing(waves.time, waves["v(in_p)"], waves["v(in_n)"],
                                      start=stop - SWING_CYCLES / chain.f_ref)
    chain.scale *= spice.PIN_SWING / pins
    print(f"# {chain.tag}: {pins * 1e3:.1f} mV at the pins, source swing now "
          f"{chain.scale:.4f} of nominal", flush=True)


def free_running_start(chain):
    f_out = chain.f_ref / 2
    cycles = math.ceil(START * chain.f_ref)
    record = chain.run(Setting(128, False), cycles)
    stop = record.time[-1]
    try:
        return measure.frequency(record.time, record.output, 0.0,
                                 start=stop - (FREE_CYCLES + 0.5) / f_out, stop=stop)
    except measure.MeasurementError as error:
        raise BenchError(f"{chain.tag}: no free-running frequency at start: {error}")


class BandStep(Exception):
    def __init__(self, side):
        super().__init__(side)
        self.side = side


def bracket_edge(chain, side, inside, code, trial=None, fresh=False):
    """A lock inside the edge and a runaway beyond it that shows its slowest point.

    side is +1 for the upper code edge and -1 for the lower. The fine code
    raises the frequency, so beyond either edge the phase runs outwards in
    the sense of side. inside is a lock on this side, code the first setting
    beyond it to try, and trial a setting already stepped there from a lock.
    Each new setting is visited: the free-running frequency is measured
    while the fine DAC settles, and the clock is then aimed at the inside
    lock's phase, so the phase starts on the stable branch and passes its
    slowest point wherever the setting lies. A stepped runaway is run again
    in that way. A setting that locks moves the next one RUNAWAY_CODES
    further out. With fresh set, the lock returned is one found here.
    """
    outside, closer, measure_first = None, False, True
    for _ in range(MAX_TRIALS):
        if trial is None:
            if not 0 <= code <= 255:
                raise BandStep(side)
            trial = visit(chain, code, side, inside.phase, measure_first)
        if trial.verdict.state == "outside" and not trial.aimed:
            free_running(chain, trial.code)
            again = hold(chain, trial.code, side, inside.phase)
            if again.verdict.state == "locked":
                raise BenchError(f"{chain.tag} fine {trial.code}: runs away from the lock "
                                 f"at {inside.code} but locks from an aimed start")
            trial = again
        if trial.verdict.state == "locked":
            inside, fresh = trial, False
            gap = None if outside is None else abs(outside.code - inside.code)
            if outside is not None and (outside.verdict.folded or gap <= 2 * TOLERANCE + 1):
                edge_search.code_edge([(outside.code, False)], inside.code)
                return inside, outside
            if outside is None:
                code, measure_first = inside.code + side * RUNAWAY_CODES, True
            else:
                code, measure_first = inside.code + side * (gap // 2), False
            trial = None
            continue

        outside = trial
        gap = abs(outside.code - inside.code)
        if outside.verdict.folded and not fresh and not closer:
            # The edge that a runaway gives moves inwards with its distance
            # beyond the edge (0.09 % at 32 codes, tt, 0.8 GHz, lower side),
            # so one run far beyond is run again RUNAWAY_CODES beyond its edge.
            edge = fold_code(chain, outside, side)
            nearer = int(round(edge)) + side * RUNAWAY_CODES
            if side * (outside.code - edge) > FAR_CODES and side * (nearer - inside.code) > 0:
                code, closer, measure_first, trial = nearer, True, True, None
                continue
        if not fresh and (outside.verdict.folded or gap <= 2 * TOLERANCE + 1):
            edge_search.code_edge([(outside.code, False)], inside.code)
            return inside, outside
        if gap <= 1:
            raise BenchError(f"{chain.tag}: no lock between codes {inside.code} and "
                             f"{outside.code}")
        code, measure_first, trial = inside.code + side * (gap // 2), False, None
    raise BenchError(f"{chain.tag}: no lock and runaway pair on the "
                     f"{'upper' if side > 0 else 'lower'} side after {MAX_TRIALS} settings")


def fold_code(chain, runaway, side):
    """Edge code from a runaway's slowest point, on the tuning line known so far."""
    frequency = free_running(chain, runaway.code)
    detuning = 2 * frequency / chain.f_ref - 1
    edge = edge_search.fold_detuning(chain.f_ref, frequency, runaway.verdict.slowest, side)
    step = (expected_frequency(chain, runaway.code + 1)
            - expected_frequency(chain, runaway.code - 1)) / chain.f_ref
    if step <= 0:
        raise BenchError(f"{chain.tag}: the fine code lowers the frequency")
    return runaway.code - (detuning - edge) / step


def one_clock(bench, guess, f_ref):
    tag = f"{f_ref / 1e9:.1f}".replace(".", "p")
    band = None
    for attempt in range(BAND_TRIES):
        chain, centre, f_start = start_chain(bench, guess, f_ref, tag, band)
        try:
            return measure_clock(chain, guess, centre, f_ref, tag)
        except BandStep as step:
            # an edge within the end margin: the logic steps the band the same way
            band = chain.band + step.side
            print(f"# {tag}: an edge lies within {END_MARGIN} codes of the end at band "
                  f"{chain.band}, band {band} next", flush=True)
    raise BenchError(f"{tag}: no band keeps both edges {END_MARGIN} codes inside")


def adler_fit(first, pull_in, lower, centre):
    """Adler's relation in fine code through two locks, with the centre
    from the free-running start, or the pull-in's phase as the offset where
    the pull-in sat at that centre."""
    # a slip between the two locks moves the record by whole half turns
    turns = round((lower.phase - pull_in.phase) / 180.0)
    codes, phases = [first, lower.code], [pull_in.phase, lower.phase - 180.0 * turns]
    if first == centre:
        return lock.adler_from_offset(codes, phases, 2 * pull_in.phase)
    return lock.adler_from_centre(codes, phases, centre)


def wrapped(difference):
    """Phase difference in output deg, whole half turns off."""
    return difference - 180.0 * round(difference / 180.0)


def measure_clock(chain, guess, centre, f_ref, tag):
    expected = HALF_RANGE / STEP_GUESS
    margin = max(2, int(round(MARGIN * expected)))

    # The range lies where the clock before found it, or where the process
    # puts it; the edge codes less the centre code move by up to 10 codes
    # from clock to clock, and the range's middle lies up to 4 codes above
    # the centre code.
    middle = centre if guess.low is None else centre + 0.5 * (guess.low + guess.high)

    # pull-in near the middle and a lock well inside the lower edge
    first = 128 if abs(middle - 128) <= expected / 2 else int(round(middle))
    share = float(np.clip((first - centre) / guess.half, -0.9, 0.9))
    pull_in = hold(chain, first, 0, (guess.offset + math.degrees(math.asin(share))) / 2)
    waves = chain.last.waves
    # the first clock cycle still carries the pins' state from the run before
    pins = measure.differential_swing(waves.time, waves["v(in_p)"], waves["v(in_n)"],
                                      start=waves.time[0] + 1.0 / f_ref)
    low_code = int(round(middle - INSIDE * expected))
    if guess.low is not None:
        low_code = int(round(centre + guess.low)) + INSIDE_CODES
    low_code = min(low_code, first - margin)
    low = hold(chain, low_code, -1)
    if low.verdict.state == "locked":
        fit = adler_fit(first, pull_in, low, centre)
        predicted = fit.centre - fit.half_range
        if guess.low is not None:
            predicted = guess.weight * (centre + guess.low) + (1 - guess.weight) * predicted
        outside_code = min(int(math.floor(predicted)) - RUNAWAY_CODES, low_code - 1)
        outside_code = max(outside_code, low_code - MAX_REACH)
        low_inside, low_outside = bracket_edge(chain, -1, low, outside_code)
    else:
        low_inside, low_outside = bracket_edge(chain, -1, pull_in, None, low, fresh=True)

    # Adler's relation through the pull-in and the last lower lock
    fit = adler_fit(first, pull_in, low_inside, centre)
    half = fit.half_range
    guess.offset, guess.half = fit.offset, half
    print(f"# {tag} fit: half-range {half:.1f} codes about code {fit.centre:.1f}, "
          f"offset {fit.offset:.1f} deg", flush=True)
    f_low = free_running(chain, low_outside.code)

    # The lower edge code on the line through the start's frequency at fine
    # 128. An edge too close to code 0 shows before the upper side is searched.
    start = 2 * chain.f_start / f_ref - 1
    detuning = 2 * f_low / f_ref - 1
    slope = (start - detuning) / (128 - low_outside.code)
    if slope <= 0:
        raise BenchError(f"{tag}: the fine code lowers the frequency")
    low_edge = 0.5 * (low_inside.code + low_outside.code)
    if low_outside.verdict.folded:
        edge = edge_search.fold_detuning(f_ref, f_low, low_outside.verdict.slowest, -1)
        low_edge = low_outside.code + (edge - detuning) / slope
    if low_edge < END_MARGIN:
        raise BandStep(-1)

    # The upper edge lies a range's width above, the width from the clock
    # before or the process, weighed against the fit's. The lock just inside
    # it is aimed inwards of the lock point that the two locks' phases give,
    # on the stable branch.
    width = 2 * half
    if guess.low is not None:
        width = guess.weight * (guess.high - guess.low) + (1 - guess.weight) * width
    predicted = low_edge + width
    high_code = max(int(math.ceil(predicted)) - INSIDE_CODES, first + margin)
    per_code = wrapped(pull_in.phase - low_inside.phase) / (first - low_inside.code)
    if per_code <= 0:
        per_code = PHASE_SLOPE
    aim = pull_in.phase + per_code * (high_code - first) - AIM_MARGIN
    high = visit(chain, high_code, 1, aim)
    if high.verdict.state == "locked":
        outside_code = max(int(math.ceil(predicted)) + RUNAWAY_CODES, high_code + 1)
        outside_code = min(outside_code, high_code + MAX_REACH)
        high_inside, high_outside = bracket_edge(chain, 1, high, outside_code)
    else:
        high_inside, high_outside = bracket_edge(chain, 1, pull_in, None, high, fresh=True)
    f_high = free_running(chain, high_outside.code)

    # A runaway that starts at its slowest, a few codes past a lock close to
    # the edge, gives no fold, and its bracket, taken at the middle, stands in.
    def bracket_middle(inside, outside):
        middle = 0.5 * (inside.code + outside.code)
        f_edge = np.interp(middle, [low_outside.code, high_outside.code], [f_low, f_high])
        return 2 * f_edge / f_ref - 1

    edges, folds = [], []
    for side, inside, outside, frequency in ((-1, low_inside, low_outside, f_low),
                                             (1, high_inside, high_outside, f_high)):
        folds.append(outside.verdict.folded)
        if outside.verdict.folded:
            edges.append(edge_search.fold_detuning(f_ref, frequency, outside.verdict.slowest,
                                                   side))
        else:
            edges.append(bracket_middle(inside, outside))

    sides = edge_search.fold_sides(f_ref, edges, [low_outside.code, high_outside.code],
                                   [f_low, f_high])
    if sides.step <= 0:
        raise BenchError(f"{tag}: the fine code lowers the frequency")

    # A runaway that starts far beyond the edge passes its bottleneck too
    # fast to show it, so a fold that lands outside its bracket misplaces the
    # edge; the bracket's middle then stands in, and sets the resolution.
    brackets = ((low_inside, low_outside), (high_inside, high_outside))
    for index, (name, code) in enumerate((("low", sides.low_code), ("high", sides.high_code))):
        inside, outside = brackets[index]
        side = 1 if outside.code > inside.code else -1
        if side * (code - inside.code) < -TOLERANCE or side * (outside.code - code) < 1 - TOLERANCE:
            print(f"# {tag}: the {name} edge code from the runaway, {code}, lies outside its "
                  f"bracket {inside.code} to {outside.code}; the bracket's middle stands in",
                  flush=True)
            edges[index] = bracket_middle(inside, outside)
            folds[index] = False
    sides = edge_search.fold_sides(f_ref, edges, [low_outside.code, high_outside.code],
                                   [f_low, f_high])

    # The fold estimates must agree with each bracket. The tuning is taken as
    # straight between the two runs beyond the edges, while the fine step
    # grows with the code, which puts an edge code a few codes off. Such a
    # code is held to its bracket, which then sets its spread.
    codes = []
    for index, (name, code, inside, outside) in enumerate(
            (("low", sides.low_code, low_inside, low_outside),
             ("high", sides.high_code, high_inside, high_outside))):
        side = 1 if outside.code > inside.code else -1
        if side * (code - inside.code) < -TOLERANCE - 1 or side * (outside.code - code) < -TOLERANCE:
            raise BenchError(f"{tag}: the {name} edge code, {code}, lies outside its bracket "
                             f"{inside.code} to {outside.code}")
        held = int(np.clip(code, min(inside.code, outside.code - side),
                           max(inside.code, outside.code - side)))
        folds[index] = folds[index] and held == code
        codes.append(held)
    sides = sides._replace(low_code=codes[0], high_code=codes[1])
    if sides.low_code < END_MARGIN:
        raise BandStep(-1)
    if sides.high_code > 255 - END_MARGIN:
        raise BandStep(1)

    # The midpoint's free-running frequency is taken on the line between the
    # two runs beyond the edges. The tuning bends by about 0.01 % of the
    # frequency over that span (0.50026 against 0.50032 GHz measured at tt,
    # 1.0 GHz), and a run of its own would cost a fine DAC settling.
    middle = (sides.low_code + sides.high_code + 1) // 2
    f_middle = float(np.interp(middle, [low_outside.code, high_outside.code], [f_low, f_high]))
    centring = 100 * (f_middle / (f_ref / 2) - 1)

    # each edge code is known to half a code, plus the drift left in its lock,
    # or to half its bracket where the bracket stands in
    spread = [0.5 + abs(inside.drift) / 180 / sides.step if folded
              else 0.5 * abs(outside.code - inside.code)
              for inside, outside, folded in ((low_inside, low_outside, folds[0]),
                                              (high_inside, high_outside, folds[1]))]
    resolution = 100 * sides.step * sum(spread) / 2
    guess.low, guess.high = sides.low_code - centre, sides.high_code - centre
    guess.weight = 0.75
    return Result(chain.band, half, (low_inside.code, low_outside.code),
                  (high_inside.code, high_outside.code), sides, middle, centring,
                  resolution, pins, chain.elapsed, chain.runs)


class Result(NamedTuple):
    band:       int
    half_range: float
    low:        tuple        # (locking, running-away) codes
    high:       tuple
    sides:      edge_search.FoldSides
    middle:     int
    centring:   float
    resolution: float
    pins:       float
    time:       float
    runs:       int


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="model lines to use instead of the corner's")
    parser.add_argument("--name", help="run folder under build/injection, by hand")
    parser.add_argument("--cells", help="folder of leaf netlists to use before build/xschem")
    parser.add_argument("--forwarded-ghz", type=float, nargs="+",
                        help="forwarded clocks, by hand; the figures need all three")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = bench_setup(args)
    bench = (run, header, netlist, vdd)
    forwarded = [f * 1e9 for f in args.forwarded_ghz] if args.forwarded_ghz else FORWARDED
    guess = BandGuess(process_of(header.read_text()))

    results, minutes = {}, {}
    for f_ref in forwarded:
        before = cpu_minutes()
        results[f_ref] = one_clock(bench, guess, f_ref)
        minutes[f_ref] = cpu_minutes() - before

    smaller, larger, errors, resolutions = {}, {}, {}, {}
    for f_ref in sorted(results):
        result = results[f_ref]
        tag = f"{f_ref / 1e9:.1f}".replace(".", "p")
        sides = result.sides
        print(f"pin_amplitude_mv_{tag} = {result.pins * 1e3:.1f}")
        print(f"band_{tag} = {result.band}")
        print(f"fit_half_range_codes_{tag} = {result.half_range:.1f}")
        print(f"edge_code_low_{tag} = {sides.low_code}")
        print(f"edge_code_high_{tag} = {sides.high_code}")
        print(f"bracket_low_{tag} = {abs(result.low[0] - result.low[1])}")
        print(f"bracket_high_{tag} = {abs(result.high[0] - result.high[1])}")
        print(f"fine_step_pct_{tag} = {100 * sides.step:.4f}")
        print(f"centre_code_{tag} = {result.middle}")
        print(f"lock_above_pct_{tag} = {sides.above:.3f}")
        print(f"lock_below_pct_{tag} = {sides.below:.3f}")
        print(f"centre_error_pct_{tag} = {result.centring:.4f}")
        print(f"centre_resolution_pct_{tag} = {result.resolution:.4f}")
        print(f"simulated_ns_{tag} = {result.time * 1e9:.1f}")
        print(f"runs_{tag} = {result.runs}")
        print(f"ngspice_cpu_minutes_{tag} = {minutes[f_ref]:.2f}", flush=True)
        smaller[f_ref] = min(sides.above, sides.below)
        larger[f_ref] = max(sides.above, sides.below)
        errors[f_ref] = result.centring
        resolutions[f_ref] = result.resolution

    picks = [("lock_range_pct", lock.smallest, smaller),
             ("lock_range_max_pct", lock.largest, larger),
             ("centre_error_pct", lock.largest_magnitude, errors),
             ("centre_resolution_pct", lock.largest, resolutions)]
    for name, pick, values in picks:
        f_ref, value = pick(values)
        print(f"{name} = {value:.4f}")
        print(f"{name}_at_ghz = {f_ref / 1e9:.1f}")
    print(f"ngspice_cpu_minutes = {cpu_minutes():.2f}")
    print(f"# corner {corner}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, WaveformError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# blocks.py   Block runs that set the model's parameters
# ============================================================================

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import measure, noise as kicks                 # noqa: E402
from sunquad.spice import (EDGE, PIN_SWING,                 # noqa: E402
                           SOURCE_CM, SPICEINIT, BenchError, code_sources, includes, ngspice,
                           operating_point, oscillator_instances, pin_network)
from sunquad.waveform import read_wrdata                    # noqa: E402

HAND_WRITTEN = ["spice/div16.spice", "spice/div8.spice"]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

FIRST_GUESS    = 0.52e9     # band 16, fine 128 by design
FREERUN_CYCLES = 7          # after FREERUN_FROM, for the settled-frequency fit
FREERUN_FROM   = 4e-9
FREERUN_SPREAD = 1.25       # a first window holds a frequency this far either side of its guess
MEASURED_SPREAD = 1.1       # the same once a code nearby has been run
STEPS_A_CYCLE  = 50         # trap steps an oscillator cycle
BAND_RATIO     = 1.052      # design values, refined by the search runs
FINE_STEP      = 4.8e-4
FINE_TOLERANCE = 1e-3       # a measured code this close to the target ends the search
BAND_SLACK     = 0.75       # band steps from the target that end the band search
SURVEY_SLACK   = 1.0        # the same for the model's shared survey
SURVEY_FINE    = 64         # second fine code of the survey's fine step
TEMP_DRIFT     = 0.0        # per C, first guess of the drift at fixed codes: under 10 % from -40 to 125 C
TEMP_TOLERANCE = 0.01       # runs away from the corner's temperature hold target this close
TEMP_RUNS      = 4

PRC_OFFSETS    = 16         # injected periods kept, 0 to 180 output deg
PRC_START      = 5e-9
PRC_SPACING    = 2          # whole output cycles from one injected period to the next
PRC_STRIDE     = 0.382      # golden fraction of 180 deg added a period
PRC_GUARD      = 0.5        # output cycles skipped after an injected period

SETTLE_FINE    = 32         # fine codes of the settling step
SETTLE_START   = 20e-9
SETTLE_FINE_WINDOW = 30e-9
SETTLE_BAND_WINDOW = 250e-9  # doubled once when the band has not settled in 0.8 of it
SETTLE_BAND    = 0.001      # 0.1 % of the final frequency
SETTLE_STEP    = 200e-12

PATH_STOP      = 60e-9      # cap; the run halts once the strobe has risen
PATH_FROM      = 2.5e-9     # dividers powered from 1 ns
DIV_LOGIC      = 8
DRIFT_TEMPS    = {"cold": -40, "hot": 125}
TRIM_CODES     = [0, 127, 128, 255]
TRIM_RATE      = 100e6      # half a period stays above the longest delay
TRIM_START     = 1e-9
TRIM_STEP      = 100e-12

CORE_NODES     = ["osc_ip", "osc_in", "osc_qp", "osc_qn", "xilo.si_p", "xilo.si_n",
                  "xilo.sq_p", "xilo.sq_n", "xilo.tail_i", "xilo.tail_q"]
CYCLE_POINTS   = 8          # core voltages saved along one cycle for .noise

PIN_SETTLE     = 4          # reference cycles before the pins' swing is read
PIN_CYCLES     = 6
PIN_STEPS      = 100        # time steps a reference cycle

BIT_EDGE       = 50e-12
DIVIDER_RAMP   = 1e-9


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def forwarded_clock(f_ref, bursts=None, scale=1.0):
    """Forwarded clock at the pins from 2 x 50 ohm with real edges.

    Without bursts the clock runs from t = 0. With bursts, each start time
    gives one reference period (high half, then low half) and the pins rest
    at the common mode in between. At a scale of 1 the source swing is the
    one that a 100 ohm termination takes to PIN_SWING.
    """
    high = SOURCE_CM + PIN_SWING / 2 * scale
    low = SOURCE_CM - PIN_SWING / 2 * scale
    rise = EDGE / 0.6
    period = 1.0 / f_ref
    if bursts is None:
        half = 0.5 * period - rise
        sources = [f"vsrc_p src_p 0 pulse({low:.6g} {high:.6g} 0 {rise:.4g} {rise:.4g} {half:.6g} "
                   f"{period:.6g})",
                   f"vsrc_n src_n 0 pulse({high:.6g} {low:.6g} 0 {rise:.4g} {rise:.4g} {half:.6g} "
                   f"{period:.6g})"]
    else:
        rest = SOURCE_CM
        points = {"p": [(0.0, rest)], "n": [(0.0, rest)]}
        for start in bursts:
            for pin, (first, second) in (("p", (high, low)), ("n", (low, high))):
                points[pin] += [(start, rest), (start + rise / 2, first),
                                (start + period / 2 - rise / 2, first),
                                (start + period / 2 + rise / 2, second),
                                (start + period - rise / 2, second),
                                (start + period, rest)]
        sources = []
        for pin in ("p", "n"):
            text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points[pin])
            sources.append(f"vsrc_{pin} src_{pin} 0 pwl({text})")
    return "\n".join(sources + [
        pin_network(),
    ])


def quiet_pins():
    """Silent forwarded clock: the link's 2 x 50 ohm source at the common mode.

    Pins held by ideal sources leave the receiver without an operating
    point at ss and -40 C.
    """
    common = SOURCE_CM
    return "\n".join([
        f"vsrc_p src_p 0 {common}",
        f"vsrc_n src_n 0 {common}",
        pin_network(),
    ])


def stepped_code(prefix, width, steps, vdd):
    """Code bits through kit buffers, changing at the given (time, code) steps."""
    lines = []
    for bit in range(width):
        level = (steps[0][1] >> bit) & 1
        points = [(0.0, level)]
        for time, code in steps[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(time, level), (time + BIT_EDGE, new)]
                level = new
        text = " ".join(f"{time:.6e} {value * vdd:.4f}" for time, value in points)
        lines.append(f"v{prefix}{bit}_drive {prefix}{bit}_drive 0 pwl({text})")
        lines.append(f"xbuf_{prefix}{bit} {prefix}{bit} {prefix}{bit}_drive vdd_bench 0 sg13g2_buf_1")
    return "\n".join(lines)


OSCILLATOR_INSTANCES = oscillator_instances("prop")


def oscillator_block(band, fine, vdd, stimulus, inj_en, prop=False):
    """Receiver, bias, oscillator and converter as in the analog top."""
    band_lines = band if isinstance(band, str) else code_sources("band", 5, band, vdd)
    fine_lines = fine if isinstance(fine, str) else code_sources("fine", 8, fine, vdd)
    return f"""vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
{band_lines}
{fine_lines}
vinj inj_en 0 {vdd if inj_en else 0}
vprop prop 0 {vdd if prop else 0}
{stimulus}
{OSCILLATOR_INSTANCES}"""


def start_kick(vdd):
    # One plate only: with both outputs of the I stage held, the operating
    # point of the whole top did not converge at ss and -40 C.
    return f".ic v(osc_ip)={vdd}"


def control(stop, step, vectors, op_file=None, until=None):
    op = f"set filetype=ascii\nop\nwrite {op_file} all\n" if op_file else ""
    halt = f"stop when {until}\n" if until else ""
    return f""".control
set num_threads=1
option method=trap
{op}save {" ".join(vectors)}
{halt}tran {step / 4:.4g} {stop:.6g} 0 {step:.4g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt {" ".join(vectors)}
.endc
.end
"""


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def spice(setup, name, text):
    """Run one deck in the run folder, adding its CPU time to setup["cpu"]."""
    before = children_cpu()
    try:
        ngspice(setup["run"], f"{name}.sp", text, f"{name}.log")
    finally:
        cpu = setup.setdefault("cpu", {})
        cpu[name] = cpu.get(name, 0.0) + children_cpu() - before


def simulate(setup, name, text):
    """Run one deck in the run folder and return its waveforms."""
    run = setup["run"]
    waves = run / "waves.txt"
    if waves.exists():
        waves.unlink()
    spice(setup, name, text)
    if not waves.exists():
        raise BenchError(f"{name}: ngspice wrote no waveforms, see {run / (name + '.log')}")

    # ngspice can write two rows at one breakpoint; the later one is kept
    rows = waves.read_text().splitlines()
    kept = rows[:1]
    for row in rows[1:]:
        if len(kept) > 1 and row.split()[:1] == kept[-1].split()[:1]:
            kept[-1] = row
        else:
            kept.append(row)
    if len(kept) != len(rows):
        waves.write_text("\n".join(kept) + "\n")
    return read_wrdata(waves)


def header_text(setup, temp=None):
    if temp is None:
        return f".include {setup['header']}"
    lines = []
    for line in Path(setup["header"]).read_text().splitlines():
        if line.strip().lower().startswith(".temp"):
            line = f".temp {temp}"
        lines.append(line)
    return "\n".join(lines)


def deck(setup, title, body, extra=(), temp=None):
    text = includes(setup["header"], setup["netlist"], list(extra))
    if temp is not None:
        text = text.replace(f".include {setup['header']}", header_text(setup, temp))
    return f"{title}\n{text}\n{body}\n"


def time_step(frequency, steps=STEPS_A_CYCLE):
    return 1.0 / frequency / steps


def differential(wave, positive, negative):
    return wave[f"v({positive})"] - wave[f"v({negative})"]


def _measured(what, function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except measure.MeasurementError as error:
        raise BenchError(f"{what}: {error}") from None


# ----------------------------------------------------------------------------
# Free-running frequency and code search
# ----------------------------------------------------------------------------

def free_running(setup, band, fine, guess, temp=None, spread=FREERUN_SPREAD, operating=True,
                 prop=None):
    """Settled free-running frequency and operating point at one code pair.

    The window holds FREERUN_CYCLES + 1 cycles of a frequency spread below
    the guess, and never less than FREERUN_CYCLES cycles FREERUN_SPREAD
    below it, with STEPS_A_CYCLE steps a cycle of a frequency spread above
    it. A run whose edges show the guess outside that spread is sized again
    from its own frequency and run once more. temp runs the deck away from
    the corner's temperature, and operating=False skips the operating point.
    """
    place = "" if temp is None else f"{temp:g}c_"
    name = f"freerun_{place}b{band}_f{fine}" + ("" if prop is None else f"_prop{int(prop)}")
    what = f"free-running run at band {band} fine {fine}"
    if temp is not None:
        what += f", {temp:g} C"
    if prop:
        what += ", prop high"
    body = oscillator_block(band, fine, setup["vdd"], quiet_pins(), inj_en=False, prop=bool(prop))
    body += "\n" + start_kick(setup["vdd"])
    text = deck(setup, f"free-running oscillator at band {band} fine {fine}", body, temp=temp)
    for attempt in range(2):
        cycles = max(FREERUN_CYCLES * FREERUN_SPREAD, (FREERUN_CYCLES + 1) * spread)
        stop = FREERUN_FROM + cycles / guess
        wave = simulate(setup, name, text + control(
            stop, time_step(spread * guess), ["v(osc_ip)", "v(osc_in)"],
            op_file=f"{name}_op.raw" if operating else None))
        edges = _measured(what, measure.crossings, wave.time,
                          differential(wave, "osc_ip", "osc_in"), 0.0, "rising",
                          start=FREERUN_FROM)
        if len(edges) < 2:
            raise BenchError(f"{what}: {len(edges)} rising edges from {FREERUN_FROM * 1e9:.0f} "
                             f"to {stop * 1e9:.1f} ns, so the oscillator did not start "
                             f"(window sized for {guess / 1e9:.3f} GHz)")
        rough = (len(edges) - 1) / (edges[-1] - edges[0])
        if len(edges) > FREERUN_CYCLES and rough < spread * guess:
            break
        if attempt:
            raise BenchError(f"{what}: {len(edges)} rising edges at about {rough / 1e9:.3f} GHz "
                             f"in a window sized for {guess / 1e9:.3f} GHz; "
                             f"{FREERUN_CYCLES + 1} edges at {STEPS_A_CYCLE} steps a cycle "
                             "are needed")
        print(f"blocks: band {band:2d} fine {fine:3d} runs near {rough / 1e9:.3f} GHz, not "
              f"{guess / 1e9:.3f}; run again", flush=True)
        guess = rough
    frequency = _measured(what, kicks.settled_frequency, edges)
    point = operating_point(setup["run"] / f"{name}_op.raw") if operating else None
    return frequency, point


def prop_step(setup, band, fine, f_free):
    """Relative frequency step of the proportional tails at one code pair.

    Both runs share one guess and so one time grid, because the step is a
    few parts in 10^4 and a change of grid moves the frequency by about as much.
    """
    low, high = (free_running(setup, band, fine, f_free, spread=MEASURED_SPREAD,
                              operating=False, prop=level)[0] for level in (0, 1))
    return float(high / low - 1.0)


class Tuning:
    """Free-running runs shared by the code searches of every f_ref."""

    def __init__(self, setup):
        self.setup = setup
        self.points = {}
        self.bias = {}

    def frequency(self, band, fine):
        if (band, fine) not in self.points:
            guess = self.estimate(band, fine)
            spread = MEASURED_SPREAD if self.points else FREERUN_SPREAD
            frequency, point = free_running(self.setup, band, fine, guess, spread=spread)
            self.points[band, fine] = frequency
            self.bias[band, fine] = point
            print(f"blocks: band {band:2d} fine {fine:3d}: {frequency / 1e9:.5f} GHz",
                  flush=True)
        return self.points[band, fine]

    def band_ratio(self, band):
        """Ratio a band step near band, from the runs at fine 128."""
        measured = sorted((code, frequency) for (code, fine), frequency in self.points.items()
                          if fine == 128)
        if len(measured) < 2:
            return BAND_RATIO
        nearest = sorted(measured, key=lambda item: abs(item[0] - band))[:2]
        (band_a, f_a), (band_b, f_b) = sorted(nearest)
        return (f_b / f_a) ** (1.0 / (band_b - band_a))

    def measured_steps(self):
        """Fine step of every band run at two or more fine codes."""
        steps = {}
        for band in {code for code, _ in self.points}:
            codes = sorted((fine, frequency) for (code, fine), frequency in self.points.items()
                           if code == band)
            if len(codes) >= 2:
                (fine_a, f_a), (fine_b, f_b) = codes[0], codes[-1]
                steps[band] = (f_b / f_a) ** (1.0 / (fine_b - fine_a)) - 1.0
        return steps

    def fine_step(self, band):
        """Fine step of a band, else interpolated over the bands measured."""
        steps = self.measured_steps()
        if band in steps:
            return steps[band]
        if not steps:
            return FINE_STEP
        bands = sorted(steps)
        return float(np.interp(band, bands, [steps[code] for code in bands]))

    def estimate(self, band, fine):
        if not self.points:
            return FIRST_GUESS
        (near_band, near_fine), f_near = min(
            self.points.items(), key=lambda item: abs(item[0][0] - band) * 100
            + abs(item[0][1] - fine))
        return (f_near * self.band_ratio(band) ** (band - near_band)
                * (1 + self.fine_step(band)) ** (fine - near_fine))

    def band_estimate(self, target):
        """Band, fractional, at which fine 128 gives target.

        Log frequency is interpolated between the measured bands that
        bracket the target, or extrapolated from the two nearest, so the
        estimate follows the band ratio where it was measured.
        """
        measured = sorted((code, math.log(frequency))
                          for (code, fine), frequency in self.points.items() if fine == 128)
        goal = math.log(target)
        if len(measured) == 1:
            code, level = measured[0]
            return code + (goal - level) / math.log(BAND_RATIO)
        pairs = list(zip(measured, measured[1:]))
        pair = next(((low, high) for low, high in pairs if low[1] <= goal <= high[1]),
                    pairs[0] if goal < measured[0][1] else pairs[-1])
        (band_a, level_a), (band_b, level_b) = pair
        return band_a + (band_b - band_a) * (goal - level_a) / (level_b - level_a)

    def find_band(self, target, slack=BAND_SLACK):
        """Run bands at fine 128 until one lies within slack bands of target."""
        started = [(code, frequency) for (code, fine), frequency in self.points.items()
                   if fine == 128]
        band = min(started, key=lambda item: abs(math.log(item[1] / target)))[0] \
            if started else 16
        for _ in range(5):
            self.frequency(band, 128)
            estimate = self.band_estimate(target)
            trial = min(max(math.floor(estimate + 0.5), 0), 31)
            if abs(estimate - band) < slack or trial == band:
                break
            band = trial
        return min((code for (code, fine) in self.points if fine == 128),
                   key=lambda code: abs(math.log(self.points[code, 128] / target)))

    def search(self, target):
        """Measured codes whose free-running frequency is nearest target.

        The bands are searched at fine 128 as find_band does, then secant
        steps on the fine code run until a measured code lies within
        FINE_TOLERANCE of the target.
        """
        band = self.find_band(target)

        def nearest():
            return sorted((code for (b, code) in self.points if b == band),
                          key=lambda code: abs(self.points[band, code] - target))

        for _ in range(3):
            codes = nearest()
            if abs(self.points[band, codes[0]] / target - 1) < FINE_TOLERANCE:
                break
            if len(codes) < 2:
                trial = 128 + round(math.log(target / self.points[band, 128])
                                    / math.log(1 + self.fine_step(band)))
            else:
                (code_a, code_b) = codes[:2]
                f_a, f_b = self.points[band, code_a], self.points[band, code_b]
                trial = round(code_a + (target - f_a) * (code_b - code_a) / (f_b - f_a))
            trial = min(max(trial, 0), 255)
            if any(b == band and abs(code - trial) <= 1 for (b, code) in self.points):
                break
            self.frequency(band, trial)
        return band, nearest()[0]

    def survey(self, targets):
        """One band for each target, found at fine 128, and one fine step.

        The model takes the codes nearest each target from its own tuning
        table, so every target only needs a measured band within
        SURVEY_SLACK band steps. The fine step is measured once, in the
        band of the middle target, and serves every band.
        """
        start = self.frequency(16, 128)
        bands = {}
        for target in sorted(targets, key=lambda goal: -abs(math.log(goal / start))):
            bands[target] = self.find_band(target, SURVEY_SLACK)
        middle = sorted(targets)[len(targets) // 2]
        self.frequency(bands[middle], SURVEY_FINE)
        return bands

    def table(self, band):
        return [(b, f, self.points[b, f]) for (b, f) in sorted(self.points)
                if abs(b - band) <= 2]

    def codes_for(self, target):
        """Codes whose estimated frequency at the corner is nearest target."""
        band = min(max(math.floor(self.band_estimate(target) + 0.5), 0), 31)
        step = math.log(target / self.estimate(band, 128)) / math.log(1 + self.fine_step(band))
        return band, min(max(128 + round(step), 0), 255)

    def codes_at(self, target, temp, corner_temp):
        """Codes that give target at another temperature, from a short search.

        The free-running frequency at fixed codes moves with temperature by
        a ratio that is taken to hold over nearby codes, so each run at temp
        gives that ratio against the corner's own tuning estimate, and the
        band ratio and fine step measured at the corner place the next code.
        Returns ((band, fine), frequency, runs), with codes None when the
        code end nearest target runs beyond it, so no code gives target.
        """
        ratio = math.exp(TEMP_DRIFT * (temp - corner_temp))
        runs = {}
        for _ in range(TEMP_RUNS):
            codes = self.codes_for(target / ratio)
            if codes in runs:
                break
            estimate = self.estimate(*codes)
            spread = MEASURED_SPREAD if runs else FREERUN_SPREAD
            frequency, _ = free_running(self.setup, *codes, ratio * estimate, temp=temp,
                                        spread=spread, operating=False)
            runs[codes] = frequency
            print(f"blocks: band {codes[0]:2d} fine {codes[1]:3d} at {temp:g} C: "
                  f"{frequency / 1e9:.5f} GHz", flush=True)
            if abs(frequency / target - 1) < TEMP_TOLERANCE:
                return codes, frequency, runs
            if (codes == (0, 0) and frequency > target
                    or codes == (31, 255) and frequency < target):
                return None, frequency, runs
            ratio = frequency / estimate
        tried = ", ".join(f"band {band} fine {fine} {frequency / 1e9:.4f} GHz"
                          for (band, fine), frequency in runs.items())
        raise BenchError(f"code search at {temp:g} C: no code within "
                         f"{100 * TEMP_TOLERANCE:g} % of {target / 1e9:.4f} GHz ({tried})")


# ----------------------------------------------------------------------------
# Source swing for PIN_SWING at the pins
# ----------------------------------------------------------------------------

def pin_scale(setup, f_ref, temp=None):
    """Source swing against the one for a 100 ohm termination, for PIN_SWING.

    The termination's rppd runs about 3 % low at ff and 5 % high at ss, so
    the pins of a source set for 100 ohm miss PIN_SWING there. The pins are
    linear in the source, so one short run of the oscillator block at the
    reset codes, injection off, sets the scale for every run at this clock
    and temperature.
    """
    scales = setup.setdefault("pin_scale", {})
    if (f_ref, temp) in scales:
        return scales[f_ref, temp]
    stop = (PIN_SETTLE + PIN_CYCLES) / f_ref
    body = oscillator_block(16, 128, setup["vdd"], forwarded_clock(f_ref), inj_en=False)
    body += "\n" + start_kick(setup["vdd"])
    label = f"{f_ref / 1e9:.2f}g" + ("" if temp is None else f"_{temp:g}c")
    text = deck(setup, f"pin swing of a source set for 100 ohm at {f_ref / 1e9:.2f} GHz", body,
                temp=temp)
    text += control(stop, time_step(f_ref, PIN_STEPS), ["v(in_p)", "v(in_n)"])
    wave = simulate(setup, f"pins_{label}", text)
    pins = _measured("pin run", measure.differential_swing, wave.time, wave["v(in_p)"],
                     wave["v(in_n)"], start=PIN_SETTLE / f_ref)
    scales[f_ref, temp] = PIN_SWING / pins
    where = "" if temp is None else f" at {temp:g} C"
    print(f"blocks: {pins * 1e3:.1f} mV at the pins at {f_ref / 1e9:.2f} GHz{where} from a source "
          f"set for 100 ohm, source swing now {scales[f_ref, temp]:.4f} of that", flush=True)
    return scales[f_ref, temp]


# ----------------------------------------------------------------------------
# Phase response to one injected reference period
# ----------------------------------------------------------------------------

def phase_response(setup, f_ref, band, fine, f_free):
    """Shift of the oscillator's phase by single reference periods.

    One transient at the centre codes with inj_en high. The pins rest at the
    common mode, and single reference periods arrive a little over
    PRC_SPACING output cycles apart. Each lands a golden fraction of 180 deg
    later in the cycle than the last, so the offsets stay spread over 0 to
    180 deg although every period moves the oscillator's phase.
    """
    period = 1.0 / f_free
    spacing = (PRC_SPACING + 0.5 * PRC_STRIDE) * period
    bursts = [PRC_START + index * spacing for index in range(PRC_OFFSETS + 1)]
    stop = bursts[-1] + (PRC_SPACING + 0.5) * period
    body = oscillator_block(band, fine, setup["vdd"],
                            forwarded_clock(f_ref, bursts, pin_scale(setup, f_ref)), inj_en=True)
    body += "\n" + start_kick(setup["vdd"])
    name = f"prc_{f_ref / 1e9:.2f}g"
    text = deck(setup, f"phase response to single reference periods at {f_ref / 1e9:.2f} GHz",
                body)
    core = [f"v({node})" for node in CORE_NODES]
    text += control(stop, time_step(f_free), ["v(osc_ip)", "v(osc_in)", "v(in_p)", "v(in_n)"]
                    + core[2:])
    wave = simulate(setup, name, text)

    what = f"phase response at {f_ref / 1e9:.2f} GHz"
    output = differential(wave, "osc_ip", "osc_in")
    edges = _measured(what, measure.crossings, wave.time, output, 0.0, "both",
                      start=PRC_START - 3 * period)
    rising = _measured(what, measure.crossings, wave.time, output, 0.0, "rising",
                       start=PRC_START - 3 * period)
    edges = edges[edges >= rising[0]]

    # The pins rest at zero between periods, so the start of each injected
    # period is taken half a period before its falling zero crossing.
    pins = differential(wave, "in_p", "in_n")
    middles = _measured(what, measure.crossings, wave.time, pins, 0.0, "falling")
    middles = np.array([middles[np.argmin(np.abs(middles - burst - 0.5 / f_ref))]
                        for burst in bursts])
    starts = middles - 0.5 / f_ref
    windows = [(start, start + 1.0 / f_ref) for start in starts]
    phase, shift = _measured(what, kicks.kick_shifts, edges, windows,
                             guard=PRC_GUARD * period)

    # The first period is dropped, because the crossings before it still
    # carry the oscillator's start and bias its fit by about 3 deg.
    offset, shift = kicks.response_curve(phase[1:], shift[1:], 180.0)
    keep = np.concatenate([[True], np.diff(offset) > 1e-6])
    high, low, smaller = kicks.lock_range(shift[keep])

    # core voltages along the last whole cycle before the first period
    before = rising[rising < bursts[0]]
    if len(before) < 2:
        raise BenchError(f"{what}: no whole cycle before the first injected period")
    times = before[-2] + (before[-1] - before[-2]) * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    cycle = {node: np.interp(times, wave.time, wave[f"v({node})"]) for node in CORE_NODES}
    return cycle, {
        "prc_offset_deg": [float(value) for value in offset[keep]],
        "prc_shift_deg": [float(value) for value in shift[keep]],
        "lock_range_pct": smaller,
        "lock_range_hi_pct": high,
        "lock_range_lo_pct": low,
    }


# ----------------------------------------------------------------------------
# Code settling, tap path and div8
# ----------------------------------------------------------------------------

def settling(setup, band, fine, f_free, core, gains, band_window=SETTLE_BAND_WINDOW):
    """Settling of the tuning lines after a fine step and a band step.

    The oscillator core is held at one point of its cycle, so the bias DAC
    drives the real tail gates without the cost of an oscillating run, and
    the frequency error is the lines' departure through the tuning gains.
    The fine code moves SETTLE_FINE codes and then the band one step, each
    towards mid-range; the settling time runs to the last sample outside
    0.1 % of the frequency. A band step that needs more than 0.8 of its
    window is run again once with twice the window.
    """
    vdd = setup["vdd"]
    fine_to = fine - SETTLE_FINE if fine >= 128 else fine + SETTLE_FINE
    band_to = band - 1 if band >= 16 else band + 1
    fine_at = SETTLE_START
    band_at = fine_at + SETTLE_FINE_WINDOW
    stop = band_at + band_window
    held = "\n".join(f"vhold_{node.replace('xilo.', '')} {node} 0 {core[node][0]:.6f}"
                      for node in CORE_NODES)
    body = f"""vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
{stepped_code("band", 5, [(0, band), (band_at, band_to)], vdd)}
{stepped_code("fine", 8, [(0, fine), (fine_at, fine_to)], vdd)}
vinj inj_en 0 0
{quiet_pins()}
xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo
{held}"""
    text = deck(setup, "tuning-line settling after fine and band steps", body)
    text += control(stop, SETTLE_STEP, ["v(v_band)", "v(v_fine)"])
    wave = simulate(setup, "settle", text)

    error = (gains["v_band"] * wave["v(v_band)"] + gains["v_fine"] * wave["v(v_fine)"]) / f_free
    figures = {}
    for key, (begin, end) in (("settle_fine_s", (fine_at, band_at)),
                              ("settle_band_s", (band_at, stop))):
        inside = (wave.time >= begin) & (wave.time <= end)
        final = float(error[inside][-1])
        settled = _measured(f"settling run, {key}", measure.settling_time, wave.time,
                            error, SETTLE_BAND, start=begin, stop=end, final=final).time
        if settled > 0.8 * (end - begin):
            if key == "settle_band_s" and band_window == SETTLE_BAND_WINDOW:
                print(f"blocks: band settling of {settled * 1e9:.0f} ns needs a longer "
                      "window; run again", flush=True)
                return settling(setup, band, fine, f_free, core, gains, 2 * band_window)
            raise BenchError(f"settling run: {key} of {settled * 1e9:.0f} ns leaves under a "
                             f"fifth of its {(end - begin) * 1e9:.0f} ns window to show "
                             "the final value")
        figures[key] = settled
    return figures


# ----------------------------------------------------------------------------
# Strobe and tap paths, div8 and delay_trim
# ----------------------------------------------------------------------------

def paths(setup, f_ref, band, fine, f_free, temp=None):
    """Strobe and tap paths in one run of the analog top with inj_en low.

    The forwarded clock runs through the receiver, div16 and delay_trim at
    code 128 into the detector, which samples the running oscillator's taps,
    and div8 divides tap_i. The run halts once a full strobe edge has risen
    and clk_logic has had time to follow a measured tap edge, because
    div16 can take up to 16 reference cycles to its first edge.
    """
    vdd = setup["vdd"]
    label = f"{header_temperature(setup) if temp is None else temp:g}"
    what = f"path run at {label} C"
    # The clock starts from the common mode, so the receiver's coupling starts
    # at its average and ref_cmos toggles within a few cycles
    clock = forwarded_clock(f_ref, [index / f_ref for index in range(round(PATH_STOP * f_ref))],
                            pin_scale(setup, f_ref, temp))
    body = oscillator_block(band, fine, vdd, clock, inj_en=False)
    body += f"""
{code_sources("trim", 8, 128, vdd)}
vdd_div vdd_div 0 pwl(0 0 {DIVIDER_RAMP} {vdd})
xdiv16 ref_cmos div_ref vdd_div 0 div16
xtrim div_ref strobe trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 delay_trim
xdetector strobe tap_i tap_q bb_i bb_q clk_det vdd 0 detector
xdiv8 tap_i clk_logic vdd_div 0 div8
xlogic_clk clk_logic_b clk_logic vdd_bench 0 sg13g2_buf_1
{start_kick(vdd)}"""
    text = deck(setup, f"strobe and tap paths at {label} C", body, HAND_WRITTEN, temp=temp)
    step = min(1.0 / f_ref / 40, time_step(f_free))
    # clk_logic needs eight oscillator cycles after the first measured tap edge
    earliest = PATH_FROM + (DIV_LOGIC + 1.5) / f_free
    text += control(PATH_STOP, step,
                    ["v(in_p)", "v(in_n)", "v(rx_p)", "v(rx_n)", "v(ref_cmos)", "v(div_ref)",
                     "v(strobe)", "v(osc_ip)", "v(osc_in)", "v(tap_i)", "v(clk_logic)"],
                    until=f"v(strobe) > {0.9 * vdd:.4f} when time > {earliest:.4g}")
    wave = simulate(setup, f"paths_{label}c", text)

    half = vdd / 2
    pins = _measured(what, measure.crossings, wave.time, differential(wave, "in_p", "in_n"),
                     0.0, "rising")
    ref = _measured(what, measure.crossings, wave.time, wave["v(ref_cmos)"], half, "rising")
    divided = _measured(what, measure.crossings, wave.time, wave["v(div_ref)"], half, "rising",
                        start=4 * DIVIDER_RAMP)
    strobe = _measured(what, measure.crossings, wave.time, wave["v(strobe)"], half, "rising",
                       start=4 * DIVIDER_RAMP)
    if len(ref) < 1 or len(divided) < 1 or len(strobe) < 1:
        raise BenchError(f"{what}: ref_cmos, div_ref or strobe never rose in "
                         f"{wave.time[-1] * 1e9:.0f} ns")

    # The first pulse through delay_trim after power-up comes out up to
    # 0.4 ns off its settled delay, so it must not be the one measured.
    first = _measured(what, measure.crossings, wave.time, wave["v(div_ref)"], half, "rising",
                      start=DIVIDER_RAMP)
    if len(first) and divided[0] <= first[0]:
        raise BenchError(f"{what}: the only div_ref edge measured, at {divided[0] * 1e9:.2f} ns, "
                         "is the first after power-up")
    receiver = float(np.median(_measured(what, measure.delays_after, pins, ref)))
    divider = float(np.median(_measured(what, measure.delays_after, ref, divided)))
    trimmed = float(np.median(_measured(what, measure.delays_after, divided, strobe)))

    zero = _measured(what, measure.crossings, wave.time, differential(wave, "osc_ip", "osc_in"),
                     0.0, "rising", start=PATH_FROM)
    tap = _measured(what, measure.crossings, wave.time, wave["v(tap_i)"], half, "rising",
                    start=PATH_FROM)
    if len(zero) < 2 or len(tap) < 2:
        raise BenchError(f"{what}: the oscillator stopped at band {band} fine {fine}, "
                         f"{len(zero)} rising zero crossings and {len(tap)} tap_i edges from "
                         f"{PATH_FROM * 1e9:.1f} to {wave.time[-1] * 1e9:.1f} ns")
    figures = {
        "receiver": receiver, "div16": divider, "trim": trimmed,
        "strobe": receiver + divider + trimmed,
        "tap": float(np.median(_measured(what, measure.delays_after, zero, tap))),
        "f_osc": (len(zero) - 1) / (zero[-1] - zero[0]),
    }
    logic = _measured(what, measure.crossings, wave.time, wave["v(clk_logic)"], half,
                      "rising", start=PATH_FROM)
    logic = logic[logic > tap[0]] if len(tap) else logic
    if len(logic) < 1:
        raise BenchError(f"{what}: clk_logic never rose after the first tap_i edge after "
                         f"{PATH_FROM * 1e9:.1f} ns, in {wave.time[-1] * 1e9:.1f} ns")
    figures["div8"] = float(np.median(_measured(what, measure.delays_after, tap, logic)))

    # slew of the receiver output at its zero crossings, for the reference jitter
    rx = differential(wave, "rx_p", "rx_n")
    slope = np.gradient(rx, wave.time)
    crossing = _measured(what, measure.crossings, wave.time, rx, 0.0, "both", start=2e-9)
    figures["rx_slew"] = float(np.median(np.abs(np.interp(crossing, wave.time, slope))))
    return figures


def trim_delays(setup):
    """delay_trim at a few codes, one instance a code, driven and loaded as in the top.

    Each instance holds its code from the operating point, and the delay of
    the second div_ref edge is kept, because the first pulse after a code
    change can come out off the settled delay.
    """
    vdd = setup["vdd"]
    period = 1.0 / TRIM_RATE
    half_period = period / 2 - 30e-12
    lines = [f"vdd vdd 0 {vdd}", f"vdd_bench vdd_bench 0 {vdd}",
             f"vsrc src 0 pulse(0 {vdd} {TRIM_START:.4g} 30p 30p {half_period:.6g} {period:.6g})",
             "rsrc src drive 50"]
    for index, code in enumerate(TRIM_CODES):
        bits = " ".join(f"t{index}_{bit}" for bit in reversed(range(8)))
        lines += [code_sources(f"t{index}_", 8, code, vdd),
                  f"xdrive{index}a drive_b{index} drive vdd_bench 0 sg13g2_inv_2",
                  f"xdrive{index}b div_ref{index} drive_b{index} vdd_bench 0 sg13g2_inv_1",
                  f"xtrim{index} div_ref{index} strobe{index} {bits} vdd 0 delay_trim",
                  f"vtap{index} tap_idle{index} 0 0",
                  f"xdetector{index} strobe{index} tap_idle{index} tap_idle{index} "
                  f"bb_i{index} bb_q{index} clk_det{index} vdd 0 detector"]
    text = deck(setup, "delay_trim at fixed codes", "\n".join(lines))
    stop = TRIM_START + 1.5 * period
    vectors = [f"v({node}{index})" for index in range(len(TRIM_CODES))
               for node in ("div_ref", "strobe")]
    text += control(stop, TRIM_STEP, vectors)
    wave = simulate(setup, "trim", text)

    half = vdd / 2
    measured = []
    for index, code in enumerate(TRIM_CODES):
        what = f"delay_trim run, code {code}"
        inputs = _measured(what, measure.crossings, wave.time, wave[f"v(div_ref{index})"], half,
                           "rising")
        outputs = _measured(what, measure.crossings, wave.time, wave[f"v(strobe{index})"], half,
                            "rising")
        delays = _measured(what, measure.delays_after, inputs, outputs)
        if len(delays) < 2:
            raise BenchError(f"{what}: {len(delays)} strobe edges, two needed")
        measured.append(float(delays[1]))
    return [float(value) for value in np.interp(np.arange(256), TRIM_CODES, measured)]


# ----------------------------------------------------------------------------
# All block runs of one corner
# ----------------------------------------------------------------------------

def header_temperature(setup):
    for line in Path(setup["header"]).read_text().splitlines():
        if line.strip().lower().startswith(".temp"):
            return float(line.split()[1])
    raise BenchError(f"{setup['header']} sets no .temp")


def cpu_summary(cpu):
    """CPU seconds by kind of run, from the deck names."""
    kinds = {}
    for name, seconds in cpu.items():
        kind = name.split("_")[0]
        count, total = kinds.get(kind, (0, 0.0))
        kinds[kind] = (count + 1, total + seconds)
    return ", ".join(f"{kind} {count} x {total:.0f} s" for kind, (count, total) in
                     sorted(kinds.items(), key=lambda item: -item[1][1]))


def cold_start_set(setup, tuning, corner, f_ref, main_sets):
    """Parameter set for a cold start alone at f_ref.

    Fine code 128 is run in both bands that bracket f_ref / 2, and the band
    ratio comes from those two runs, so the model is exact at the two codes
    between which the band check decides. The noise is the nearest main
    set's, because the cold start runs the model without noise.
    """
    target = f_ref / 2
    band = tuning.find_band(target, SURVEY_SLACK)
    other = band + 1 if tuning.frequency(band, 128) < target else band - 1
    other = min(max(other, 0), 31)
    f_free = tuning.frequency(band, 128)
    ratio = ((tuning.frequency(other, 128) / f_free) ** (1.0 / (other - band))
             if other != band else tuning.band_ratio(band))
    params = {
        "corner": corner,
        "f_ref": float(f_ref),
        "band": int(band),
        "fine": 128,
        "f_free": float(f_free),
        "fine_step": float(tuning.fine_step(band)),
        "band_ratio": float(ratio),
        "f_table": [(int(b), int(f), float(hz)) for b, f, hz in tuning.table(band)],
        "prop_step": prop_step(setup, band, 128, f_free),
        "cold_start_only": True,
        "bracket": sorted([(int(band), float(f_free)),
                           (int(other), float(tuning.frequency(other, 128)))]),
    }
    _, response = phase_response(setup, f_ref, band, 128, f_free)
    params.update(response)
    nearest = min(main_sets, key=lambda main: abs(math.log(main / f_ref)))
    params["noise"] = dict(main_sets[nearest]["noise"])
    print(f"blocks: {f_ref / 1e9:.3f} GHz, cold start alone: "
          + " and ".join(f"band {code} at {100 * (frequency / target - 1):+.2f} %"
                         for code, frequency in params["bracket"])
          + f", lock range "
          f"+{params['lock_range_hi_pct']:.2f} / -{params['lock_range_lo_pct']:.2f} %",
          flush=True)
    return params


def measure_blocks(run_folder, header_path, netlist_path, vdd, f_ref_list, corner=None,
                   cold_clocks=()):
    """Parameter sets of the model at one corner, {f_ref: set}.

    Each clock of cold_clocks adds a set for the cold start alone, made after
    the main sets, so it leaves them as they are.
    """
    run = Path(run_folder)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.read_text())
    setup = {"run": run, "header": Path(header_path), "netlist": Path(netlist_path),
             "vdd": float(vdd), "cpu": {}}
    if corner is None:
        first = (Path(header_path).read_text().splitlines() or [""])[0]
        corner = os.environ.get("SIGNOFF_CORNER") or first.lstrip("* ").strip() or "unnamed"
    temperature = header_temperature(setup)

    # One code survey for every f_ref
    tuning = Tuning(setup)
    bands = tuning.survey([f_ref / 2 for f_ref in f_ref_list])
    codes = {f_ref: (bands[f_ref / 2], 128) for f_ref in f_ref_list}

    sets, cycles, bias = {}, {}, {}
    for f_ref in f_ref_list:
        band, fine = codes[f_ref]
        f_free = tuning.points[band, fine]
        params = {
            "corner": corner,
            "f_ref": float(f_ref),
            "band": int(band),
            "fine": int(fine),
            "f_free": float(f_free),
            "fine_step": float(tuning.fine_step(band)),
            "band_ratio": float(tuning.band_ratio(band)),
            "f_table": [(int(b), int(f), float(hz)) for b, f, hz in tuning.table(band)],
            "prop_step": prop_step(setup, band, fine, f_free),
        }
        cycles[f_ref], response = phase_response(setup, f_ref, band, fine, f_free)
        params.update(response)
        sets[f_ref] = params
        print(f"blocks: {f_ref / 1e9:.2f} GHz: band {band} fine {fine}, lock range "
              f"+{params['lock_range_hi_pct']:.2f} / -{params['lock_range_lo_pct']:.2f} %, "
              f"prop step {100 * params['prop_step']:.4f} %", flush=True)

    # Paths at both ends of the temperature range, each at codes that give
    # the top frequency at its own temperature, as the tracking loop holds it
    top = max(f_ref_list)
    band, fine = codes[top]
    f_free = sets[top]["f_free"]
    cold, hot = DRIFT_TEMPS["cold"], DRIFT_TEMPS["hot"]
    if not cold <= temperature <= hot:
        raise BenchError(f"corner temperature {temperature} C lies outside {cold} to {hot} C")
    # A path run away from the corner's temperature only serves the drift
    # when every end holds the top frequency, so the codes are searched first
    found, misses = {}, []
    for label, temp in DRIFT_TEMPS.items():
        if temp == temperature:
            found[label] = (band, fine), f_free, None
        elif not misses:
            codes_end, f_end, runs = tuning.codes_at(top / 2, temp, temperature)
            if codes_end is None:
                end_band, end_fine = next(reversed(runs))
                misses.append(f"at {temp:g} C the code end band {end_band} fine {end_fine} "
                              f"runs at {f_end / 1e9:.3f} GHz, beyond {top / 2e9:.3f} GHz")
            else:
                found[label] = codes_end, f_end, temp
    if misses:
        found = {label: value for label, value in found.items() if value[2] is None}
    ends = {label: paths(setup, top, *codes_end, f_end, temp)
            for label, (codes_end, f_end, temp) in found.items()}

    # A corner between the ends takes its own delays by linear interpolation
    # in temperature, which saves a run of the whole top
    own = next((label for label, temp in DRIFT_TEMPS.items() if temp == temperature), None)
    if own:
        nominal = ends[own]
    elif len(ends) == len(DRIFT_TEMPS):
        weight = (temperature - cold) / (hot - cold)
        nominal = {key: (1 - weight) * ends["cold"][key] + weight * ends["hot"][key]
                   for key in ends["cold"]}
    else:
        nominal = paths(setup, top, band, fine, f_free)
    delay_div16 = nominal["receiver"] + nominal["div16"]
    trim = trim_delays(setup)
    offset = nominal["trim"] - trim[128]
    trim = [delay + offset for delay in trim]

    # A missing end leaves the drift from the corner's own temperature
    spans = {"cold": (cold, ends.get("cold", nominal)), "hot": (hot, ends.get("hot", nominal))}
    drift = {}
    for label, (temp, end) in spans.items():
        drift[f"strobe_{label}_s"] = delay_div16 + trim[128] + end["strobe"] - nominal["strobe"]
        drift[f"tap_{label}_s"] = end["tap"]
        drift[f"temp_{label}_c"] = float(temp if label in ends else temperature)
    note = "; ".join(misses)
    print(f"blocks: strobe path {nominal['strobe'] * 1e9:.3f} ns, tap {nominal['tap'] * 1e12:.0f} "
          f"ps; from {drift['temp_cold_c']:g} to {drift['temp_hot_c']:g} C the strobe moves "
          f"{(drift['strobe_hot_s'] - drift['strobe_cold_s']) * 1e12:+.0f} ps and the tap "
          f"{(drift['tap_hot_s'] - drift['tap_cold_s']) * 1e12:+.0f} ps", flush=True)
    for label, end in ends.items():
        print(f"blocks: path run at {DRIFT_TEMPS[label]:g} C: oscillator "
              f"{end['f_osc'] / 1e9:.4f} GHz, strobe {end['strobe'] * 1e12:.1f} ps, tap "
              f"{end['tap'] * 1e12:.1f} ps", flush=True)
    if note:
        print(f"blocks: {note}", flush=True)

    # one ISF at the top frequency serves every set, in output phase
    from model import noise as jitter
    curves = jitter.isf_run(setup, sets[top], tuning.bias[band, fine])
    for index, (f_ref, params) in enumerate(sets.items()):
        params["noise"], gains = jitter.oscillator_noise(
            setup, params, tuning, nominal["rx_slew"], cycles[f_ref], curves, index == 0)
        if f_ref == top:
            top_gains = gains
            print(f"blocks: tuning gains {gains['v_band'] / 1e9:.3f} GHz/V from v_band, "
                  f"{gains['v_fine'] / 1e9:.3f} GHz/V from v_fine", flush=True)

    shared = settling(setup, band, fine, f_free, cycles[top], top_gains)
    shared.update({
        "delay_div16_s": delay_div16,
        "delay_div8_s": nominal["div8"],
        "delay_tap_s": nominal["tap"],
        "delay_trim_s": trim,
        "detector_offset_s": 0.0,
        "drift": drift,
        "drift_note": note,
    })

    main = dict(sets)
    for f_ref in cold_clocks:
        if f_ref in sets:
            raise BenchError(f"cold-start clock {f_ref / 1e9:.3f} GHz is a main clock as well")
        sets[f_ref] = cold_start_set(setup, tuning, corner, f_ref, main)

    for params in sets.values():
        params.update({key: (dict(value) if isinstance(value, dict) else
                             list(value) if isinstance(value, list) else value)
                       for key, value in shared.items()})
    total = sum(setup["cpu"].values())
    print(f"blocks: {len(tuning.points)} code-search runs, ngspice CPU {total:.1f} s "
          f"({cpu_summary(setup['cpu'])})", flush=True)
    return sets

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

from benches.loop import loop as loop_bench                 # noqa: E402
from benches.loop.loop import (BenchError, code_sources,    # noqa: E402
                               includes, ngspice, operating_point)
from sunquad import measure, noise as kicks                 # noqa: E402
from sunquad.waveform import read_wrdata                    # noqa: E402

HAND_WRITTEN = ["spice/div16.spice", "spice/div8.spice"]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

FREERUN_CYCLES = 9          # after FREERUN_FROM, for the settled-frequency fit
FREERUN_FROM   = 4e-9
STEPS_A_CYCLE  = 50         # trap steps an oscillator cycle
BAND_RATIO     = 1.028      # design values, refined by the search runs
FINE_STEP      = 4.5e-4

PRC_OFFSETS    = 10         # injected periods, 0 to 180 output deg
PRC_START      = 5e-9
PRC_SPACING    = 2          # whole output cycles from one injected period to the next
PRC_STRIDE     = 0.618      # golden fraction of 180 deg added a period
PRC_GUARD      = 0.5        # output cycles skipped after an injected period

SETTLE_FINE    = 32         # fine codes of the settling step
SETTLE_START   = 20e-9
SETTLE_FINE_WINDOW = 100e-9
SETTLE_BAND_WINDOW = 400e-9
SETTLE_BAND    = 0.001      # 0.1 % of the final frequency
SETTLE_STEP    = 200e-12

STROBE_STOP    = 60e-9      # cap; the run halts once the strobe has risen
DRIFT_TEMPS    = {"cold": -40, "hot": 125}
TRIM_CODES     = [0, 64, 127, 128, 255]
TRIM_RATE      = 100e6      # half a period stays above the longest delay
TRIM_HOLD      = 2
TRIM_STEP      = 20e-12
TAP_CYCLES     = 18         # two clk_logic edges at 27 C

CORE_NODES     = ["osc_ip", "osc_in", "osc_qp", "osc_qn", "xilo.si_p", "xilo.si_n",
                  "xilo.sq_p", "xilo.sq_n", "xilo.tail_i", "xilo.tail_q"]
CYCLE_POINTS   = 12         # core voltages saved along one cycle for .noise

BIT_EDGE       = 50e-12
DIVIDER_RAMP   = 1e-9


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def forwarded_clock(f_ref, bursts=None):
    """Forwarded clock at the pins from 2 x 50 ohm with real edges.

    Without bursts the clock runs from t = 0. With bursts, each start time
    gives one reference period (high half, then low half) and the pins rest
    at the common mode in between.
    """
    high = loop_bench.SOURCE_CM + loop_bench.PIN_SWING / 2
    low = loop_bench.SOURCE_CM - loop_bench.PIN_SWING / 2
    rise = loop_bench.EDGE / 0.6
    period = 1.0 / f_ref
    if bursts is None:
        half = 0.5 * period - rise
        sources = [f"vsrc_p src_p 0 pulse({low} {high} 0 {rise:.4g} {rise:.4g} {half:.6g} {period:.6g})",
                   f"vsrc_n src_n 0 pulse({high} {low} 0 {rise:.4g} {rise:.4g} {half:.6g} {period:.6g})"]
    else:
        rest = loop_bench.SOURCE_CM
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
        "rsrc_p src_p in_p 50",
        "rsrc_n src_n in_n 50",
        f"cpad_p in_p 0 {loop_bench.PAD_LOAD}",
        f"cpad_n in_n 0 {loop_bench.PAD_LOAD}",
    ])


def quiet_pins():
    """Silent forwarded clock: the link's 2 x 50 ohm source at the common mode.

    Pins held by ideal sources leave the receiver without an operating
    point at ss and -40 C.
    """
    common = loop_bench.SOURCE_CM
    return "\n".join([
        f"vsrc_p src_p 0 {common}",
        f"vsrc_n src_n 0 {common}",
        "rsrc_p src_p in_p 50",
        "rsrc_n src_n in_n 50",
        f"cpad_p in_p 0 {loop_bench.PAD_LOAD}",
        f"cpad_n in_n 0 {loop_bench.PAD_LOAD}",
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


def oscillator_block(band, fine, vdd, stimulus, inj_en):
    """Receiver, bias, oscillator and converter as in the analog top."""
    band_lines = band if isinstance(band, str) else code_sources("band", 5, band, vdd)
    fine_lines = fine if isinstance(fine, str) else code_sources("fine", 8, fine, vdd)
    return f"""vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
{band_lines}
{fine_lines}
vinj inj_en 0 {vdd if inj_en else 0}
{stimulus}
xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter"""


def tap_loads(vdd):
    """Detector on both taps with its strobe held low, and div8 on tap_i.

    The dynamic dividers start unpowered, so the operating point holds, and
    their supply ramps up over the first nanosecond.
    """
    return f"""vdd_div vdd_div 0 pwl(0 0 {DIVIDER_RAMP} {vdd})
xdiv8 tap_i clk_logic vdd_div 0 div8
xlogic_clk clk_logic_b clk_logic vdd_bench 0 sg13g2_buf_1
vstrobe strobe_idle 0 0
xdetector strobe_idle tap_i tap_q bb_i bb_q clk_det vdd 0 detector"""


def start_kick(vdd):
    return f".ic v(osc_ip)={vdd} v(osc_in)={0.5 * vdd}"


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


def simulate(setup, name, text):
    """Run one deck in the run folder and return its waveforms."""
    run = setup["run"]
    waves = run / "waves.txt"
    if waves.exists():
        waves.unlink()
    ngspice(run, f"{name}.sp", text, f"{name}.log")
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

def free_running(setup, band, fine, guess):
    name = f"freerun_b{band}_f{fine}"
    body = oscillator_block(band, fine, setup["vdd"], quiet_pins(), inj_en=False)
    body += "\n" + start_kick(setup["vdd"])
    text = deck(setup, f"free-running oscillator at band {band} fine {fine}", body)
    # the guess may be 15 % off either way
    stop = FREERUN_FROM + FREERUN_CYCLES / (0.85 * guess)
    text += control(stop, time_step(1.15 * guess), ["v(osc_ip)", "v(osc_in)"],
                    op_file=f"{name}_op.raw")
    wave = simulate(setup, name, text)
    edges = _measured(f"free-running run at band {band} fine {fine}", measure.crossings,
                      wave.time, differential(wave, "osc_ip", "osc_in"), 0.0, "rising",
                      start=FREERUN_FROM)
    frequency = _measured(f"free-running run at band {band} fine {fine}",
                          kicks.settled_frequency, edges)
    point = operating_point(setup["run"] / f"{name}_op.raw")
    return frequency, point


class Tuning:
    """Free-running runs shared by the code searches of every f_ref."""

    def __init__(self, setup):
        self.setup = setup
        self.points = {}
        self.bias = {}

    def frequency(self, band, fine):
        if (band, fine) not in self.points:
            guess = self.estimate(band, fine)
            frequency, point = free_running(self.setup, band, fine, guess)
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

    def fine_step(self, band):
        codes = sorted((fine, frequency) for (code, fine), frequency in self.points.items()
                       if code == band)
        if len(codes) < 2:
            return FINE_STEP
        (fine_a, f_a), (fine_b, f_b) = codes[0], codes[-1]
        return (f_b / f_a) ** (1.0 / (fine_b - fine_a)) - 1.0

    def estimate(self, band, fine):
        if not self.points:
            return 0.65e9
        (near_band, near_fine), f_near = min(
            self.points.items(), key=lambda item: abs(item[0][0] - band) * 100
            + abs(item[0][1] - fine))
        return (f_near * self.band_ratio(band) ** (band - near_band)
                * (1 + FINE_STEP) ** (fine - near_fine))

    def search(self, target):
        """Codes whose free-running frequency is nearest target.

        Newton steps on log frequency over the bands at fine 128, from the
        band already run whose frequency is nearest, then secant steps on
        the fine code.
        """
        started = [(code, frequency) for (code, fine), frequency in self.points.items()
                   if fine == 128]
        band = min(started, key=lambda item: abs(math.log(item[1] / target)))[0] \
            if started else 16
        for _ in range(5):
            step = round(math.log(target / self.frequency(band, 128))
                         / math.log(self.band_ratio(band)))
            trial = min(max(band + step, 0), 31)
            if trial == band:
                break
            self.frequency(trial, 128)
            band = trial
        # a neighbouring band already run may sit closer
        tried = [code for (code, fine) in self.points if fine == 128 and abs(code - band) <= 1]
        band = min(tried, key=lambda code: abs(math.log(self.points[code, 128] / target)))

        # Fine: the design step, then secant steps; a code within one of a
        # measured one is not run, because one LSB is below the model's need
        for _ in range(3):
            codes = sorted((code for (b, code) in self.points if b == band),
                           key=lambda code: abs(self.points[band, code] - target))[:2]
            if len(codes) < 2:
                trial = 128 + round(math.log(target / self.points[band, 128])
                                    / math.log(1 + FINE_STEP))
            else:
                (code_a, code_b) = codes
                f_a, f_b = self.points[band, code_a], self.points[band, code_b]
                trial = round(code_a + (target - f_a) * (code_b - code_a) / (f_b - f_a))
            trial = min(max(trial, 0), 255)
            if any(b == band and abs(code - trial) <= 1 for (b, code) in self.points):
                break
            self.frequency(band, trial)
        fine = min((code for (b, code) in self.points if b == band),
                   key=lambda code: abs(self.points[band, code] - target))
        return band, fine

    def table(self, band):
        return [(b, f, self.points[b, f]) for (b, f) in sorted(self.points)
                if abs(b - band) <= 2]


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
    bursts = [PRC_START + index * spacing for index in range(PRC_OFFSETS)]
    stop = bursts[-1] + (PRC_SPACING + 0.5) * period
    body = oscillator_block(band, fine, setup["vdd"], forwarded_clock(f_ref, bursts),
                            inj_en=True)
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

    # offsets in output degrees, modulo the 180 deg of second-harmonic injection
    offset, shift = kicks.response_curve(phase, shift, 180.0)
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

def settling(setup, band, fine, f_free, core, gains):
    """Settling of the tuning lines after a fine step and a band step.

    The oscillator core is held at one point of its cycle, so the bias DAC
    drives the real tail gates without the cost of an oscillating run, and
    the frequency error is the lines' departure through the tuning gains.
    The fine code moves SETTLE_FINE codes and then the band one step, each
    towards mid-range; the settling time runs to the last sample outside
    0.1 % of the frequency.
    """
    vdd = setup["vdd"]
    fine_to = fine - SETTLE_FINE if fine >= 128 else fine + SETTLE_FINE
    band_to = band - 1 if band >= 16 else band + 1
    fine_at = SETTLE_START
    band_at = fine_at + SETTLE_FINE_WINDOW
    stop = band_at + SETTLE_BAND_WINDOW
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
xilo rx_p rx_n inj_en v_band v_fine ibias_inj osc_ip osc_in osc_qp osc_qn vdd 0 ilo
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
            raise BenchError(f"settling run: {key} of {settled * 1e9:.0f} ns leaves under a "
                             f"fifth of its {(end - begin) * 1e9:.0f} ns window to show "
                             "the final value")
        figures[key] = settled
    return figures


def tap_delay(setup, band, fine, f_free, temp=None):
    """Oscillator zero crossing to tap_i, and tap_i to clk_logic through div8."""
    cycles = TAP_CYCLES if temp is None else 4
    stop = 4e-9 + cycles / f_free
    body = oscillator_block(band, fine, setup["vdd"], quiet_pins(), inj_en=False)
    body += "\n" + tap_loads(setup["vdd"]) + "\n" + start_kick(setup["vdd"])
    label = "27" if temp is None else f"{temp}"
    text = deck(setup, f"tap path at {label} C", body, HAND_WRITTEN, temp=temp)
    text += control(stop, time_step(f_free), ["v(osc_ip)", "v(osc_in)", "v(tap_i)",
                                              "v(clk_logic)"])
    wave = simulate(setup, f"tap_{label}c", text)
    what = f"tap path at {label} C"
    half = setup["vdd"] / 2
    zero = _measured(what, measure.crossings, wave.time, differential(wave, "osc_ip", "osc_in"),
                     0.0, "rising", start=4e-9)
    tap = _measured(what, measure.crossings, wave.time, wave["v(tap_i)"], half, "rising",
                    start=4e-9)
    figures = {"tap": float(np.median(_measured(what, measure.delays_after, zero, tap)))}
    if temp is None:
        logic = _measured(what, measure.crossings, wave.time, wave["v(clk_logic)"], half,
                          "rising", start=4e-9)
        if len(logic) < 2:
            raise BenchError(f"{what}: clk_logic rose {len(logic)} times after 4 ns")
        figures["div8"] = float(np.median(_measured(what, measure.delays_after, tap, logic)))
    return figures


# ----------------------------------------------------------------------------
# Strobe path: receiver, div16 and delay_trim
# ----------------------------------------------------------------------------

def strobe_path(setup, f_ref, temp=None, trim=128):
    """Pins to strobe through the receiver, div16 and delay_trim at one code."""
    vdd = setup["vdd"]
    body = f"""vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
{code_sources("band", 5, 16, vdd)}
{code_sources("fine", 8, 128, vdd)}
{code_sources("trim", 8, trim, vdd)}
{forwarded_clock(f_ref)}
xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xinj_mirror ibias_inj ibias_inj 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
crx_p rx_p 0 20f
crx_n rx_n 0 20f
vdd_div vdd_div 0 pwl(0 0 {DIVIDER_RAMP} {vdd})
xdiv16 ref_cmos div_ref vdd_div 0 div16
xtrim div_ref strobe trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 delay_trim
vtap tap_idle 0 0
xdetector strobe tap_idle tap_idle bb_i bb_q clk_det vdd 0 detector"""
    label = "27" if temp is None else f"{temp}"
    text = deck(setup, f"strobe path at {label} C", body, HAND_WRITTEN, temp=temp)
    # ref_cmos starts 8 ns after the operating point at tt and 17 ns at ss
    # and -40 C, so the run halts at the first full strobe edge instead
    text += control(STROBE_STOP, 1.0 / f_ref / 40,
                    ["v(in_p)", "v(in_n)", "v(rx_p)", "v(rx_n)", "v(ref_cmos)", "v(div_ref)",
                     "v(strobe)"], until=f"v(strobe) > {0.9 * vdd:.4f}")
    wave = simulate(setup, f"strobe_{label}c", text)

    what = f"strobe path at {label} C"
    half = vdd / 2
    pins = _measured(what, measure.crossings, wave.time, differential(wave, "in_p", "in_n"),
                     0.0, "rising")
    ref = _measured(what, measure.crossings, wave.time, wave["v(ref_cmos)"], half, "rising")
    divided = _measured(what, measure.crossings, wave.time, wave["v(div_ref)"], half, "rising",
                        start=4 * DIVIDER_RAMP)
    strobe = _measured(what, measure.crossings, wave.time, wave["v(strobe)"], half, "rising",
                       start=4 * DIVIDER_RAMP)
    if len(divided) < 1 or len(strobe) < 1:
        raise BenchError(f"{what}: div_ref or strobe never rose")
    receiver = float(np.median(_measured(what, measure.delays_after, pins, ref)))
    divider = float(np.median(_measured(what, measure.delays_after, ref, divided)))
    trimmed = float(np.median(_measured(what, measure.delays_after, divided, strobe)))
    # slew of the receiver output at its zero crossings, for the reference jitter
    rx = differential(wave, "rx_p", "rx_n")
    slope = np.gradient(rx, wave.time)
    zero = _measured(what, measure.crossings, wave.time, rx, 0.0, "both", start=2e-9)
    slew = float(np.median(np.abs(np.interp(zero, wave.time, slope))))
    return {"receiver": receiver, "div16": divider, "trim": trimmed,
            "strobe": receiver + divider + trimmed, "rx_slew": slew}


def trim_delays(setup):
    """delay_trim at a few codes, driven and loaded as in the top."""
    vdd = setup["vdd"]
    period = 1.0 / TRIM_RATE
    steps = [(index * TRIM_HOLD * period - 0.1 * period if index else 0.0, code)
             for index, code in enumerate(TRIM_CODES)]
    stop = len(TRIM_CODES) * TRIM_HOLD * period
    half_period = period / 2 - 30e-12
    body = f"""vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 30p 30p {half_period:.6g} {period:.6g})
rsrc src drive 50
xdrive1 drive_b drive vdd_bench 0 sg13g2_inv_2
xdrive2 div_ref drive_b vdd_bench 0 sg13g2_inv_1
{stepped_code("trim", 8, steps, vdd)}
xtrim div_ref strobe trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 delay_trim
vtap tap_idle 0 0
xdetector strobe tap_idle tap_idle bb_i bb_q clk_det vdd 0 detector"""
    text = deck(setup, "delay_trim over codes", body)
    text += control(stop, TRIM_STEP, ["v(div_ref)", "v(strobe)"])
    wave = simulate(setup, "trim", text)

    what = "delay_trim run"
    half = vdd / 2
    inputs = _measured(what, measure.crossings, wave.time, wave["v(div_ref)"], half, "rising")
    outputs = _measured(what, measure.crossings, wave.time, wave["v(strobe)"], half, "rising")
    measured = []
    for index, code in enumerate(TRIM_CODES):
        begin = (index * TRIM_HOLD + TRIM_HOLD - 1) * period
        edge = inputs[(inputs > begin) & (inputs < begin + period)]
        if len(edge) != 1:
            raise BenchError(f"{what}: no div_ref edge for code {code}")
        later = outputs[(outputs > edge[0]) & (outputs < edge[0] + period / 2)]
        if len(later) != 1:
            raise BenchError(f"{what}: no strobe edge for code {code}")
        measured.append(later[0] - edge[0])
    delays = np.interp(np.arange(256), TRIM_CODES, measured)
    return [float(value) for value in delays]


# ----------------------------------------------------------------------------
# All block runs of one corner
# ----------------------------------------------------------------------------

def measure_blocks(run_folder, header_path, netlist_path, vdd, f_ref_list, corner=None):
    """Parameter sets of the model at one corner, {f_ref: set}."""
    run = Path(run_folder)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(loop_bench.SPICEINIT.read_text())
    setup = {"run": run, "header": Path(header_path), "netlist": Path(netlist_path),
             "vdd": float(vdd)}
    if corner is None:
        first = (Path(header_path).read_text().splitlines() or [""])[0]
        corner = os.environ.get("SIGNOFF_CORNER") or first.lstrip("* ").strip() or "unnamed"
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    tuning = Tuning(setup)
    codes = {}
    # the top frequency first: its band is nearest the reset band 16
    for f_ref in sorted(f_ref_list, reverse=True):
        codes[f_ref] = tuning.search(f_ref / 2)

    sets, cycles = {}, {}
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
        }
        cycles[f_ref], response = phase_response(setup, f_ref, band, fine, f_free)
        params.update(response)
        sets[f_ref] = params
        print(f"blocks: {f_ref / 1e9:.2f} GHz: band {band} fine {fine}, lock range "
              f"+{params['lock_range_hi_pct']:.2f} / -{params['lock_range_lo_pct']:.2f} %",
              flush=True)

    top = max(f_ref_list)
    band, fine = codes[top]
    f_free = sets[top]["f_free"]
    strobe = strobe_path(setup, top)
    trim = trim_delays(setup)
    tap = tap_delay(setup, band, fine, f_free)
    drift = {}
    for label, temp in DRIFT_TEMPS.items():
        drift[f"strobe_{label}_s"] = strobe_path(setup, top, temp=temp)["strobe"]
        drift[f"tap_{label}_s"] = tap_delay(setup, band, fine, f_free, temp)["tap"]

    # one ISF at the top frequency serves every set, in output phase
    from model import noise as jitter
    curves = jitter.isf_run(setup, sets[top], tuning.bias[band, fine])
    for f_ref, params in sets.items():
        params["noise"], gains = jitter.oscillator_noise(
            setup, params, tuning, strobe["rx_slew"], cycles[f_ref], curves)
        if f_ref == top:
            top_gains = gains
            print(f"blocks: tuning gains {gains['v_band'] / 1e9:.3f} GHz/V from v_band, "
                  f"{gains['v_fine'] / 1e9:.3f} GHz/V from v_fine", flush=True)

    shared = settling(setup, band, fine, f_free, cycles[top], top_gains)
    shared.update({
        "delay_div16_s": strobe["div16"],
        "delay_div8_s": tap["div8"],
        "delay_tap_s": tap["tap"],
        "delay_trim_s": trim,
        "detector_offset_s": 0.0,
        "drift": drift,
    })

    for params in sets.values():
        params.update({key: (dict(value) if isinstance(value, dict) else
                             list(value) if isinstance(value, list) else value)
                       for key, value in shared.items()})
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)
    print(f"blocks: {len(tuning.points)} code-search runs, ngspice CPU {cpu:.1f} s", flush=True)
    return sets

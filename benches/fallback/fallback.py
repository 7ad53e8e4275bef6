#!/usr/bin/env python3
# ============================================================================
# fallback.py   Fallback loop: transistor detections and behavioural settling
# ============================================================================

import argparse
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop                                                # noqa: E402
from model import blocks                                   # noqa: E402
from sunquad import detection, fallback, measure, spice    # noqa: E402
from sunquad.measure import MeasurementError               # noqa: E402
from sunquad.spice import BenchError, corner_setup         # noqa: E402
from sunquad.waveform import WaveformError, read_wrdata    # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_TOP            = 1.2e9    # fastest forwarded clock, so the shortest detection
OUTPUT_LOW       = 0.57e9   # accepted free-running window at the preset codes
OUTPUT_HIGH      = F_TOP / 2
FIRST_BAND       = 19       # about 0.6 GHz at tt (27 at ss, 10 at ff)
BAND_RATIO       = 1.052    # design band step, refined by a second run
FINE_CODE        = 128
GAIN_STEP        = 32       # fine codes of the gain step in the free-running run
SNAPSHOT         = 30e-9    # the tail filters are within 0.05 % by then
WINDOW           = 10e-9
PROP_WINDOW      = 20e-9    # the prop step is a few parts in 10^4
PROP_SETTLE      = 2e-9
FINE_SETTLE      = 6e-9
MAX_STEP         = loop.MAX_STEP
PULSE_EDGE       = 50e-12

DETECTIONS       = 10
TRIM_EARLY       = 128
TRIM_LATE        = 176      # about 90 deg of the output after the early strobe
SIGN_MARGIN      = 15.0     # deg from a decision boundary that a placed phase keeps
READ_AFTER       = 0.6      # detections from a strobe to reading its retimed decision
PLACEMENTS       = 2        # strobe pairs placed before the counted detections

CTRL_FALLBACK    = 0x1 | 0x1 << 1 | 0x1 << 3 | 0x2 << 4   # enable, fallback, restart, entry 2
START_OFFSET     = 60.0     # output deg of the settling run's start from its lock
SETTLE_LIMIT     = 10e-6
LOCK_WINDOW      = 5.0
BEHAVIOURAL_STEP = 1e-9     # edges are logged by the logic wrapper, not sampled
TAP_LOG_DELAY    = 100e-12  # keeps logged tap edges off the clk_det edges, see below


# ----------------------------------------------------------------------------
# Free-running run: band, fine gain and the snapshot the detections start from
# ----------------------------------------------------------------------------

def stepped_bits(prefix, width, first, second, at, vdd):
    lines = []
    for bit in range(width):
        before = vdd * ((first >> bit) & 1)
        after = vdd * ((second >> bit) & 1)
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 "
                     f"pwl(0 {before} {at:.6e} {before} {at + PULSE_EDGE:.6e} {after})")
    return "\n".join(lines)


OSCILLATOR_BLOCK = blocks.OSCILLATOR_INSTANCES


def gain_code(fine):
    return fine + GAIN_STEP if fine + GAIN_STEP <= 255 else fine - GAIN_STEP


def free_windows():
    """Times of the prop step, the fine step and the end of the free-running run."""
    prop_at = SNAPSHOT + PROP_WINDOW
    step_at = prop_at + PROP_SETTLE + PROP_WINDOW
    return prop_at, step_at, step_at + FINE_SETTLE + WINDOW


def free_deck(header, netlist, vdd, band, fine):
    prop_at, step_at, stop = free_windows()
    return f"""free-running oscillator at band {band}, fine {fine}, prop high, then fine {gain_code(fine)}
{spice.includes(header, netlist)}
vdd vdd 0 {vdd}
{spice.code_sources("band", 5, band, vdd)}
{stepped_bits("fine", 8, fine, gain_code(fine), step_at, vdd)}
vinj inj_en 0 0
vprop prop 0 pwl(0 0 {prop_at:.6e} 0 {prop_at + PULSE_EDGE:.6e} {vdd} {step_at:.6e} {vdd} {step_at + PULSE_EDGE:.6e} 0)
vin_p in_p 0 {spice.SOURCE_CM}
vin_n in_n 0 {spice.SOURCE_CM}
{OSCILLATOR_BLOCK}
.ic v(osc_ip)={vdd} v(osc_in)={vdd * 0.5}

.control
set num_threads=1
option method=trap
set filetype=ascii
stop when time > {SNAPSHOT}
tran 10p {stop} {SNAPSHOT - 0.1e-9} {MAX_STEP}
write snapshot.raw
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata free.txt v(osc_ip) v(osc_in)
.endc
.end
"""


def free_running(run, header, netlist, vdd, band, fine):
    """Frequencies at fine, with prop high and at the gain code, and the
    snapshot's voltages."""
    spice.ngspice(run, "free.sp", free_deck(header, netlist, vdd, band, fine),
                 f"free_b{band}.log")
    try:
        wave = read_wrdata(run / "free.txt")
        output = wave["v(osc_ip)"] - wave["v(osc_in)"]
        prop_at, step_at, _ = free_windows()
        at_fine = measure.frequency(wave.time, output, 0.0, start=SNAPSHOT, stop=prop_at)
        at_prop = measure.frequency(wave.time, output, 0.0, start=prop_at + PROP_SETTLE,
                                    stop=step_at)
        at_gain = measure.frequency(wave.time, output, 0.0, start=step_at + FINE_SETTLE)
        taken, voltages = detection.last_point(run / "snapshot.raw")
    except (WaveformError, MeasurementError) as error:
        raise BenchError(f"free-running run at band {band}: {error}")
    if abs(taken - SNAPSHOT) > 0.1e-9:
        raise BenchError(f"the snapshot was taken at {taken * 1e9:.3f} ns, not "
                         f"{SNAPSHOT * 1e9:g} ns")
    shutil.copy(run / "snapshot.raw", run / f"snapshot_b{band}.raw")
    print(f"fallback: band {band:2d} fine {fine:3d}: {at_fine / 1e9:.5f} GHz, prop high: "
          f"{at_prop / 1e9:.5f} GHz, fine {gain_code(fine):3d}: {at_gain / 1e9:.5f} GHz",
          flush=True)
    return at_fine, at_gain, at_prop, voltages


def search_band(run, header, netlist, vdd):
    """Band whose free-running frequency at FINE_CODE lies in the window.

    Newton steps on log frequency from FIRST_BAND and the design band step,
    which the second run refines.
    """
    target = np.sqrt(OUTPUT_LOW * OUTPUT_HIGH)
    band, ratio, seen = FIRST_BAND, BAND_RATIO, {}
    for _ in range(4):
        seen[band] = free_running(run, header, netlist, vdd, band, FINE_CODE)
        frequency = seen[band][0]
        if OUTPUT_LOW <= frequency <= OUTPUT_HIGH:
            return band, seen[band], len(seen)
        if len(seen) >= 2:
            (band_a, (f_a, *_)), (band_b, (f_b, *_)) = list(seen.items())[-2:]
            if band_a != band_b and f_a != f_b:
                ratio = (f_b / f_a) ** (1 / (band_b - band_a))
        step = int(round(np.log(target / frequency) / np.log(ratio))) or (
            1 if frequency < OUTPUT_LOW else -1)
        band = min(max(band + step, 0), 31)
        if band in seen:
            break
    raise BenchError("no band puts the free-running oscillator between "
                     f"{OUTPUT_LOW / 1e9:g} and {OUTPUT_HIGH / 1e9:g} GHz at fine "
                     f"{FINE_CODE}: " + ", ".join(f"band {code} {values[0] / 1e9:.4f} GHz"
                                                  for code, values in seen.items()))


# ----------------------------------------------------------------------------
# Detections on transistors: both detectors on one oscillator
# ----------------------------------------------------------------------------

SAMPLERS = {"early": "v(xdetector_early.clk_sa)", "late": "v(xdetector_late.clk_sa)"}
DETECTION_SAVED = ("v(in_p) v(in_n) v(tap_i) v(tap_q) v(div_ref) v(clk_logic) v(prop) "
                   "v(clk_det_early) v(clk_det_late) v(bb_i_early) v(bb_q_early) "
                   "v(bb_i_late) v(bb_q_late) " + " ".join(SAMPLERS.values()))
SOURCE_NODES = {"vdd", "in_p", "in_n", "inj_en"}


def clock_pulse(delay, period, high, inverted=False):
    """Pulse parameters of one pin; delay, period and high time may be control
    variables."""
    top = spice.SOURCE_CM + spice.PIN_SWING / 2
    bottom = spice.SOURCE_CM - spice.PIN_SWING / 2
    if inverted:
        bottom, top = top, bottom
    return f"{bottom} {top} {delay} {pulse_rise()} {pulse_rise()} {high} {period}"


def pulse_rise():
    return spice.EDGE / 0.6


def snapshot_lines(voltages):
    """.ic lines that start the oscillator block where the free-running run
    left it."""
    lines = []
    for node, value in sorted(voltages.items()):
        if node in SOURCE_NODES or node.startswith(("band", "fine")):
            continue
        lines.append(f".ic v({node})={value:.6g}")
    if not any(line.startswith(".ic v(xilo.") for line in lines):
        raise BenchError("the snapshot holds no node of the oscillator")
    return "\n".join(lines)


def detection_deck(header, netlist, vdd, band, fine, f_ref, voltages):
    period = 1 / f_ref
    half = vdd / 2
    high = period / 2 - pulse_rise()
    logic_inputs = ["clk_logic", "clk_det_early", "bb_i_early", "bb_q_early",
                    "clk_det_late", "bb_i_late", "bb_q_late"]
    buffers = "\n".join(f"xin_{name} s_{name} {name} vdd 0 sg13g2_buf_1"
                        for name in logic_inputs)
    limit = (DETECTIONS + PLACEMENTS + 3) * 16 * period
    return f"""fallback detections on transistors, band {band} fine {fine}, injection off
{spice.includes(header, netlist, spice.HAND_WRITTEN[:2])}

* Supplies. The dividers' dynamic nodes have no DC path, so their supply
* ramps up after the operating point.
vdd     vdd     0 {vdd}
vdd_div vdd_div 0 pwl(0 0 1n {vdd})

* Codes held at the preset values, injection off
{spice.code_sources("band", 5, band, vdd)}
{spice.code_sources("fine", 8, fine, vdd)}
{spice.code_sources("early", 8, TRIM_EARLY, vdd)}
{spice.code_sources("late", 8, TRIM_LATE, vdd)}
vinj inj_en 0 0

* prop from the late detector through the logic's front end in kit cells: the
* phase decision retimed on clk_det, late driving prop high, reset by the
* divider supply's ramp
xprop_late prop_late bb_i_late bb_q_late vdd 0 sg13g2_xnor2_1
xprop_flop prop clk_det_late prop_late vdd_div vdd 0 sg13g2_dfrbpq_1

* Forwarded clock, 2 x 50 ohm, 200 mV peak-to-peak differential at the pins
vsrc_p src_p 0 pulse({clock_pulse(0, period, high)})
vsrc_n src_n 0 pulse({clock_pulse(0, period, high, inverted=True)})
{spice.pin_network()}

* Oscillator block, started from the free-running run's snapshot
{OSCILLATOR_BLOCK}
{snapshot_lines(voltages)}

* Dividers, and two strobe paths whose trims differ by about 90 deg of the
* output, so the early and late detections run at the same time. div_ref
* drives both trims and each tap drives both detectors.
xdiv16 ref_cmos div_ref vdd_div 0 div16
xdiv8  tap_i clk_logic vdd_div 0 div8
xtrim_early div_ref strobe_early early7 early6 early5 early4 early3 early2 early1 early0
+           vdd 0 delay_trim
xtrim_late  div_ref strobe_late late7 late6 late5 late4 late3 late2 late1 late0
+           vdd 0 delay_trim
xdetector_early strobe_early tap_i tap_q bb_i_early bb_q_early clk_det_early vdd 0 detector
xdetector_late  strobe_late  tap_i tap_q bb_i_late  bb_q_late  clk_det_late  vdd 0 detector

* Logic inputs: a kit buffer stands for each input cell of the logic
{buffers}

.control
set num_threads=1
option method=trap
save {DETECTION_SAVED}

* Wait for the late detector's first strobe, from a low clk_sa
stop when time > 0.5n
tran 10p {limit} 0 {MAX_STEP}
delete all
stop when {SAMPLERS["late"]} < {half}
resume
delete all
stop when {SAMPLERS["late"]} > {half}
resume

* At each late strobe the period over four cycles (the free-running run's at
* the first, which may come before four cycles have passed) and the phase of
* both strobes after the tap's last rising edge give the shift that centres
* the next pair about 90 deg. The forwarded clock takes half the oscillator's
* period and moves by that shift, so the phase is held for every detection
* although the oscillator drifts. The first strobe pair may follow a runt of
* div16's start, which moves delay_trim's edge by up to 180 ps, so the pair
* after it is placed again and the count starts at the third.
let reference = {period}
let delay = 0
let count = 0
let first_early = 0
while count < {DETECTIONS + PLACEMENTS}
  meas tran late_strobe when {SAMPLERS["late"]}={half} rise=last
  meas tran early_strobe when {SAMPLERS["early"]}={half} rise=last to=$&late_strobe
  if count = 0
    let output = {2 * period}
  else
    meas tran tap_end when v(tap_i)={half} rise=last
    let tap_from = tap_end - {3.5 * 2 * period}
    meas tran tap_start when v(tap_i)={half} rise=last to=$&tap_from
    let output = (tap_end - tap_start) / 4
  end
  meas tran early_tap when v(tap_i)={half} rise=last to=$&early_strobe
  meas tran late_tap when v(tap_i)={half} rise=last to=$&late_strobe
  let early_phase = 360 * (early_strobe - early_tap) / output
  let late_phase = 360 * (late_strobe - late_tap) / output
  let spread = late_phase - early_phase
  let spread = spread - 180 * floor(spread / 180)
  let shift = 90 - spread / 2 - early_phase
  if count = 0
    let shift = shift - 180 * floor(shift / 180)
  else
    let shift = shift - 180 * floor((shift + 90) / 180)
  end
  if count = {PLACEMENTS}
    let first_early = early_strobe
  end
  let now = time[length(time) - 1]
  let detection = 8 * output
  echo "detection $&count at $&now s, early $&early_phase deg, late $&late_phase deg, shift $&shift deg, output $&output s"
  delete all
  if count < {DETECTIONS + PLACEMENTS - 1}
    let last_edge = delay + reference * floor((now - delay) / reference)
    let reference = output / 2
    let delay = last_edge + shift * output / 360
    let high = reference / 2 - {pulse_rise()}
    alter @vsrc_p[pulse] = [ {clock_pulse("$&delay", "$&reference", "$&high")} ]
    alter @vsrc_n[pulse] = [ {clock_pulse("$&delay", "$&reference", "$&high", inverted=True)} ]
    let low_time = late_strobe + 0.75 * detection
    stop when time > $&low_time
    resume
    delete all
    stop when {SAMPLERS["late"]} > {half}
    resume
  else
    * End once the last decision is retimed and both count clocks have an
    * edge after the count window
    let window_end = first_early + {DETECTIONS - 0.5} * detection
    meas tran clock_last when v(clk_logic)={half} rise=last
    meas tran divided_last when v(div_ref)={half} rise=last to=$&early_strobe
    let clock_next = clock_last + detection * (floor((window_end - clock_last) / detection) + 1)
    let divided_next = early_strobe + detection - (early_strobe - divided_last)
    let decided = late_strobe + {READ_AFTER} * detection
    let run_end = (clock_next + divided_next + abs(clock_next - divided_next)) / 2
    let run_end = (run_end + decided + abs(run_end - decided)) / 2 + 0.3e-9
    echo "run end at $&run_end s"
    stop when time > $&run_end
    resume
  end
  let count = count + 1
end

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata detections.txt {DETECTION_SAVED}
.endc
.end
"""


def placements(log):
    """Time, phases and shift of each placement echoed by the run, and its end."""
    found, end = [], None
    for line in log.splitlines():
        words = line.replace(",", " ").split()
        if words[:1] == ["detection"] and len(words) >= 16 and words[2] == "at":
            found.append({"count": int(words[1]), "pause": float(words[3]),
                          "early": float(words[6]), "late": float(words[9]),
                          "shift": float(words[12]), "output": float(words[15])})
        if words[:3] == ["run", "end", "at"]:
            end = float(words[3])
    if [entry["count"] for entry in found] != list(range(DETECTIONS + PLACEMENTS)) or end is None:
        raise BenchError(f"the detection run placed the phase {len(found)} times, "
                         f"{DETECTIONS + PLACEMENTS} needed, and set {'an' if end else 'no'} end")
    return found


def rising(wave, name, level, start=None):
    edges = measure.crossings(wave.time, wave[name], level, "rising", start=start)
    if len(edges) < 2:
        raise BenchError(f"{name} rises {len(edges)} times in the detection run")
    return edges


def detection_figures(wave, log, vdd):
    half = vdd / 2
    placed = placements(log)
    after = placed[PLACEMENTS - 1]["pause"]
    for entry in placed:
        try:
            detection.centring_shift(entry["early"], entry["late"])
        except MeasurementError as error:
            raise BenchError(f"strobe pair {entry['count']}: {error}")
    spread = float(np.mean([(entry["late"] - entry["early"]) % 180.0 for entry in placed]))

    taps = rising(wave, "v(tap_i)", half)
    output = float(np.median(np.diff(taps[taps > after])))
    period = 8 * output
    clk_logic = rising(wave, "v(clk_logic)", half)
    div_ref = rising(wave, "v(div_ref)", half)

    figures = {"spread_deg": spread}
    sign_errors = 0
    counted = {}
    for label, wanted in (("early", 1), ("late", 0)):
        strobes = rising(wave, SAMPLERS[label], half, start=after)[:DETECTIONS]
        read_at = strobes + READ_AFTER * period
        if len(strobes) < DETECTIONS or read_at[-1] > wave.time[-1]:
            raise BenchError(f"the {label} detector made {len(strobes)} detections "
                             f"before the run ended, {DETECTIONS} needed")
        phases = fallback.strobe_phases(strobes, taps)
        try:
            demanded = fallback.demanded_decisions(phases, SIGN_MARGIN)
        except MeasurementError as error:
            raise BenchError(f"{label} detector: {error}")
        if np.any(demanded != wanted):
            raise BenchError(f"the {label} detector was not placed {label}: phases "
                             + " ".join(f"{phase:.0f}" for phase in phases))
        decided = fallback.decisions(wave.time, wave[f"v(bb_i_{label})"],
                                     wave[f"v(bb_q_{label})"], half, read_at)
        sign_errors += fallback.sign_errors(demanded, decided)
        figures[f"{label}_phase_deg"] = float(np.mean(np.mod(phases, 180.0)))
        figures[f"{label}_phase_walk_deg"] = float(np.ptp(np.mod(phases, 180.0)))
        counted[label] = strobes

    start, stop = detection.count_window(counted["early"][0], period, DETECTIONS)
    figures["count_error"] = fallback.count_difference(clk_logic, div_ref, start, stop)
    figures["sign_errors"] = sign_errors

    # prop takes the late detector's decision on the next clk_det edge, so the
    # counted detections must run with the proportional tails on from the
    # second late strobe on, whatever the placements before them decided
    since = counted["late"][1] + 0.1 * period
    window = (wave.time >= since) & (wave.time <= stop)
    figures["prop_high_fraction"] = float(np.mean(wave["v(prop)"][window] > half))
    if figures["prop_high_fraction"] < 0.99:
        raise BenchError(f"prop was high for {100 * figures['prop_high_fraction']:.0f} % of the "
                         "count window from the second late strobe on, so the detections did "
                         "not run with the tails on")

    pins = measure.crossings(wave.time, wave["v(in_p)"] - wave["v(in_n)"], 0.0, "rising",
                             start=after)
    strobes = rising(wave, SAMPLERS["early"], half, start=after)
    reference = 2 / output
    delays = {
        "div16": fallback.typical_delay(pins, div_ref[div_ref > after], 1 / reference),
        "strobe": fallback.typical_delay(div_ref, strobes),
        "div8": fallback.typical_delay(taps, clk_logic[clk_logic > after], output),
    }
    # clk_det leaves the detector a little ahead of the samplers' clock, so the
    # behavioural clk_det follows the behavioural strobe by the least delay
    clk_det = rising(wave, "v(clk_det_early)", half, start=after)
    nearest = np.argmin(np.abs(clk_det[:, None] - strobes[None, :]), axis=1)
    delays["clk_det"] = max(float(np.median(clk_det - strobes[nearest])), 1e-12)
    # a delay that wraps to near zero is taken one period later, which moves
    # the strobe by half an output period and leaves the XOR decision alone
    if delays["div16"] < 20e-12:
        delays["div16"] += 1 / reference
    if delays["div8"] < 20e-12:
        delays["div8"] += output
    return figures, delays, 2 / output


# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, real logic in d_cosim
# ----------------------------------------------------------------------------

def digital_delay(name, delay):
    if delay <= 0:
        raise BenchError(f"the fitted {name} delay is {delay * 1e12:.1f} ps; a positive "
                         "delay is needed")
    return f"d_buffer(rise_delay={delay:.4g} fall_delay={delay:.4g})"


def behavioural_deck(f_ref, line, prop_codes, delays, start_phase, stop):
    """Deck of the fallback loop with the fitted oscillator and dividers.

    The oscillator is a digital oscillator whose frequency follows the fine
    code along the fitted line, and the logic's prop adds the proportional
    tails' step, in fine codes. The logic wrapper logs the edges of the
    clocks that the figures need, so the analog step can be long.
    """
    quarter = 0.25 / line.at(FINE_CODE)
    fine = " + ".join(f"v(fine{bit})*{1 << bit}" for bit in range(8))
    top = 256 + prop_codes
    return f"""fallback loop, behavioural oscillator and dividers, sunquad_ctrl in d_cosim

* Forwarded clock and div16
vcontrol_ref control_ref 0 0
aref control_ref ref forwarded_clock
.model forwarded_clock d_osc(cntl_array=[0 1] freq_array=[{f_ref:.9g} {f_ref:.9g}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
apull one pullup
.model pullup d_pullup(load=1e-15)
aref2  one ref    null null ref2  null toggle
aref4  one ref2   null null ref4  null toggle
aref8  one ref4   null null ref8  null toggle
aref16 one ref8   null null ref16 null toggle
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
adiv16 ref16 div_ref div16_delay
.model div16_delay {digital_delay("div16", delays["div16"] - 4e-12)}
atrim div_ref strobe strobe_delay
.model strobe_delay {digital_delay("strobe", delays["strobe"])}

* Oscillator: frequency against the fine code, fitted on transistors, and
* the prop step
bfine fine_code 0 v = {fine} + v(prop_tail)*{prop_codes:.5g}
aosc fine_code tap_i oscillator
.model oscillator d_osc(cntl_array=[0 {top:.5g}] freq_array=[{line.at(0):.9g} {line.at(top):.9g}]
+ duty_cycle=0.5 init_phase={start_phase:.4f} rise_delay=1p fall_delay=1p)
aquad tap_i tap_q quarter_period
.model quarter_period d_buffer(rise_delay={quarter:.5g} fall_delay={quarter:.5g})

* div8
aosc2 one tap_i null null osc2 null toggle
aosc4 one osc2  null null osc4 null toggle
aosc8 one osc4  null null osc8 null toggle
adiv8 osc8 clk_logic div8_delay
.model div8_delay {digital_delay("div8", delays["div8"] - 3e-12)}

* Detector: samplers on the strobe, retiming on its falling edge
asample_i tap_i strobe null null sample_i null sampler
asample_q tap_q strobe null null sample_q null sampler
.model sampler d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
astrobe_b strobe strobe_b inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
aretime_i sample_i strobe_b null null bb_i null retime
aretime_q sample_q strobe_b null null bb_q null retime
.model retime d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=1p fall_delay=1p)
aclk_det strobe clk_det clk_det_delay
.model clk_det_delay {digital_delay("clk_det", delays["clk_det"])}

* Logic, which also logs the edges of ref, tap_i and strobe. In lock a tap
* edge comes within a few ps of clk_det, where prop changes, and d_cosim then
* dropped about one logged tap edge in 400, so the logged tap is delayed.
vrst rst_a 0 pwl(0 0 2n 0 2.05n 1)
arst [rst_a] [rst_n] reset_slicer
.model reset_slicer adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
atap_log tap_i tap_log tap_log_delay
.model tap_log_delay d_buffer(rise_delay={TAP_LOG_DELAY:.4g} fall_delay={TAP_LOG_DELAY:.4g})
actrl [clk_logic clk_det rst_n bb_i bb_q ref tap_log strobe]
+     [b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 t7 t6 t5 t4 t3 t2 t1 t0 inj gate prop locked ref_lost
+      cal_fail]
+     ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["fallback_top.vvp"] delay=10p

* Fine code and prop for the oscillator
abits [f7 f6 f5 f4 f3 f2 f1 f0 prop] [fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop_tail] bits
.model bits dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

.control
set num_threads=1
option method=trap
tran 1n {stop:.6g} 0 {BEHAVIOURAL_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata behavioural.txt v(fine_code)
.endc
.end
"""


def compile_logic(run, band, fine):
    sources = [str(HERE / "fallback_top.sv")] + sorted(
        str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "fallback_top", "-o", str(run / "fallback_top.vvp"),
               f"-Pfallback_top.BAND_CODE={band}", f"-Pfallback_top.FINE_CODE={fine}",
               f"-Pfallback_top.TRIM_CODE={TRIM_EARLY}",
               f"-Pfallback_top.CTRL_WORD={CTRL_FALLBACK}"] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


def loop_entry(log):
    """Time at which the CTRL write that starts the loop was captured."""
    for line in log.splitlines():
        words = line.split()
        if line.startswith("fallback_top:") and words[3:6] == ["write", "0", "="]:
            return float(words[1]) * 1e-9
    raise BenchError("the logic never wrote CTRL, so the loop never started")


def settling_run(run, f_ref, line, prop_codes, delays, start_phase, stop, name):
    """Run the settling deck; returns the logged edges and the time at which
    the preset fine code reaches the oscillator, where the loop starts."""
    edge_log = run / "edges.txt"
    edge_log.unlink(missing_ok=True)
    log = spice.ngspice(run, f"{name}.sp",
                        behavioural_deck(f_ref, line, prop_codes, delays, start_phase, stop),
                        f"{name}.log")
    try:
        wave = read_wrdata(run / "behavioural.txt")
        edges = detection.read_edges(edge_log, ("ref", "tap", "strobe"))
    except (WaveformError, MeasurementError) as error:
        raise BenchError(str(error))
    edges["tap"] = edges["tap"] - TAP_LOG_DELAY
    shutil.copy(edge_log, run / f"{name}_edges.txt")
    entry = loop_entry(log)
    after = wave.time >= entry
    code = wave["v(fine_code)"][after]
    moved = np.flatnonzero(np.abs(code - code[0]) >= 0.5)
    if len(moved) == 0:
        raise BenchError("the fine code never moved after the loop was started")
    return edges, float(wave.time[after][moved[0]])


def strobe_error(edges, entry):
    """Phase of the tap against the strobe at each strobe after entry, in
    deg from the nearer I crossing, -90 to 90."""
    strobes, taps = edges["strobe"], edges["tap"]
    strobes = strobes[(strobes > entry) & (strobes > taps[0]) & (strobes < taps[-1])]
    phases = fallback.strobe_phases(strobes, taps)
    return strobes, (phases + 90.0) % 180.0 - 90.0


def settle(run, band, line, prop_codes, delays):
    """Settling run at F_TOP from the fine code nearest the lock on the line."""
    f_ref = F_TOP
    preset = int(round(line.code + (f_ref / 2 - line.frequency) / line.gain))
    if not 0 <= preset <= 255:
        raise BenchError(f"the fitted line puts the lock at fine {preset}, outside the codes")
    compile_logic(run, band, preset)

    # a short run finds where the oscillator stands when the loop starts,
    # which the reset codes before the preset write have moved
    edges, entry = settling_run(run, f_ref, line, prop_codes, delays, 0.0, 2.4e-7,
                                "settle_probe")
    _, error = strobe_error(edges, entry)
    start_phase = (START_OFFSET - error[0]) % 360.0

    edges, entry = settling_run(run, f_ref, line, prop_codes, delays, start_phase, SETTLE_LIMIT,
                                "settle")
    times, phase = measure.edge_phase(edges["tap"], edges["ref"])
    keep = times >= entry
    times, phase = times[keep], phase[keep]
    lock = measure.lock_cycles(phase, window=LOCK_WINDOW)
    strobes, error = strobe_error(edges, entry)
    held = strobes >= times[-lock - 1]
    final = float(np.mean(error[held]))
    if abs(error[0] - final - START_OFFSET) > 20.0:
        raise BenchError(f"the loop started {error[0] - final:.1f} deg from its locked "
                         f"phase, not about {START_OFFSET:g} deg")
    return {
        "settle_fine": preset,
        "lock_cycles": lock,
        "start_error_deg": float(error[0] - final),
        "locked_strobe_phase_deg": final,
        "loop_start_ns": entry * 1e9,
        "settled_ns": times[-lock - 1] * 1e9,
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="fallback loop bench at one corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = corner_setup(args.corner,
                                                     ROOT / "build" / f"fallback_{args.corner}")
    band, (at_fine, at_gain, at_prop, voltages), runs = search_band(run, header, netlist, vdd)
    gain = (at_gain - at_fine) / (gain_code(FINE_CODE) - FINE_CODE)
    if gain <= 0:
        raise BenchError(f"the frequency falls from fine {FINE_CODE} to {gain_code(FINE_CODE)}")
    prop_codes = (at_prop - at_fine) / gain
    if prop_codes <= 0:
        raise BenchError(f"prop high does not raise the frequency: {at_fine / 1e9:.5f} GHz low, "
                         f"{at_prop / 1e9:.5f} GHz high")
    show({"band": band, "fine": FINE_CODE, "f_free_ghz": at_fine / 1e9,
          "fine_gain_pct": gain / at_fine * 100, "prop_step_pct": (at_prop / at_fine - 1) * 100,
          "prop_step_codes": prop_codes, "free_running_runs": runs})

    f_ref = 2 * at_fine
    log = spice.ngspice(run, "detections.sp",
                       detection_deck(header, netlist, vdd, band, FINE_CODE, f_ref, voltages),
                       "detections.log")
    try:
        wave = read_wrdata(run / "detections.txt")
        figures, delays, f_ref = detection_figures(wave, log, vdd)
    except (WaveformError, MeasurementError) as error:
        raise BenchError(f"detection run: {error}")
    show({f"{name}_delay_ps": value * 1e12 for name, value in delays.items()})
    show({"f_ref_ghz": f_ref / 1e9, **figures})
    print(f"cpu_minutes_transistors = {cpu_minutes():.2f}", flush=True)

    # The oscillator runs a little slower with its detection loads than in the
    # free-running run, so the line takes its frequency from the detection run
    # and its gain from the free-running run.
    line = fallback.FineLine(FINE_CODE, f_ref / 2, gain)
    try:
        figures = settle(run, band, line, prop_codes, delays)
    except MeasurementError as error:
        raise BenchError(f"settling run: {error}")
    show(figures)
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"fallback: {error}", file=sys.stderr)
        sys.exit(1)

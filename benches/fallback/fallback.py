#!/usr/bin/env python3
# ============================================================================
# fallback.py   Fallback loop: transistor detections and behavioural settling
# ============================================================================

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop                                      # noqa: E402
from bench_common import corner_header, supply_voltage   # noqa: E402
from sunquad import fallback, measure            # noqa: E402
from sunquad.waveform import WaveformError, read_wrdata   # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_REF            = loop.F_REF
DETECTIONS       = 10
PLACED           = 45.0     # output deg of lead or lag against the samplers' clock
SIGN_MARGIN      = 15.0     # deg from a decision boundary that a placed phase keeps
MAX_STEP         = loop.MAX_STEP
SETTLE_TIME      = 45e-9    # bias and tail filters settle about 15 ns after the start
GAIN_SPAN        = 8        # fine codes between the outer gain points, at least

TRIM_CODE        = 128
CTRL_FALLBACK    = 0x1 | 0x1 << 1 | 0x1 << 3 | 0x2 << 4   # enable, fallback, restart, entry 2
START_OFFSET     = 60.0     # output deg of the settling run's start from its lock
SETTLE_LIMIT     = 10e-6
LOCK_WINDOW      = 5.0
BEHAVIOURAL_STEP = 25e-12


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

def corner_setup(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        run.mkdir(parents=True, exist_ok=True)
    else:
        run = ROOT / "build" / "fallback" / corner
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(corner_header(corner))
        cells = sorted((ROOT / "build/xschem").glob("*.spice"))
        if not cells:
            raise BenchError("no leaf netlists in build/xschem: run make netlists")
        netlist = run / "cells.spice"
        netlist.write_text("".join(cell.read_text() for cell in cells))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    vdd = float(os.environ.get("SIGNOFF_VDD") or supply_voltage(header.read_text()))
    shutil.copy(loop.SPICEINIT, run / ".spiceinit")
    return corner, run, header, netlist, vdd


# ----------------------------------------------------------------------------
# Codes for half the forwarded clock, and the fine-code gain
# ----------------------------------------------------------------------------

def search_codes(run, header, netlist, vdd):
    """Band and fine codes for F_REF / 2, with every free-running point met.

    The loop bench's search is run with its free-running runs recorded, and a
    run is added where the chosen band holds fewer than two fine codes
    GAIN_SPAN apart, so the gain is fitted from the transistors.
    """
    points = {}
    measure_point = loop.free_running

    def recorded(run, header, netlist, vdd, band, fine):
        points[band, fine] = measure_point(run, header, netlist, vdd, band, fine)
        return points[band, fine]

    loop.free_running = recorded
    try:
        band, fine, frequency, _ = loop.find_codes(run, header, netlist, vdd, F_REF / 2)
    finally:
        loop.free_running = measure_point

    fines = [code for code_band, code in points if code_band == band]
    if max(fines) - min(fines) < GAIN_SPAN:
        extra = fine + GAIN_SPAN if fine + GAIN_SPAN <= 255 else fine - GAIN_SPAN
        recorded(run, header, netlist, vdd, band, extra)
        print(f"fallback: band {band:2d} fine {extra:3d}: "
              f"{points[band, extra] / 1e9:.4f} GHz", flush=True)
    line = fallback.fine_line({code: value for (code_band, code), value in points.items()
                               if code_band == band})
    return band, fine, frequency, line, len(points)


# ----------------------------------------------------------------------------
# Detections on transistors: the analog top with the codes held
# ----------------------------------------------------------------------------

# The samplers' own clock is the strobe that counts: at ss it follows the
# strobe pin by about half a quarter period of the output, which would
# otherwise move the detector's zero by some 50 deg.
SAMPLER_CLOCK = "v(xdut.xdetector.clk_sa)"
DETECTION_SAVED = ("v(in_p) v(in_n) v(xdut.div_ref) v(xdut.strobe) v(xdut.tap_i) "
                   f"v(xdut.tap_q) v(clk_logic) v(clk_det) v(bb_i) v(bb_q) {SAMPLER_CLOCK}")


def held_codes(band, fine, vdd):
    codes = {"band": band, "fine": fine, "trim": TRIM_CODE, "inj_en": 0, "gate_en": 0}
    lines = []
    for name in loop.LOGIC_OUT:
        code = name.rstrip("0123456789")
        bit = int(name[len(code):] or 0)
        high = (codes[code] >> bit) & 1
        lines.append(f"vl_{name} l_{name} 0 {vdd if high else 0}")
    return "\n".join(lines)


def placement(label, target, vdd, detection, tail):
    """Control lines that delay the forwarded clock so that the oscillator
    stands target deg of the output after the I crossing, on average over the
    next DETECTIONS strobes, and then run until tail detections after the
    last of them."""
    half = vdd / 2
    cycle = 2 / F_REF
    return f"""meas tran {label}_strobe when {SAMPLER_CLOCK}={half} rise=last
meas tran {label}_tap when v(xdut.tap_i)={half} rise=last to=$&{label}_strobe
let {label}_before = {label}_tap - {7.5 * cycle}
meas tran {label}_tap_early when v(xdut.tap_i)={half} rise=last to=$&{label}_before
let {label}_period = ({label}_tap - {label}_tap_early) / 8
let {label}_phase = 360 * ({label}_strobe - {label}_tap) / {label}_period
let {label}_drift = 360 * ({detection} / {label}_period - 8)
let {label}_shift = {target:g} - {label}_drift * {(DETECTIONS + 1) / 2} - {label}_phase
let {label}_shift = {label}_shift - 180 * floor({label}_shift / 180)
let delay = delay + {label}_shift * {label}_period / 360
echo "{label} placement at $&pause s, phase $&{label}_phase deg, drift $&{label}_drift deg, shift $&{label}_shift deg"
alter @vsrc_p[pulse] = [ {loop.clock_pulse("$&delay")} ]
alter @vsrc_n[pulse] = [ {loop.clock_pulse("$&delay", inverted=True)} ]
let pause = {label}_strobe + {label}_shift * {label}_period / 360 + {DETECTIONS + tail} * {detection}
delete all
stop when time > $&pause
resume"""


def detection_deck(header, netlist, vdd, band, fine):
    detection = 16 / F_REF
    first_pause = SETTLE_TIME
    stop = first_pause + (2 * DETECTIONS + 4) * detection
    return f"""fallback detections on the whole analog top, band {band} fine {fine}, injection off
{loop.loop_circuit(header, netlist, vdd, 0.0, held_codes(band, fine, vdd))}

* An unbalanced I stage starts the oscillator at once. The operating point
* takes ngspice's own sequence, which ends in source stepping: a pseudo-
* transient from zero leaves the receiver and bias starting for 90 ns, and one
* from the nodes of a separate operating point fails on the ilo's tail nodes.
.ic v(xdut.osc_ip)={vdd} v(xdut.osc_in)={vdd - 0.5}

.control
set num_threads=1
option method=trap
save {DETECTION_SAVED}
stop when time > {first_pause}
tran 10p {stop} 0 {MAX_STEP}
let delay = 0

* Early, then late, each held for {DETECTIONS} detections from the next strobe.
* The late half runs one detection longer, so that clk_logic edges follow the
* end of its count window.
meas tran start_strobe when {SAMPLER_CLOCK}={vdd / 2} rise=last
let pause = start_strobe + 0.7 * {detection}
delete all
stop when time > $&pause
resume
{placement("early", PLACED, vdd, detection, 0.7)}
{placement("late", 180 - PLACED, vdd, detection, 1.7)}

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata detections.txt {DETECTION_SAVED}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, real logic in d_cosim
# ----------------------------------------------------------------------------

def digital_delay(name, delay):
    if delay <= 0:
        raise BenchError(f"the fitted {name} delay is {delay * 1e12:.1f} ps; a positive "
                         "delay is needed")
    return f"d_buffer(rise_delay={delay:.4g} fall_delay={delay:.4g})"


def behavioural_deck(line, delays, start_phase, stop):
    """Deck of the fallback loop with the fitted oscillator and dividers.

    The oscillator is a digital oscillator whose frequency follows the fine
    code along the fitted line, so its edges fall exactly where its phase
    puts them and no slicer adds a time step of jitter.
    """
    quarter = 0.25 / line.at(128)
    fine = " + ".join(f"v(fine{bit})*{1 << bit}" for bit in range(8))
    return f"""fallback loop, behavioural oscillator and dividers, sunquad_ctrl in d_cosim

* Forwarded clock and div16
vcontrol_ref control_ref 0 0
aref control_ref ref forwarded_clock
.model forwarded_clock d_osc(cntl_array=[0 1] freq_array=[{F_REF:.6g} {F_REF:.6g}]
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

* Oscillator: frequency against the fine code, fitted on transistors
bfine fine_code 0 v = {fine}
aosc fine_code tap_i oscillator
.model oscillator d_osc(cntl_array=[0 255] freq_array=[{line.at(0):.9g} {line.at(255):.9g}]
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

* Logic
vrst rst_a 0 pwl(0 0 2n 0 2.05n 1)
arst [rst_a] [rst_n] reset_slicer
.model reset_slicer adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
actrl [clk_logic clk_det rst_n bb_i bb_q]
+     [b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 t7 t6 t5 t4 t3 t2 t1 t0 inj gate locked ref_lost cal_fail]
+     ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["fallback_top.vvp"] delay=10p

* Analog copies: the fine code for the oscillator, and the clocks to measure
abits [f7 f6 f5 f4 f3 f2 f1 f0 inj] [fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj_a] bits
.model bits dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
aclocks [ref tap_i strobe] [ref_a tap_a strobe_a] clocks
.model clocks dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

.control
set num_threads=1
option method=trap
tran 100p {stop:.6g} 0 {BEHAVIOURAL_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata behavioural.txt v(ref_a) v(tap_a) v(strobe_a) v(fine_code) v(inj_a)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def placements(log):
    """Alter time and requested shift of each placement echoed by the run."""
    found = {}
    for line in log.splitlines():
        words = line.replace(",", " ").split()
        if len(words) > 4 and words[1] == "placement" and words[2] == "at":
            found[words[0]] = float(words[3])
    if set(found) != {"early", "late"}:
        raise BenchError("the detection run did not reach both phase placements")
    return found["early"], found["late"]


def rising(wave, name, level, start=None):
    edges = measure.crossings(wave.time, wave[name], level, "rising", start=start)
    if len(edges) < 2:
        raise BenchError(f"{name} rises {len(edges)} times in the detection run")
    return edges


def detection_figures(wave, log, vdd):
    half = vdd / 2
    detection = 16 / F_REF
    early_at, late_at = placements(log)
    strobes = rising(wave, SAMPLER_CLOCK, half)
    taps = rising(wave, "v(xdut.tap_i)", half)
    clk_logic = rising(wave, "v(clk_logic)", half)
    div_ref = rising(wave, "v(xdut.div_ref)", half)

    figures = {"count_error": 0, "sign_errors": 0}
    for label, begin, end, wanted in (("early", early_at, late_at, 1),
                                      ("late", late_at, wave.time[-1], 0)):
        placed = strobes[strobes > begin][:DETECTIONS]
        if len(placed) < DETECTIONS or placed[-1] + 0.6 * detection > end:
            raise BenchError(f"the {label} run holds {len(placed)} detections before it "
                             f"ends, {DETECTIONS} needed")
        phases = fallback.strobe_phases(placed, taps)
        demanded = fallback.demanded_decisions(phases, SIGN_MARGIN)
        if np.any(demanded != wanted):
            raise BenchError(f"the {label} run was not placed {label}: phases "
                             + " ".join(f"{phase:.0f}" for phase in phases))
        decided = fallback.decisions(wave.time, wave["v(bb_i)"], wave["v(bb_q)"], half,
                                     placed + 0.6 * detection)
        figures["sign_errors"] += fallback.sign_errors(demanded, decided)
        start = placed[0] - 0.5 * detection
        figures["count_error"] = max(figures["count_error"], fallback.count_difference(
            clk_logic, div_ref, start, start + DETECTIONS * detection))
        figures[f"{label}_phase_deg"] = float(np.mean(np.mod(phases, 180.0)))

    reference = measure.crossings(wave.time, wave["v(in_p)"] - wave["v(in_n)"], 0.0,
                                  "rising")
    tap_period = float(np.median(np.diff(taps)))
    delays = {
        "div16": fallback.typical_delay(reference, div_ref, 1 / F_REF),
        "strobe": fallback.typical_delay(div_ref, strobes),
        "div8": fallback.typical_delay(taps, clk_logic, tap_period),
        "clk_det": fallback.typical_delay(strobes, rising(wave, "v(clk_det)", half)),
    }
    # a delay that wraps to near zero is taken one period later, which moves
    # the strobe by half an output period and leaves the XOR decision alone
    if delays["div16"] < 20e-12:
        delays["div16"] += 1 / F_REF
    if delays["div8"] < 20e-12:
        delays["div8"] += tap_period
    return figures, delays


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def compile_logic(run, band, fine):
    sources = [str(HERE / "fallback_top.sv")] + sorted(
        str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "fallback_top", "-o", str(run / "fallback_top.vvp"),
               f"-Pfallback_top.BAND_CODE={band}", f"-Pfallback_top.FINE_CODE={fine}",
               f"-Pfallback_top.TRIM_CODE={TRIM_CODE}",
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


def settling_run(run, line, delays, start_phase, stop, name):
    """Run the settling deck; returns the waveforms and the time at which
    the preset fine code reaches the oscillator, where the loop starts."""
    log = loop.ngspice(run, f"{name}.sp", behavioural_deck(line, delays, start_phase, stop),
                       f"{name}.log")
    try:
        wave = read_wrdata(run / "behavioural.txt")
    except WaveformError as error:
        raise BenchError(str(error))
    entry = loop_entry(log)
    after = wave.time >= entry
    code = wave["v(fine_code)"][after]
    moved = np.flatnonzero(np.abs(code - code[0]) >= 0.5)
    if len(moved) == 0:
        raise BenchError("the fine code never moved after the loop was started")
    return wave, float(wave.time[after][moved[0]])


def strobe_error(wave, entry, vdd_level=0.5):
    """Phase of the tap against the strobe at each strobe after entry, in
    deg from the nearer I crossing, -90 to 90."""
    strobes = measure.crossings(wave.time, wave["v(strobe_a)"], vdd_level, "rising",
                                start=entry)
    taps = measure.crossings(wave.time, wave["v(tap_a)"], vdd_level, "rising")
    strobes = strobes[(strobes > taps[0]) & (strobes < taps[-1])]
    phases = fallback.strobe_phases(strobes, taps)
    return strobes, (phases + 90.0) % 180.0 - 90.0


def settle(run, band, fine, line, delays):
    compile_logic(run, band, fine)

    # a short run finds where the oscillator stands when the loop starts,
    # which the reset codes before the preset write have moved
    wave, entry = settling_run(run, line, delays, 0.0, 2.4e-7, "settle_probe")
    _, error = strobe_error(wave, entry)
    start_phase = (START_OFFSET - error[0]) % 360.0

    wave, entry = settling_run(run, line, delays, start_phase, SETTLE_LIMIT, "settle")
    times, phase = measure.output_phase(wave.time, wave["v(tap_a)"], wave["v(ref_a)"], 0.5,
                                        start=entry)
    lock = measure.lock_cycles(phase, window=LOCK_WINDOW)
    strobes, error = strobe_error(wave, entry)
    held = strobes >= times[-lock - 1]
    final = float(np.mean(error[held]))
    if abs(error[0] - final - START_OFFSET) > 20.0:
        raise BenchError(f"the loop started {error[0] - final:.1f} deg from its locked "
                         f"phase, not about {START_OFFSET:g} deg")
    return {
        "lock_cycles": lock,
        "start_error_deg": float(error[0] - final),
        "locked_strobe_phase_deg": final,
        "loop_start_ns": entry * 1e9,
        "settled_ns": times[-lock - 1] * 1e9,
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="fallback loop bench at one corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = corner_setup(args.corner)
    band, fine, frequency, line, runs = search_codes(run, header, netlist, vdd)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"f_free_ghz = {frequency / 1e9:.5f}")
    print(f"fine_gain_pct = {line.gain / line.frequency * 100:.5f}")
    print(f"code_search_runs = {runs}", flush=True)

    log = loop.ngspice(run, "detections.sp", detection_deck(header, netlist, vdd, band, fine),
                       "detections.log")
    try:
        wave = read_wrdata(run / "detections.txt")
    except WaveformError as error:
        raise BenchError(str(error))
    figures, delays = detection_figures(wave, log, vdd)
    for name, value in delays.items():
        print(f"{name}_delay_ps = {value * 1e12:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes_transistors = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}", flush=True)

    figures = settle(run, band, fine, line, delays)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, ValueError) as error:
        print(f"fallback: {error}", file=sys.stderr)
        sys.exit(1)

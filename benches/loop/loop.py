#!/usr/bin/env python3
# ============================================================================
# loop.py   Whole transistor loop with the logic in d_cosim
# ============================================================================
"""Closed-loop bench of Sunquad at one corner, transistors and model.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR; by hand, `loop.py --corner tt` builds both from the project.
By hand, `--f-ref 0.8e9` runs another forwarded clock in a folder of its own
(build/loop/tt_0p8ghz); signoff runs 1.2 GHz only.
"""

import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import blocks                                              # noqa: E402
from sunquad import loop_start, measure                               # noqa: E402
from sunquad.spice import (EDGE, HAND_WRITTEN, OUT_WIRE, PIN_SWING,   # noqa: E402
                           SOURCE_CM, BenchError, code_sources, corner_setup, includes,
                           ngspice, operating_point, oscillator_instances, pin_network)
from sunquad.waveform import read_wrdata                              # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_REF        = 1.2e9      # forwarded clock, replaced by --f-ref for runs by hand
SOURCE_SCALE = 1.0        # source swing against the one for 100 ohm, set from the corner's pins
FIRST_GUESS  = 0.52e9     # band 16, fine 128 at tt, for the first free-running run
FREERUN_STOP = 55e-9
FREERUN_FROM = 35e-9      # the bias and tail filters settle over about 30 ns
BAND_RATIO   = 1.052      # design band step, refined by the search
FINE_STEP    = 0.00048    # design fine step
INJECT_STOP  = 40e-9
INJECT_FROM  = 25e-9
LOCK_STOP    = 75e-9      # locked run with the strobe path at trim 128
LOCK_FROM    = 55e-9      # the locked phase still drifts with the bias at ss
SETUP_END    = 0.5e-9     # the host's register writes and the start entry's wait are done by then
WAIT_BAND    = 0          # strobes, as the bias starts at its operating point at the loaded codes
HANDOVER     = 10e-9      # logic on clk_logic from here, injection enable at its next rising edge
ENTRY_LIMIT  = 60e-9      # latest injection enable before the run gives up
DECIM_LOG2   = 2          # a tracking step every four detections
START_ERROR  = 60.0       # output deg from the lock point at injection enable
START_SPREAD = 15.0       # allowed miss of the start error against the final phase
SETTLE       = 70e-9      # after injection enable; the pull-in takes about 60 ns at ss
HOLD_CYCLES  = 210        # forwarded-clock cycles of hold
MAX_STEP     = 30e-12     # 55 steps an output cycle at 0.6 GHz
LOCK_WINDOW  = 5.0        # deg
LOCK_SPACING = 180.0      # output deg between the lock points of a second-harmonic lock


# ----------------------------------------------------------------------------
# Forwarded clock
# ----------------------------------------------------------------------------

def clock_pulse(delay, inverted=False):
    """Parameters of one pin's pulse source; delay may be a control variable."""
    # The 100 ohm termination halves the open-circuit swing at the pins.
    high = SOURCE_CM + PIN_SWING / 2 * SOURCE_SCALE
    low = SOURCE_CM - PIN_SWING / 2 * SOURCE_SCALE
    if inverted:
        low, high = high, low
    rise = EDGE / 0.6
    half = 0.5 / F_REF - rise
    return f"{low:.6g} {high:.6g} {delay} {rise} {rise} {half} {1 / F_REF}"


def forwarded_clock(delay=0.0):
    return "\n".join([
        f"vsrc_p src_p 0 pulse({clock_pulse(delay)})",
        f"vsrc_n src_n 0 pulse({clock_pulse(delay, inverted=True)})",
        pin_network(),
    ])


# ----------------------------------------------------------------------------
# Block runs: free-running frequency and locked phase at given codes
# ----------------------------------------------------------------------------

def block_deck(header, netlist, vdd, band, fine, injection):
    if injection:
        title = f"locked phase of the oscillator at band {band} fine {fine}"
        source = f"vinj inj_en 0 {vdd}\n{forwarded_clock()}"
        stop, saved, op = INJECT_STOP, "v(osc_ip) v(osc_in) v(in_p) v(in_n)", ""
    else:
        title = f"free-running frequency of the oscillator at band {band} fine {fine}"
        source = f"vinj inj_en 0 0\nvin_p in_p 0 {SOURCE_CM}\nvin_n in_n 0 {SOURCE_CM}"
        stop, saved = FREERUN_STOP, "v(osc_ip) v(osc_in)"
        op = f"set filetype=ascii\nop\nwrite freerun_op_b{band}_f{fine}.raw all"
    return f"""{title}
{includes(header, netlist)}
vdd vdd 0 {vdd}
{code_sources("band", 5, band, vdd)}
{code_sources("fine", 8, fine, vdd)}
{source}
{oscillator_instances()}
.ic v(osc_ip)={vdd}
.control
set num_threads=1
option method=trap
{op}
save {saved}
tran 10p {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata block.txt {saved}
.endc
.end
"""


def bias_start(point):
    """The bias DAC's operating point at the loaded codes, as .ic lines in xdut.

    The bias reference takes about 0.5 us to start from a supply ramp, and the
    pseudo-transient operating point leaves it part-way, so its nodes are held
    at the block run's operating point while the rest of the loop is solved.
    """
    outputs = {"v_band", "v_fine", "ibias_rx", "ibias_inj"}
    lines = []
    for name, value in sorted(point.items()):
        node = name[2:-1] if name.startswith("v(") else ""
        if "#" in node or not (node.startswith("xbias.") or node in outputs):
            continue
        lines.append(f".ic v(xdut.{node})={value:.6g}")
    if not any("v_band" in line for line in lines):
        raise BenchError("the block run's operating point has no v_band")
    return "\n".join(lines)


def free_running(run, header, netlist, vdd, band, fine):
    ngspice(run, "freerun.sp", block_deck(header, netlist, vdd, band, fine, False),
            f"freerun_b{band}_f{fine}.log")
    wave = read_wrdata(run / "block.txt")
    try:
        return measure.frequency(wave.time, wave["v(osc_ip)"] - wave["v(osc_in)"], 0.0,
                                 start=FREERUN_FROM)
    except measure.MeasurementError as error:
        raise BenchError(f"no free-running frequency at band {band} fine {fine}: {error}")


def lock_deck(header, netlist, vdd, band, fine):
    return f"""locked oscillator, taps and strobe path at band {band} fine {fine}
{includes(header, netlist, HAND_WRITTEN[:2])}
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vinj inj_en 0 {vdd}
{code_sources("band", 5, band, vdd)}
{code_sources("fine", 8, fine, vdd)}
{code_sources("trim", 8, 128, vdd)}
{forwarded_clock()}
{oscillator_instances()}

* The dividers' dynamic nodes have no DC path, so their supply ramps up after
* the operating point
vdd_div vdd_div 0 pwl(0 0 1n {vdd})
xdiv16 ref_cmos div_ref vdd_div 0 div16
xdiv8  tap_i clk_logic vdd_div 0 div8
xtrim div_ref strobe trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 delay_trim
xdetector strobe tap_i tap_q bb_i bb_q clk_det vdd 0 detector
xin_clk_logic s_clk_logic clk_logic vdd_bench 0 sg13g2_buf_1
xin_clk_det   s_clk_det   clk_det   vdd_bench 0 sg13g2_buf_1
xin_bb_i      s_bb_i      bb_i      vdd_bench 0 sg13g2_buf_1
xin_bb_q      s_bb_q      bb_q      vdd_bench 0 sg13g2_buf_1
.ic v(osc_ip)={vdd}

.control
set num_threads=1
option method=trap
save v(osc_ip) v(osc_in) v(in_p) v(in_n) v(tap_i) v(div_ref) v(strobe) v(clk_logic)
tran 10p {LOCK_STOP} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lock.txt v(osc_ip) v(osc_in) v(in_p) v(in_n) v(tap_i) v(div_ref) v(strobe) v(clk_logic)
.endc
.end
"""


def trim_delay(time, div_ref, strobe, begin, end, half):
    """div_ref to strobe, rising, at the last whole pulse in a window.

    Only pulses high for 3 ns or more count, because div16 starts with a
    runt. delay_trim's first pulse after a runt is up to 180 ps off its
    settled delay, so the window must hold two whole pulses.
    """
    rises = measure.crossings(time, div_ref, half, "rising", start=begin + 0.5e-9, stop=end)
    falls = measure.crossings(time, div_ref, half, "falling")
    strobes = measure.crossings(time, strobe, half, "rising", start=begin, stop=end)
    delays = []
    for rise in rises:
        after = falls[falls > rise]
        strobe_edge = strobes[(strobes > rise) & (strobes < rise + 6e-9)]
        if len(after) and after[0] - rise >= 3e-9 and len(strobe_edge):
            delays.append((rise, strobe_edge[0] - rise))
    if len(delays) < 2:
        raise BenchError(f"{len(delays)} whole div_ref pulses passed delay_trim from "
                         f"{begin * 1e9:.0f} to {end * 1e9:.0f} ns in the locked run, 2 needed")
    return delays[-1]


def lock_point(setup, band, fine):
    """Locked phase of the oscillator, its tap path and the strobe path.

    The locked phase is taken against the forwarded clock at the pins, modulo
    180 deg of the output, the spacing of the two lock points. The delay from
    a rising pin edge to div_ref is known modulo one forwarded-clock period,
    which is all the detector sees. The trim curve comes from delay_trim
    alone at four codes, moved onto the locked run's delay at code 128.
    """
    run = setup["run"]
    ngspice(run, "lock.sp", lock_deck(setup["header"], setup["netlist"], setup["vdd"], band,
                                      fine), "lock.log")
    wave = read_wrdata(run / "lock.txt")
    time = wave.time
    half = setup["vdd"] / 2
    output = wave["v(osc_ip)"] - wave["v(osc_in)"]
    pins = wave["v(in_p)"] - wave["v(in_n)"]
    what = f"locked run at band {band} fine {fine}"
    try:
        _, phase = measure.output_phase(time, output, pins, 0.0, start=LOCK_FROM)
        rising = measure.crossings(time, output, 0.0, "rising", start=LOCK_FROM - 5e-9)
        falling = measure.crossings(time, output, 0.0, "falling", start=LOCK_FROM - 5e-9)
        tap_rise = measure.delays_after(rising, measure.crossings(
            time, wave["v(tap_i)"], half, "rising", start=LOCK_FROM))
        tap_fall = measure.delays_after(falling, measure.crossings(
            time, wave["v(tap_i)"], half, "falling", start=LOCK_FROM))
        divided = measure.delays_after(
            measure.crossings(time, wave["v(tap_i)"], half, "rising", start=LOCK_FROM - 5e-9),
            measure.crossings(time, wave["v(clk_logic)"], half, "rising", start=LOCK_FROM))
        edges = measure.crossings(time, pins, 0.0, "rising")
        rise, centre = trim_delay(time, wave["v(div_ref)"], wave["v(strobe)"], 0.0, LOCK_STOP,
                                  half)
    except measure.MeasurementError as error:
        raise BenchError(f"{what}: {error}")
    if np.ptp(phase) > LOCK_WINDOW:
        raise BenchError(f"the oscillator did not lock in the {what}: its phase moved "
                         f"{np.ptp(phase):.1f} deg")

    # Each half of the code range takes its own step, because bit 7 loads other
    # stages than the lower bits: at tt the lower seven bits step 7.6 ps below
    # code 128 and 6.0 ps above it. At ss code 127 comes out 8 ps later than
    # 128, which the trim preset allows.
    trims = np.asarray(blocks.trim_delays(setup))
    table = trims + centre - trims[128]
    if np.any(np.diff(table[:128]) <= 0) or np.any(np.diff(table[128:]) <= 0):
        raise BenchError(f"{what}: delay_trim does not rise with the code: " + ", ".join(
            f"{table[code] * 1e12:.0f} ps at {code}" for code in (0, 127, 128, 255)))
    receiver_div16 = (rise - edges[edges < rise][-1]) % (1 / F_REF)
    print("loop: delay_trim " + ", ".join(f"{table[code] * 1e12:.0f}" for code in (0, 127, 128))
          + f" and {table[255] * 1e12:.0f} ps at codes 0, 127, 128 and 255", flush=True)
    return {
        "locked_phase_deg": float(np.mean(phase)) % LOCK_SPACING,
        "tap_rise_s": float(np.median(tap_rise)),
        "tap_fall_s": float(np.median(tap_fall)),
        "div8_s": float(np.median(divided)),
        "receiver_div16_s": float(receiver_div16),
        "trim_s": [float(value) for value in table],
    }


def find_codes(run, header, netlist, vdd, target):
    cache = {}

    def frequency(band, fine):
        if (band, fine) not in cache:
            cache[band, fine] = free_running(run, header, netlist, vdd, band, fine)
            print(f"loop: band {band:2d} fine {fine:3d}: {cache[band, fine] / 1e9:.4f} GHz",
                  flush=True)
        return cache[band, fine]

    # Band: Newton steps on log frequency at fine 128, from the reset band and
    # the design's band step; each run refines the step
    band, ratio = 16, BAND_RATIO
    for _ in range(4):
        step = int(round(np.log(target / frequency(band, 128)) / np.log(ratio)))
        trial = min(max(band + step, 0), 31)
        if trial == band:
            break
        ratio = (frequency(trial, 128) / frequency(band, 128)) ** (1 / (trial - band))
        band = trial
    neighbours = [code for code in (band - 1, band + 1) if 0 <= code <= 31
                  and (code, 128) in cache]
    band = min([band] + neighbours, key=lambda code: abs(frequency(code, 128) - target))

    # Fine: secant steps from code 128 and the design's fine step
    points = [(128, frequency(band, 128))]
    fine = 128 + int(round(np.log(target / points[0][1]) / np.log(1 + FINE_STEP)))
    for _ in range(3):
        fine = min(max(fine, 0), 255)
        if any(code == fine for code, _ in points):
            break
        points.append((fine, frequency(band, fine)))
        (code_a, f_a), (code_b, f_b) = points[-2], points[-1]
        if f_a == f_b:
            break
        fine = int(round(code_b + (target - f_b) * (code_b - code_a) / (f_b - f_a)))
    fine = min((code for code, _ in points), key=lambda code: abs(frequency(band, code) - target))
    return band, fine, frequency(band, fine), len(cache)


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------

def compile_logic(run, band, fine, trim=128):
    sources = [str(ROOT / "benches/loop/loop_top.sv")] + sorted(
        str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(run / "loop_top.vvp"),
               f"-DBAND={band}", f"-DFINE={fine}", f"-DTRIM={trim}",
               f"-DDECIM_LOG2={DECIM_LOG2}", f"-DWAIT_BAND={WAIT_BAND}",
               f"-DHANDOVER={HANDOVER * 1e9:g}"] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


LOGIC_OUT = (["band4", "band3", "band2", "band1", "band0"]
             + [f"fine{bit}" for bit in reversed(range(8))]
             + [f"trim{bit}" for bit in reversed(range(8))]
             + ["inj_en", "gate_en", "prop"])


def code_bit(name, codes):
    code = name.rstrip("0123456789")
    return (codes[code] >> int(name[len(code):])) & 1 if code in codes else 0


def logic_cosim(vdd, codes):
    """sunquad_ctrl in d_cosim with its bridges.

    With noopalter the operating point sees every bridge output at 0 V,
    before the logic has run, and the logic drives its reset codes until the
    start entry loads the codes. Each output therefore stands at its level in
    the loaded codes until the host's set-up is done, and follows its bridge
    from then on.
    """
    digital = " ".join(f"d_{name}" for name in LOGIC_OUT)
    bridged = " ".join(f"r_{name}" for name in LOGIC_OUT)
    held = "\n".join(f"breset_{name} l_{name} 0 v = time < {SETUP_END} ? "
                      f"{vdd if code_bit(name, codes) else 0} : v(r_{name})"
                      for name in LOGIC_OUT)
    return f"""abridge_in [s_clk_logic s_clk_det s_bb_i s_bb_q]
+          [d_clk_logic d_clk_det d_bb_i d_bb_q] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

actrl [d_clk_logic d_clk_det d_bb_i d_bb_q]
+     [{digital} d_locked d_ref_lost d_cal_fail] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"] delay=10p

abridge_out [{digital}] [{bridged}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
{held}"""


def logic_held(vdd, codes):
    """The logic's outputs held at the given codes, for the operating point."""
    lines = []
    for name in LOGIC_OUT:
        high = code_bit(name, codes)
        lines.append(f"vl_{name} l_{name} 0 {vdd if high else 0}")
    return "\n".join(lines)


def loop_circuit(header, netlist, vdd, delay, logic):
    buffers = "\n".join(f"xbuf_{name} {name} l_{name} vdd_bench 0 sg13g2_buf_1"
                        for name in LOGIC_OUT)
    pins = " ".join(LOGIC_OUT[:21])
    return f"""{includes(header, netlist, HAND_WRITTEN)}

* Supplies: the analog top alone on vdd, so its power is read from vdd
vdd       vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* Forwarded clock, 2 x 50 ohm, 200 mV peak-to-peak differential at the pins
{forwarded_clock(delay=delay)}

xdut in_p in_n {pins} inj_en gate_en prop out_i_p out_i_n out_q_p out_q_n
+ clk_logic clk_det bb_i bb_q vdd 0 sunquad_analog

* Output loads: a kit clock buffer and 50 fF of wire on each output
xload_ip load_ip out_i_p vdd_bench 0 sg13g2_buf_4
xload_in load_in out_i_n vdd_bench 0 sg13g2_buf_4
xload_qp load_qp out_q_p vdd_bench 0 sg13g2_buf_4
xload_qn load_qn out_q_n vdd_bench 0 sg13g2_buf_4
cwire_ip out_i_p 0 {OUT_WIRE}
cwire_in out_i_n 0 {OUT_WIRE}
cwire_qp out_q_p 0 {OUT_WIRE}
cwire_qn out_q_n 0 {OUT_WIRE}

* Logic inputs: a kit buffer stands for each input cell of the logic
xin_clk_logic s_clk_logic clk_logic vdd_bench 0 sg13g2_buf_1
xin_clk_det   s_clk_det   clk_det   vdd_bench 0 sg13g2_buf_1
xin_bb_i      s_bb_i      bb_i      vdd_bench 0 sg13g2_buf_1
xin_bb_q      s_bb_q      bb_q      vdd_bench 0 sg13g2_buf_1

* Logic
{logic}

* Logic outputs: a kit buffer stands for each output cell of the logic
{buffers}"""


def op_deck(header, netlist, vdd, codes):
    return f"""whole Sunquad loop, the logic's outputs held at the loaded codes, operating point
{loop_circuit(header, netlist, vdd, 0.0, logic_held(vdd, codes))}

.control
set num_threads=1
set filetype=ascii
op
write loop_op.raw all
.endc
.end
"""


def loop_deck(header, netlist, vdd, codes, stop, delay, start, guess, locked):
    return f"""whole Sunquad loop on transistors with sunquad_ctrl in d_cosim
{loop_circuit(header, netlist, vdd, delay, logic_cosim(vdd, codes))}

* Start: the operating point with the logic's outputs at the loaded codes and
* the bias held at its operating point at those codes. The event-driven logic
* would redo the analog operating point at each change of its outputs, so it
* is solved once, from these values. A charge of 24 fC on osc_ip starts the
* oscillator at once. With osc_ip held at vdd instead, the operating point at
* the loaded codes failed and the pseudo-transient one had not finished after
* 11 CPU-minutes.
.options noopalter
{guess}
{start}
ikick 0 xdut.osc_ip pwl(0 0 20p 200u 120p 200u 140p 0)

.control
set num_threads=1
set xtrtol=7
* Gmin and source stepping fail on this deck at tt, and the pseudo-transient
* operating point then converges from the held run's values. It runs 100 us
* in 1 us steps, because bias_dac's feed filter (about 12 us) kept a 5 mV
* error of the failed stepping through the default 10 us.
optran 1 1 1 1u 100u 0
option method=trap
save v(in_p) v(in_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
+ v(xdut.osc_ip) v(xdut.osc_in) v(inj_en) v(gate_en) v(clk_logic) i(vdd)
+ v(xdut.v_band) v(xdut.v_fine) v(xdut.strobe) v(bb_i) v(bb_q)
+ v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
stop when v(inj_en) > {vdd / 2}
tran 10p {stop} 0 {MAX_STEP}

* Phase error at injection enable: the forwarded clock is delayed so that the
* free-running oscillator sits {START_ERROR:g} deg of the output from the lock point
meas tran osc_last when v(xdut.osc_ip)=v(xdut.osc_in) rise=last
meas tran ref_last when v(in_p)=v(in_n) rise=last
let osc_before = osc_last - {0.25 / F_REF}
meas tran osc_prev when v(xdut.osc_ip)=v(xdut.osc_in) rise=last to=$&osc_before
let period = osc_last - osc_prev
let phase_now = 360 * (ref_last - osc_last) / period
let shift = {locked:.4f} + {START_ERROR:g} - phase_now
let shift = shift - 180 * floor(shift / 180)
let step_delay = {delay} + shift * period / 360
echo "phase step of the forwarded clock: $&shift deg of the output, delay $&step_delay s, from $&phase_now deg"
alter @vsrc_p[pulse] = [ {clock_pulse("$&step_delay")} ]
alter @vsrc_n[pulse] = [ {clock_pulse("$&step_delay", inverted=True)} ]

* Settle and hold, then end the run
let run_end = time[length(time) - 1] + {SETTLE + HOLD_CYCLES / F_REF}
delete all
stop when time > $&run_end
resume

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt v(in_p) v(in_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
+ v(xdut.osc_ip) v(xdut.osc_in) v(inj_en) v(gate_en) i(vdd)
+ v(xdut.v_band) v(xdut.v_fine) v(xdut.strobe) v(bb_i) v(bb_q) v(clk_logic)
+ v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
.endc
.end
"""


def initial_guess(point):
    """Node voltages of the operating-point run as .nodeset lines.

    The models' internal nodes (names with #) and the held logic outputs are
    left out.
    """
    lines = []
    for name, value in sorted(point.items()):
        if not name.startswith("v(") or "#" in name or name.startswith("v(l_"):
            continue
        lines.append(f".nodeset {name}={value:.6g}")
    if not any("xdut.v_band" in line for line in lines):
        raise BenchError("the loop's operating point has no xdut.v_band")
    return "\n".join(lines)


def phase_step(log):
    """Applied shift and the oscillator's phase after it, output deg."""
    for line in log.splitlines():
        if line.startswith("phase step of the forwarded clock:"):
            words = line.split(":")[1].split()
            shift, before = float(words[0]), float(words[-2])
            return shift, (before + shift) % LOCK_SPACING
    raise BenchError("the loop run never reached injection enable, so no phase step was made")


def states(log, after_ns):
    """Sequencer states the wrapper logged after a time."""
    return [int(value) for _, value in logged(log, "state", after_ns)]


def logged(log, kind, after_ns):
    """(time in ns, value) of the wrapper's log lines of one kind after a time."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "loop_top:" and words[3] == kind:
            if float(words[1]) > after_ns:
                found.append((float(words[1]), words[4] if len(words) > 4 else ""))
    return found


def logic_record(log, after_ns):
    """States, slips and detected quadrants after a time, as comment lines."""
    states_at = logged(log, "state", after_ns)
    slips = logged(log, "slipped", after_ns)
    quadrants = logged(log, "quadrant", after_ns)
    return ["# states: " + " ".join(f"{value} at {time:.1f} ns" for time, value in states_at),
            "# slips: " + (" ".join(f"{time:.1f} ns" for time, _ in slips) or "none"),
            "# quadrants: " + " ".join(value for _, value in quadrants)]


def fine_codes(log, after_ns):
    """Fine codes the logic drove after a time, from the wrapper's log lines."""
    codes = []
    for line in log.splitlines():
        words = line.split()
        if len(words) > 6 and words[0] == "loop_top:" and words[5] == "fine":
            if float(words[1]) > after_ns:
                codes.append(int(words[6]))
    return codes


def crossing_time(time, signal, level):
    edges = measure.crossings(time, signal, level, "rising")
    if len(edges) == 0:
        raise BenchError("a control signal of the logic never rose")
    return edges[0]


def analyse(run, vdd, start_phase, f_free):
    wave = read_wrdata(run / "loop.txt")
    time = wave.time
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    half = vdd / 2
    t_gate = crossing_time(time, wave["v(gate_en)"], half)
    t_inj = crossing_time(time, wave["v(inj_en)"], half)

    phase_time, phase = measure.output_phase(time, wave["v(out_i_p)"], reference,
                                             half, reference_level=0.0, start=t_gate)
    lock = measure.lock_cycles(phase, window=LOCK_WINDOW)
    final = float(np.mean(phase[-lock - 1:]))

    # The oscillator against the pins, the frame of the block runs and the
    # model. Injection moves the phase by up to 8 deg a reference period, and
    # the outputs start only as the gate opens, so the start is the phase the
    # step placed, read against this record's final phase.
    oscillator = wave["v(xdut.osc_ip)"] - wave["v(xdut.osc_in)"]
    osc_time, osc_phase = measure.output_phase(time, oscillator, reference, 0.0,
                                               start=t_inj)

    # The step restarts the pulse sources, which leaves a runt reference
    # pulse; its edge is dropped, because it is no injected period.
    runts = loop_start.runt_edges(time, reference, 0.0, 0.3 / F_REF)
    whole = ~np.isin(osc_time, runts)
    osc_time, osc_phase = osc_time[whole], osc_phase[whole]
    start_error = loop_start.start_error(start_phase, osc_phase, LOCK_WINDOW, LOCK_SPACING)
    settled = loop_start.settled_from(osc_phase, LOCK_WINDOW)
    start = float(np.mean(osc_phase[settled:])) + start_error
    settle = osc_time[settled] - t_inj

    # The oscillator must run at the code search's frequency by injection enable
    free = measure.frequency(time, oscillator, 0.0, start=t_inj - 5e-9, stop=t_inj)
    free_error = (free / (F_REF / 2) - 1) * 100
    band_error = (free / f_free - 1) * 100

    nominal = 2 / F_REF
    shortest = min(measure.shortest_half_period(time, wave[name], half, nominal,
                                                start=t_gate - 5e-9)
                   for name in ("v(out_i_p)", "v(out_i_n)", "v(out_q_p)", "v(out_q_n)"))

    locked_from = phase_time[-lock - 1]
    window = time >= locked_from
    power = -float(np.mean(wave["i(vdd)"][window])) * vdd * 1e3
    # over the locked tail, because the phase step restarts the pulse sources
    # and leaves one edge about 2 mV high
    pins = measure.differential_swing(time, wave["v(in_p)"], wave["v(in_n)"],
                                      start=locked_from)
    figures = {
        "lock_cycles": lock,
        "min_half_period_pct": shortest,
        "power_mw": power,
        "pin_amplitude_mv": pins * 1e3,
        "start_error_deg": start_error,
        "settle_ns": settle * 1e9,
        "injection_free_error_pct": free_error,
        "band_settle_error_pct": band_error,
        "locked_phase_deg": final,
        "gate_release_ns": t_gate * 1e9,
        "injection_enable_ns": t_inj * 1e9,
    }
    record = (np.concatenate(([0.0], osc_time - t_inj)), np.concatenate(([start], osc_phase)))
    return figures, record + (time[-1] - t_inj,)


# ----------------------------------------------------------------------------
# Model from the same start
# ----------------------------------------------------------------------------

def code_search(blocks):
    class Search(blocks.Tuning):
        """The model's code search, started from FIRST_GUESS.

        The first free-running run is sized from a guess of its frequency,
        which must lie within 15 % of the truth, and the band range has moved.
        """

        def estimate(self, band, fine):
            return super().estimate(band, fine) if self.points else FIRST_GUESS

    return Search


def model_params(corner, band, fine, tuning, response, path, trim_table):
    return dict(response, **{
        "corner": corner,
        "f_ref": F_REF,
        "band": band,
        "fine": fine,
        "f_free": tuning.points[band, fine],
        "fine_step": tuning.fine_step(band),
        "band_ratio": tuning.band_ratio(band),
        "f_table": tuning.table(band),
        # No settling run is made. The comparison starts at injection enable
        # from settled codes, and tracking moves the fine code by single
        # codes, which settle in about 3 ns.
        "settle_band_s": 129e-9,
        "settle_fine_s": 3e-9,
        # Receiver and div16 from the pins, less whole reference periods,
        # because the detector sees the strobe modulo one period
        "delay_div16_s": path["receiver_div16_s"],
        "delay_div8_s": path["div8_s"],
        "delay_trim_s": list(trim_table),
        "delay_tap_s": 0.5 * (path["tap_rise_s"] + path["tap_fall_s"]),
        "detector_offset_s": 0.0,
        # unused, the model runs noiseless like the transient
        "noise": {"offsets_hz": [1e5, 1e7], "total": [-80.0, -120.0], "ref_jitter_s": 0.0},
    })


def model_run(run, params, trim, start_phase, duration):
    from model.simulate import run_cases

    # The cocotb runner hands its own sys.path to the simulator as PYTHONPATH
    # and drops any other, so the case module's folder goes on sys.path.
    here = str(Path(__file__).resolve().parent)
    if here not in sys.path:
        sys.path.insert(0, here)
    folder = (run / "model").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_path = folder / "start.json"
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    start_path.write_text(json.dumps({
        "params": params,
        "f_ref": F_REF,
        "trim": trim,
        "decim": (18 << 8) | (9 << 4) | DECIM_LOG2,
        "wait": (5 << 12) | (2 << 8) | WAIT_BAND,
        "start_phase_deg": start_phase,
        "duration_s": duration,
    }))
    outcome = run_cases(ROOT / "benches/loop/loop_model.py", folder, log=folder / "model.log",
                        environment={"SUNQUAD_LOOP_START": str(start_path),
                                     "SUNQUAD_LOOP_RESULT": str(result_path)})
    if not all(outcome.values()) or not result_path.exists():
        raise BenchError(f"the model run failed, see {folder / 'model.log'}")
    return json.loads(result_path.read_text())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}",
              flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime


def main():
    # The forwarded clock and the source swing hold for every deck of the run
    global F_REF, SOURCE_SCALE
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, help="end of the loop run in s, for debugging")
    parser.add_argument("--f-ref", type=float,
                        help=f"forwarded clock in Hz, by hand only (default {F_REF:g})")
    args = parser.parse_args()

    folder = ROOT / "build/loop" / args.corner
    if args.f_ref:
        if os.environ.get("SIGNOFF_HEADER"):
            raise BenchError("the forwarded clock is set by hand only; signoff runs 1.2 GHz")
        F_REF = args.f_ref
        folder = folder.with_name(f"{args.corner}_{F_REF / 1e9:g}ghz".replace(".", "p"))
    corner, run, header, netlist, vdd = corner_setup(args.corner, folder)
    target = F_REF / 2
    setup = {"run": run, "header": header, "netlist": netlist, "vdd": vdd}
    print(f"f_ref_ghz = {F_REF / 1e9:g}")

    # Codes, from the model's code search
    tuning = code_search(blocks)(setup)
    band, fine = tuning.search(target)
    f_free = tuning.points[band, fine]
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    print(f"free_error_pct = {(f_free / target - 1) * 100:.4f}")
    print(f"code_search_runs = {len(tuning.points)}", flush=True)

    # Source swing for PIN_SWING at the pins on the corner's termination
    SOURCE_SCALE = blocks.pin_scale(setup, F_REF)
    print(f"source_scale = {SOURCE_SCALE:.4f}", flush=True)

    # Lock point, tap and strobe paths, trim curve; trim for the start entry
    path = lock_point(setup, band, fine)
    trim_table = path["trim_s"]
    tap = 0.5 * (path["tap_rise_s"] + path["tap_fall_s"])
    try:
        trim, miss = loop_start.trim_for_zero(path["locked_phase_deg"], 1 / target, tap,
                                              path["receiver_div16_s"], trim_table)
    except measure.MeasurementError as error:
        raise BenchError(f"trim preset: {error}")
    print(f"block_locked_phase_deg = {path['locked_phase_deg']:.2f}")
    print(f"tap_delay_ps = {tap * 1e12:.1f}")
    print(f"tap_rise_fall_ps = {(path['tap_rise_s'] - path['tap_fall_s']) * 1e12:.1f}")
    print(f"trim = {trim}")
    print(f"trim_miss_ps = {miss * 1e12:.1f}", flush=True)

    # Phase response for the model
    _, response = blocks.phase_response(setup, F_REF, band, fine, f_free)
    cpu = {"blocks": cpu_seconds()}

    # Whole loop from its operating point at the codes that the start entry
    # loads, so the entry's band wait is written to zero
    codes = {"band": band, "fine": fine, "trim": trim}
    start = bias_start(tuning.bias[band, fine])
    ngspice(run, "loop_op.sp", op_deck(header, netlist, vdd, codes), "loop_op.log")
    guess = initial_guess(operating_point(run / "loop_op.raw"))
    cpu["held_op"] = cpu_seconds()
    compile_logic(run, band, fine, trim)
    # the run pauses at injection enable and ends a settle and hold later
    stop = args.stop or ENTRY_LIMIT + SETTLE + HOLD_CYCLES / F_REF
    log = ngspice(run, "loop.sp",
                  loop_deck(header, netlist, vdd, codes, stop, 0.0, start, guess,
                            path["locked_phase_deg"]),
                  "loop.log")
    cpu["loop"] = cpu_seconds()
    print("\n".join(logic_record(log, HANDOVER * 1e9)), flush=True)
    shift, start_phase = phase_step(log)
    figures, (step_time, step_phase, duration) = analyse(run, vdd, start_phase, f_free)
    figures["phase_step_deg"] = shift
    left = [state for state in states(log, figures["injection_enable_ns"] - 1) if state != 10]
    if left:
        show(figures)
        raise BenchError(f"the logic left tracking after injection enable, for state {left[0]}")
    moves = fine_codes(log, figures["injection_enable_ns"])
    figures["fine_changes"] = len(moves)
    figures["fine_span"] = max(moves + [fine]) - min(moves + [fine])

    # Model from the same start
    params = model_params(corner, band, fine, tuning, response, path, trim_table)
    result = model_run(run, params, trim, start_phase, duration + 2e-9)
    try:
        error, apart, end = loop_start.model_agreement(step_time, step_phase,
                                                       result["time_s"], result["phase_deg"],
                                                       LOCK_WINDOW, LOCK_SPACING)
    except measure.MeasurementError as error:
        raise BenchError(f"model comparison: {error}")
    figures["model_error_pct"] = error
    figures["model_final_difference_deg"] = apart
    figures["model_interval_ns"] = end * 1e9
    figures["model_fine_changes"] = sum(1 for first, second in zip(result["fine"], result["fine"][1:])
                                        if first[1] != second[1])

    show(figures)
    cpu["model"] = cpu_seconds()
    last = 0.0
    for stage, total in cpu.items():
        print(f"cpu_{stage}_minutes = {(total - last) / 60:.2f}")
        last = total
    print(f"cpu_minutes = {last / 60:.2f}")

    if abs(apart) > LOCK_SPACING / 2:
        raise BenchError(f"the model settled {apart:.0f} deg from the transistors, on the "
                         f"other lock point")
    if abs(abs(figures["start_error_deg"]) - START_ERROR) > START_SPREAD:
        raise BenchError(f"the start error of {figures['start_error_deg']:.1f} deg misses "
                         f"{START_ERROR:g} +-{START_SPREAD:g} deg")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

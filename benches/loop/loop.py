#!/usr/bin/env python3
# ============================================================================
# loop.py   Whole transistor loop with the logic in d_cosim
# ============================================================================
"""Closed-loop bench of Sunquad at one corner.

Block runs of the bias DAC and oscillator first find the band and fine codes
whose free-running frequency is half the forwarded clock. The whole analog top
then runs on transistors with sunquad_ctrl in d_cosim: preset codes, gate
release, injection enable, settling and hold.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR; by hand, `loop.py --corner tt` builds both from the project.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sunquad import measure                      # noqa: E402
from sunquad.waveform import read_wrdata          # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
HAND_WRITTEN = ["spice/div16.spice", "spice/div8.spice", "spice/sunquad_analog.spice"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_REF        = 1.2e9      # forwarded clock
PIN_SWING    = 0.200      # differential peak-to-peak at the pins
SOURCE_CM    = 0.6
EDGE         = 60e-12     # 20-80 % of a link driver's edge, about
PAD_LOAD     = 100e-15    # pad, ESD and package estimate on each pin
OUT_WIRE     = 50e-15
FREERUN_STOP = 55e-9
FREERUN_FROM = 35e-9      # the bias and tail filters settle over about 30 ns
BAND_RATIO   = 1.028      # design band step, refined by the search
FINE_STEP    = 0.00045    # design fine step
INJECT_STOP  = 40e-9
INJECT_FROM  = 25e-9
GATE_CYCLE   = 5          # clk_logic cycles after reset release
INJ_CYCLE    = 6
START_ERROR  = 90.0       # output deg from the lock point at injection enable
SETTLE       = 100e-9     # after injection enable, for the tracking loop's tail
HOLD_CYCLES  = 210        # forwarded-clock cycles of hold
MAX_STEP     = 30e-12     # 55 steps an output cycle at 0.6 GHz
LOCK_WINDOW  = 5.0        # deg


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

def corner_setup(args):
    if os.environ.get("SIGNOFF_HEADER"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        corner = args.corner
        run = ROOT / "build" / "loop" / corner
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(subprocess.run(
            [sys.executable, str(ROOT / "scripts/corner_header.py"), corner],
            check=True, capture_output=True, text=True).stdout)
        netlist = run / "cells.spice"
        cells = sorted((ROOT / "build/xschem").glob("*.spice"))
        if not cells:
            raise BenchError("no leaf netlists in build/xschem: run make netlists")
        netlist.write_text("".join(cell.read_text() for cell in cells))
        vdd = float(next(line.split("=")[1] for line in header.read_text().splitlines()
                         if line.startswith(".param vdd=")))
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, run / ".spiceinit")
    return corner, run, header, netlist, vdd


def ngspice(run, deck_name, text, log_name):
    (run / deck_name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=run, env=env,
                            capture_output=True, text=True)
    (run / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        raise BenchError(f"ngspice failed on {deck_name}; see {run / log_name}")
    return result.stdout


def includes(header, netlist, extra=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    lines.append(f".include {STDCELLS}")
    return "\n".join(lines)


def code_sources(prefix, width, value, vdd):
    return "\n".join(
        f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
        for bit in range(width))


def clock_pulse(delay, inverted=False):
    """Parameters of one pin's pulse source; delay may be a control variable."""
    # The 100 ohm termination halves the open-circuit swing at the pins.
    high = SOURCE_CM + PIN_SWING / 2
    low = SOURCE_CM - PIN_SWING / 2
    if inverted:
        low, high = high, low
    rise = EDGE / 0.6
    half = 0.5 / F_REF - rise
    return f"{low} {high} {delay} {rise} {rise} {half} {1 / F_REF}"


def forwarded_clock(delay=0.0):
    return "\n".join([
        f"vsrc_p src_p 0 pulse({clock_pulse(delay)})",
        f"vsrc_n src_n 0 pulse({clock_pulse(delay, inverted=True)})",
        "rsrc_p src_p in_p 50",
        "rsrc_n src_n in_n 50",
        f"cpad_p in_p 0 {PAD_LOAD}",
        f"cpad_n in_n 0 {PAD_LOAD}",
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


def operating_point(path):
    """Node voltages of an ascii raw file written after an op."""
    lines = Path(path).read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except ValueError:
        raise BenchError(f"{path} is not an ascii raw file of an operating point")
    names = [line.split()[1] for line in lines[first:values - 1]]
    numbers = [line.split()[-1] for line in lines[values:values + len(names)]]
    if len(numbers) != len(names):
        raise BenchError(f"{path} holds {len(numbers)} values for {len(names)} vectors")
    return {name: float(number) for name, number in zip(names, numbers)}


def bias_start(point):
    """The bias DAC's operating point at the reset codes, as .ic lines in xdut.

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


def locked_phase(run, header, netlist, vdd, band, fine):
    """Phase of the injection-locked oscillator against the forwarded clock.

    Taken modulo 180 deg of the output, the spacing of the two lock points.
    """
    ngspice(run, "inject.sp", block_deck(header, netlist, vdd, band, fine, True),
            "inject.log")
    wave = read_wrdata(run / "block.txt")
    try:
        _, phase = measure.output_phase(wave.time, wave["v(osc_ip)"] - wave["v(osc_in)"],
                                        wave["v(in_p)"] - wave["v(in_n)"], 0.0,
                                        start=INJECT_FROM)
    except measure.MeasurementError as error:
        raise BenchError(f"no locked phase at band {band} fine {fine}: {error}")
    if np.ptp(phase) > LOCK_WINDOW:
        raise BenchError(f"the oscillator did not lock in the block run at band {band} "
                         f"fine {fine}: its phase moved {np.ptp(phase):.1f} deg")
    return float(np.mean(phase)) % 180.0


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

def compile_logic(run, band, fine):
    sources = [str(ROOT / "benches/loop/loop_top.sv")] + sorted(
        str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(run / "loop_top.vvp"),
               f"-DBAND={band}", f"-DFINE={fine}",
               f"-DGATE_CYCLE={GATE_CYCLE}", f"-DINJ_CYCLE={INJ_CYCLE}"] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


LOGIC_OUT = (["band4", "band3", "band2", "band1", "band0"]
             + [f"fine{bit}" for bit in reversed(range(8))]
             + [f"trim{bit}" for bit in reversed(range(8))]
             + ["inj_en", "gate_en"])


def logic_cosim(vdd):
    digital = " ".join(f"d_{name}" for name in LOGIC_OUT)
    bridged = " ".join(f"l_{name}" for name in LOGIC_OUT)
    return f"""vrst rst_a 0 pwl(0 0 2n 0 2.05n {vdd})
abridge_in [s_clk_logic s_clk_det rst_a s_bb_i s_bb_q]
+          [d_clk_logic d_clk_det d_rst_n d_bb_i d_bb_q] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

actrl [d_clk_logic d_clk_det d_rst_n d_bb_i d_bb_q]
+     [{digital} d_locked d_ref_lost d_cal_fail] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"] delay=10p

abridge_out [{digital}] [{bridged}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"""


def logic_held(vdd):
    """The logic's outputs held at their reset values, for the operating point."""
    reset = {"band": 16, "fine": 128, "trim": 128}
    lines = []
    for name in LOGIC_OUT:
        code = name.rstrip("0123456789")
        high = code in reset and (reset[code] >> int(name[len(code):])) & 1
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

xdut in_p in_n {pins} inj_en gate_en out_i_p out_i_n out_q_p out_q_n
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


def op_deck(header, netlist, vdd):
    return f"""whole Sunquad loop with the logic's outputs held at reset, operating point
{loop_circuit(header, netlist, vdd, 0.0, logic_held(vdd))}

.control
set num_threads=1
set filetype=ascii
op
write loop_op.raw all
.endc
.end
"""


def loop_deck(header, netlist, vdd, stop, delay, start, guess, locked):
    return f"""whole Sunquad loop on transistors with sunquad_ctrl in d_cosim
{loop_circuit(header, netlist, vdd, delay, logic_cosim(vdd))}

* Start: the logic's reset state from the operating-point run, the bias held
* at its reset-code operating point, and an unbalanced I stage so the
* oscillator starts at once. The event-driven logic would redo the analog
* operating point at each change of its outputs, so it is solved once, by a
* Newton step from these values and then a short pseudo-transient.
.options noopalter
{guess}
{start}
.ic v(xdut.osc_ip)={vdd} v(xdut.osc_in)={vdd - 0.5}

.control
set num_threads=1
set xtrtol=7
option method=trap
optran 1 0 0 100p 4n 0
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
echo "phase step of the forwarded clock: $&shift deg of the output, delay $&step_delay s"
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
    for line in log.splitlines():
        if line.startswith("phase step of the forwarded clock:"):
            return float(line.split(":")[1].split()[0])
    raise BenchError("the loop run never reached injection enable, so no phase step was made")


def crossing_time(time, signal, level):
    edges = measure.crossings(time, signal, level, "rising")
    if len(edges) == 0:
        raise BenchError("a control signal of the logic never rose")
    return edges[0]


def analyse(run, vdd):
    wave = read_wrdata(run / "loop.txt")
    time = wave.time
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    half = vdd / 2
    t_gate = crossing_time(time, wave["v(gate_en)"], half)
    t_inj = crossing_time(time, wave["v(inj_en)"], half)

    phase_time, phase = measure.output_phase(time, wave["v(out_i_p)"], reference,
                                             half, reference_level=0.0, start=t_gate)
    lock = measure.lock_cycles(phase, window=LOCK_WINDOW)
    settled = phase[-lock - 1:]
    final = float(np.mean(settled))
    # the phase step can leave a runt reference pulse at injection enable, so
    # the start is read two reference cycles later
    start_index = int(np.searchsorted(phase_time, t_inj)) + 2
    start_error = float(phase[start_index] - final)

    # the oscillator's own frequency just before injection, against the target
    free = measure.frequency(time, wave["v(xdut.osc_ip)"] - wave["v(xdut.osc_in)"], 0.0,
                             start=t_inj - 5e-9, stop=t_inj)
    free_error = (free / (F_REF / 2) - 1) * 100

    nominal = 2 / F_REF
    shortest = min(measure.shortest_half_period(time, wave[name], half, nominal,
                                                start=t_gate - 5e-9)
                   for name in ("v(out_i_p)", "v(out_i_n)", "v(out_q_p)", "v(out_q_n)"))

    locked_from = phase_time[-lock - 1]
    window = time >= locked_from
    power = -float(np.mean(wave["i(vdd)"][window])) * vdd * 1e3
    pins = measure.differential_swing(time, wave["v(in_p)"], wave["v(in_n)"],
                                      start=t_gate)
    return {
        "lock_cycles": lock,
        "min_half_period_pct": shortest,
        "power_mw": power,
        "pin_amplitude_mv": pins * 1e3,
        "start_error_deg": start_error,
        "injection_free_error_pct": free_error,
        "locked_phase_deg": final,
        "gate_release_ns": t_gate * 1e9,
        "injection_enable_ns": t_inj * 1e9,
    }, (phase_time, phase)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="skip the code search")
    parser.add_argument("--fine", type=int)
    parser.add_argument("--delay", type=float, default=0.0,
                        help="forwarded-clock delay in s")
    parser.add_argument("--stop", type=float, help="end of the loop run in s, for debugging")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = corner_setup(args)
    target = F_REF / 2

    if args.band is not None and args.fine is not None:
        band, fine = args.band, args.fine
        f_free = free_running(run, header, netlist, vdd, band, fine)
        runs = 1
        if (band, fine) != (16, 128):
            free_running(run, header, netlist, vdd, 16, 128)
    else:
        band, fine, f_free, runs = find_codes(run, header, netlist, vdd, target)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    print(f"free_error_pct = {(f_free / target - 1) * 100:.4f}")
    print(f"code_search_runs = {runs}", flush=True)

    locked = locked_phase(run, header, netlist, vdd, band, fine)
    print(f"block_locked_phase_deg = {locked:.2f}", flush=True)

    start = bias_start(operating_point(run / "freerun_op_b16_f128.raw"))
    ngspice(run, "loop_op.sp", op_deck(header, netlist, vdd), "loop_op.log")
    guess = initial_guess(operating_point(run / "loop_op.raw"))
    compile_logic(run, band, fine)
    # the run pauses at injection enable and ends a settle and hold later
    stop = args.stop or 2e-9 + (INJ_CYCLE + 4) * 8 / target + SETTLE + HOLD_CYCLES / F_REF
    log = ngspice(run, "loop.sp",
                  loop_deck(header, netlist, vdd, stop, args.delay, start, guess, locked),
                  "loop.log")
    figures, _ = analyse(run, vdd)
    figures["phase_step_deg"] = phase_step(log)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float)
              else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

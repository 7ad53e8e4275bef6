#!/usr/bin/env python3
# ============================================================================
# swap.py   Hybrid loop decks, behavioural blocks swapped for transistors
# ============================================================================
"""Loop runs at tt with the blocks swapped to transistors one group at a time."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import loop                                      # noqa: E402
from sunquad import measure                      # noqa: E402
from sunquad.spice import corner_setup           # noqa: E402
from sunquad.waveform import read_wrdata          # noqa: E402

RUN = ROOT / "build" / "loop" / "swaps"
BLOCKS = HERE / "swap_blocks.spice"

STEPS = {
    0: "behavioural loop",
    1: "receiver and div16 on transistors",
    2: "plus delay_trim and detector",
    3: "plus quad_converter and div8",
}

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

TRIM_DELAY   = 1.2e-9     # behavioural strobe delay, mid-code
CMOS_EDGE    = 20         # sharpness of the CMOS-like oscillator outputs
OSC_EDGE     = 2.2        # sharpness matching the ilo at tt
OSC_LOW      = 0.58
OSC_HIGH     = 1.23
START_PHASE  = 1.8        # rad, as the behavioural deck
TAP_WIRE     = 20e-15
LOCK_WINDOW  = 5.0        # deg

LOGIC_OUT = (["b4", "b3", "b2", "b1", "b0"]
             + [f"f{bit}d" for bit in reversed(range(8))]
             + [f"t{bit}" for bit in reversed(range(8))]
             + ["inj_d", "gate_d", "prop_d", "locked", "ref_lost", "cal_fail"])


# ----------------------------------------------------------------------------
# Deck sections
# ----------------------------------------------------------------------------

def reference_path(step, vdd):
    if step == 0:
        return f"""* Behavioural receiver and div16
rterm in_p in_n 100
aref [%vd(in_p in_n)] [ref_d] ref_slicer
.model ref_slicer adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=10p fall_delay=10p)
adiv1 one ref_d null null div_2   null tff
adiv2 one div_2 null null div_4   null tff
adiv3 one div_4 null null div_8   null tff
adiv4 one div_8 null null div_ref_d null tff
"""
    return f"""* Receiver and div16 on transistors
xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xdiv16 ref_cmos div_ref vdd 0 div16

* ibias_rx from a PMOS mirror, as the bias DAC feeds it
iref  pbias 0 50u
xmpref pbias    pbias vdd_bench vdd_bench sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1
xmprx  ibias_rx pbias vdd_bench vdd_bench sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1

* rx_p and rx_n load: the injector's input network
xinjload rx_p rx_n l_inj vdd_bench 0 injector_load
"""


def strobe_and_detector(step, vdd):
    if step <= 1:
        source = "div_ref_d"
        text = ""
        if step == 1:
            source = "div_ref_s"
            text = f"""* div_ref load: the input inverter of delay_trim
xmpi trim_in_b div_ref vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmni trim_in_b div_ref 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
adivref [div_ref] [div_ref_s] cmos_slicer
"""
        return text + f"""* Behavioural delay_trim and detector
astrobe {source} strobe strobe_buffer
.model strobe_buffer d_buffer(rise_delay={TRIM_DELAY} fall_delay={TRIM_DELAY})
atap    [osc_ip osc_qp] [tap_i_d tap_q_d] tap_slicer
.model tap_slicer adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
asamp_i tap_i_d strobe null null sample_i null dff
asamp_q tap_q_d strobe null null sample_q null dff
ainv    strobe strobe_b inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
aret_i  sample_i strobe_b null null d_bb_i null dff
aret_q  sample_q strobe_b null null d_bb_q null dff
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=10p fall_delay=10p)
adet    strobe d_clk_det det_buffer
.model det_buffer d_buffer(rise_delay=50p fall_delay=50p)
adetout [d_bb_i d_bb_q d_clk_det strobe] [bb_i bb_q clk_det a_strobe] code_dac
"""
    trims = " ".join(f"l_t{bit}" for bit in reversed(range(8)))
    return f"""* delay_trim and detector on transistors
xtrim div_ref strobe {trims} vdd 0 delay_trim
xdetector strobe tap_i tap_q bb_i bb_q clk_det vdd 0 detector

* Logic inputs: a kit buffer stands for each input cell of the logic
xin_clk_det s_clk_det clk_det vdd_bench 0 sg13g2_buf_1
xin_bb_i    s_bb_i    bb_i    vdd_bench 0 sg13g2_buf_1
xin_bb_q    s_bb_q    bb_q    vdd_bench 0 sg13g2_buf_1
adetin [s_clk_det s_bb_i s_bb_q] [d_clk_det d_bb_i d_bb_q] cmos_slicer
"""


def taps_and_div8(step, vdd):
    if step <= 1:
        return """* Behavioural div8 from the sliced I tap
alog1 one tap_i_d null null log_2       null tff
alog2 one log_2   null null log_4       null tff
alog3 one log_4   null null d_clk_logic null tff
"""
    if step == 2:
        return f"""* Taps: the CMOS-like oscillator through kit inverters, as the converter's
* tap chain, with its wire load
xtap1_i tapb_i osc_ip vdd_bench 0 sg13g2_inv_2
xtap2_i tap_i  tapb_i vdd_bench 0 sg13g2_inv_4
xtap1_q tapb_q osc_qp vdd_bench 0 sg13g2_inv_2
xtap2_q tap_q  tapb_q vdd_bench 0 sg13g2_inv_4
cwire_tap_i tap_i 0 {TAP_WIRE}
cwire_tap_q tap_q 0 {TAP_WIRE}

* Behavioural div8 from tap_i
atapin [tap_i] [tap_i_d] cmos_slicer
alog1 one tap_i_d null null log_2       null tff
alog2 one log_2   null null log_4       null tff
alog3 one log_4   null null d_clk_logic null tff
"""
    return f"""* quad_converter and div8 on transistors
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q
+          vdd 0 quad_converter
xdiv8 tap_i clk_logic vdd 0 div8

* cmos_* load: kit inverters stand for the clock gate's NAND and flop inputs
xgate_a_ip gate_a_ip cmos_ip vdd_bench 0 sg13g2_inv_2
xgate_b_ip gate_b_ip cmos_ip vdd_bench 0 sg13g2_inv_1
xgate_a_in gate_a_in cmos_in vdd_bench 0 sg13g2_inv_2
xgate_b_in gate_b_in cmos_in vdd_bench 0 sg13g2_inv_1
xgate_a_qp gate_a_qp cmos_qp vdd_bench 0 sg13g2_inv_2
xgate_b_qp gate_b_qp cmos_qp vdd_bench 0 sg13g2_inv_1
xgate_a_qn gate_a_qn cmos_qn vdd_bench 0 sg13g2_inv_2
xgate_b_qn gate_b_qn cmos_qn vdd_bench 0 sg13g2_inv_1

xin_clk_logic s_clk_logic clk_logic vdd_bench 0 sg13g2_buf_1
aclkin [s_clk_logic] [d_clk_logic] cmos_slicer
"""


def oscillator(step):
    if step >= 3:
        low, high, sharpness = OSC_LOW, OSC_HIGH, OSC_EDGE
    else:
        low, high, sharpness = 0, 1.2, CMOS_EDGE
    return f"""* Behavioural oscillator
xosc a_inj a_f7 a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0 osc_ip osc_in osc_qp osc_qn
+    adler_osc low={low} high={high} sharpness={sharpness}
"""


def logic(vdd):
    digital = " ".join(LOGIC_OUT)
    to_pins = ["t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "inj_d"]
    pin_names = [f"l_{name}" for name in to_pins[:-1]] + ["l_inj"]
    buffers = "\n".join(f"xbuf_{name} r_{name} {pin} vdd_bench 0 sg13g2_buf_1"
                        for name, pin in zip(to_pins, pin_names))
    return f"""* Logic through d_cosim
.model cmos_slicer adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
apull one pullup
.model pullup d_pullup(load=1e-15)
.model tff d_tff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=10p fall_delay=10p)

actrl [d_clk_logic d_clk_det d_bb_i d_bb_q] [{digital}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"] delay=10p

* Codes to the behavioural oscillator, 0 to 1 V
aosc [f7d f6d f5d f4d f3d f2d f1d f0d inj_d gate_d]
+    [a_f7 a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0 a_inj a_gate] code_dac
.model code_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* Codes to transistor pins: bridge, then a kit buffer for each output cell
apins [{" ".join(to_pins)}] [{" ".join(f"r_{name}" for name in to_pins)}] pin_dac
.model pin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
{buffers}
"""


def deck(step, header, netlist, vdd, stop):
    extra = ["spice/div16.spice", "spice/div8.spice"] if step >= 1 else []
    saves = ["v(in_p)", "v(in_n)", "v(osc_ip)", "v(osc_in)", "v(a_inj)", "v(a_gate)",
             "v(xosc.code)"]
    saves += ["v(bb_i)", "v(bb_q)", "v(clk_det)"]
    if step >= 1:
        saves += ["v(ref_cmos)", "v(div_ref)"]
    if step <= 1:
        saves += ["v(a_strobe)"]
    if step >= 2:
        saves += ["v(strobe)", "v(tap_i)"]
    if step >= 3:
        saves += ["v(cmos_ip)", "v(clk_logic)"]
    save = " ".join(saves)
    return f"""loop swap step {step}: {STEPS[step]}
{loop.includes(header, netlist, [str(BLOCKS)] + [str(ROOT / path) for path in extra])}

vdd       vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* Forwarded clock, 2 x 50 ohm, 200 mV peak-to-peak differential at the pins
{loop.forwarded_clock()}

{reference_path(step, vdd)}
{strobe_and_detector(step, vdd)}
{oscillator(step)}
{taps_and_div8(step, vdd)}
{logic(vdd)}
* The TSPC dividers' dynamic nodes defeat gmin and source stepping, so the
* operating point comes from a short pseudo-transient ramp of the supplies.
.ic v(xosc.phi)={START_PHASE}
.options optran 1 1 1 100p 4n 0

.control
set num_threads=1
option method=trap
save {save}
tran 10p {stop} 0 {loop.MAX_STEP}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step{step}.txt {save}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------------

def analyse(path, step):
    wave = read_wrdata(path)
    time = wave.time
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    t_gate = loop.crossing_time(time, wave["v(a_gate)"], 0.5)
    t_inj = loop.crossing_time(time, wave["v(a_inj)"], 0.5)
    clock_i = wave["v(osc_ip)"] - wave["v(osc_in)"]

    phase_time, phase = measure.output_phase(time, clock_i, reference, 0.0,
                                             reference_level=0.0, start=t_gate)
    lock = measure.lock_cycles(phase, window=LOCK_WINDOW)
    code = np.rint(wave["v(xosc.code)"])
    after = time >= t_inj
    figures = {
        "gate_release_ns": t_gate * 1e9,
        "injection_enable_ns": t_inj * 1e9,
        "lock_cycles": lock,
        "lock_from_ns": phase_time[-lock - 1] * 1e9,
        "locked_phase_deg": float(np.mean(phase[-lock - 1:])),
        "phase_spread_deg": float(np.ptp(phase[-lock - 1:])),
        "fine_at_end": int(code[-1]),
        "fine_min_after_injection": int(code[after].min()),
        "fine_max_after_injection": int(code[after].max()),
    }
    figures.update(decisions(wave, step, t_inj))
    if step >= 3:
        cmos_time, cmos_phase = measure.output_phase(time, wave["v(cmos_ip)"], reference,
                                                     0.6, reference_level=0.0,
                                                     start=t_gate)
        cmos_lock = measure.lock_cycles(cmos_phase, window=LOCK_WINDOW)
        figures["cmos_ip_lock_cycles"] = cmos_lock
        figures["cmos_ip_phase_deg"] = float(np.mean(cmos_phase[-cmos_lock - 1:]))
    return figures


def decisions(wave, step, t_inj):
    time = wave.time
    half = 0.6 if step >= 2 else 0.5
    strobe = wave["v(strobe)"] if step >= 2 else wave["v(a_strobe)"]
    tap = wave["v(tap_i)"] if step >= 2 else wave["v(osc_ip)"] - wave["v(osc_in)"]
    tap_level = 0.6 if step >= 2 else 0.0
    settled = t_inj + loop.SETTLE

    # bb_i and bb_q as the logic takes them, at each clk_det rising edge
    clocks = measure.crossings(time, wave["v(clk_det)"], half, "rising", start=settled)
    bb_i = np.interp(clocks, time, wave["v(bb_i)"]) > half
    bb_q = np.interp(clocks, time, wave["v(bb_q)"]) > half

    # where each strobe samples the I tap, in degrees after its rising edge
    strobes = measure.crossings(time, strobe, half, "rising", start=settled)
    rises = measure.crossings(time, tap, tap_level, "rising")
    last = np.searchsorted(rises, strobes) - 1
    period = rises[last + 1] - rises[last]
    where = 360.0 * (strobes - rises[last]) / period
    return {
        "detections_in_hold": len(clocks),
        "up_fraction": float(np.mean(bb_i ^ bb_q)),
        "strobe_on_tap_i_deg": float(np.mean(where)),
        "strobe_on_tap_i_spread_deg": float(np.ptp(where)),
    }


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_step(step, header, netlist, vdd, stop):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    loop.ngspice(RUN, f"step{step}.sp", deck(step, header, netlist, vdd, stop),
                 f"step{step}.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = analyse(RUN / f"step{step}.txt", step)
    figures["cpu_s"] = cpu
    print(f"swap step {step}: {STEPS[step]}")
    for name, value in figures.items():
        print(f"step{step}.{name} = {value:.4f}" if isinstance(value, float)
              else f"step{step}.{name} = {value}", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--step", type=int, action="append", choices=sorted(STEPS),
                        help="step to run, repeatable; all steps by default")
    parser.add_argument("--stop", type=float, help="end of the run in s")
    args = parser.parse_args()

    os.environ["PDK"] = "ihp-sg13g2"
    _, _, header, netlist, vdd = corner_setup("tt", RUN)

    loop.compile_logic(RUN, 16, 128)
    stop = args.stop or (2e-9 + loop.ENTRY_LIMIT + loop.SETTLE
                         + loop.HOLD_CYCLES / loop.F_REF)

    failed = []
    for step in args.step or sorted(STEPS):
        try:
            figures = run_step(step, header, netlist, vdd, stop)
        except (loop.BenchError, measure.MeasurementError) as error:
            print(f"swap step {step}: {error}", file=sys.stderr, flush=True)
            failed.append(step)
            continue
        if figures["lock_cycles"] < loop.HOLD_CYCLES - 10 and args.stop is None:
            print(f"swap step {step}: lock held {figures['lock_cycles']} cycles",
                  file=sys.stderr, flush=True)
            failed.append(step)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()

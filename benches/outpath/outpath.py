#!/usr/bin/env python3
# ============================================================================
# outpath.py   Output clock path testbench
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad.spice import corner_header, netlist_include, supply_voltage  # noqa: E402
from sunquad import measure                                                       # noqa: E402
from sunquad.waveform import read_wrdata                                          # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CELLS = ["quad_converter", "clock_gate", "quad_driver"]
OUTPUTS = ["out_i_p", "out_q_p", "out_i_n", "out_q_n"]
TAPS = ["tap_i", "tap_q"]
ORDER = ["out_i_p", "out_q_p", "out_i_n", "out_q_n"]
IDEAL_PHASE = {"out_q_p": 90.0, "out_i_n": 180.0, "out_q_n": 270.0}
SUPPLIES = {"vconv": "converter", "vgate": "gate", "vdrv": "driver"}

# ----------------------------------------------------------------------------
# Stimulus timing, in oscillator periods
# ----------------------------------------------------------------------------

SETTLE       = 4.0
GATE_RISE    = 4.37
MEASURE_FROM = 9.0
MEASURE_TO   = 17.0
GATE_FALL    = 18.61
STOP         = 24.0
STEPS        = 250

DECK = """\
* outpath testbench, {corner}, {freq_mhz:.0f} MHz
.include {header}
.include {stdcell}
{netlists}
.param vsup={{vdd}}
.option method=trap

* Supplies, one for each block and one for the loads
Vconv vconv 0 {{vsup}}
Vgate vgate 0 {{vsup}}
Vdrv  vdrv  0 {{vsup}}
Vload vload 0 {{vsup}}

* Oscillator-like trapezoids behind the oscillator output resistance
Vsip sip 0 PULSE({low} {high} {d_ip} {edge} {edge} {flat} {period})
Vsin sin 0 PULSE({low} {high} {d_in} {edge} {edge} {flat} {period})
Vsqp sqp 0 PULSE({low} {high} {d_qp} {edge} {edge} {flat} {period})
Vsqn sqn 0 PULSE({low} {high} {d_qn} {edge} {edge} {flat} {period})
Rsip sip osc_ip {rsource}
Rsin sin osc_in {rsource}
Rsqp sqp osc_qp {rsource}
Rsqn sqn osc_qn {rsource}

* Gate enable from the logic through a kit buffer
Vgen gen 0 PWL(0 0 {t_rise} 0 {t_rise_end} {{vsup}} {t_fall} {{vsup}} {t_fall_end} 0)
XBEN gate_en gen vload 0 sg13g2_buf_1

* Output path
XCONV osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vconv 0 quad_converter
XGATE cmos_ip cmos_in cmos_qp cmos_qn gate_en gated_ip gated_in gated_qp gated_qn vgate 0 clock_gate
XDRV  gated_ip gated_in gated_qp gated_qn out_i_p out_i_n out_q_p out_q_n vdrv 0 quad_driver

* Output loads: kit clock buffer and 50 fF of wire each
XBIP bip out_i_p vload 0 sg13g2_buf_4
XBIN bin out_i_n vload 0 sg13g2_buf_4
XBQP bqp out_q_p vload 0 sg13g2_buf_4
XBQN bqn out_q_n vload 0 sg13g2_buf_4
CWIP out_i_p 0 50f
CWIN out_i_n 0 50f
CWQP out_q_p 0 50f
CWQN out_q_n 0 50f
CBIP bip 0 20f
CBIN bin 0 20f
CBQP bqp 0 20f
CBQN bqn 0 20f

* Tap loads: StrongARM input devices and the divider clock input
XSAI 0 tap_i 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XSAQ 0 tap_q 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDIV div8_in tap_i vload 0 sg13g2_inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tstep} {tstop} 0 {tstep}
linearize
wrdata {wave} v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(tap_i) v(tap_q) v(gate_en) i(vconv) i(vgate) i(vdrv)
quit
.endc
.end
"""


def header_file(corner, workdir, seed):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    text = corner_header(corner)
    if seed is not None:
        lines = []
        for line in text.splitlines():
            if "cornerMOSlv.lib" in line:
                line += "_mismatch"
            lines.append(line)
        text = "\n".join(lines + [f".option seed={seed}"]) + "\n"
    path = workdir / f"corner_{corner}.spice"
    path.write_text(text)
    return path


def run(corner, freq, low, high, edge_share, gate_shift, seed, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    period = 1.0 / freq
    edge = edge_share * period
    tag = f"{corner}_{freq / 1e6:.0f}"
    deck = workdir / f"outpath_{tag}.cir"
    wave = workdir / f"outpath_{tag}.dat"
    if wave.exists():
        wave.unlink()
    header = header_file(corner, workdir, seed)
    deck.write_text(DECK.format(
        corner=corner, freq_mhz=freq / 1e6, header=header, stdcell=STDCELL,
        netlists=netlist_include(CELLS), low=low, high=high, edge=edge, flat=period / 2 - edge,
        period=period, rsource="1k",
        d_ip=0.0, d_qp=period / 4, d_in=period / 2, d_qn=3 * period / 4,
        t_rise=(GATE_RISE + gate_shift) * period, t_rise_end=(GATE_RISE + gate_shift) * period + 100e-12,
        t_fall=(GATE_FALL + gate_shift) * period, t_fall_end=(GATE_FALL + gate_shift) * period + 100e-12,
        tstep=period / STEPS, tstop=STOP * period, wave=wave.name))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (workdir / f"outpath_{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not wave.exists():
        raise SystemExit(f"outpath: ngspice failed on {deck}, see the log beside it")
    return read_wrdata(wave), period, supply_voltage(header.read_text()), cpu


def measure_run(data, period, vdd):
    time = data.time
    level = vdd / 2
    window = dict(start=MEASURE_FROM * period, stop=MEASURE_TO * period)
    figures = {}

    for node in OUTPUTS + TAPS:
        figures[f"duty_{node}"] = measure.duty_cycle(time, data[f"v({node})"], level, **window)

    errors = []
    for node, ideal in IDEAL_PHASE.items():
        lags = measure.iq_lags(time, data["v(out_i_p)"], data[f"v({node})"], level, **window)
        errors.append(float(np.max(np.abs(lags - ideal))))
    lags = measure.iq_lags(time, data["v(tap_i)"], data["v(tap_q)"], level, **window)
    figures["tap_lag_deg"] = float(np.mean(lags))

    figures["half_period_min_pct"] = min(
        measure.shortest_half_period(time, data[f"v({node})"], level, period, start=SETTLE * period)
        for node in OUTPUTS)

    inside = (time >= window["start"]) & (time < window["stop"])
    for source, block in SUPPLIES.items():
        figures[f"power_{block}_mw"] = -1e3 * vdd * float(np.mean(data[f"i({source})"][inside]))
    figures["power_mw"] = sum(figures[f"power_{block}_mw"] for block in SUPPLIES.values())

    gate = measure.gate_pulse_order(time, {node: data[f"v({node})"] for node in ORDER},
                                    data["v(gate_en)"], level, period, start=SETTLE * period)
    if not gate.in_order:
        print(f"outpath: {gate.fault}", file=sys.stderr)
    figures["gate_order_ok"] = float(gate.in_order)
    figures["open_latency_periods"] = gate.open_latency
    figures["close_latency_periods"] = gate.close_latency

    figures["iq_error_deg"] = max(errors)
    figures["duty_min_pct"] = min(figures[f"duty_{node}"] for node in OUTPUTS)
    figures["duty_max_pct"] = max(figures[f"duty_{node}"] for node in OUTPUTS)
    return figures


def main():
    parser = argparse.ArgumentParser(description="output clock path testbench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--freq", type=float, nargs="+", default=[0.4e9, 0.6e9])
    parser.add_argument("--low", type=float, default=0.60, help="oscillator node low level, V")
    parser.add_argument("--high", type=float, default=1.15, help="oscillator node high level, V")
    parser.add_argument("--edge", type=float, default=0.125, help="oscillator edge time, share of the period")
    parser.add_argument("--gate-shift", type=float, default=0.0, help="gate_en edges moved by this share of the period")
    parser.add_argument("--mismatch", type=int, default=None, metavar="SEED",
                        help="device mismatch with this seed (own corner header only)")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build/outpath")
    args = parser.parse_args()

    worst_cases = {"duty_min_pct": min, "duty_max_pct": max, "iq_error_deg": max,
                   "half_period_min_pct": min, "power_mw": max, "gate_order_ok": min}
    overall = {}
    for freq in args.freq:
        data, period, vdd, cpu = run(args.corner, freq, args.low, args.high, args.edge, args.gate_shift,
                                     args.mismatch, args.workdir)
        figures = measure_run(data, period, vdd)
        tag = f"{freq / 1e6:.0f}mhz"
        for name, value in figures.items():
            print(f"{name}_{tag} = {value:.4g}")
        print(f"cpu_s_{tag} = {cpu:.1f}")
        for name, pick in worst_cases.items():
            overall[name] = pick(overall[name], figures[name]) if name in overall else figures[name]
    for name, value in overall.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

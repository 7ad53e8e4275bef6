#!/usr/bin/env python3
# ============================================================================
# free_shift.py   Free-running frequency with the injector on and off
# ============================================================================
"""Free-running frequency of the receiver, bias DAC and ilo at fixed codes,
with injection off, on with silent pins, and on with a clock that beats.

A beating run is judged over whole beats. The pull towards the clock is
about the same at +d and -d from twice the free-running frequency, so the
mean of two such runs gives the shift that does not depend on the phase.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.injection import injection                           # noqa: E402
from sunquad import measure, spice                                # noqa: E402
from sunquad.spice import corner_header, supply_voltage           # noqa: E402
from sunquad.waveform import read_wrdata                          # noqa: E402

CELLS         = ("receiver", "bias_dac", "quad_converter")
SETTLE        = 30e-9      # v_band settles
STEPS_A_CYCLE = 50

# probes in a copy of the ilo, one zero-volt source a branch
PROBES = {
    "XMINJ_P":    ("tail_i", "p_injp"),
    "XMINJ_N":    ("tail_q", "p_injn"),
    "XMBAND_I":   ("tail_i", "p_bandi"),
    "XMFINE_I":   ("tail_i", "p_finei"),
    "XMBAND_Q":   ("tail_q", "p_bandq"),
    "XMFINE_Q":   ("tail_q", "p_fineq"),
    "XMINJ_TAIL": ("inj_src", "p_injtail"),
}


def probed_ilo(text):
    """The ilo netlist with a zero-volt source in the named drains."""
    lines, sources = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in PROBES:
            node, probe = PROBES[words[0].upper()]
            words[1] = probe
            sources.append(f"v{probe} {probe} {node} 0")
            line = " ".join(words)
        if line.strip().lower() == ".ends":
            lines.extend(sources)
        lines.append(line)
    return "\n".join(lines) + "\n"


def ideal_injector(text, shape, amplitude, f_ref):
    """The injector pair's drains moved to a held node, and ideal currents
    into tail_i and tail_q in their place."""
    lines = []
    period = 1 / f_ref
    rise = 20e-12
    width = period / 2 - rise
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in ("XMINJ_P", "XMINJ_N"):
            words[1] = "dump"
            line = " ".join(words)
        if line.strip().lower() == ".ends":
            lines.append("vdump dump 0 0.6")
            if shape == "square":
                for name, node, delay in (("i", "tail_i", 0.0), ("q", "tail_q", period / 2)):
                    lines.append(f"iideal_{name} vdd {node} pulse(0 {amplitude:.4e} {delay:.6e} "
                                 f"{rise:.3e} {rise:.3e} {width:.6e} {period:.6e})")
            elif shape == "sine":
                for name, node, sign in (("i", "tail_i", 1), ("q", "tail_q", -1)):
                    lines.append(f"iideal_{name} vdd {node} sin({amplitude / 2:.4e} "
                                 f"{sign * amplitude / 2:.4e} {f_ref:.6e})")
            else:
                for name, node in (("i", "tail_i"), ("q", "tail_q")):
                    lines.append(f"iideal_{name} vdd {node} {amplitude / 2:.4e}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(header, netlist, vdd, band, fine, mode, f_ref, stop, pin_scale, ilo_extra="",
         rx_apart=False):
    codes = spice.code_sources("band", 5, band, vdd) + "\n" + spice.code_sources("fine", 8, fine, vdd)
    enable = vdd if mode in ("on_dc", "on_clock") else 0.0
    if mode in ("off_dc", "on_dc"):
        pins = (f"vsrc_p src_p 0 {spice.SOURCE_CM}\n"
                f"vsrc_n src_n 0 {spice.SOURCE_CM}")
    elif mode == "off_dummy":
        # the clock's edges on a resistor alone, for the time steps they force
        pins = (f"vsrc_p src_p 0 {spice.SOURCE_CM}\n"
                f"vsrc_n src_n 0 {spice.SOURCE_CM}\n"
                + injection.clock_source("vdummy", "dummy", f_ref, 0.0, stop, False, pin_scale)
                + "\nrdummy dummy 0 1k")
    else:
        # from the common mode, so the coupling capacitors start uncharged
        pins = "\n".join([injection.clock_source("vsrc_p", "src_p", f_ref, 0.0, stop, False,
                                                  pin_scale),
                           injection.clock_source("vsrc_n", "src_n", f_ref, 0.0, stop, True,
                                                  pin_scale)])
    saved = ("v(osc_ip) v(osc_in) v(in_p) v(in_n) v(xilo.tail_i) v(xilo.tail_q) v(xilo.inj_src) "
             "v(xilo.inj_gp) v(xilo.inj_gn) v(rx_p) v(rx_n) "
             + " ".join(f"i(v.xilo.v{probe})" for _, probe in PROBES.values()))
    f_out = f_ref / 2 if f_ref else 0.4e9
    return f"""free-running shift, band {band} fine {fine}, {mode}
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
{codes}
vinj inj_en 0 {enable}
{ilo_extra}
{pins}
{spice.pin_network()}

{rx_feed(rx_apart)}
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter
.ic v(osc_ip)={vdd} v(osc_in)={vdd * 0.5}

.control
set num_threads=1
option method=trap
save {saved}
tran 10p {stop:.6e} 0 {1 / (STEPS_A_CYCLE * f_out):.3e}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata run.txt {saved}
.endc
.end
"""


def rx_feed(apart):
    """The receiver on bias_dac's ibias_rx, or apart on an ideal bias, with
    bias_dac's branch ending in a diode."""
    if not apart:
        return "xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver"
    return ("irx_bias vdd rx_bias 50u\n"
            "xreceiver in_p in_n rx_p rx_n ref_cmos rx_bias vdd 0 receiver\n"
            "xrx_diode ibias_rx ibias_rx 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1")


def cycle_count(time, output):
    """Output cycles as a function of time, from the rising crossings."""
    rising = measure.crossings(time, output, 0.0, "rising")
    return rising, np.arange(len(rising), dtype=float)


def whole_beats(time, output, f_ref, start):
    """Mean output frequency over the whole beats after start."""
    rising, count = cycle_count(time, output)
    edges = np.arange(math.ceil(start * f_ref), math.floor(rising[-1] * f_ref)) / f_ref
    cycles = np.interp(edges, rising, count)
    relative = 360.0 * cycles - 180.0 * np.arange(len(edges))
    drift = relative - relative[0]
    beats = math.floor(abs(drift[-1]) / 180.0)
    if beats < 1:
        raise SystemExit("no whole beat in the run")
    target = math.copysign(180.0 * beats, drift[-1])
    index = int(np.searchsorted(np.abs(drift), abs(target)))
    fraction = (abs(target) - abs(drift[index - 1])) / (abs(drift[index]) - abs(drift[index - 1]))
    t_end = edges[index - 1] + fraction / f_ref
    c_end = np.interp(t_end, rising, count)
    return (c_end - cycles[0]) / (t_end - edges[0]), edges[0], t_end, beats


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--mode", required=True, choices=("off_dc", "off_clock", "off_dummy", "on_dc", "on_clock"))
    parser.add_argument("--detuning-pct", type=float, default=8.0,
                        help="clock against twice the free-running frequency")
    parser.add_argument("--f-free-ghz", type=float, default=0.4,
                        help="free-running frequency, to place the clock")
    parser.add_argument("--f-ref-ghz", type=float, help="clock, instead of the detuning")
    parser.add_argument("--stop-ns", type=float, default=130.0)
    parser.add_argument("--pin-scale", type=float, default=1.0)
    parser.add_argument("--ilo", help="ilo netlist to probe instead of build/xschem/ilo.spice")
    parser.add_argument("--extra", default="", help="extra deck lines")
    parser.add_argument("--rx-apart", action="store_true",
                        help="receiver on an ideal bias")
    parser.add_argument("--ideal", choices=("square", "sine", "dc"),
                        help="ideal currents into the tails in place of the injector pair")
    parser.add_argument("--ideal-ua", type=float, default=4.8,
                        help="peak of the ideal injected current")
    parser.add_argument("--name", required=True)
    args = parser.parse_args()

    run = ROOT / "build" / "free_shift" / args.name
    run.mkdir(parents=True, exist_ok=True)
    header_text = corner_header(args.corner)
    header = run / "header.spice"
    header.write_text(header_text)
    vdd = supply_voltage(header_text)
    ilo_text = Path(args.ilo or ROOT / "build/xschem/ilo.spice").read_text()
    if args.f_ref_ghz:
        f_ref = args.f_ref_ghz * 1e9
    else:
        f_ref = 2 * args.f_free_ghz * 1e9 * (1 + args.detuning_pct / 100)
    ilo_text = probed_ilo(ilo_text)
    if args.ideal:
        ilo_text = ideal_injector(ilo_text, args.ideal, args.ideal_ua * 1e-6, f_ref)
    netlist = run / "cells.spice"
    netlist.write_text("".join((ROOT / f"build/xschem/{cell}.spice").read_text() for cell in CELLS)
                       + ilo_text)
    spice.run_folder(run)
    stop = args.stop_ns * 1e-9
    text = deck(header, netlist, vdd, args.band, args.fine, args.mode, f_ref, stop,
                args.pin_scale, args.extra, args.rx_apart)
    spice.ngspice(run, "run.sp", text, "run.log")
    waves = read_wrdata(run / "run.txt")
    time = waves.time
    output = waves["v(osc_ip)"] - waves["v(osc_in)"]

    if args.mode in ("on_clock", "off_clock", "off_dummy") or args.ideal in ("square", "sine"):
        f_mean, begin, end, beats = whole_beats(time, output, f_ref, SETTLE)
        print(f"beats = {beats}")
    else:
        rising = measure.crossings(time, output, 0.0, "rising", start=SETTLE)
        f_mean = (len(rising) - 1) / (rising[-1] - rising[0])
        begin, end = rising[0], rising[-1]
    print(f"f_ref_ghz = {f_ref / 1e9:.6f}")
    print(f"f_mean_ghz = {f_mean / 1e9:.6f}")
    print(f"detuning_pct = {100 * (2 * f_mean / f_ref - 1):.4f}")
    print(f"window_ns = {begin * 1e9:.2f} {end * 1e9:.2f}")
    for name in waves.names:
        if name.lower().startswith("v(") and name.lower() not in ("v(osc_ip)", "v(osc_in)"):
            inside = (time >= begin) & (time <= end)
            print(f"mean {name} = {measure.window_mean(time, waves[name], start=begin, stop=end):.6f}"
                  f"  ({waves[name][inside].min():.4f} to {waves[name][inside].max():.4f})")
    for name in waves.names:
        if name.lower().startswith("i("):
            value = measure.window_mean(time, waves[name], start=begin, stop=end)
            print(f"mean {name} = {value * 1e6:.3f} uA")
    swing = measure.levels(time, waves["v(osc_ip)"], start=begin, stop=end)
    print(f"osc_ip high {swing.high:.4f} low {swing.low:.4f}")
    if args.mode in ("on_clock", "off_clock"):
        pins = measure.differential_swing(time, waves["v(in_p)"], waves["v(in_n)"], start=begin, stop=end)
        print(f"pins_mv = {pins * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

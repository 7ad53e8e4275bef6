#!/usr/bin/env python3
# ============================================================================
# quadrature.py   Output I/Q error and duty cycle under mismatch
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import measure, spice                                            # noqa: E402
from sunquad.quadrature import OUTPUTS, pair_means, quadrature, worst_of      # noqa: E402
from sunquad.spice import (EDGE, OUT_WIRE, PIN_SWING, SOURCE_CM, STDCELLS,    # noqa: E402
                           BenchError, code_sources, corner_header, oscillator_instances,
                           pin_network, supply_voltage)
from sunquad.start_state import NodeRecord, start_lines                       # noqa: E402
from sunquad.waveform import WaveformError, read_wrdata                       # noqa: E402

CELLS     = ["receiver", "bias_dac", "ilo", "quad_converter", "clock_gate", "quad_driver"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_OUT          = (0.4e9, 0.6e9)
MAX_STEP       = 1 / 60e9   # locked runs, against 30 ps CMOS edges at either frequency
FREE_STEPS     = 50         # time steps an output cycle in free-running runs
FREE_START     = 0.5        # output cycles before the frequency is read
FREE_STOP      = 2.6

# codes
FIRST_CODES    = {0.6e9: (21, 180), 0.4e9: (12, 150)}
BAND_RATIO     = 1.052
FINE_STEP      = 0.00048    # mean step at tt over 30 to 90 codes from mid-scale
FINE_REACH     = 120        # codes from mid-scale before the band moves
FINE_SPAN      = 10         # fewest codes between two runs that measure the fine step
TOLERANCE      = 0.005      # free-running error that ends the code search
SEARCH_RUNS    = 5

# locked run
STATE_PHASE    = 80.0       # output deg from I rising to the start, after the converter switched
LOCK_PHASE     = {0.6e9: 79.5, 0.4e9: 96.0}    # output deg from I rising to the reference edge
SETTLE         = 0.4        # output cycles before the measure window
MEASURE        = 1          # whole cycles of every output and pair
TAIL           = 1.05       # output cycles after them, for the later outputs
LOCK_WINDOW    = 3.0        # output deg, peak to peak over the window
PATH_CYCLES    = 2          # clock cycles that open the gate before the start state
PATH_EDGE      = 30e-12
PATH_STEP      = 50e-12     # only the logic state is read
PATH_SETTLE    = 1e-9       # held inputs, for the path delay

OSC_NODES      = ("osc_ip", "osc_in", "osc_qp", "osc_qn")
STATE_NODES    = OSC_NODES + ("xilo.si_p", "xilo.si_n", "xilo.sq_p", "xilo.sq_n",
                              "xilo.tail_i", "xilo.tail_q")
CODE_BITS      = re.compile(r"xbias\.(band|fine)\d_b$", re.IGNORECASE)

# Typical cycle at the first codes (tt, nominal devices, I rising) for the start
# of the free-running run. A start far from the cycle kicks v_band through the
# band devices' gate-drain capacitance, and the frequency then creeps for about
# 40 ns.
START_STATE    = {
    0.6e9: dict(zip(STATE_NODES, (1.0202, 1.0202, 0.6718, 1.1637, 0.6748, 0.3897,
                                  0.5000, 0.6087, 0.3694, 0.4491))),
    0.4e9: dict(zip(STATE_NODES, (1.0588, 1.0588, 0.7137, 1.1798, 0.7135, 0.4687,
                                  0.5600, 0.6728, 0.4520, 0.5171))),
}

# stage nodes in the order of OUTPUTS
STAGES = {
    "converter": ("cmos_ip", "cmos_qp", "cmos_in", "cmos_qn"),
    "gate":      ("gated_ip", "gated_qp", "gated_in", "gated_qn"),
    "driver":    OUTPUTS,
}

# ----------------------------------------------------------------------------
# Mismatch sections and groups
# ----------------------------------------------------------------------------

MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
                      "cornerCAP.lib", "cornerHBT.lib")
KIT_DEVICES        = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
LOAD_CELLS         = ("sg13g2_buf_4", "sg13g2_inv_2")
GROUPS = {
    "oscillator":     ("receiver", "bias_dac", "ilo"),
    "quad_converter": ("quad_converter",),
    "clock_gate":     ("clock_gate",),
    "quad_driver":    ("quad_driver",),
}
FIXED = ""    # suffix of the bench's load cells, _fixed when some blocks lose mismatch

# device groups inside a block, by instance name
DEVICE_GROUPS = {
    "ilo_load":       ("ilo", r"XMLOAD_"),
    "ilo_latch":      ("ilo", r"XMLATCH_"),
    "ilo_pull":       ("ilo", r"XMPULL_"),
    "ilo_relax":      ("ilo", r"XMRLX_"),
    "ilo_steer":      ("ilo", r"XMSTEER_"),
    "ilo_cap":        ("ilo", r"XCT_"),
    "ilo_tail":       ("ilo", r"XM(BAND|FINE)_"),
    "ilo_inj_pair":   ("ilo", r"XMINJ_[PN]$"),
    "ilo_injector":   ("ilo", r"XMINJ_TAIL|XM(REP|BIAS|MIRROR|PBIAS|EN|SW|TIE)|XR|XCC_"),
    "receiver":       ("receiver", r"."),
    "bias_dac":       ("bias_dac", r"."),
    "conv_pair":      ("quad_converter", r"XM[AB]_"),
    "conv_load":      ("quad_converter", r"XML[AB]_"),
    "conv_tail":      ("quad_converter", r"XMT_|XMREF|XRREF"),
    "conv_first":     ("quad_converter", r"XM[PN]1_"),
    "conv_second":    ("quad_converter", r"XM[PN]2_"),
    "conv_cross":     ("quad_converter", r"XM[PN]X_"),
    "conv_tap":       ("quad_converter", r"XM[PN]T[12]_"),
}

# Pelgrom coefficients of the kit's mismatch sections, per um of sqrt(W L)
PELGROM_VT   = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
PELGROM_BETA = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}
PELGROM_CAP  = 0.01
SIGMA_LENGTH = 2e-9


# ----------------------------------------------------------------------------
# Corner, sample and run folder
# ----------------------------------------------------------------------------

def setup(args):
    """Header, netlist, supply and run folder, from signoff or from the project."""
    if os.environ.get("SIGNOFF_HEADER"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.exists():
                raise BenchError(f"quadrature: missing {path}")
    else:
        tag = "_".join(args.mismatch_in or args.devices or ["all"])
        if args.shift:
            tag = "shift_" + "_".join(item.replace("=", "_") for item in args.shift)
        run = ROOT / "build/quadrature" / f"{args.corner}_seed{args.seed}_{tag}"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(mismatch_header(corner_header(args.corner), args.seed))
        netlist = run / "cells.spice"
        text = spice.leaf_netlists(CELLS, separator="\n")
        if args.mismatch_in:
            blocks = {cell for group in args.mismatch_in if group != "none"
                      for cell in GROUPS[group]}
            text = restrict_mismatch(text, lambda cell, device: cell in blocks, LOAD_CELLS)
        elif args.devices:
            patterns = [DEVICE_GROUPS[group] for group in args.devices]
            text = restrict_mismatch(
                text, lambda cell, device: any(cell == owner and re.match(pattern, device)
                                               for owner, pattern in patterns),
                LOAD_CELLS)
        elif args.shift:
            text = restrict_mismatch(text, lambda cell, device: False, LOAD_CELLS)
            for item in args.shift:
                text = shift_device(text, item)
        netlist.write_text(text)
    return spice.run_folder(run), header, netlist, supply_voltage(header.read_text())


def mismatch_header(text, seed):
    """Corner lines with the kit's mismatch sections and a seed, as signoff builds them."""
    lines, found = [], False
    for line in text.splitlines():
        words = line.split()
        if (len(words) == 3 and words[0].lower() == ".lib"
                and Path(words[1]).name in MISMATCH_LIBRARIES
                and not words[2].endswith("_mismatch")):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            found = True
        lines.append(line)
    if not found:
        raise BenchError("quadrature: the corner header names no model library with mismatch")
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


# ----------------------------------------------------------------------------
# Mismatch kept in some blocks only
# ----------------------------------------------------------------------------

def restrict_mismatch(netlist, keep, loads=()):
    """Netlist text with mismatch off (mm_ok=0) on every device that keep refuses.

    keep(cell, instance) says whether a device keeps its mismatch. Kit
    standard cells used outside the kept devices, and the bench's load cells,
    are copied under a _fixed suffix with mismatch off. Note that the kit
    draws no number for a device with mm_ok=0, so the devices that keep
    mismatch draw other values than in the full sample of the same seed. The
    split is statistical, not by sample.
    """
    lines, cells = [], set(loads)
    for inside, line, words in cell_lines(netlist):
        if inside and words and words[0][0] in "xX" and not keep(inside, words[0]):
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if model in KIT_DEVICES:
                line += " mm_ok=0"
            elif model.startswith("sg13g2_"):
                cells.add(model)
                line = " ".join(word + "_fixed" if word == model else word for word in words)
        lines.append(line)
    return "\n".join(lines) + "\n" + fixed_cells(cells)


def shift_device(netlist, item):
    """Netlist text with one device moved by a number of its own mismatch sigmas.

    item reads CELL.INSTANCE=SIGMAS or CELL.INSTANCE:KIND=SIGMAS. For a MOS
    device, KIND vt (the default) adds a gate source that raises its
    threshold magnitude by the kit's Pelgrom sigma for its W and L, l
    lengthens it by the kit's fixed length sigma, and beta widens it by the
    kit's mobility sigma. A cap_cmim grows in area by its sigma.
    """
    try:
        target, sigmas = item.split("=")
        target, kind = target.split(":") if ":" in target else (target, "vt")
        cell, instance = target.split(".")
        sigmas = float(sigmas)
    except ValueError:
        raise BenchError(f"quadrature: shift {item} is not CELL.INSTANCE[:KIND]=SIGMAS")
    lines, done = [], False
    for inside, line, words in cell_lines(netlist):
        if inside == cell and words and words[0].lower() == instance.lower():
            params = dict(word.split("=", 1) for word in words if "=" in word)
            width, length = (spice_number(params[key]) for key in ("w", "l"))
            area = np.sqrt(width * length * 1e12)
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if model in PELGROM_VT and kind == "vt":
                step = sigmas * PELGROM_VT[model] / area
                gate = f"{words[2]}__{words[0].lower()}"
                sign = -1 if model.endswith("nmos") else 1
                line = " ".join(words[:2] + [gate] + words[3:])
                line += f"\nv{words[0]}__shift {gate} {words[2]} {sign * step:.6g}"
                print(f"# shift {target}: threshold {step * 1e3:+.3f} mV", flush=True)
            elif model in PELGROM_VT and kind in ("l", "beta"):
                key, value = (("l", length + sigmas * SIGMA_LENGTH) if kind == "l" else
                              ("w", width * (1 + sigmas * PELGROM_BETA[model] / area)))
                line = " ".join(f"{key}={value:.6g}" if word.startswith(f"{key}=") else word
                                for word in words)
                print(f"# shift {target}: {key} {value:.6g}", flush=True)
            elif model == "cap_cmim":
                step = sigmas * PELGROM_CAP / area
                line = " ".join(f"w={width * (1 + step):.6g}" if word.startswith("w=")
                                else word for word in words)
                print(f"# shift {target}: area {step * 100:+.3f} %", flush=True)
            else:
                raise BenchError(f"quadrature: no {kind} sigma for {model}")
            done = True
        lines.append(line)
    if not done:
        raise BenchError(f"quadrature: no device {instance} in {cell}")
    return "\n".join(lines) + "\n"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def fixed_cells(names):
    """Copies of kit standard cells with mismatch off, named NAME_fixed."""
    copies, inside = [], None
    for line in join_continuations(STDCELLS.read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] if words[1] in names else None
            if inside:
                line = line.replace(inside, inside + "_fixed", 1)
        if inside:
            if words and words[0][0] in "xX":
                line += " mm_ok=0"
            copies.append(line)
        if words and words[0].lower() == ".ends":
            inside = None
    missing = set(names) - {line.split()[1][:-6] for line in copies
                            if line.lower().startswith(".subckt")}
    if missing:
        raise BenchError(f"quadrature: no kit cell {', '.join(sorted(missing))}")
    return "\n".join(copies) + "\n"


def cell_lines(netlist):
    """Each whole line of a netlist with its words and the subcircuit it sits in."""
    inside = None
    for line in join_continuations(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        yield inside, line, words


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ngspice(run, name, text):
    """Run name.sp in run and return the file name.txt that it must write."""
    (run / f"{name}.sp").write_text(text)
    output = run / f"{name}.txt"
    if output.exists():
        output.unlink()
    before = os.times()
    result = spice.run_ngspice(run, f"{name}.sp")
    after = os.times()
    print(f"# {name}: {after.children_user - before.children_user:.1f} s", flush=True)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if (result.returncode != 0 or "simulation(s) aborted" in result.stdout
            or not output.exists()):
        raise BenchError(f"quadrature: ngspice failed on {name}.sp, see {run / name}.log")
    return output


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def pins(reference_hz=None, first=0.0, stop=0.0):
    """Forwarded clock from 2 x 50 ohm with real edges, or the pins at rest.

    The clock sits at its common mode at t = 0 and its first rising edge is
    centred at first. The operating point then charges the injector's
    coupling capacitors to the mean of the running clock. A clock that
    starts at one level leaves the injector gates half the swing off, and
    they creep back over several cycles.
    """
    if reference_hz is None:
        sources = (f"vsrc_p src_p 0 {SOURCE_CM}\n"
                   f"vsrc_n src_n 0 {SOURCE_CM}")
    else:
        # the 100 ohm termination halves the open-circuit swing at the pins
        swing = PIN_SWING / 2
        half = 0.5 / reference_hz
        rise = EDGE / 0.6
        # edge centres from the last one before first, rising at even counts
        count = np.arange(-int(first / half), int((stop - first) / half) + 2)
        edges = first + half * count
        keep = edges >= rise
        level = -swing if count[keep][0] % 2 == 0 else swing
        corners = [(0.0, 0.0), (rise / 2, level)]
        for centre in edges[keep]:
            corners += [(centre - rise / 2, level), (centre + rise / 2, -level)]
            level = -level
        points = [" ".join(f"{time:.6g} {SOURCE_CM + sign * value:.6g}"
                           for time, value in corners) for sign in (1, -1)]
        sources = (f"vsrc_p src_p 0 pwl({points[0]})\n"
                   f"vsrc_n src_n 0 pwl({points[1]})")
    return f"""{sources}
{pin_network()}"""


def oscillator(band, fine, inj_en, vdd, start):
    return f"""{code_sources("band", 5, band, vdd)}
{code_sources("fine", 8, fine, vdd)}
vinj inj_en 0 {vdd if inj_en else 0}

{oscillator_instances()}

* Divider inputs: a kit inverter stands for the first TSPC stage of div16 and div8
xref_load ref_load ref_cmos vdd_bench 0 sg13g2_inv_2{FIXED}
xdiv_load div_load tap_i vdd_bench 0 sg13g2_inv_2{FIXED}

* Sampler inputs: the detector's input device on each tap
xsample_i 0 tap_i 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1{FIXED and " mm_ok=0"}
xsample_q 0 tap_q 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1{FIXED and " mm_ok=0"}

{start}"""


def output_path(vdd):
    loads = "\n".join(f"xload_{tag} load_{tag} {node} vdd_bench 0 sg13g2_buf_4{FIXED}\n"
                      f"cwire_{tag} {node} 0 {OUT_WIRE:g}"
                      for tag, node in (("ip", "out_i_p"), ("in", "out_i_n"),
                                        ("qp", "out_q_p"), ("qn", "out_q_n")))
    return f"""vgate gate_en 0 {vdd}
xgate cmos_ip cmos_in cmos_qp cmos_qn gate_en gated_ip gated_in gated_qp gated_qn vdd 0
+ clock_gate
xdriver gated_ip gated_in gated_qp gated_qn out_i_p out_i_n out_q_p out_q_n vdd 0
+ quad_driver

* Output loads: a kit clock buffer and 50 fF of wire on each output
{loads}"""


def deck(title, header, netlist, vdd, body, analyses):
    return f"""{title}
.include {header}
.include {netlist}
.include {STDCELLS}

vdd       vdd       0 {vdd}
vdd_bench vdd_bench 0 {vdd}

{body}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
option numdgt=12
{analyses}
.endc
.end
"""


def transient(stop, step, vectors, output):
    return (f"save {' '.join(vectors)}\n"
            f"tran 10p {stop:.6g} 0 {step:.6g}\n"
            f"wrdata {output}.txt {' '.join(vectors)}")


# ----------------------------------------------------------------------------
# Free-running oscillator with its converter
# ----------------------------------------------------------------------------

class FreeRun(NamedTuple):
    band:      int
    fine:      int
    frequency: float
    iq_error:  float
    start:     dict     # every node STATE_PHASE after a rising zero crossing of I


def free_running(run, header, netlist, vdd, target, band, fine, start, name,
                 cycles=FREE_STOP):
    """Frequency, I/Q error and a state on the cycle of the free-running oscillator.

    start holds node voltages for .ic (STATE_NODES) and .nodeset (the rest).
    A run longer than FREE_STOP is read over its second half.
    """
    period = 1.0 / target
    text = deck(f"free-running oscillator and converter at band {band} fine {fine}",
                header, netlist, vdd,
                pins() + "\n\n"
                + oscillator(band, fine, False, vdd, start_lines(start, STATE_NODES)),
                f"save all\n"
                f"tran 10p {cycles * period:.6g} 0 {period / FREE_STEPS:.6g}\n"
                f"wrdata {name}.txt all")
    try:
        record = NodeRecord(ngspice(run, name, text))
        t = record.time
        v_i = record["osc_ip"] - record["osc_in"]
        v_q = record["osc_qp"] - record["osc_qn"]
        begin = (FREE_START if cycles <= FREE_STOP else cycles / 2) * period
        frequency = 1.0 / np.mean([measure.period(t, v, 0.0, direction, start=begin)
                                   for v in (v_i, v_q) for direction in ("rising", "falling")])
        errors = np.concatenate([measure.iq_phase_errors(t, v_i, v_q, 0.0, direction,
                                                         start=begin)
                                 for direction in ("rising", "falling")])
        rises = measure.crossings(t, v_i, 0.0, "rising", start=begin)
        if len(rises) < 2:
            raise measure.MeasurementError(f"{len(rises)} rising crossings of I, 2 needed")
        state = record.at(rises[-2] + STATE_PHASE / 360.0 * (rises[-1] - rises[-2]))
    except measure.MeasurementError as error:
        raise BenchError(f"quadrature: no free-running oscillation at band {band} "
                         f"fine {fine}: {error}")
    return FreeRun(band, fine, frequency, float(errors[np.argmax(np.abs(errors))]), state)


def without_code_bits(state):
    """State less the DAC's inverted code bits, which change with the code."""
    return {node: value for node, value in state.items() if not CODE_BITS.match(node)}


def output_path_guess(run, header, netlist, vdd, state, target):
    """Clock gate, driver and loads at the start state, with the gate open.

    The locked run's operating point needs a guess at every node, or ngspice
    falls back to gmin stepping, which takes several seconds here. The gate's
    enable is retimed by the clock, so a static solve leaves it closed for
    the first one or two cycles. The path alone is therefore clocked by ideal
    four-phase edges for PATH_CYCLES cycles, then held at the converter's
    levels in state until it settles, and read at the end. The run starts
    from zero volts (uic), which the clocking clears, and saves the gmin
    stepping of its own operating point. No figure is read from it.
    """
    period = 1.0 / target
    high = {node: state[node] > vdd / 2 for node in STAGES["converter"]}
    quarters = [quarter for quarter in range(4)
                if all(((90 * quarter + 45 - phase) % 360 < 180) == high[node]
                       for node, phase in zip(STAGES["converter"], (0, 90, 180, 270)))]
    if not quarters:
        raise BenchError(f"quadrature: converter levels {high} at the start are no phase "
                         "of a four-phase clock")
    hold = (PATH_CYCLES + (90 * quarters[0] + 45) / 360) * period

    sources = []
    for node, phase in zip(STAGES["converter"], (0, 90, 180, 270)):
        corners, level = [(0.0, 0.0)], 0.0
        for cycle in range(PATH_CYCLES + 2):
            for edge, new in ((cycle + phase / 360, vdd), (cycle + phase / 360 + 0.5, 0.0)):
                centre = edge * period
                if 0 < centre - PATH_EDGE / 2 and centre + PATH_EDGE / 2 < hold:
                    corners += [(centre - PATH_EDGE / 2, level), (centre + PATH_EDGE / 2, new)]
                    level = new
        corners[0] = (0.0, corners[1][1])
        points = " ".join(f"{time:.6g} {value:.6g}" for time, value in corners)
        sources.append(f"v{node} {node} 0 pwl({points})")

    text = deck("output path clocked to the start state", header, netlist, vdd,
                "\n".join(sources) + "\n\n" + output_path(vdd),
                f"save all\ntran 10p {hold + PATH_SETTLE:.6g} 0 {PATH_STEP:.6g} uic\n"
                f"wrdata path.txt all")
    try:
        record = NodeRecord(ngspice(run, "path", text))
        end = record.at(record.time[-1])
    except measure.MeasurementError as error:
        raise BenchError(f"quadrature: output path start: {error}")
    return {node: value for node, value in end.items() if node not in STAGES["converter"]}


def predict_codes(band, fine, frequency, target, fine_step=FINE_STEP):
    """Codes for the target from one free-running frequency and the fine step.

    The fine code takes the whole offset while it stays within FINE_REACH of
    mid-scale, because its step is better known than the band step.
    """
    band_step, fine_step = np.log(BAND_RATIO), np.log(1 + fine_step)
    level = np.log(target / frequency) + (fine - 128) * fine_step
    shift = 0
    if abs(level) > FINE_REACH * fine_step:
        shift = int(np.sign(level) * np.ceil((abs(level) - FINE_REACH * fine_step)
                                             / band_step))
    new_band = int(np.clip(band + shift, 0, 31))
    new_fine = int(np.clip(128 + round((level - (new_band - band) * band_step) / fine_step),
                           0, 255))
    return new_band, new_fine


def find_codes(run, header, netlist, vdd, target, free_cycles=FREE_STOP):
    """Codes and the free-running run that the locked run starts from.

    The first run is at fixed codes on a typical cycle, and each later run
    starts on the cycle of the one before at the codes that it predicts. The
    fine step measured between two runs in one band replaces the typical
    step. Once a run lies within TOLERANCE of the target, the fine code alone
    is moved once more, without a run, and the band stays. Mismatch spreads
    the first frequency by up to 12 %, and a band step taken on trust left
    up to 2.3 % of error.
    """
    tag = f"{target / 1e6:.0f}mhz"
    band, fine = FIRST_CODES[target]
    runs, start = [], START_STATE[target]
    while True:
        if len(runs) == SEARCH_RUNS:
            raise BenchError(f"quadrature: no codes within {TOLERANCE:.1%} of "
                             f"{target / 1e9:.3f} GHz after {SEARCH_RUNS} runs")
        runs.append(free_running(run, header, netlist, vdd, target, band, fine, start,
                                 f"free_{tag}_{len(runs) + 1}",
                                 free_cycles))
        last = runs[-1]
        print(f"# band {band:2d} fine {fine:3d}: {last.frequency / 1e9:.5f} GHz", flush=True)
        start = without_code_bits(last.start)

        step = FINE_STEP
        same = [earlier for earlier in runs[:-1]
                if earlier.band == band and abs(earlier.fine - fine) >= FINE_SPAN]
        if same:
            measured = (last.frequency / same[-1].frequency) ** (1 / (fine - same[-1].fine)) - 1
            step = measured if 0.5 < measured / FINE_STEP < 2 else FINE_STEP

        new_band, new_fine = predict_codes(band, fine, last.frequency, target, step)
        if abs(last.frequency / target - 1) <= TOLERANCE:
            if new_band == band:
                fine = new_fine
            return band, fine, runs, step
        band, fine = new_band, new_fine


# ----------------------------------------------------------------------------
# Locked run: receiver, oscillator and the whole output path
# ----------------------------------------------------------------------------

def locked(run, header, netlist, vdd, band, fine, target, state, path, settle, cycles):
    period = 1.0 / target
    name = f"locked_{target / 1e6:.0f}mhz"
    nodes = OSC_NODES + STAGES["converter"] + STAGES["gate"] + OUTPUTS
    vectors = [f"v({node})" for node in nodes] + ["v(in_p)", "v(in_n)", "i(vdd)"]
    stop = (settle + cycles + TAIL) * period
    first = (LOCK_PHASE[target] - STATE_PHASE) / 360.0 * period % (period / 2)
    guess = dict(state, **path)
    body = "\n\n".join([pins(2 * target, first, stop),
                        oscillator(band, fine, True, vdd, start_lines(guess, STATE_NODES)),
                        output_path(vdd)])
    text = deck(f"output path locked at {target / 1e9:.3f} GHz, band {band} fine {fine}",
                header, netlist, vdd, body,
                transient(stop, MAX_STEP, vectors, name))
    try:
        wave = read_wrdata(ngspice(run, name, text))
    except WaveformError as error:
        raise BenchError(f"quadrature: {error}")

    t = wave.time
    start = settle * period
    v_i = wave["v(osc_ip)"] - wave["v(osc_in)"]
    v_q = wave["v(osc_qp)"] - wave["v(osc_qn)"]
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    try:
        _, phase = measure.output_phase(t, v_i, reference, 0.0, start=start)
        output = measure.frequency(t, v_i, 0.0, start=start)
        figures = quadrature(t, {node: wave[f"v({node})"] for node in OUTPUTS}, vdd / 2,
                             start=start)
        osc_errors = np.concatenate([measure.iq_phase_errors(t, v_i, v_q, 0.0, direction,
                                                             start=start)
                                     for direction in ("rising", "falling")])
        split = stage_split(t, wave, v_i, v_q, vdd / 2, start)
    except measure.MeasurementError as error:
        raise BenchError(f"quadrature: locked run at {target / 1e9:.3f} GHz: {error}")

    # One period gives the output frequency here, and it reads up to 1 % off
    # while injection pulls the phase in, so lock is judged by the phase alone.
    drift = float(np.ptp(phase))
    error = output / target - 1
    if drift > LOCK_WINDOW:
        raise BenchError(f"quadrature: not locked at {target / 1e9:.3f} GHz (band {band} "
                         f"fine {fine}): the phase moved {drift:.1f} deg over the "
                         f"measure window")
    power = -float(np.mean(wave["i(vdd)"][t >= start])) * vdd * 1e3
    return figures, {
        "lock_phase_deg":          float(np.mean(phase) % 180.0),
        "lock_drift_deg":          drift,
        "lock_error_pct":          error * 100,
        "iq_error_osc_locked_deg": float(osc_errors[np.argmax(np.abs(osc_errors))]),
        "power_mw":                power,
        **split,
    }


def stage_split(t, wave, v_i, v_q, level, start):
    """Mean I/Q error added by each stage, for the p and the n pair.

    The oscillator's n pair is its falling zero crossings, which the converter
    turns into the rising edges of cmos_in and cmos_qn.
    """
    before = {"p": float(np.mean(measure.iq_phase_errors(t, v_i, v_q, 0.0, "rising",
                                                        start=start))),
              "n": float(np.mean(measure.iq_phase_errors(t, v_i, v_q, 0.0, "falling",
                                                        start=start)))}
    split = {f"iq_share_oscillator_{pair}_deg": value for pair, value in before.items()}
    for stage, nodes in STAGES.items():
        means = pair_means(t, {name: wave[f"v({node})"] for name, node in zip(OUTPUTS, nodes)},
                           level, start=start)
        after = dict(zip(("p", "n"), means.values()))
        for pair in ("p", "n"):
            split[f"iq_share_{stage}_{pair}_deg"] = after[pair] - before[pair]
        before = after
    return split


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="output I/Q error and duty under mismatch")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=1,
                        help="mismatch seed, for runs outside signoff")
    parser.add_argument("--mismatch-in", nargs="+", choices=sorted(GROUPS) + ["none"],
                        help="keep mismatch in these blocks only (none: nominal devices), "
                             "for runs outside signoff")
    parser.add_argument("--devices", nargs="+", choices=sorted(DEVICE_GROUPS),
                        help="keep mismatch in these device groups only, for runs "
                             "outside signoff")
    parser.add_argument("--shift", nargs="+", metavar="CELL.INSTANCE=SIGMAS",
                        help="nominal devices but these, each moved by a number of its "
                             "mismatch sigmas, for runs outside signoff")
    parser.add_argument("--frequency", type=float, nargs="+", choices=F_OUT,
                        default=F_OUT, help="output frequencies, for runs outside signoff")
    parser.add_argument("--free-cycles", type=float, default=FREE_STOP,
                        help="output cycles of each free-running run, more for a changed "
                             "cell whose cycle the start state misses")
    parser.add_argument("--settle", type=float, default=SETTLE,
                        help="output cycles before the measure window")
    parser.add_argument("--cycles", type=int, default=MEASURE,
                        help="I cycles measured in lock (more for a settling check)")
    args = parser.parse_args()
    restricted = bool(args.mismatch_in or args.devices or args.shift)
    if os.environ.get("SIGNOFF_HEADER") and (restricted or set(args.frequency) != set(F_OUT)):
        raise BenchError("quadrature: --mismatch-in, --devices, --shift and --frequency "
                         "are for runs outside signoff")
    if sum(bool(option) for option in (args.mismatch_in, args.devices, args.shift)) > 1:
        raise BenchError("quadrature: give one of --mismatch-in, --devices and --shift")

    global FIXED
    FIXED = "_fixed" if restricted else ""
    run, header, netlist, vdd = setup(args)
    before = os.times()

    targets = sorted(args.frequency, reverse=True)
    results, free_errors, locked_errors, path = [], [], [], None
    for target in targets:
        tag = f"{target / 1e6:.0f}mhz"
        band, fine, runs, step = find_codes(run, header, netlist, vdd, target,
                                            args.free_cycles)
        first, second = runs[0], runs[-1]
        print(f"band_{tag} = {band}")
        print(f"fine_{tag} = {fine}")
        print(f"search_runs_{tag} = {len(runs)}")
        print(f"first_error_pct_{tag} = {(first.frequency / target - 1) * 100:.4f}")
        print(f"free_error_pct_{tag} = {(second.frequency / target - 1) * 100:.4f}")
        print(f"fine_step_pct_{tag} = {step * 100:.4f}")
        print(f"iq_error_osc_free_deg_{tag} = {second.iq_error:.4f}", flush=True)
        free_errors.append(second.iq_error)
        state = without_code_bits(second.start)
        print(f"# start state at {tag}: "
              + ", ".join(f"{state[node]:.4f}" for node in STATE_NODES), flush=True)

        # the logic levels at STATE_PHASE are the same at both frequencies
        if path is None:
            path = output_path_guess(run, header, netlist, vdd, state, target)
        figures, extra = locked(run, header, netlist, vdd, band, fine, target, state, path,
                                args.settle, args.cycles)
        print(f"iq_error_deg_{tag} = {figures.iq_error_deg:.4f}")
        print(f"duty_min_pct_{tag} = {figures.duty_min_pct:.4f}")
        print(f"duty_max_pct_{tag} = {figures.duty_max_pct:.4f}")
        for key, value in extra.items():
            print(f"{key}_{tag} = {value:.4f}")
        print(f"# {tag}: worst pair {figures.iq_worst_pair}, lowest duty on "
              f"{figures.duty_min_node}, highest on {figures.duty_max_node}", flush=True)
        results.append(figures)
        locked_errors.append(extra["iq_error_osc_locked_deg"])

    worst = worst_of(results)
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    print(f"iq_error_osc_free_deg = {max(abs(error) for error in free_errors):.4f}")
    print(f"iq_error_osc_locked_deg = {max(abs(error) for error in locked_errors):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"iq_error_deg = {abs(worst.iq_error_deg):.4f}")
    print(f"duty_min_pct = {worst.duty_min_pct:.4f}")
    print(f"duty_max_pct = {worst.duty_max_pct:.4f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# quadrature.py   Output I/Q error and duty cycle under mismatch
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

from benches.bench_common import BenchError, corner_header, supply_voltage    # noqa: E402
from benches.loop.loop import EDGE, OUT_WIRE, PAD_LOAD, PIN_SWING, SOURCE_CM  # noqa: E402
from sunquad import measure                                                   # noqa: E402
from sunquad.quadrature import OUTPUTS, pair_means, quadrature, worst_of      # noqa: E402
from sunquad.waveform import WaveformError, read_wrdata                       # noqa: E402

PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS  = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CELLS     = ["receiver", "bias_dac", "ilo", "quad_converter", "clock_gate", "quad_driver"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_OUT        = (0.4e9, 0.6e9)
STEPS        = 100        # largest time step of a locked run, per output cycle
FREE_STEPS   = 50         # the same in a free-running run, which reads no CMOS edge
FREE_START   = 1          # output cycles before the frequency is read
FREE_CYCLES  = 4
TOLERANCE    = 0.003      # free-running error accepted by the code search
BAND_RATIO   = 1.03       # mean band step at tt, refined by the search
FINE_STEP    = 0.00045    # design fine step
SEARCH_RUNS  = 8
LOCK_SETTLE  = 12         # output cycles from start to the measure window
MEASURE      = 6          # output cycles measured in lock
LOCK_WINDOW  = 5.0        # deg of the output, peak to peak over the window
OSC_NODES    = ("osc_ip", "osc_in", "osc_qp", "osc_qn")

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
        tag = "_".join(args.mismatch_in) if args.mismatch_in else "all"
        run = ROOT / "build/quadrature" / f"{args.corner}_seed{args.seed}_{tag}"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(mismatch_header(corner_header(args.corner), args.seed))
        netlist = run / "cells.spice"
        parts = []
        for cell in CELLS:
            path = ROOT / "build/xschem" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"quadrature: missing {path}; run make netlists")
            parts.append(path.read_text())
        text = "\n".join(parts)
        if args.mismatch_in:
            keep = [group for group in args.mismatch_in if group != "none"]
            text = restrict_mismatch(text, keep, LOAD_CELLS)
        netlist.write_text(text)
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, run / ".spiceinit")
    return run, header, netlist, supply_voltage(header.read_text())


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
    """Netlist text with mismatch off (mm_ok=0) in every block outside keep.

    Kit standard cells used by those blocks, and the bench's load cells, are
    copied under a _fixed suffix with mismatch off. Note that the kit draws no
    number for a device with mm_ok=0, so the devices that keep mismatch draw
    other values than in the full sample of the same seed. The split is
    statistical, not by sample.
    """
    blocks = {cell for group in keep for cell in GROUPS[group]}
    lines, inside, cells = [], None, set(loads)
    for line in join_continuations(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside and inside not in blocks and words and words[0][0] in "xX":
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if model in KIT_DEVICES:
                line += " mm_ok=0"
            elif model.startswith("sg13g2_"):
                cells.add(model)
                line = " ".join(word + "_fixed" if word == model else word for word in words)
        lines.append(line)
    return "\n".join(lines) + "\n" + fixed_cells(cells)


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


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ngspice(run, name, text):
    (run / f"{name}.sp").write_text(text)
    waves = run / f"{name}.txt"
    if waves.exists():
        waves.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                            capture_output=True, text=True)
    after = os.times()
    print(f"# {name}: {after.children_user - before.children_user:.1f} s", flush=True)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if (result.returncode != 0 or "simulation(s) aborted" in result.stdout
            or not waves.exists()):
        raise BenchError(f"quadrature: ngspice failed on {name}.sp, see {run / name}.log")
    try:
        return read_wrdata(waves)
    except WaveformError as error:
        raise BenchError(f"quadrature: {error}")


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def code_sources(prefix, width, value, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
                     for bit in range(width))


def pins(reference_hz):
    """Forwarded clock from 2 x 50 ohm with real edges, or the pins at rest."""
    if reference_hz is None:
        sources = (f"vsrc_p src_p 0 {SOURCE_CM}\n"
                   f"vsrc_n src_n 0 {SOURCE_CM}")
    else:
        # the 100 ohm termination halves the open-circuit swing at the pins
        high, low = SOURCE_CM + PIN_SWING / 2, SOURCE_CM - PIN_SWING / 2
        period = 1.0 / reference_hz
        rise = EDGE / 0.6
        flat = period / 2 - rise
        sources = (f"vsrc_p src_p 0 pulse({low} {high} 0 {rise:.4g} {rise:.4g} {flat:.6g} {period:.6g})\n"
                   f"vsrc_n src_n 0 pulse({high} {low} 0 {rise:.4g} {rise:.4g} {flat:.6g} {period:.6g})")
    return f"""{sources}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
cpad_p in_p 0 {PAD_LOAD:g}
cpad_n in_n 0 {PAD_LOAD:g}"""


def oscillator(band, fine, inj_en, vdd):
    return f"""{code_sources("band", 5, band, vdd)}
{code_sources("fine", 8, fine, vdd)}
vinj inj_en 0 {vdd if inj_en else 0}

xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter

* Divider inputs: a kit inverter stands for the first TSPC stage of div16 and div8
xref_load ref_load ref_cmos vdd_bench 0 sg13g2_inv_2{FIXED}
xdiv_load div_load tap_i vdd_bench 0 sg13g2_inv_2{FIXED}

* Sampler inputs: the detector's input device on each tap
xsample_i 0 tap_i 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1{FIXED and " mm_ok=0"}
xsample_q 0 tap_q 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1{FIXED and " mm_ok=0"}

.ic v(osc_ip)={vdd} v(osc_in)={vdd - 0.5}"""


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


def deck(title, header, netlist, vdd, body, stop, step, vectors):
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
save {" ".join(vectors)}
tran 10p {stop:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{name}}.txt {" ".join(vectors)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Code search: free-running oscillator with its converter
# ----------------------------------------------------------------------------

def free_running(run, header, netlist, vdd, band, fine, target):
    period = 1.0 / target
    name = f"free_b{band}_f{fine}"
    text = deck(f"free-running oscillator at band {band} fine {fine}", header, netlist, vdd,
                pins(None) + "\n\n" + oscillator(band, fine, False, vdd),
                (FREE_START + FREE_CYCLES + 0.5) * period, period / FREE_STEPS,
                [f"v({node})" for node in OSC_NODES])
    wave = ngspice(run, name, text.replace("{name}", name))
    t = wave.time
    v_i = wave["v(osc_ip)"] - wave["v(osc_in)"]
    v_q = wave["v(osc_qp)"] - wave["v(osc_qn)"]
    start = FREE_START * period
    try:
        frequency = measure.frequency(t, v_i, 0.0, start=start)
        errors = np.concatenate([measure.iq_phase_errors(t, v_i, v_q, 0.0, direction,
                                                         start=start)
                                 for direction in ("rising", "falling")])
    except measure.MeasurementError as error:
        raise BenchError(f"quadrature: no free-running oscillation at band {band} "
                         f"fine {fine}: {error}")
    return frequency, float(errors[np.argmax(np.abs(errors))])


def find_codes(run, header, netlist, vdd, target, steps, results):
    """Band and fine code whose free-running frequency is nearest the target.

    Each step predicts both codes from the run nearest the target and the band
    and fine steps (log frequency a code), and each new run refines the step it
    spans. results holds the runs made so far, for any target, by codes.
    """
    band_step, fine_step = steps
    made = 0
    while True:
        (band, fine), (f_near, _) = min(results.items(),
                                        key=lambda item: abs(np.log(item[1][0] / target)))
        if abs(f_near / target - 1) <= TOLERANCE:
            break
        level = np.log(target / f_near) + (fine - 128) * fine_step
        new_band = int(np.clip(band + round(level / band_step), 0, 31))
        new_fine = int(np.clip(128 + round((level - (new_band - band) * band_step)
                                           / fine_step), 0, 255))
        if (new_band, new_fine) in results:
            break
        if made == SEARCH_RUNS:
            raise BenchError(f"quadrature: no codes within {TOLERANCE:.1%} of "
                             f"{target / 1e9:.3f} GHz after {SEARCH_RUNS} runs")
        f_new = free_running(run, header, netlist, vdd, new_band, new_fine, target)
        results[new_band, new_fine] = f_new
        made += 1
        print(f"# band {new_band:2d} fine {new_fine:3d}: {f_new[0] / 1e9:.5f} GHz", flush=True)

        rise = np.log(f_new[0] / f_near)
        if new_band == band and new_fine != fine and rise / (new_fine - fine) > 0:
            fine_step = rise / (new_fine - fine)
        elif new_band != band:
            found = (rise - (new_fine - fine) * fine_step) / (new_band - band)
            band_step = found if found > 0 else band_step

    return band, fine, results[band, fine], (band_step, fine_step), made


# ----------------------------------------------------------------------------
# Locked run: receiver, oscillator and the whole output path
# ----------------------------------------------------------------------------

def locked(run, header, netlist, vdd, band, fine, target):
    period = 1.0 / target
    name = f"locked_{target / 1e6:.0f}mhz"
    nodes = OSC_NODES + STAGES["converter"] + STAGES["gate"] + OUTPUTS
    vectors = [f"v({node})" for node in nodes] + ["v(in_p)", "v(in_n)", "i(vdd)"]
    body = "\n\n".join([pins(2 * target), oscillator(band, fine, True, vdd), output_path(vdd)])
    text = deck(f"output path locked at {target / 1e9:.3f} GHz, band {band} fine {fine}",
                header, netlist, vdd, body,
                (LOCK_SETTLE + MEASURE + 0.5) * period, period / STEPS, vectors)
    wave = ngspice(run, name, text.replace("{name}", name))

    t = wave.time
    start = LOCK_SETTLE * period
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

    drift = float(np.ptp(phase))
    error = output / target - 1
    if drift > LOCK_WINDOW or abs(error) > 1e-3:
        raise BenchError(f"quadrature: not locked at {target / 1e9:.3f} GHz (band {band} "
                         f"fine {fine}): the phase moved {drift:.1f} deg and the output "
                         f"is {error:+.3%} off over the measure window")
    power = -float(np.mean(wave["i(vdd)"][t >= start])) * vdd * 1e3
    return figures, {
        "lock_drift_deg":          drift,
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
    args = parser.parse_args()
    if args.mismatch_in and os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("quadrature: --mismatch-in is for runs outside signoff")

    global FIXED
    FIXED = "_fixed" if args.mismatch_in else ""
    run, header, netlist, vdd = setup(args)
    before = os.times()

    results, free_errors, locked_errors = [], [], []
    steps = (np.log(BAND_RATIO), np.log(1 + FINE_STEP))
    searched = {(16, 128): free_running(run, header, netlist, vdd, 16, 128, max(F_OUT))}
    print(f"# band 16 fine 128: {searched[16, 128][0] / 1e9:.5f} GHz", flush=True)
    for target in sorted(F_OUT, reverse=True):
        tag = f"{target / 1e6:.0f}mhz"
        band, fine, (f_free, free_error), steps, runs = find_codes(
            run, header, netlist, vdd, target, steps, searched)
        print(f"band_{tag} = {band}")
        print(f"fine_{tag} = {fine}")
        print(f"free_error_pct_{tag} = {(f_free / target - 1) * 100:.4f}")
        print(f"search_runs_{tag} = {runs}")
        print(f"iq_error_osc_free_deg_{tag} = {free_error:.4f}", flush=True)
        free_errors.append(free_error)

        figures, extra = locked(run, header, netlist, vdd, band, fine, target)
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

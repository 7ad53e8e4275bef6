# ============================================================================
# tuning_deck.py   bias_dac, ilo and quad_converter decks for tuning
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import spice                                   # noqa: E402
from sunquad.spice import STDCELLS, BenchError              # noqa: E402,F401
from sunquad.waveform import WaveformError, read_wrdata      # noqa: E402

CELLS     = ("receiver", "bias_dac", "ilo", "quad_converter")

BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
FINE_PINS = [f"fine{bit}" for bit in range(7, -1, -1)]
VECTORS   = ["v(osc_ip)", "v(osc_in)", "v(v_band)", "v(v_fine)"]

# ----------------------------------------------------------------------------
# Bench values
# ----------------------------------------------------------------------------

SOURCE_CM  = 0.6       # V, forwarded-clock pins at rest
SOURCE_RES = 50.0      # ohm, each pin
CODE_EDGE  = 50e-12    # s, edge into the code inverters


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

def corner_setup(corner, folder):
    """Run folder, header, netlist and supply, from signoff or from the project."""
    return spice.corner_setup(corner, ROOT / "build" / folder / corner, CELLS)


# ----------------------------------------------------------------------------
# Code pins
# ----------------------------------------------------------------------------

def pin_levels(band, fine):
    """Logic level of every code pin, band pins first."""
    if not (0 <= band <= 31 and 0 <= fine <= 255):
        raise BenchError(f"band {band} fine {fine} is outside the codes")
    return ([(band >> (4 - k)) & 1 for k in range(5)]
            + [(fine >> (7 - k)) & 1 for k in range(8)])


def drive_level(level, vdd):
    """Inverter input for a pin level; the kit inverter gives the pin its edge."""
    return 0.0 if level else vdd


def code_sources(vdd, steps):
    """Sources ahead of the code inverters for steps of (time, band, fine).

    One step gives DC sources, which alter can reset between runs; more
    steps give PWL sources with CODE_EDGE edges.
    """
    levels = [pin_levels(band, fine) for _, band, fine in steps]
    lines = []
    for index, pin in enumerate(BAND_PINS + FINE_PINS):
        if len(steps) == 1:
            source = f"dc {drive_level(levels[0][index], vdd)}"
        else:
            points = [(0.0, drive_level(levels[0][index], vdd))]
            for (time, _, _), previous, level in zip(steps[1:], levels, levels[1:]):
                if level[index] != previous[index]:
                    points += [(time, drive_level(previous[index], vdd)),
                               (time + CODE_EDGE, drive_level(level[index], vdd))]
            source = "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"
        lines.append(f"vdrive_{pin} drive_{pin} 0 {source}")
        lines.append(f"xdrive_{pin} {pin} drive_{pin} vdd 0 sg13g2_inv_1")
    return "\n".join(lines)


def alter_codes(vdd, band, fine):
    return [f"alter vdrive_{pin} dc={drive_level(level, vdd)}"
            for pin, level in zip(BAND_PINS + FINE_PINS, pin_levels(band, fine))]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def prop_source(vdd, edge=None):
    """Drive ahead of prop's inverter: low at rest, or rising at time edge."""
    if edge is None:
        return f"vdrive_prop drive_prop 0 dc {drive_level(0, vdd)}"
    return (f"vdrive_prop drive_prop 0 pwl(0 {drive_level(0, vdd)} {edge:.6e} "
            f"{drive_level(0, vdd)} {edge + CODE_EDGE:.6e} {drive_level(1, vdd)})")


def alter_prop(vdd, level):
    return [f"alter vdrive_prop dc={drive_level(level, vdd)}"]


def circuit(title, header, netlist, vdd, steps, prop_edge=None):
    """Deck up to .control: codes through kit inverters, the blocks and their loads."""
    return f"""{title}
.include {header}
.include {netlist}
.include {STDCELLS}

* supply and code pins
vdd vdd 0 {vdd}
{code_sources(vdd, steps)}
{prop_source(vdd, prop_edge)}
xdrive_prop prop drive_prop vdd 0 sg13g2_inv_1

* forwarded-clock pins at rest, injection off
vsrc_p src_p 0 {SOURCE_CM}
vsrc_n src_n 0 {SOURCE_CM}
rsrc_p src_p in_p {SOURCE_RES:g}
rsrc_n src_n in_n {SOURCE_RES:g}
vinj inj_en 0 0

* blocks
xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias {" ".join(BAND_PINS + FINE_PINS)}
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj prop osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter

* unbalanced I stage, so the oscillator starts at once
.ic v(osc_ip)={vdd} v(osc_in)={vdd / 2}
"""


def control(lines):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "option numdgt=12",
        "option noopiter",
        f"save {' '.join(VECTORS)}",
        *lines,
        ".endc",
        ".end",
    ]) + "\n"


def transient(stop, max_step, wrdata):
    return [f"tran 5p {stop:.4e} 0 {max_step:.4e}",
            f"wrdata {wrdata} {' '.join(VECTORS)}",
            "destroy all"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_ngspice(run, name, text, outputs):
    """Run one deck in the run folder and read every waveform it must write.

    Stale outputs are removed first, so a transient that fails leaves its
    file missing and the bench stops.
    """
    for output in outputs:
        (run / output).unlink(missing_ok=True)
    (run / f"{name}.sp").write_text(text)
    result = spice.run_ngspice(run, f"{name}.sp")
    log = run / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "aborted" in result.stdout:
        raise BenchError(f"ngspice failed on {run / name}.sp, see {log}")
    waves = {}
    for output in outputs:
        try:
            waves[output] = read_wrdata(run / output)
        except WaveformError as error:
            raise BenchError(f"{name}: no waveform from its run, {error}; see {log}")
    return waves


def differential(waves):
    return waves.time, waves["v(osc_ip)"] - waves["v(osc_in)"]

# ============================================================================
# spice.py   ngspice runs, corners and deck pieces of the benches
# ============================================================================

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT         = Path(__file__).resolve().parents[1]
PDK_ROOT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT    = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
STDCELLS     = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HAND_WRITTEN = ["spice/div16.spice", "spice/div8.spice", "spice/sunquad_analog.spice"]

# ----------------------------------------------------------------------------
# Forwarded clock at the pins
# ----------------------------------------------------------------------------

PIN_SWING = 0.200      # differential peak-to-peak at the pins
SOURCE_CM = 0.6
EDGE      = 60e-12     # 20-80 % of a link driver's edge, about
PAD_LOAD  = 100e-15    # pad, ESD and package estimate on each pin
OUT_WIRE  = 50e-15


class BenchError(SystemExit, RuntimeError):
    """A bench that cannot produce its figures.

    Uncaught, it stops the bench with the message alone and exit code 1, as
    SystemExit does. Benches that report their own errors catch it as a
    RuntimeError.
    """


# ----------------------------------------------------------------------------
# Corner, netlist and run folder
# ----------------------------------------------------------------------------

def _corner_lines(corner):
    spec = importlib.util.spec_from_file_location("corner_header",
                                                  ROOT / "scripts/corner_header.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.header(corner)


def corner_header(corner, header_file=None, *, temp=None, vdd=None):
    """Model lines of a corner, with temperature or supply replaced if given.

    An explicit header file comes first, then $SIGNOFF_HEADER, then the
    corner's own lines from scripts/corner_header.py.
    """
    source = header_file or os.environ.get("SIGNOFF_HEADER")
    text = Path(source).read_text() if source else _corner_lines(corner)
    if temp is None and vdd is None:
        return text

    lines = []
    for line in text.splitlines():
        word = line.strip().lower()
        if temp is not None and word.startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and word.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("corner header sets no vdd")
    return float(match.group(1))


def netlist_include(cells):
    """Include lines for $SIGNOFF_NETLIST, else for the cells' own netlists."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if not Path(netlist).exists():
            raise BenchError(f"missing netlist {netlist} named by SIGNOFF_NETLIST")
        return f".include {netlist}\n"
    lines = []
    for cell in cells:
        path = ROOT / "build/xschem" / f"{cell}.spice"
        if not path.exists():
            raise BenchError(f"missing netlist {path}; run make build/xschem/{cell}.spice")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def leaf_netlists(cells=None, folder=None, separator=""):
    """Text of the cells' leaf netlists, or of every one in build/xschem.

    A folder given is searched before build/xschem, cell by cell.
    """
    built = ROOT / "build/xschem"
    if cells is None:
        paths = sorted(built.glob("*.spice"))
        if not paths:
            raise BenchError("no leaf netlists in build/xschem: run make netlists")
    else:
        own = Path(folder) if folder else built
        paths = [own / f"{cell}.spice" if (own / f"{cell}.spice").exists()
                 else built / f"{cell}.spice" for cell in cells]
        missing = [path for path in paths if not path.exists()]
        if missing:
            raise BenchError(f"missing netlist {missing[0]}: run make netlists")
    return separator.join(path.read_text() for path in paths)


def run_folder(run):
    """Make a run folder with the kit's .spiceinit beside its decks."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, run / ".spiceinit")
    return run


def corner_setup(corner, folder, cells=None, header_file=None, cell_folder=None):
    """Corner name, run folder, header, netlist and supply of one bench run.

    Under signoff they are the ones it names. By hand the run goes to folder,
    with the corner's model lines (or header_file) and the leaf netlists of
    cells (all of build/xschem by default) written into it.
    """
    signoff = os.environ.get("SIGNOFF_HEADER") and not header_file
    if signoff:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ.get("SIGNOFF_CORNER", corner)
    else:
        run = Path(folder)
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(corner_header(corner, header_file))
        netlist = run / "cells.spice"
        netlist.write_text(leaf_netlists(cells, cell_folder))
    for path in (header, netlist):
        if not path.exists():
            raise BenchError(f"missing {path}")
    if signoff and os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        vdd = supply_voltage(header.read_text())
    return corner, run_folder(run), header, netlist, vdd


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_ngspice(run, deck_name):
    """ngspice in batch mode on one deck of a run folder."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    return subprocess.run(["ngspice", "-b", deck_name], cwd=run, env=env,
                          capture_output=True, text=True)


def ngspice(run, deck_name, text, log_name):
    """Write and run a deck, keep its log and return its standard output."""
    (run / deck_name).write_text(text)
    result = run_ngspice(run, deck_name)
    text = result.stdout + result.stderr
    (run / log_name).write_text(text)
    if result.returncode != 0 or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice failed on {deck_name}; see {run / log_name}")
    return result.stdout


def run_deck(folder, text, bench):
    """Run text as deck.spice in folder, returning waves.txt and idut.

    The deck must print idut, the average current of the block's supply
    source, and write waves.txt. The current is returned as a positive draw.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / "deck.spice").write_text(text)
    result = run_ngspice(folder, "deck.spice")
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    current = None
    for line in result.stdout.splitlines():
        if line.strip().startswith("idut") and "=" in line:
            current = -float(line.split("=")[1].split()[0])
    if result.returncode != 0 or current is None or not (folder / "waves.txt").exists():
        raise BenchError(f"{bench}: ngspice run {folder.name} failed, see {folder}/ngspice.log")
    return np.loadtxt(folder / "waves.txt", skiprows=1), current


def included_deck(run, deck, header, cells, stimulus):
    """Copy a fixed deck into a run folder with its corner, cell and stimulus includes."""
    run = run_folder(run)
    shutil.copy(deck, run / Path(deck).name)
    (run / "corner.inc").write_text(header)
    (run / "cells.inc").write_text(netlist_include(cells))
    (run / "stimulus.inc").write_text(stimulus)
    return run


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def includes(header, netlist, extra=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    lines.append(f".include {STDCELLS}")
    return "\n".join(lines)


def code_sources(prefix, width, value, vdd):
    return "\n".join(
        f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
        for bit in range(width))


def pin_network():
    """The link's 2 x 50 ohm source resistance and the pads at the pins."""
    return "\n".join([
        "rsrc_p src_p in_p 50",
        "rsrc_n src_n in_n 50",
        f"cpad_p in_p 0 {PAD_LOAD}",
        f"cpad_n in_n 0 {PAD_LOAD}",
    ])


def oscillator_instances(prop="0"):
    """Receiver, bias DAC, ilo and converter as in the analog top."""
    return f"""xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xbias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n inj_en v_band v_fine ibias_inj {prop} osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter"""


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

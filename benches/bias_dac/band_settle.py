#!/usr/bin/env python3
# ============================================================================
# band_settle.py   Oscillator settling after band and fine code steps
# ============================================================================

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bias_common import (STDCELLS, bits, corner_header, netlist_include,  # noqa: E402
                         run_ngspice, supply_voltage)
from sunquad import settling                                              # noqa: E402
from sunquad.waveform import read_wrdata                                  # noqa: E402

# ----------------------------------------------------------------------------
# Code sequence
# ----------------------------------------------------------------------------

START_BAND  = 16
START_FINE  = 128
FIRST       = 30e-9       # oscillator running, first step
EDGE        = 50e-12      # code driver input edges
TOLERANCE   = 1e-3        # relative frequency
TAIL_CYCLES = 4           # cycles averaged for the final frequency
DRIFT_SPAN  = 20e-9       # two spans at the window's end must agree
DRIFT_MAX   = TOLERANCE / 4

# Search steps of eight, both carries and single steps of bit 0. A carry
# swings the oscillator far past its final band, because bit 4 acts at the
# chain's last stage while the lower bits travel through four stages.
# (name, band, fine, window)
STEPS = [
    ("band_eight_down", 8,  128, 400e-9),
    ("band_eight_up",   16, 128, 450e-9),
    ("band_carry_down", 15, 128, 500e-9),
    ("band_carry_up",   16, 128, 500e-9),
    ("band_one_up",     17, 128, 400e-9),
    ("band_one_down",   16, 128, 400e-9),
    ("fine_carry",      16, 127,  60e-9),
    ("fine_one",        16, 128,  60e-9),
]

DIGITS = {"step_fine_carry_pct": 4, "step_fine_one_pct": 4}


def step_times():
    times, now = [], FIRST
    for _, _, _, window in STEPS:
        times.append(now)
        now += window
    return times, now


def code_pwl(values, vdd):
    level = values[0]
    points = [(0.0, level * vdd)]
    for time, new in zip(step_times()[0], values[1:]):
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(header, vdd, workdir):
    bands = [START_BAND] + [band for _, band, _, _ in STEPS]
    fines = [START_FINE] + [fine for _, _, fine, _ in STEPS]
    sources = []
    for k in range(5):
        sources.append(f"vband{k} band{k}_drive 0 pwl({code_pwl([(b >> k) & 1 for b in bands], vdd)})\n"
                       f"xbufb{k} band{k} band{k}_drive vdd 0 sg13g2_buf_1")
    for k in range(8):
        sources.append(f"vfine{k} fine{k}_drive 0 pwl({code_pwl([(f >> k) & 1 for f in fines], vdd)})\n"
                       f"xbuff{k} fine{k} fine{k}_drive vdd 0 sg13g2_buf_1")
    codes = " ".join(f"band{k}" for k in range(4, -1, -1)) + " " + \
        " ".join(f"fine{k}" for k in range(7, -1, -1))
    stop = step_times()[1]
    return f"""* oscillator settling after band and fine code steps
{header}
{netlist_include(("bias_dac", "ilo"))}
.include {STDCELLS}
vdd vdd 0 {vdd}
{chr(10).join(sources)}
xbias {codes} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n 0 v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo

* receiver side and loads
vrxcm rx_cm 0 0.8
rrxp rx_cm rx_p 1k
rrxn rx_cm rx_n 1k
vrx ibias_rx rx_diode 0
xdrx rx_diode rx_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
cip osc_ip 0 15f
cin osc_in 0 15f
cqp osc_qp 0 15f
cqn osc_qn 0 15f

.ic v(osc_ip)={vdd} v(osc_in)={vdd / 2}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4e} 0 10p
wrdata {workdir}/band_settle.txt v(osc_ip) v(osc_in) v(v_band) v(v_fine)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def drift(ends, freqs, stop):
    """Relative change between the mean frequencies of the last two spans."""
    last = (ends > stop - DRIFT_SPAN) & (ends <= stop)
    before = (ends > stop - 2 * DRIFT_SPAN) & (ends <= stop - DRIFT_SPAN)
    if not last.any() or not before.any():
        raise settling.MeasurementError(f"no cycles in the drift spans before {stop:g} s")
    return float(np.mean(freqs[last]) / np.mean(freqs[before]) - 1.0)


def analyse(waves):
    ends, freqs = settling.cycle_frequencies(waves.time, waves["v(osc_ip)"] - waves["v(osc_in)"])
    times, stop = step_times()
    figures = {}
    previous = None
    bounds = times[1:] + [stop]
    for (name, _, _, _), start, end in zip(STEPS, times, bounds):
        settled, final = settling.frequency_settling(ends, freqs, start, end, TOLERANCE,
                                                     TAIL_CYCLES)

        # A slow tail inside the window would pass for settled
        moving = drift(ends, freqs, end)
        if abs(moving) > DRIFT_MAX:
            raise settling.MeasurementError(
                f"{name}: frequency drifts {100 * moving:+.3f} % over the last "
                f"{1e9 * DRIFT_SPAN:g} ns of its window")

        figures[f"settle_{name}_ns"] = 1e9 * settled
        if previous is not None:
            figures[f"step_{name}_pct"] = 100.0 * (final / previous - 1.0)
        figures[f"f_{name}_ghz"] = 1e-9 * final
        previous = final
    figures["settle_band_max_ns"] = max(value for key, value in figures.items()
                                        if key.startswith("settle_band_"))
    figures["settle_fine_max_ns"] = max(figures["settle_fine_carry_ns"], figures["settle_fine_one_ns"])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--workdir")
    args = parser.parse_args()

    workdir = Path(args.workdir or f"build/benches/bias_dac/band_settle/{args.corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(args.corner, args.header)
    vdd = supply_voltage(header)
    data_file = workdir / "band_settle.txt"
    if data_file.exists():
        data_file.unlink()
    run_ngspice(deck(header, vdd, workdir), workdir, f"band_settle_{args.corner}")
    if not data_file.exists():
        raise SystemExit("band_settle: no waveform written")
    try:
        figures = analyse(read_wrdata(data_file))
    except settling.MeasurementError as error:
        raise SystemExit(f"band_settle: {error}")
    for name, value in figures.items():
        digits = DIGITS.get(name, 5 if name.startswith("f_") else 2)
        print(f"{name} = {value:.{digits}f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# bias_dac_dc.py   Code sweep of bias_dac at one corner
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bias_common import (BIAS_LOADS, tail_loads, corner_header, netlist_include,  # noqa: E402
                         run_ngspice, supply_voltage)
from sunquad import measure                                                        # noqa: E402

BAND_SWEEP_FINE = (0, 128, 255)
FINE_SWEEP_BANDS = (0, 16, 31)
FULL_FINE_BAND = 16
CARRY_WINDOWS = [(0, 1)] + [(32 * k - 1, 32 * k) for k in range(1, 8)] + [(254, 255)]
CODE_SOURCES = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]


def bit_source(pin, control, weight, vdd):
    # Code bits decoded from one swept control voltage, so each sweep is one dc analysis.
    return (f"b{pin} {pin} 0 V = {vdd} * (floor((V({control}) + 0.5) / {weight}) "
            f"- 2 * floor((V({control}) + 0.5) / {2 * weight}))")


def deck(header, vdd, workdir):
    sources = [bit_source(f"band{k}", "band_code", 2 ** k, vdd) for k in range(4, -1, -1)]
    sources += [bit_source(f"fine{k}", "fine_code", 2 ** k, vdd) for k in range(7, -1, -1)]
    probes = "v(v_band) v(v_fine) v(xdut.chain5) i(vdd) i(vrx) i(vinj)"
    steps = []
    for fine in BAND_SWEEP_FINE:
        steps += [f"alter vfinecode dc = {fine}", "dc vbandcode 0 31 1",
                  f"wrdata {workdir}/band_f{fine}.txt {probes}", "destroy all"]
    # every fine code at one band, the 32-code carries and the ends at the others
    for band in FINE_SWEEP_BANDS:
        steps.append(f"alter vbandcode dc = {band}")
        windows = [(0, 255)] if band == FULL_FINE_BAND else CARRY_WINDOWS
        for index, (low, high) in enumerate(windows):
            steps += [f"dc vfinecode {low} {high} 1",
                      f"wrdata {workdir}/fine_b{band}_{index}.txt {probes}", "destroy all"]
    return f"""* bias_dac code sweep
{header}
{netlist_include()}
vdd vdd 0 {vdd}
vbandcode band_code 0 0
vfinecode fine_code 0 0
{chr(10).join(sources)}
xdut {' '.join(CODE_SOURCES)} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
{tail_loads()}
{BIAS_LOADS}
.option reltol=1e-5
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def load(workdir):
    table = {}
    for fine in BAND_SWEEP_FINE:
        for row in np.atleast_2d(np.loadtxt(workdir / f"band_f{fine}.txt")):
            table[(int(round(row[0])), fine)] = list(row[1::2])
    for band in FINE_SWEEP_BANDS:
        windows = [(0, 255)] if band == FULL_FINE_BAND else CARRY_WINDOWS
        for index in range(len(windows)):
            for row in np.atleast_2d(np.loadtxt(workdir / f"fine_b{band}_{index}.txt")):
                table[(band, int(round(row[0])))] = list(row[1::2])
    swept = {(band, fine) for band in range(32) for fine in BAND_SWEEP_FINE}
    for band in FINE_SWEEP_BANDS:
        windows = [(0, 255)] if band == FULL_FINE_BAND else CARRY_WINDOWS
        swept |= {(band, fine) for low, high in windows for fine in range(low, high + 1)}
    expected = len(swept)
    if len(table) != expected:
        raise SystemExit(f"bias_dac_dc: {len(table)} operating points of {expected} ran")
    return table


def report(table, vdd):
    results = {}
    for band in (0, 16, 31):
        results[f"v_band_b{band}"] = table[(band, 0)][0]
        results[f"v_fine_b{band}_f0"] = table[(band, 0)][1]
        results[f"v_fine_b{band}_f255"] = table[(band, 255)][1]
        results[f"chain5_b{band}"] = table[(band, 0)][2]

    # fine steps against the mean step, over every adjacent pair that was swept
    for band in FINE_SWEEP_BANDS:
        first, last = table[(band, 0)][1], table[(band, 255)][1]
        codes = [fine for fine in range(256) if (band, fine) in table]
        steps = measure.code_steps(codes, [table[(band, fine)][1] for fine in codes])
        results[f"fine_span_b{band}"] = last - first
        results[f"fine_dnl_min_b{band}"] = float(steps.min())
        results[f"fine_dnl_max_b{band}"] = float(steps.max())
        moves = [abs(table[(band, fine)][0] - table[(band, 255)][0])
                 for fine in range(256) if (band, fine) in table]
        results[f"v_band_fine_coupling_b{band}"] = max(moves)

    supply = [-row[3] for row in table.values()]
    results["idd_max_ua"] = 1e6 * max(supply)
    results["power_max_mw"] = 1e3 * vdd * max(supply)
    results["ibias_rx_ua"] = 1e6 * table[(16, 128)][4]
    results["ibias_inj_ua"] = 1e6 * table[(16, 128)][5]
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/benches/bias_dac")
    parser.add_argument("--table", help="write every operating point to this file")
    args = parser.parse_args()

    header = corner_header(args.corner)
    vdd = supply_voltage(header)
    workdir = Path(args.workdir).resolve()
    for pattern in ("band_f*.txt", "fine_b*.txt"):
        for name in workdir.glob(pattern) if workdir.exists() else []:
            name.unlink()
    run_ngspice(deck(header, vdd, workdir), workdir, f"bias_dac_dc_{args.corner}")
    table = load(workdir)
    if args.table:
        with open(args.table, "w") as out:
            out.write("band fine v_band v_fine chain5\n")
            for (band, fine), row in sorted(table.items()):
                out.write(f"{band} {fine} {row[0]:.6f} {row[1]:.6f} {row[2]:.6f}\n")
    for name, value in report(table, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

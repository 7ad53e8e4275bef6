#!/usr/bin/env python3
# ============================================================================
# bias_dac_settle.py   Start-up and fine-code settling of bias_dac
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias_common import (BIAS_LOADS, STDCELLS, TAIL_LOADS, bits, corner_header,  # noqa: E402
                         netlist_include, run_ngspice, supply_voltage)

RAMP_END  = 100e-9      # supply ramp, 0 to vdd
FIRST     = 1.5e-6      # first code step
WINDOW    = 100e-9      # time between code steps
EDGE      = 50e-12      # buffer input edges
BAND      = 16
START     = 128
SEQUENCE  = [127, 128, 129, 0, 255, 128]
MAX_STEP  = 100e-12


def step_times():
    return [FIRST + k * WINDOW for k in range(len(SEQUENCE))]


def fine_pwl(bit, vdd):
    level = (START >> bit) & 1
    points = [(0.0, level * vdd)]
    for time, code in zip(step_times(), SEQUENCE):
        new = (code >> bit) & 1
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(header, vdd, workdir):
    band_sources = "\n".join(f"vband{k} band{k} 0 {bit * vdd}"
                             for k, bit in zip(range(4, -1, -1), bits(BAND, 5)))
    fine_sources = "\n".join(
        f"vfine{k} fine{k}_drive 0 pwl({fine_pwl(k, vdd)})\n"
        f"xbuf{k} fine{k} fine{k}_drive vdd 0 sg13g2_buf_1" for k in range(8))
    stop = step_times()[-1] + WINDOW
    codes = " ".join(f"band{k}" for k in range(4, -1, -1)) + " " + \
        " ".join(f"fine{k}" for k in range(7, -1, -1))
    return f"""* bias_dac start-up and fine-code settling
{header}
{netlist_include()}
.include {STDCELLS}
vdd vdd 0 pwl(0 0 {RAMP_END} {vdd})
{band_sources}
{fine_sources}
xdut {codes} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
{TAIL_LOADS}
{BIAS_LOADS}
.option method=trap
.control
set num_threads=1
tran 10p {stop} 0 {MAX_STEP}
wrdata {workdir}/settle.txt v(v_fine) v(v_band) i(vrx) i(vinj)
.endc
.end
"""


def settle_time(time, value, start, stop, tolerance):
    window = (time >= start) & (time < stop)
    t, v = time[window], value[window]
    final = v[-1]
    outside = np.where(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0, final
    return t[outside[-1]] - start, final


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/benches/bias_dac")
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve()
    header = corner_header(args.corner)
    vdd = supply_voltage(header)
    data_file = workdir / "settle.txt"
    if data_file.exists():
        data_file.unlink()
    run_ngspice(deck(header, vdd, workdir), workdir, f"bias_dac_settle_{args.corner}")
    if not data_file.exists():
        raise SystemExit("bias_dac_settle: no waveform written")
    data = np.loadtxt(data_file)
    time, v_fine, v_band, i_rx = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    times = step_times()
    finals = {}
    for time_step, code in zip(times, SEQUENCE):
        window = (time >= time_step + WINDOW - 5e-9) & (time < time_step + WINDOW)
        finals[code] = v_fine[window].mean()
    lsb = (finals[255] - finals[0]) / 255
    if not lsb > 0:
        raise SystemExit("bias_dac_settle: fine span is not positive")

    # start-up: bias current within 5 % and v_fine within half an LSB of their values before the first step
    before = (time > FIRST - 20e-9) & (time < FIRST)
    i_final, v_final = i_rx[before].mean(), v_fine[before].mean()
    if i_final < 10e-6:
        raise SystemExit("bias_dac_settle: reference did not start")
    bad = np.where((np.abs(i_rx - i_final) > 0.05 * i_final) & (time < FIRST))[0]
    bad_v = np.where((np.abs(v_fine - v_final) > lsb / 2) & (time < FIRST))[0]
    start_up = max(time[bad[-1]] if len(bad) else 0.0, time[bad_v[-1]] if len(bad_v) else 0.0)

    print(f"startup_ns = {1e9 * start_up:.1f}")
    print(f"fine_lsb_mv = {1e3 * lsb:.4f}")
    previous = START
    worst = 0.0
    band_ref = v_band[before].mean()
    band_disturb = 0.0
    for time_step, code in zip(times, SEQUENCE):
        settle, _ = settle_time(time, v_fine, time_step, time_step + WINDOW, lsb / 2)
        print(f"settle_{previous}_{code}_ns = {1e9 * settle:.2f}")
        worst = max(worst, settle)
        window = (time >= time_step) & (time < time_step + WINDOW)
        band_disturb = max(band_disturb, np.abs(v_band[window] - band_ref).max())
        previous = code
    print(f"settle_max_ns = {1e9 * worst:.2f}")
    print(f"v_band_disturb_mv = {1e3 * band_disturb:.3f}")
    print(f"ibias_rx_ua = {1e6 * i_final:.2f}")


if __name__ == "__main__":
    main()

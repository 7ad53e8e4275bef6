#!/usr/bin/env python3
# ============================================================================
# bias_dac_settle.py   Start-up and fine-code settling of bias_dac
# ============================================================================

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bias_common import (BIAS_LOADS, STDCELLS, tail_loads, bits, corner_header,  # noqa: E402
                         netlist_include, run_ngspice, supply_voltage)
from sunquad import measure                                                       # noqa: E402
from sunquad.waveform import read_wrdata                                          # noqa: E402

RAMP_END  = 100e-9      # supply ramp, 0 to vdd
FIRST     = 1.5e-6      # first code step
WINDOW    = 100e-9      # time between code steps
EDGE      = 50e-12      # buffer input edges
BAND      = 16
START     = 128
SEQUENCE  = [127, 128, 129, 0, 255, 128]
MAX_STEP  = 100e-12

DIGITS = {"startup_ns": 1, "fine_lsb_mv": 4, "v_band_disturb_mv": 3}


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
{tail_loads()}
{BIAS_LOADS}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 {MAX_STEP}
wrdata {workdir}/settle.txt v(v_fine) v(v_band) i(vrx) i(vinj)
.endc
.end
"""


def analyse(waves):
    time, v_fine, v_band, i_rx = (waves.time, waves["v(v_fine)"], waves["v(v_band)"],
                                  waves["i(vrx)"])
    times = step_times()
    finals = {code: measure.window_mean(time, v_fine, start=step + WINDOW - 5e-9,
                                        stop=step + WINDOW)
              for step, code in zip(times, SEQUENCE)}
    lsb = (finals[255] - finals[0]) / 255
    if not lsb > 0:
        raise SystemExit("bias_dac_settle: fine span is not positive")

    # start-up: bias current within 5 % and v_fine within half an LSB of their values before the first step
    i_final = measure.window_mean(time, i_rx, start=FIRST - 20e-9, stop=FIRST)
    v_final = measure.window_mean(time, v_fine, start=FIRST - 20e-9, stop=FIRST)
    if i_final < 10e-6:
        raise SystemExit("bias_dac_settle: reference did not start")
    start_up = max(
        measure.settling_time(time, i_rx, 0.05 * i_final, stop=FIRST, final=i_final).time,
        measure.settling_time(time, v_fine, lsb / 2, stop=FIRST, final=v_final).time)

    figures = {"startup_ns": 1e9 * start_up, "fine_lsb_mv": 1e3 * lsb}
    band_ref = measure.window_mean(time, v_band, start=FIRST - 20e-9, stop=FIRST)
    previous = START
    worst = 0.0
    band_disturb = 0.0
    for step, code in zip(times, SEQUENCE):
        settle = measure.settling_time(time, v_fine, lsb / 2, start=step,
                                       stop=step + WINDOW).time
        figures[f"settle_{previous}_{code}_ns"] = 1e9 * settle
        worst = max(worst, settle)
        band_disturb = max(band_disturb, measure.peak_departure(
            time, v_band, band_ref, start=step, stop=step + WINDOW))
        previous = code
    figures["settle_max_ns"] = 1e9 * worst
    figures["v_band_disturb_mv"] = 1e3 * band_disturb
    figures["ibias_rx_ua"] = 1e6 * i_final
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--workdir")
    args = parser.parse_args()

    workdir = Path(args.workdir or f"build/benches/bias_dac/settle/{args.corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(args.corner, args.header)
    vdd = supply_voltage(header)
    data_file = workdir / "settle.txt"
    if data_file.exists():
        data_file.unlink()
    run_ngspice(deck(header, vdd, workdir), workdir, f"bias_dac_settle_{args.corner}")
    if not data_file.exists():
        raise SystemExit("bias_dac_settle: no waveform written")
    figures = analyse(read_wrdata(data_file))
    for name, value in figures.items():
        print(f"{name} = {value:.{DIGITS.get(name, 2)}f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# bias_dac_ilo.py   Free-running ilo frequency set by bias_dac codes
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bias_common import (bits, corner_header, netlist_include, run_ngspice,  # noqa: E402
                         supply_voltage)
from sunquad import measure                                                  # noqa: E402
from sunquad.waveform import read_wrdata                                     # noqa: E402

BANDS = (0, 16, 31)
FINES = (0, 128, 255)
CODE_PINS = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]
STOP = 40e-9
STEP = 5e-12
SETTLE = 12e-9


def deck(header, vdd, points, workdir):
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in CODE_PINS)
    steps = []
    for band, fine in points:
        for pin, level in zip(CODE_PINS, bits(band, 5) + bits(fine, 8)):
            steps.append(f"alter v{pin} dc = {level * vdd}")
        steps.append(f"tran {STEP} {STOP}")
        steps.append(f"wrdata {workdir}/osc_{band}_{fine}.txt v(osc_ip) v(osc_in) v(v_band) v(v_fine)")
        steps.append("destroy all")
    return f"""* bias_dac driving the ilo, injection off
{header}
{netlist_include(("bias_dac", "ilo"))}
vdd vdd 0 {vdd}
{sources}
xbias {' '.join(CODE_PINS)} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
xilo rx_p rx_n 0 v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo
vrxcm rx_cm 0 0.8
rrxp rx_cm rx_p 1k
rrxn rx_cm rx_n 1k
vrx ibias_rx rx_diode 0
xdrx rx_diode rx_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1
cip osc_ip 0 15f
cin osc_in 0 15f
cqp osc_qp 0 15f
cqn osc_qn 0 15f
.ic v(osc_ip)={vdd} v(osc_in)={vdd/2}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def frequency(path):
    """Mean frequency of the I output after SETTLE, and the final tuning voltages."""
    waves = read_wrdata(path)
    time = waves.time
    difference = waves["v(osc_ip)"] - waves["v(osc_in)"]
    rising = measure.crossings(time, difference, 0.0, "rising", start=SETTLE)
    if len(rising) < 4:
        raise SystemExit(f"bias_dac_ilo: {path.name} shows no steady oscillation, "
                         f"{len(rising)} rising crossings after {SETTLE:g} s")
    return (measure.frequency(time, difference, 0.0, start=SETTLE),
            float(waves["v(v_band)"][-1]), float(waves["v(v_fine)"][-1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--bands", help="comma-separated band codes")
    parser.add_argument("--fines", help="comma-separated fine codes, 0 and 255 among them")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--workdir", default="build/benches/bias_dac")
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(args.corner, args.header, temp=args.temp)
    vdd = supply_voltage(header)
    bands = tuple(int(b) for b in args.bands.split(",")) if args.bands else BANDS
    fines = tuple(int(f) for f in args.fines.split(",")) if args.fines else FINES
    if 0 not in fines or 255 not in fines:
        raise SystemExit("bias_dac_ilo: the fine codes must include 0 and 255")
    points = [(band, fine) for band in bands for fine in fines]
    for path in workdir.glob("osc_*.txt"):
        path.unlink()
    run_ngspice(deck(header, vdd, points, workdir), workdir, f"bias_dac_ilo_{args.corner}")

    result = {}
    for band, fine in points:
        f, v_band, v_fine = frequency(workdir / f"osc_{band}_{fine}.txt")
        result[(band, fine)] = f
        print(f"f_b{band}_f{fine}_ghz = {f / 1e9:.5f}")
        print(f"v_band_b{band}_f{fine} = {v_band:.4f}")
        print(f"v_fine_b{band}_f{fine} = {v_fine:.4f}")
    for band in bands:
        if 128 in fines:
            low = (result[(band, 128)] - result[(band, 0)]) / result[(band, 128)] / 128
            high = (result[(band, 255)] - result[(band, 128)]) / result[(band, 128)] / 127
            print(f"fine_step_b{band}_low_pct = {100 * low:.4f}")
            print(f"fine_step_b{band}_high_pct = {100 * high:.4f}")
        span = (result[(band, 255)] - result[(band, 0)]) / result[(band, 0)]
        print(f"fine_range_b{band}_pct = {100 * span:.3f}")
    low_band, high_band = min(bands), max(bands)
    if high_band > low_band:
        ratio = (result[(high_band, 0)] / result[(low_band, 0)]) ** (1 / (high_band - low_band))
        print(f"band_step_mean_pct = {100 * (ratio - 1):.3f}")
    print(f"f_low_ghz = {result[(low_band, 0)] / 1e9:.5f}")
    print(f"f_high_ghz = {result[(high_band, 255)] / 1e9:.5f}")


if __name__ == "__main__":
    main()

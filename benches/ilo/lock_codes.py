#!/usr/bin/env python3
# ============================================================================
# lock_codes.py   ilo lock at a code, injector fed by bias_dac
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ilo_common as ilo  # noqa: E402

FREE_STOP    = 40e-9    # s
FREE_START   = 15e-9    # s
LOCK_STOP    = 140e-9   # s
HOLD_CYCLES  = 40       # reference cycles held at the end
PHASE_WINDOW = 5.0      # deg of the output period
CODE_PINS    = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]


def bits(value, width):
    return [(value >> (width - 1 - k)) & 1 for k in range(width)]


def deck(header, band, fine, *, reference_hz, stop, wrdata, vectors):
    vdd = ilo.supply_voltage(header)
    codes = "\n".join(f"v{pin} {pin} 0 {level * vdd}"
                      for pin, level in zip(CODE_PINS, bits(band, 5) + bits(fine, 8)))
    loads = "\n".join(f"cconv_{name} {name} 0 {ilo.CONVERTER_CAP:g}\n"
                      f"cwire_{name} {name} 0 {ilo.WIRE_CAP:g}" for name in ilo.OUTPUTS)
    enable = vdd if reference_hz else 0
    return f"""* ilo lock at band {band}, fine {fine}
{header}
{ilo.netlist_include(("bias_dac", "ilo"))}
.option method=trap

* supply and codes
vsupply vdd_ilo 0 {vdd}
vbias vdd 0 {vdd}
{codes}
venable inj_en 0 {enable}
xbias {' '.join(CODE_PINS)} v_band v_fine ibias_rx ibias_inj vdd 0 bias_dac
vrxbias ibias_rx rx_diode 0
xdrx rx_diode rx_diode 0 0 sg13_lv_nmos w=8u l=0.4u ng=4 m=1

* receiver outputs
{ilo.rx_sources(reference_hz)}
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd_ilo 0 ilo
{loads}

.ic v(osc_ip)={vdd} v(osc_in)={vdd - 0.5}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(vectors)}
tran {ilo.TIME_STEP:g} {stop:g}
wrdata {wrdata} {" ".join(vectors)}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="ilo lock at a band and fine code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--detuning-pct", default="-2,2",
                        help="comma-separated offsets of the reference from twice the "
                             "free-running frequency, in percent")
    parser.add_argument("--workdir", default="build/benches/ilo/lock_codes")
    args = parser.parse_args()

    header = ilo.corner_header(args.corner, args.header)
    outputs = ["v(osc_ip)", "v(osc_in)", "v(osc_qp)", "v(osc_qn)", "i(vsupply)"]
    text = deck(header, args.band, args.fine, reference_hz=None, stop=FREE_STOP,
                wrdata="free.txt", vectors=outputs)
    waves = ilo.run(text, args.workdir, "free")
    free = ilo.oscillation(waves, FREE_START)
    print(f"f_free_ghz = {free['f_ghz']:.6g}")
    print(f"ilo_power_mw = {free['supply_ma'] * ilo.supply_voltage(header):.4g}")

    for detuning in (float(d) for d in args.detuning_pct.split(",")):
        reference = 2e9 * free["f_ghz"] * (1 + detuning / 100)
        text = deck(header, args.band, args.fine, reference_hz=reference, stop=LOCK_STOP,
                    wrdata="lock.txt", vectors=outputs + ["v(src_p)", "v(src_n)"])
        waves = ilo.run(text, args.workdir, "lock")
        t = waves.time
        lock = ilo.measure.injection_lock(
            t, waves["v(osc_ip)"] - waves["v(osc_in)"], waves["v(src_p)"] - waves["v(src_n)"],
            0.0, reference, hold_cycles=HOLD_CYCLES, settled=t[-1] - 20e-9,
            window=PHASE_WINDOW, tolerance=2e-4)
        tag = f"{'up' if detuning > 0 else 'down'}_{abs(detuning):g}".replace(".", "p")
        print(f"locked_{tag} = {1.0 if lock.locked else 0.0:g}")
        print(f"held_{tag} = {lock.held_cycles:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# injection_lock.py   ilo lock to a second-harmonic reference
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ilo_common as ilo  # noqa: E402

FREE_STOP    = 40e-9    # s
FREE_START   = 15e-9    # s
LOCK_STOP    = 120e-9   # s
HOLD_CYCLES  = 40       # reference cycles that must sit inside the window
PHASE_WINDOW = 5.0      # deg of the output period
FREQ_TOLERANCE = 2e-4   # relative, output against half the reference


def free_running(header, args):
    text = ilo.deck(header, v_band=args.v_band, v_fine=args.v_fine, inj_en=False,
                    stop=FREE_STOP, wrdata="free.txt")
    waves = ilo.run(text, args.workdir, "free")
    return ilo.oscillation(waves, FREE_START)["f_ghz"]


def injected(header, args, reference_hz):
    vectors = ["v(osc_ip)", "v(osc_in)", "v(osc_qp)", "v(osc_qn)", "i(vsupply)",
               "v(src_p)", "v(src_n)", "v(rx_p)", "v(rx_n)"]
    text = ilo.deck(header, v_band=args.v_band, v_fine=args.v_fine, inj_en=True,
                    reference_hz=reference_hz, stop=LOCK_STOP, wrdata="lock.txt",
                    vectors=vectors)
    return lock_figures(ilo.run(text, args.workdir, "lock"), reference_hz)


def lock_figures(waves, reference_hz):
    t = waves.time
    v_i = waves["v(osc_ip)"] - waves["v(osc_in)"]
    v_ref = waves["v(src_p)"] - waves["v(src_n)"]

    settled = t[-1] - 20e-9
    lock = ilo.measure.injection_lock(t, v_i, v_ref, 0.0, reference_hz,
                                      hold_cycles=HOLD_CYCLES, settled=settled,
                                      window=PHASE_WINDOW, tolerance=FREQ_TOLERANCE)
    figures = ilo.oscillation(waves, settled)
    return {
        "locked":          1.0 if lock.locked else 0.0,
        "held_cycles":     float(lock.held_cycles),
        "phase_drift_deg": lock.drift,
        "f_out_ghz":       lock.frequency / 1e9,
        "iq_lag_deg":      figures["iq_lag_deg"],
        "rx_swing_v":      ilo.measure.differential_swing(t, waves["v(rx_p)"], waves["v(rx_n)"],
                                                          start=settled),
        "supply_ma":       figures["supply_ma"],
    }

def main():
    parser = argparse.ArgumentParser(description="ilo lock to a second-harmonic reference")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--v-band", type=float, default=0.37)
    parser.add_argument("--v-fine", type=float, default=0.35)
    parser.add_argument("--reference-ghz", type=float,
                        help="forwarded clock; by default twice the free-running frequency")
    parser.add_argument("--detuning-pct", default="0",
                        help="comma-separated offsets of the reference from twice the "
                             "free-running frequency, in percent")
    parser.add_argument("--workdir", default="build/benches/ilo/injection_lock")
    args = parser.parse_args()

    header = ilo.corner_header(args.corner, args.header)
    f_free = free_running(header, args)
    print(f"f_free_ghz = {f_free:.6g}")

    if args.reference_ghz:
        references = [args.reference_ghz * 1e9]
    else:
        references = [2e9 * f_free * (1 + float(d) / 100) for d in args.detuning_pct.split(",")]

    results = []
    for reference in references:
        detuning = 100.0 * (reference / (2e9 * f_free) - 1.0)
        figures = injected(header, args, reference)
        print(f"# reference {reference / 1e9:.5f} GHz, detuning {detuning:+.3f} %", flush=True)
        figures["reference_ghz"] = reference / 1e9
        figures["detuning_pct"] = detuning
        ilo.print_figures(figures)
        results.append((detuning, figures["locked"]))

    # lock range edges, walking outwards until the first run that slips
    if len(results) > 1:
        for name, side in (("lock_up_pct", 1), ("lock_down_pct", -1)):
            edge = 0.0
            for detuning, locked in sorted((r for r in results if r[0] * side > 0),
                                           key=lambda r: abs(r[0])):
                if not locked:
                    break
                edge = detuning
            print(f"{name} = {edge:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

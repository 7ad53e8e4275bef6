#!/usr/bin/env python3
# ============================================================================
# crossings.py   Receiver into the injector at the corner crossings
# ============================================================================
"""Receiver gain into the injector and ref_cmos with injection off at one crossing.

The ilo runs at the reset codes (band 16, fine 128), since the receiver's
load does not depend on the lock. Outside CI; one crossing per call.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection                                          # noqa: E402
from benches.bench_common import corner_header           # noqa: E402
from benches.loop import loop                             # noqa: E402
from sunquad import measure                               # noqa: E402
from sunquad.waveform import WaveformError                # noqa: E402

# ----------------------------------------------------------------------------
# Crossings: transistor corner, passives, supply and temperature
# ----------------------------------------------------------------------------

CROSSINGS = {
    "ss_cold":     ("ss", "wcs", 1.14, -40),
    "ff_hot_low":  ("ff", "bcs", 1.14, 125),
    "ff_res_wcs":  ("ff", "wcs", 1.26, -40),
    "ss_res_bcs":  ("ss", "bcs", 1.14, 125),
}
FORWARDED = (1.2e9, 0.8e9)
GAIN_MIN  = 3.0


def crossing_header(name):
    mos, passives, vdd, temp = CROSSINGS[name]
    text = corner_header(mos, temp=temp, vdd=vdd)
    text, count = re.subn(r"\b(res|cap)_(typ|wcs|bcs)\b", rf"\1_{passives}", text)
    if count != 2:
        raise injection.BenchError(f"{name}: {count} resistor and capacitor lines in the "
                                   f"corner header, 2 expected")
    return f"* crossing {name}\n{text}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    args = parser.parse_args()

    run = ROOT / "build" / "injection" / f"crossing_{args.crossing}"
    run.mkdir(parents=True, exist_ok=True)
    header_file = run / "model_lines.spice"
    header_file.write_text(crossing_header(args.crossing))
    setup = argparse.Namespace(corner=CROSSINGS[args.crossing][0], header=str(header_file),
                               name=f"crossing_{args.crossing}", cells=None)
    _, run, header, netlist, vdd = injection.corner_setup(setup)

    failures = []
    for f_ref in FORWARDED:
        tag = f"{f_ref / 1e9:.1f}".replace(".", "p")
        chain = injection.Chain((run, header, netlist, vdd), 16, f_ref, f"receiver_{tag}",
                                extra="v(rx_p) v(rx_n) v(ref_cmos)")
        injecting = chain.run(injection.Setting(128, True),
                              round(injection.START * f_ref) + 24).waves
        free = chain.run(injection.Setting(128, False), 24).waves

        window = dict(start=injecting.time[-1] - 24 / f_ref, stop=injecting.time[-1])
        pins = measure.phasor(injecting.time, injecting["v(in_p)"] - injecting["v(in_n)"],
                              f_ref, **window)
        rx = measure.phasor(injecting.time, injecting["v(rx_p)"] - injecting["v(rx_n)"],
                            f_ref, **window)
        swing = measure.differential_swing(injecting.time, injecting["v(in_p)"],
                                           injecting["v(in_n)"], start=injection.START)
        cycles = len(measure.crossings(free.time, free["v(in_p)"] - free["v(in_n)"], 0.0,
                                       "rising"))
        edges = len(measure.crossings(free.time, free["v(ref_cmos)"], vdd / 2, "rising"))
        gain = abs(rx) / abs(pins)
        print(f"pin_amplitude_mv_{tag} = {swing * 1e3:.1f}")
        print(f"rx_gain_{tag} = {gain:.3f}")
        print(f"ref_cycles_off_{tag} = {cycles}")
        print(f"ref_edges_off_{tag} = {edges}", flush=True)
        if f_ref == max(FORWARDED) and gain < GAIN_MIN:
            failures.append(f"rx_gain_{tag}")
        if edges != cycles:
            failures.append(f"ref_edges_off_{tag}")

    if failures:
        print(f"crossing {args.crossing}: missed {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (injection.BenchError, loop.BenchError, measure.MeasurementError,
            WaveformError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)

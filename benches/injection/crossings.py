#!/usr/bin/env python3
# ============================================================================
# crossings.py   Receiver into the injector at the corner crossings
# ============================================================================
"""Receiver gain into the injector and ref_cmos with injection off at one crossing.

The crossings are those of benches/crossings/crossings.py. The ilo runs at
the reset codes (band 16, fine 128), since the receiver's load does not
depend on the lock. Outside CI; one crossing per call.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection                                                    # noqa: E402
from benches.crossings.crossings import CROSSINGS, crossing_header  # noqa: E402
from sunquad import measure                                         # noqa: E402
from sunquad.waveform import WaveformError                          # noqa: E402

FORWARDED = (1.2e9, 0.8e9)
GAIN_MIN  = 3.0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    args = parser.parse_args()

    run = ROOT / "build" / "injection" / f"crossing_{args.crossing}"
    run.mkdir(parents=True, exist_ok=True)
    base, changes = CROSSINGS[args.crossing]
    header_file = run / "model_lines.spice"
    header_file.write_text(f"* crossing {args.crossing}\n{crossing_header(base, changes)}")
    setup = argparse.Namespace(corner=base, header=str(header_file),
                               name=f"crossing_{args.crossing}", cells=None)
    _, run, header, netlist, vdd = injection.bench_setup(setup)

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
        rx_cm = measure.window_mean(injecting.time,
                                    (injecting["v(rx_p)"] + injecting["v(rx_n)"]) / 2, **window)
        print(f"pin_amplitude_mv_{tag} = {swing * 1e3:.1f}")
        print(f"rx_gain_{tag} = {gain:.3f}")
        print(f"rx_common_mode_v_{tag} = {rx_cm:.3f}")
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
    except (injection.BenchError, measure.MeasurementError,
            WaveformError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)

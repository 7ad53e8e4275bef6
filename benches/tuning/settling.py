#!/usr/bin/env python3
# ============================================================================
# settling.py   Oscillator settling after band and fine code writes
# ============================================================================

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning_deck as deck                     # noqa: E402
from tuning_deck import BenchError             # noqa: E402
from sunquad import tuning                     # noqa: E402
from sunquad.measure import MeasurementError   # noqa: E402

# ----------------------------------------------------------------------------
# Writes: each run starts at its own operating point
# ----------------------------------------------------------------------------

# (time, band, fine, name); the first entry is the start
FINE_WRITES = [
    (0.0,    15, 127, "start"),
    (30e-9,  15, 128, "fine_carry"),
    (70e-9,  15, 129, "fine_step"),
]
FINE_STOP     = 110e-9
FINE_MAX_STEP = 20e-12     # s, 50 steps a cycle at 1 GHz

# A band write reaches v_band only after rippling down the band chain, and the
# 15 to 16 carry first swings the oscillator nearly twice as high, so each band
# write gets a window of 500 ns.
BAND_WRITES = [
    (0.0,    15, 128, "start"),
    (30e-9,  16, 128, "band_carry"),
    (530e-9, 17, 128, "band_step"),
]
BAND_STOP     = 1030e-9
BAND_MAX_STEP = 20e-12     # s, 50 steps a cycle at 1 GHz

TOLERANCE = 1e-3           # of the final frequency


def settle_times(run, header, netlist, vdd, name, writes, stop, max_step):
    """Settling time and final frequency after every write of one run."""
    text = deck.circuit(f"* settling after {name} code writes", header, netlist, vdd,
                        [write[:3] for write in writes])

    # ngspice lands on the stop time with sub-femtosecond steps, which 12
    # digits write as equal times
    text += deck.control(["option numdgt=15", *deck.transient(stop, max_step, f"{name}.txt")])
    waves = deck.run_ngspice(run, name, text, [f"{name}.txt"])[f"{name}.txt"]
    time, value = deck.differential(waves)

    # Each write is judged up to the next one, against the frequency it ends at
    results = {}
    ends = [write[0] for write in writes[2:]] + [stop]
    for (write, _, _, label), end in zip(writes[1:], ends):
        inside = (time >= write - 5e-9) & (time <= end)
        try:
            results[label] = tuning.frequency_settling(
                time[inside], value[inside], write + deck.CODE_EDGE, TOLERANCE)
        except MeasurementError as error:
            raise BenchError(f"settling: write {label} at {write * 1e9:g} ns: {error}")
    return results


def main():
    parser = argparse.ArgumentParser(description="settling after band and fine code writes")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    corner, run, header, netlist, vdd = deck.corner_setup(args.corner, "settling")
    fine = settle_times(run, header, netlist, vdd, "fine", FINE_WRITES, FINE_STOP,
                        FINE_MAX_STEP)
    band = settle_times(run, header, netlist, vdd, "band", BAND_WRITES, BAND_STOP,
                        BAND_MAX_STEP)

    print(f"settle_band_ns = {max(time for time, _ in band.values()) * 1e9:.2f}")
    print(f"settle_fine_ns = {max(time for time, _ in fine.values()) * 1e9:.2f}")
    for label, (time, final) in {**fine, **band}.items():
        print(f"settle_{label}_ns = {time * 1e9:.2f}")
        print(f"f_{label}_ghz = {final / 1e9:.5f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# behavioural.py   Lock figures of the behavioural loop run
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sunquad import measure                      # noqa: E402
from sunquad.waveform import read_wrdata          # noqa: E402


def main(folder):
    wave = read_wrdata(Path(folder) / "behavioural.txt")
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    inj_on = measure.crossings(wave.time, wave["v(inj)"], 0.5, "rising")
    if len(inj_on) == 0:
        raise SystemExit("behavioural: injection was never enabled")
    times, phase = measure.output_phase(wave.time, wave["v(osc_i)"], reference, 0.6,
                                        reference_level=0.0)
    lock = measure.lock_cycles(phase)
    print(f"behavioural.injection_enable_ns = {inj_on[0] * 1e9:.1f}")
    print(f"behavioural.lock_cycles = {lock}")
    print(f"behavioural.locked_phase_deg = {phase[-lock - 1:].mean():.2f}")
    if lock < 200:
        raise SystemExit("behavioural: the loop did not hold lock for 200 cycles")


if __name__ == "__main__":
    main(sys.argv[1])

#!/usr/bin/env python3
# ============================================================================
# plot_lock.py   Lock transient plot from a loop run
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sunquad import measure                      # noqa: E402
from sunquad.waveform import read_wrdata          # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="lock transient plot of a loop run")
    parser.add_argument("run", help="run folder holding loop.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    wave = read_wrdata(Path(args.run) / "loop.txt")
    time = wave.time
    half = args.vdd / 2
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    phase_time, phase = measure.output_phase(time, wave["v(out_i_p)"], reference, half,
                                             reference_level=0.0)
    events = {name: measure.crossings(time, wave[f"v({name})"], half, "rising")
              for name in ("gate_en", "inj_en")}

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(phase_time * 1e9, phase, lw=1.0, color="tab:blue")
    for (name, edges), colour in zip(events.items(), ("tab:green", "tab:red")):
        if len(edges):
            axis.axvline(edges[0] * 1e9, color=colour, ls="--", lw=0.8,
                         label=f"{name} rises")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("out_i_p phase (deg of output)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()

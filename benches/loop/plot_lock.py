#!/usr/bin/env python3
# ============================================================================
# plot_lock.py   Lock transient plot from a loop run
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402
import numpy as np                                # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sunquad import measure                      # noqa: E402
from sunquad.waveform import read_wrdata          # noqa: E402

LOCK_SPACING = 180.0


def main():
    parser = argparse.ArgumentParser(description="lock transient plot of a loop run")
    parser.add_argument("run", help="run folder holding loop.txt and model/result.json")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    run = Path(args.run)
    wave = read_wrdata(run / "loop.txt")
    time = wave.time
    half = args.vdd / 2
    reference = wave["v(in_p)"] - wave["v(in_n)"]
    oscillator = wave["v(xdut.osc_ip)"] - wave["v(xdut.osc_in)"]
    phase_time, phase = measure.output_phase(time, oscillator, reference, 0.0)
    events = {name: measure.crossings(time, wave[f"v({name})"], half, "rising")
              for name in ("gate_en", "inj_en")}
    if len(events["inj_en"]) == 0:
        raise SystemExit("plot_lock: inj_en never rose in this run")
    step = events["inj_en"][0]

    # Model from the step, moved by whole lock spacings onto the transistor record
    model = json.loads((run / "model" / "result.json").read_text())
    model_time = np.asarray(model["time_s"]) + step
    model_phase = np.asarray(model["phase_deg"])
    after = phase_time > step + 2 / 1.2e9
    anchor = np.interp(phase_time[after][0], model_time, model_phase)
    model_phase += LOCK_SPACING * np.round((phase[after][0] - anchor) / LOCK_SPACING)

    # Fine code from the logic's outputs
    bits = [wave[f"v(fine{bit})"] > half for bit in range(8)]
    fine = sum(bit.astype(int) << index for index, bit in enumerate(bits))

    # From just before the step, where free-running drift does not swamp the scale
    shown = phase_time >= step - 5e-9
    phase_time, phase = phase_time[shown], phase[shown]
    kept = model_time >= step
    model_time, model_phase = model_time[kept], model_phase[kept]
    window = time >= step - 5e-9
    time, fine = time[window], fine[window]

    figure, (axis, codes) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=90, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    axis.plot(phase_time * 1e9, phase, lw=1.0, color="tab:blue", label="transistors")
    axis.plot(model_time * 1e9, model_phase, lw=1.0, ls="--", color="tab:orange",
              label="model")
    for (name, edges), colour in zip(events.items(), ("tab:green", "tab:red")):
        if len(edges):
            axis.axvline(edges[0] * 1e9, color=colour, ls=":", lw=0.8, label=f"{name} rises")
    axis.set_ylabel("oscillator phase\n(deg of output)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="best")
    codes.step(time * 1e9, fine, where="post", lw=0.8, color="tab:purple")
    codes.set_ylabel("fine code")
    codes.set_xlabel("time (ns)")
    codes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# plot_phase_noise.py   Phase noise by source and in both locked modes
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sunquad import noise as kicks  # noqa: E402


def nearest(mapping, f_ref):
    key = min(mapping, key=lambda text: abs(float(text) - f_ref))
    if not math.isclose(float(key), f_ref, rel_tol=1e-3):
        sys.exit(f"plot_phase_noise: no set at {f_ref / 1e9:.2f} GHz")
    return mapping[key]


def main():
    parser = argparse.ArgumentParser(description="phase noise plot from a model bench run")
    parser.add_argument("run", help="model_logic folder of a model bench run "
                                    "(params.json and results.json)")
    parser.add_argument("--f-ref", type=float, default=1.2e9)
    parser.add_argument("--output", default=str(ROOT / "doc/plots/phase_noise_tt.png"))
    args = parser.parse_args()

    run = Path(args.run)
    params = nearest(json.loads((run / "params.json").read_text()), args.f_ref)
    result = nearest(json.loads((run / "results.json").read_text()), args.f_ref)
    noise = params["noise"]
    offsets = np.asarray(noise["offsets_hz"])
    total = np.asarray(noise["total"])
    f_out = params["f_ref"] / 2

    # Reference jitter as white phase noise at the output carrier
    density = kicks.reference_density(noise)
    reference = 10 * np.log10((2 * math.pi * f_out) ** 2 * density / 2) * np.ones_like(offsets)

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    sources = sorted((name for name in noise if name not in ("offsets_hz", "ref_jitter_s",
                                                              "total")),
                     key=lambda name: -max(noise[name]))
    for name in sources:
        axes.semilogx(offsets, noise[name], linewidth=0.8, alpha=0.7,
                      label=f"free-running, {name.replace('_', ' ')}")
    axes.semilogx(offsets, total, "k--", linewidth=1.2, label="free-running, total")

    for mode, key, colour in (("with injection", "injection_bandwidth_mhz", "tab:blue"),
                              ("fallback", "bandwidth_fallback_mhz", "tab:red")):
        bandwidth = 1e6 * result[key]
        shaped = (10 ** (total / 10) * kicks.high_pass(bandwidth)(offsets)
                  + 10 ** (reference / 10) * kicks.low_pass(bandwidth)(offsets))
        axes.semilogx(offsets, 10 * np.log10(shaped), color=colour, linewidth=2.0,
                      label=f"{mode}, {result[key]:.3g} MHz")
    axes.semilogx(offsets, reference, ":", color="0.3", linewidth=1.0,
                  label="forwarded clock (receiver)")

    axes.axvspan(1e5, 1e8, color="0.93", zorder=0)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-180, -20)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {f_out / 1e9:.2f} GHz, {params['corner']}, "
                   f"band {params['band']} fine {params['fine']}", fontsize=9)
    axes.text(0.01, 0.01, "estimate: ISF and .noise of schematic block runs, "
              "first-order shaping at the model's bandwidths",
              transform=axes.transAxes, fontsize=6.5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

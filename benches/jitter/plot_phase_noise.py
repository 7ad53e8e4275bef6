#!/usr/bin/env python3
# ============================================================================
# plot_phase_noise.py   Free-running phase noise by source, one corner
# ============================================================================

import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser(description="phase noise by source from block_runs.py")
    parser.add_argument("blocks", help="blocks.json written by block_runs.py")
    parser.add_argument("--f-ref", type=float, default=1.2e9)
    parser.add_argument("--output", default=str(ROOT / "doc/plots/phase_noise_tt.png"))
    args = parser.parse_args()

    sets = json.loads(Path(args.blocks).read_text())
    params = sets[f"{args.f_ref:.0f}"]
    noise = params["noise"]
    offsets = noise["offsets_hz"]
    sources = sorted((name for name in noise if name not in ("offsets_hz", "ref_jitter_s",
                                                              "total")),
                     key=lambda name: -max(noise[name]))

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name in sources:
        axes.semilogx(offsets, noise[name], label=name.replace("_", " "), linewidth=1.2)
    axes.semilogx(offsets, noise["total"], "k--", label="total", linewidth=1.6)
    axes.axvspan(1e5, 1e8, color="0.92", zorder=0)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Free-running phase noise by source, {params['corner']}, "
                   f"band {params['band']} fine {params['fine']}, "
                   f"{params['f_free'] / 1e9:.3f} GHz", fontsize=9)
    axes.text(0.01, 0.01, "ISF and .noise estimate from schematic block runs "
              "(benches/jitter/block_runs.py)", transform=axes.transAxes, fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()

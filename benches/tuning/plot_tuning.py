#!/usr/bin/env python3
# ============================================================================
# plot_tuning.py   Tuning curves of the tuning bench runs
# ============================================================================

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = Path(__file__).resolve().parents[2]
CORNERS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
CURVES  = {0: "-", 15: "--", 31: ":"}


def read_table(path):
    """(band, fine) to GHz from a tuning_table.txt that the bench wrote."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SystemExit(f"{path}:{number}: expected band fine f_hz, got {line!r}")
        table[int(fields[0]), int(fields[1])] = float(fields[2]) / 1e9
    if not table:
        raise SystemExit(f"{path}: no rows")
    return table


def main():
    parser = argparse.ArgumentParser(description="tuning curves at the corners")
    parser.add_argument("folders", nargs="*", help="run folders holding tuning_table.txt, "
                        "named by their corner (default build/tuning/tt, ss, ff)")
    parser.add_argument("--output", default=str(ROOT / "doc/plots/tuning.png"))
    args = parser.parse_args()
    folders = [Path(folder) for folder in args.folders] or \
        [ROOT / "build/tuning" / corner for corner in CORNERS]

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for folder in folders:
        corner = folder.name
        table = read_table(folder / "tuning_table.txt")
        colour = CORNERS.get(corner, "black")
        for band, style in CURVES.items():
            codes = sorted(fine for b, fine in table if b == band)
            axes.plot(codes, [table[band, fine] for fine in codes], style, color=colour,
                      marker=".", markersize=4, label=f"{corner} band {band}")
        others = sorted({b for b, _ in table} - set(CURVES))
        for band in others:
            axes.plot([0, 255], [table[band, 0], table[band, 255]], color=colour,
                      linewidth=0.6, marker="o", markersize=3, alpha=0.6)

    for limit in (0.40, 0.60):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="-.")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-5, 260)
    axes.set_title("Tuning bench, schematic: bands 0, 15, 31 and the ends of bands\n"
                   "1, 14, 16, 30 (each code from its own operating point)", fontsize=9)
    axes.legend(fontsize=6, ncol=3, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

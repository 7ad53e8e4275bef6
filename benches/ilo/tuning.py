#!/usr/bin/env python3
# ============================================================================
# tuning.py   ilo frequency against v_band and v_fine
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ilo_common as ilo  # noqa: E402

STOP  = 30e-9     # s
START = 12e-9     # s

BAND_STEPS   = [round(0.32 + 0.01 * k, 2) for k in range(11)]
FINE_OFFSETS = [0.0, -0.015, -0.03]
MID_BAND     = 0.37


def point(header, v_band, v_fine, workdir):
    text = ilo.deck(header, v_band=v_band, v_fine=v_fine, inj_en=False,
                    stop=STOP, wrdata="tuning.txt")
    waves = ilo.run(text, workdir, "tuning")
    try:
        return ilo.oscillation(waves, START)["f_ghz"]
    except ilo.measure.MeasurementError:
        return 0.0


def main():
    parser = argparse.ArgumentParser(description="ilo frequency against v_band and v_fine")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--bands", help="comma-separated v_band values")
    parser.add_argument("--table", help="write the v_band v_fine f_ghz table here")
    parser.add_argument("--workdir", default="build/benches/ilo/tuning")
    args = parser.parse_args()

    header = ilo.corner_header(args.corner, args.header)
    bands = [float(v) for v in args.bands.split(",")] if args.bands else BAND_STEPS
    if MID_BAND not in bands:
        bands.append(MID_BAND)

    rows = []
    for v_band in sorted(bands):
        for offset in FINE_OFFSETS:
            v_fine = round(v_band + offset, 3)
            rows.append((v_band, v_fine, point(header, v_band, v_fine, args.workdir)))
            print(f"# {v_band:.3f} {v_fine:.3f} {rows[-1][2]:.4f}", flush=True)

    if args.table:
        lines = ["# v_band v_fine f_ghz"] + [f"{b:.3f} {f:.3f} {g:.4f}" for b, f, g in rows]
        Path(args.table).write_text("\n".join(lines) + "\n")

    table = {(b, f): g for b, f, g in rows}
    running = [g for g in table.values() if g > 0]
    mid_top = table[(MID_BAND, MID_BAND)]
    mid_low = table[(MID_BAND, round(MID_BAND - 0.03, 3))]
    figures = {
        "f_mid_ghz":        table[(MID_BAND, round(MID_BAND - 0.015, 3))],
        "f_min_ghz":        min(running) if running else 0.0,
        "f_max_ghz":        max(running) if running else 0.0,
        "fine_span_mid_pct": 100.0 * (mid_top / mid_low - 1.0) if mid_low > 0 else 0.0,
        "stopped_points":   float(len(rows) - len(running)),
    }
    ilo.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

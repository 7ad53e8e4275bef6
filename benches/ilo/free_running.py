#!/usr/bin/env python3
# ============================================================================
# free_running.py   ilo free-running frequency, swing and I/Q order
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ilo_common as ilo  # noqa: E402

STOP  = 40e-9     # s
START = 15e-9     # s, start-up settled by then down to v_band 0.33 V


def main():
    parser = argparse.ArgumentParser(description="ilo free-running frequency, swing and I/Q order")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="file with the corner's model lines")
    parser.add_argument("--v-band", type=float, default=0.37)
    parser.add_argument("--v-fine", type=float, default=0.35)
    parser.add_argument("--workdir", default="build/benches/ilo/free_running")
    args = parser.parse_args()

    header = ilo.corner_header(args.corner, args.header)
    text = ilo.deck(header, v_band=args.v_band, v_fine=args.v_fine, inj_en=False,
                    stop=STOP, wrdata="free_running.txt")
    waves = ilo.run(text, args.workdir, "free_running")
    figures = ilo.oscillation(waves, START)
    figures["q_lags_i"] = 1.0 if 0.0 < figures["iq_lag_deg"] < 180.0 else 0.0
    figures["power_mw"] = figures["supply_ma"] * ilo.supply_voltage(header)
    ilo.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

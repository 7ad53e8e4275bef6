#!/usr/bin/env python3
# ============================================================================
# r5_current_division.py   Share of injected 2f current in the steering pair
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sunquad import measure                                        # noqa: E402
from sunquad.spice import (corner_header, netlist_include,         # noqa: E402
                           run_folder, run_ngspice)
from sunquad.waveform import read_wrdata                           # noqa: E402

DECK  = Path(__file__).with_suffix(".sp")
START = 30e-9     # s, Fourier window from here to the end of the run

# The channel currents (ids) of the injector and the steering pair are compared
# at fref. The oscillator is detuned to 2 f0 = 0.88 fref, so it cannot lock and
# none of its low-order products with the reference land on fref. The ratio is
# then the division of the injected current averaged over the oscillator cycle.
TARGET_RATIO = 0.88
RATIO_LIMITS = (0.82, 0.94)
TRIES        = 4

# Starting tail voltages at tt for f0 = 0.44 fref
START_POINTS = {0.8e9: (0.355, 0.335), 1.2e9: (0.385, 0.365)}

INJECTOR = {"i": "@n.xilo.xminj_p.nsg13_lv_pmos[ids]",
            "q": "@n.xilo.xminj_n.nsg13_lv_pmos[ids]"}
STEERING = {"i": ("@n.xilo.xmsteer_ip.nsg13_lv_nmos[ids]", "@n.xilo.xmsteer_in.nsg13_lv_nmos[ids]"),
            "q": ("@n.xilo.xmsteer_qp.nsg13_lv_nmos[ids]", "@n.xilo.xmsteer_qn.nsg13_lv_nmos[ids]")}


def simulate(workdir, fref, v_band, v_fine):
    deck = DECK.read_text()
    deck = re.sub(r"^\.param fref=.*$", f".param fref={fref:g} vband={v_band:.4f} vfine={v_fine:.4f}",
                  deck, count=1, flags=re.M)
    name = f"r5_{fref / 1e9:g}".replace(".", "p")
    (workdir / f"{name}.sp").write_text(deck)
    data = workdir / "r5_current_division.txt"
    if data.exists():
        data.unlink()
    result = run_ngspice(workdir, f"{name}.sp")
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"ngspice failed on {workdir / name}.sp")
    return read_wrdata(data)


def share(workdir, fref, v_band, v_fine):
    offset = v_fine - v_band
    tried = []
    for _ in range(TRIES):
        waves = simulate(workdir, fref, v_band, v_band + offset)
        t = waves.time
        f0 = measure.frequency(t, waves["v(osc_ip)"] - waves["v(osc_in)"], 0.0, start=START)
        ratio = 2 * f0 / fref
        if RATIO_LIMITS[0] < ratio < RATIO_LIMITS[1]:
            break
        tried.append((v_band, ratio))
        # secant step on v_band, or a typical 7 GHz/V slope on the first try
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            (v0, r0), (v1, r1) = tried[-2], tried[-1]
            v_band = v1 + (TARGET_RATIO - r1) * (v1 - v0) / (r1 - r0)
        else:
            v_band += (TARGET_RATIO - ratio) * fref / 2 / 7e9
    else:
        raise SystemExit(f"oscillator not brought to 2 f0 / fref = {TARGET_RATIO} at {fref:g} Hz")

    shares = {}
    for stage in ("i", "q"):
        injected = measure.phasor(t, waves[INJECTOR[stage]], fref, start=START)
        steering = measure.phasor(t, waves[STEERING[stage][0]] + waves[STEERING[stage][1]], fref,
                                   start=START)
        shares[stage] = abs(steering) / abs(injected)
    return shares, ratio


def main():
    parser = argparse.ArgumentParser(description="share of the injected 2f current in the steering pair")
    parser.add_argument("header", nargs="?", help="file with the corner's model lines")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/benches/review/r5")
    args = parser.parse_args()

    workdir = run_folder(args.workdir)
    (workdir / "r5_header.inc").write_text(corner_header(args.corner, args.header))
    (workdir / "r5_netlist.inc").write_text(netlist_include(("ilo",)))

    # At least half the injected 2f current must reach the steering pair
    worst = 1.0
    for fref, label in ((0.8e9, "0p8"), (1.2e9, "1p2")):
        shares, ratio = share(workdir, fref, *START_POINTS[fref])
        print(f"r5_share_i_{label} = {shares['i']:.4g}")
        print(f"r5_share_q_{label} = {shares['q']:.4g}")
        print(f"r5_ratio_{label} = {ratio:.4g}")
        print(f"r5_share_{label} = {min(shares.values()):.4g}")
        worst = min(worst, *shares.values())
    return 0 if worst >= 0.5 else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# plot_jitter_transfer.py   Jitter transfer of both modes from the model
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as parameters          # noqa: E402
from model import scenarios                     # noqa: E402
from model.simulate import run_cases            # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="jitter transfer plot from the model at tt")
    parser.add_argument("--params", help="parameter sets written by a model bench run "
                                         "(model_logic/params.json); synthetic set if absent")
    parser.add_argument("--f-ref", type=float, default=1.0e9)
    parser.add_argument("--out", default=str(ROOT / "doc/plots/jitter_transfer.png"))
    args = parser.parse_args()

    if args.params:
        sets = parameters.load(args.params)
        params = sets[min(sets, key=lambda f: abs(f - args.f_ref))]
        source = f"block runs at {params['corner']}"
    else:
        params = parameters.synthetic(args.f_ref)
        source = "synthetic typical parameters"

    folder = ROOT / "build/model/jitter_transfer"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    results_path = folder / "results.json"
    params_path.write_text(json.dumps({f"{params['f_ref']:.6e}": params}))
    if results_path.exists():
        results_path.unlink()
    outcome = run_cases(ROOT / "model/scenarios.py", folder, cases=["drift", "fallback"],
                        log=folder / "scenarios.log",
                        environment={"SUNQUAD_MODEL_PARAMS": str(params_path),
                                     "SUNQUAD_MODEL_RESULTS": str(results_path)})
    if not all(outcome.values()):
        sys.exit(f"plot_jitter_transfer: a model run failed, see {folder / 'scenarios.log'}")
    result = next(iter(json.loads(results_path.read_text()).values()))
    stops = [f"{key}: {text}" for key, text in result.items() if key.endswith("_error")]
    if stops:
        sys.exit(f"plot_jitter_transfer: a scenario stopped ({'; '.join(stops)})")

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for tones, gains, label in (
            (scenarios.INJECTION_TONES, result["injection_gains"],
             f"injection, {result['injection_bandwidth_mhz']:.1f} MHz"),
            (scenarios.FALLBACK_TONES, result["fallback_gains"],
             f"fallback, {result['bandwidth_fallback_mhz']:.2f} MHz")):
        axis.semilogx(np.asarray(tones) / 1e6, 20 * np.log10(gains), "o-", label=label)
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("modulation frequency (MHz)")
    axis.set_ylabel("output / forwarded clock (dB)")
    axis.set_title(f"Jitter transfer at {params['f_ref'] / 1e9:.1f} GHz, model with the logic\n"
                   f"({source}, {scenarios.TONE_DEGREES:.0f} deg tones)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

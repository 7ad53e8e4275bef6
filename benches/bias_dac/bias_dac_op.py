#!/usr/bin/env python3
# ============================================================================
# bias_dac_op.py   Saturation margin and gm/Id of bias_dac devices
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias_common import (ROOT, corner_header, fixed_code_block, run_ngspice,  # noqa: E402
                         supply_voltage)

# switches, timer and start-up devices work off saturation by design
SKIPPED = re.compile(r"^xm(nw|nsf|nsl|pv|nv|nfb|pfb|nt|pt|ti|tb|nkick|psu|nsu|vsu)")


def devices():
    netlist = (ROOT / "build/xschem/bias_dac.spice").read_text()
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xm") and len(words) > 5:
            name = words[0].lower()
            if not SKIPPED.match(name):
                found.append((name, words[5]))
    return found


def deck(header, vdd, band, fine, workdir, found):
    probes = []
    for name, model in found:
        base = f"@n.xbias.{name}.n{model}"
        probes += [f"{base}[ids]", f"{base}[gm]", f"{base}[vds]", f"{base}[vdss]"]
    lines = "\n".join(f"print {probe} >> {workdir}/op.txt" for probe in probes)
    return fixed_code_block("bias_dac operating point", header, vdd, band, fine) + f""".control
set num_threads=1
op
{lines}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=19)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--all", action="store_true", help="list every device")
    parser.add_argument("--workdir", default="build/benches/bias_dac_op")
    args = parser.parse_args()

    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(args.corner)
    vdd = supply_voltage(header)
    found = devices()
    (workdir / "op.txt").unlink(missing_ok=True)
    run_ngspice(deck(header, vdd, args.band, args.fine, workdir, found), workdir, "bias_dac_op")

    values = {}
    for line in (workdir / "op.txt").read_text().splitlines():
        match = re.match(r"\s*@n\.xbias\.(\w+)\.\w+\[(\w+)\]\s*=\s*([0-9.eE+-]+)", line)
        if match:
            values[(match.group(1), match.group(2))] = float(match.group(3))
    worst = None
    for name, _ in found:
        ids = abs(values[(name, "ids")])
        if ids < 1e-9:
            continue
        margin = abs(values[(name, "vds")]) - abs(values[(name, "vdss")])
        gm_id = values[(name, "gm")] / ids
        if worst is None or margin < worst[1]:
            worst = (name, margin)
        if args.all or margin < 0.05:
            print(f"{name:10s} ids {ids * 1e6:8.2f} uA  gm/id {gm_id:5.1f}  "
                  f"vds-vdsat {margin * 1e3:7.1f} mV")
    print(f"worst {worst[0]} {worst[1] * 1e3:.1f} mV")


if __name__ == "__main__":
    main()

# ============================================================================
# simulate.py   Build sunquad_ctrl in Icarus and run cocotb cases
# ============================================================================

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_cases(module, folder, rtl=None, environment=None, seed=1, cases=None, log=None):
    """Run the cocotb test module on sunquad_ctrl and return {case: passed}.

    The run stops with RuntimeError when the build fails or the results file
    is missing, so a crash never reads as a pass.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {rtl or ROOT / 'rtl'}")

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="sunquad_ctrl", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    module_path = Path(module).resolve()
    python_path = os.pathsep.join(filter(None, [str(ROOT), str(module_path.parent),
                                                os.environ.get("PYTHONPATH")]))
    runner.test(test_module=module_path.stem, hdl_toplevel="sunquad_ctrl",
                build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                seed=seed, testcase=cases or None, log_file=log,
                extra_env=dict(environment or {}, PYTHONPATH=python_path))
    if not results.exists():
        raise RuntimeError(f"cocotb wrote no results to {results}")

    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        outcome[case.get("name")] = not failed
    if not outcome:
        raise RuntimeError("cocotb ran no case")
    return outcome

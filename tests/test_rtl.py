# ============================================================================
# test_rtl.py   Icarus, lint and d_cosim checks of sunquad_ctrl
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

ROOT  = pathlib.Path(__file__).resolve().parents[1]
RTL   = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "benches" / "logic"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run(command, folder, **options):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, **options)


def compile_bench(top, folder):
    vvp = folder / f"{top}.vvp"
    result = run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), str(BENCH / f"{top}.sv"), *RTL],
                 folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return vvp


def figure(text, name):
    match = re.search(rf"^{name} = (-?[0-9.eE+-]+)\s*$", text, re.MULTILINE)
    assert match, f"{name} missing from the output"
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------

def test_reset_unknowns(tmp_path):
    vvp = compile_bench("tb_reset", tmp_path)
    result = run(["vvp", "-n", str(vvp)], tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "reset_unknowns") == 0


def test_directed(tmp_path):
    vvp = compile_bench("tb_directed", tmp_path)
    result = run(["vvp", "-n", str(vvp)], tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert figure(result.stdout, "directed_failures") == 0


# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------

def test_verilator_lint(tmp_path):
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "sunquad_ctrl", *RTL],
                 tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr


def test_yosys_synthesis(tmp_path):
    environment = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {' '.join(RTL)}; synth -top sunquad_ctrl; stat"
    result = run(["yosys", "-p", script], tmp_path, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert "$dlatch" not in result.stdout and "$_DLATCH" not in result.stdout
    assert "Found and reported 0 problems" in result.stdout


# ----------------------------------------------------------------------------
# d_cosim smoke run
# ----------------------------------------------------------------------------

def test_cosim_smoke(tmp_path):
    compile_bench("sunquad_cosim", tmp_path)
    shutil.copy(BENCH / "cosim_smoke.sp", tmp_path)
    result = run(["ngspice", "-b", "cosim_smoke.sp"], tmp_path, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert figure(result.stdout, "cosim_failures") == 0
    assert figure(result.stdout, "fine_manual") == 200
    assert figure(result.stdout, "fine_fallback") < 200

"""Builds a SystemVerilog testbench of the model with Verilator and runs it: the model's own tests
(the error-rate estimate, the eye) share it. A build or run that fails fails the test."""
import shutil
import subprocess

import pytest


def run_testbench(work, top, sources):
    """Standard output of testbench `top` built from `sources` in folder `work`."""
    if shutil.which("verilator") is None:
        pytest.fail(f"verilator is not on PATH: the model's test {top} cannot run")
    build = subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "-Wno-TIMESCALEMOD",
                            "-Wno-fatal", "-j", "1", "-MAKEFLAGS", "OPT_SLOW=-O1 OPT_FAST=-O2",
                            "-Mdir", str(work), "--top-module", top, "-o", top, *map(str, sources)],
                           capture_output=True, text=True, timeout=600)
    if build.returncode != 0:
        pytest.fail("the testbench did not build:\n" + (build.stderr or build.stdout)[-2000:])
    run = subprocess.run([str(work / top)], capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        pytest.fail(f"the testbench exited with {run.returncode}:\n{run.stderr[-2000:]}")
    return run.stdout

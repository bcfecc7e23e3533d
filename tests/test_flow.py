"""Tests of the flow bench's report parser (benches/flow.py) on excerpts of the flow's reports.

tests/cases/flow/clean: a routed run with no router violation (its reports shortened, see the
folder's README); tests/cases/flow/violations: the router's DRC report of a run stopped after its
first iteration. Each garbled or missing input, made here in a copy, must stop the parser with an
error, never give a figure.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def copy(tmp_path, case="clean"):
    dst = tmp_path / case
    shutil.copytree(CASES / case, dst)
    return dst


def edit(path, old, new):
    """Every occurrence of old replaced by new."""
    text = path.read_text()
    assert text.count(old) >= 1, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new))


def test_clean_run_figures():
    fig = flow.figures(CASES / "clean", CASES / "clean")
    assert fig["route_violations"] == 0
    assert fig["setup_slack_slow_ns"] == pytest.approx(0.0230)
    assert fig["setup_slack_fast_ns"] == pytest.approx(0.1260)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.2809)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.1192)
    assert fig["setup_slack_ns"] == pytest.approx(0.0230)   # the worse of the two corners
    assert fig["hold_slack_ns"] == pytest.approx(0.1192)
    assert fig["finish_setup_slack_ns"] == pytest.approx(-0.95)
    assert fig["finish_hold_slack_ns"] == pytest.approx(-0.24)
    assert fig["flow_cells"] == 3991
    assert fig["flow_area_um2"] == pytest.approx(59198.4)


def test_violations_are_counted():
    case = CASES / "violations"
    drc = (case / "5_route_drc.rpt").read_text()
    n = drc.count("violation type:")
    assert n > 0
    log = f"[INFO DRT-0199]   Number of violations = {n}.\n[INFO DRT-0180] Post processing.\n"
    assert flow.route_violations(drc, log) == n


def test_violations_against_a_log_that_disagrees():
    drc = (CASES / "violations/5_route_drc.rpt").read_text()
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0180] Post processing.\n"
    with pytest.raises(common.BenchError, match="violations"):
        flow.route_violations(drc, log)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "5_2_route.log", "6_finish.rpt",
                                  "6_rx_slack_slow.rpt", "6_rx_slack_fast.rpt"])
def test_a_missing_report_fails(tmp_path, name):
    case = copy(tmp_path)
    (case / name).unlink()
    with pytest.raises(common.BenchError, match="missing"):
        flow.figures(case, case)


GARBLED = [
    # (file, text replaced, replacement, what the error names)
    ("5_route_drc.rpt", None, "the router stopped early\n", "not understood"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations: none", "not understood"),
    ("5_2_route.log", "[INFO DRT-0199]", "[INFO DRT-0000]", "no 'Number of violations'"),
    ("5_2_route.log", "[INFO DRT-0180] Post processing.", "", "post processing"),
    ("6_finish.rpt", "worst slack max -0.95", "worst slack max n/a", "not understood"),
    ("6_finish.rpt", "finish report_worst_slack", "finish report_worst", "no section"),
    ("6_finish.rpt", "-0.24   slack (VIOLATED)", "-0.24   slack (unknown)", "not understood"),
    ("6_rx_slack_slow.rpt", "setup 0.0230", "setup 0.0230 ns", "not understood"),
    ("6_rx_slack_fast.rpt", "hold 0.1192", "", "no line for hold"),
    ("6_rx_slack_fast.rpt", "setup 0.1260", "setup 0.1260\nsetup 0.2", "twice"),
    ("6_rx_slack_fast.rpt", "cells 3991", "cells 3990", "different cells"),
]


@pytest.mark.parametrize("name,old,new,error", GARBLED)
def test_a_garbled_report_fails(tmp_path, name, old, new, error):
    case = copy(tmp_path)
    if old is None:
        (case / name).write_text(new)
    else:
        edit(case / name, old, new)
    with pytest.raises(common.BenchError, match=error):
        flow.figures(case, case)


def test_the_bench_exits_non_zero_without_a_figure(tmp_path):
    case = copy(tmp_path)
    (case / "6_rx_slack_fast.rpt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches/flow.py"), "--no-run",
                           "--reports", str(case), "--logs", str(case)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "6_rx_slack_fast.rpt" in done.stderr


def test_the_bench_prints_its_figures():
    done = subprocess.run([sys.executable, str(ROOT / "benches/flow.py"), "--no-run",
                           "--reports", str(CASES / "clean"), "--logs", str(CASES / "clean")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["route_violations"] == "0"
    assert float(lines["setup_slack_ns"]) == pytest.approx(0.023)
    assert float(lines["hold_slack_ns"]) == pytest.approx(0.1192)


def test_the_router_keeps_the_flows_own_arguments():
    """flow/config.mk's DETAILED_ROUTE_ARGS replaces the flow's arguments to the detailed router
    whole: beside the pin access's one access point a pin it must keep the flow's own iteration
    limit (DETAILED_ROUTE_END_ITERATION's default in $FLOW_HOME's variables.yaml) and DRC report,
    so that no cap on the router's iterations comes in with it."""
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set (the ORFS flow directory)"
    variables = (Path(home) / "scripts/variables.yaml").read_text()
    m = re.search(r"^DETAILED_ROUTE_END_ITERATION:\n(?:[ \t].*\n)*?\s+default: (\d+)\n",
                  variables, re.M)
    assert m, "variables.yaml has no default for DETAILED_ROUTE_END_ITERATION"
    lines = [line for line in (ROOT / "flow/config.mk").read_text().splitlines()
             if line.startswith("export DETAILED_ROUTE_ARGS")]
    assert len(lines) == 1
    args = lines[0].split("=", 1)[1].split()
    assert args == ["-droute_end_iter", m.group(1), "-verbose", "1", "-drc_report_iter_step", "5",
                    "-min_access_points", "1"]


def test_the_tree_builder_keeps_the_flows_own_arguments():
    """flow/config.mk's CTS_ARGS replaces the flow's arguments to the tree builder whole: it must
    keep every switch the flow's own call gives ($FLOW_HOME's scripts/cts.tcl, its cts_args list)
    and pass the three settings of config.mk by their own flags, adding only -dont_use_dummy_load."""
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set (the ORFS flow directory)"
    cts = (Path(home) / "scripts/cts.tcl").read_text()
    m = re.search(r"set cts_args \[list \\\n(.*?)\]\n", cts, re.S)
    assert m, "scripts/cts.tcl has no cts_args list"
    own = m.group(1).replace("\\", "").split()
    assert own and all(a.startswith("-") for a in own)
    text = (ROOT / "flow/config.mk").read_text().replace("\\\n", " ")
    values = dict(re.findall(r"^export (CTS_\w+)\s*=\s*(\S+)\s*$", text, re.M))
    lines = [line for line in text.splitlines() if line.startswith("export CTS_ARGS")]
    assert len(lines) == 1
    args = re.sub(r"\$\((\w+)\)", lambda v: values[v.group(1)], lines[0].split("=", 1)[1]).split()
    expected = own + ["-distance_between_buffers", values["CTS_BUF_DISTANCE"],
                      "-sink_clustering_size", values["CTS_CLUSTER_SIZE"],
                      "-sink_clustering_max_diameter", values["CTS_CLUSTER_DIAMETER"],
                      "-dont_use_dummy_load"]
    assert args == expected

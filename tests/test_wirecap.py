"""Tests of layout/wirecap.py (make wirecap): wire C per net and the wiring budgets from an extraction.

The cases (tests/cases/wirecap/) are small netlists written for these tests, each with its answer
in its header: a flat one with budgets met and over, a hierarchical one (one StrongARM cell placed
twice, mirror images), and the miniature schematic that names the nets' roles. A garbled line, a
missing file or a missing role net must end the script with exit 2 and a message, never figures.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wirecap"
SCRIPT = ROOT / "layout/wirecap.py"
sys.path.insert(0, str(ROOT / "layout"))
import wirecap  # noqa: E402


def run(netlist, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--schematic", str(CASES / "schematic.spice"),
                           *extra], capture_output=True, text=True, timeout=120)


def nets_of(out):
    """{net: fF} from the per-net section of the report."""
    sect = out.split("# coupling")[0]
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\S+)\s+(-?[\d.]+)$", sect, re.M)}


def budget_lines(out):
    return [ln for ln in out.splitlines() if ln.endswith((" met", " over"))]


def test_flat_known_answer():
    r = run(CASES / "flat.spice")
    assert r.returncode == 0, r.stderr
    got = nets_of(r.stdout)
    want = {"xsp_x1": 13.5, "xsp_x2": 13.25, "xsm.x1": 17.0, "xsm.x2": 17.1, "sap": 3.4, "san": 3.6,
            "sam": 5.6, "smn": 4.6, "xl_na": 2.5, "dmux": 4.5, "dmuxb": 5.0, "inp": 3.0, "inn": 3.0, "clk": 18.8}
    for net, v in want.items():
        assert got[net] == pytest.approx(v, abs=1e-3), net
    lines = budget_lines(r.stdout)
    assert len(lines) == 15
    over = [ln for ln in lines if ln.endswith("over")]
    assert len(over) == 7, over
    assert "budgets met: 8 of 15" in r.stdout
    assert re.search(r"xsp: x1, x2 <= 5 fF each\s+13.50 / 13.25 fF\s+over", r.stdout)
    assert re.search(r"xsm: x1, x2 <= 5 fF each\s+17.00 / 17.10 fF\s+over", r.stdout)
    assert re.search(r"xsp: \|C\(x1\) - C\(x2\)\| <= 0.2 fF\s+0.250 fF\s+over", r.stdout)
    assert re.search(r"xsp: x1 and x2 to each moving net.*worst clk: 0.200 fF\s+over", r.stdout)
    assert re.search(r"xsm: \|C\(x1\) - C\(x2\)\| <= 0.2 fF\s+0.100 fF\s+met", r.stdout)   # at the budget: met
    assert re.search(r"dmux, dmuxb <= 5 fF each\s+4.50 / 5.00 fF\s+met", r.stdout)
    assert re.search(r"xsm outputs: sam to smn <= 0.5 fF\s+0.600 fF\s+over", r.stdout)
    assert re.search(r"xl: inner nets .*worst xl_na: 2.50 fF\s+over", r.stdout)


def test_hierarchical_mirror_known_answer():
    r = run(CASES / "hier.spice")
    assert r.returncode == 0, r.stderr
    got = nets_of(r.stdout)
    for net, v in {"xsp.x1": 12.0, "xsp.x2": 12.0, "xsm.x1": 12.0, "clk": 12.0, "sap": 2.5, "smn": 2.5}.items():
        assert got[net] == pytest.approx(v, abs=1e-3), net
    assert "budgets met: 13 of 15" in r.stdout
    assert re.search(r"xsp: x1 to sap / x2 to san\s+0.000 / 0.000 fF", r.stdout)
    assert re.search(r"xsp: x1 to san / x2 to sap\s+0.500 / 0.500 fF", r.stdout)


def test_coupling_counts_on_both_nets():
    caps = [("a", "b", 1e-15), ("a", "vss", 2e-15), ("b", "b", 0.5e-15)]
    total, pair = wirecap.wire(caps)
    assert total["a"] == pytest.approx(3e-15)
    assert total["b"] == pytest.approx(1.5e-15)
    assert pair[("a", "b")] == pytest.approx(1e-15)


@pytest.mark.parametrize("bad", ["C5 xsp_x2 clk 0.3ff", "C5 xsp_x2 clk", "C5 xsp_x2 clk 0.3f 2", "C5 xsp_x2 clk abc",
                                 "C5 xsp_x2 clk -0.3f", "Q5 xsp_x2 clk vss npn"])
def test_garbled_line_fails(tmp_path, bad):
    text = (CASES / "flat.spice").read_text()
    assert "C5 xsp_x2 clk 0.3f" in text
    f = tmp_path / "garbled.spice"
    f.write_text(text.replace("C5 xsp_x2 clk 0.3f", bad))
    r = run(f)
    assert r.returncode == 2
    assert "garbled.spice:" in r.stderr and "budgets" not in r.stdout


def test_missing_file_fails(tmp_path):
    r = run(tmp_path / "none.spice")
    assert r.returncode == 2 and "no netlist" in r.stderr
    r = run(CASES / "flat.spice", "--gds", str(tmp_path / "none.gds"))
    assert r.returncode == 2 and "no GDS" in r.stderr


def test_missing_role_net_fails(tmp_path):
    text = "\n".join(ln for ln in (CASES / "flat.spice").read_text().splitlines() if "xl_na" not in ln)
    f = tmp_path / "no_latch_net.spice"
    f.write_text(text + "\n")
    r = run(f)
    assert r.returncode == 2 and "xl_na" in r.stderr


def test_area_from_gds(tmp_path):
    py = os.environ.get("PYTHON_EXE")
    assert py, "no $PYTHON_EXE (KLayout's Python) on this machine"
    gds = tmp_path / "block.gds"
    make = ("import sys, klayout.db as db\nl = db.Layout(); l.dbu = 0.001\nc = l.create_cell('specpair')\n"
            "c.shapes(l.layer(1, 0)).insert(db.DBox(0, 0, 40, 50))\nl.write(sys.argv[1])")
    subprocess.run([py, "-c", make, str(gds)], check=True, timeout=120)
    r = run(CASES / "flat.spice", "--gds", str(gds))
    assert r.returncode == 0, r.stderr
    assert re.search(r"block area about 2,000 um\^2\s+2,000 um\^2 \(40.00 x 50.00 um\)\s+met", r.stdout)
    assert "budgets met: 9 of 16" in r.stdout

"""Tests of the lane bench's clocks (the design review, LB-3): the deck writer puts the clock fixture
between the ideal sources and the lane's cki / ckbi, and the fixture's duty and skew move the edges
they name. No simulator: the deck text and synthetic waveforms only."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock_duty  # noqa: E402
import common  # noqa: E402
import lane  # noqa: E402

UI = lane.UI
TRIMS = {bus: 32 for bus in ("tep", "tem", "top", "tom")}
DELAY = 123e-12


def deck(**clocks):
    c = common.corner("tt")
    return lane.lane_deck(c, "", [0, 1] * 4, DELAY, 0, TRIMS, 3e-9, "t", **clocks)


def elements(text):
    """(name, nodes) of every top-level element line (outside .subckt ... .ends)."""
    out, inside = [], False
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = True
        elif key == ".ends":
            inside = False
        elif not inside and not key.startswith("."):
            out.append((key, [w.lower() for w in words[1:]]))
    return out


def pulse(text, name):
    """The PULSE parameters (v1 v2 td tr tf pw per) of source name, as numbers ({vdd} read as 1.2)."""
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+PULSE\(([^)]*)\)", text, re.M | re.I)
    assert m, f"no PULSE source {name}"
    return [1.2 if w == "{vdd}" else float(w) for w in m.group(1).split()]


def mid_crossings(p):
    """(rising, falling) times of the first period's crossings of a PULSE at its mid level."""
    v1, v2, td, tr, tf, pw, per = p
    first, second = td + tr / 2, td + tr + pw + tf / 2
    return (first, second) if v2 > v1 else (second, first)


def test_no_source_drives_cki_or_ckbi_and_the_fixture_sits_between():
    text = deck()
    els = elements(text)
    for name, nodes in els:
        if name[0] in "vi":
            assert not {"cki", "ckbi"} & set(nodes[:2]), f"{name} drives the lane's clock input directly"
    fixtures = {name: nodes for name, nodes in els if name.startswith("x") and nodes[-1] == "clocksrc"}
    assert sorted(tuple(n[:2]) for n in fixtures.values()) == [("ckbis", "ckbi"), ("ckis", "cki")]
    sources = {name: nodes[0] for name, nodes in els if name[0] == "v"}
    assert sources["vckis"] == "ckis" and sources["vckbis"] == "ckbis"
    # the fixture's supply is a bench source of its own, not one of the lane's (not in its energy)
    supply = {n[2] for n in fixtures.values()}
    assert supply == {"vclk"} and not supply & set(lane.SUPPLIES)
    # the fixture is transistors and passives, defined in the deck
    body = lane.subcircuits(text)["clocksrc"]
    assert sum(1 for line in body if line.split()[0].lower().startswith("xm")) == 4
    assert not lane.behavioural_lines(lane.clock_fixture_text())


def test_nominal_clocks_are_complementary_at_the_placed_delay():
    text = deck()
    ri, fi = mid_crossings(pulse(text, "vckis"))
    rb, fb = mid_crossings(pulse(text, "vckbis"))
    assert ri == pytest.approx(DELAY + lane.CKI_EDGE / 2, abs=1e-15)
    assert fb == pytest.approx(ri, abs=1e-15)
    assert fi - ri == pytest.approx(UI, abs=1e-15)
    assert rb - fb == pytest.approx(UI, abs=1e-15)
    assert pulse(text, "vckis")[-1] == pytest.approx(2 * UI)


def test_duty_moves_cki_fall_and_ckbi_rise_only():
    ri0, fi0 = mid_crossings(pulse(deck(), "vckis"))
    rb0, fb0 = mid_crossings(pulse(deck(), "vckbis"))
    for duty in (0.47, 0.53):
        text = deck(duty=duty)
        ri, fi = mid_crossings(pulse(text, "vckis"))
        rb, fb = mid_crossings(pulse(text, "vckbis"))
        shift = (duty - 0.5) * 2 * UI
        assert ri == pytest.approx(ri0, abs=1e-15) and fb == pytest.approx(fb0, abs=1e-15)
        assert fi - fi0 == pytest.approx(shift, abs=1e-15)
        assert rb - rb0 == pytest.approx(shift, abs=1e-15)


def test_skew_moves_both_ckbi_edges_only():
    ri0, fi0 = mid_crossings(pulse(deck(), "vckis"))
    rb0, fb0 = mid_crossings(pulse(deck(), "vckbis"))
    text = deck(ckb_skew=10e-12)
    ri, fi = mid_crossings(pulse(text, "vckis"))
    rb, fb = mid_crossings(pulse(text, "vckbis"))
    assert (ri, fi) == pytest.approx((ri0, fi0), abs=1e-15)
    assert rb - rb0 == pytest.approx(10e-12, abs=1e-15)
    assert fb - fb0 == pytest.approx(10e-12, abs=1e-15)


def test_a_negative_skew_before_time_zero_keeps_its_phase():
    c = common.corner("tt")
    text = lane.lane_deck(c, "", [0, 1] * 4, 5e-12, 0, TRIMS, 3e-9, "t", ckb_skew=-10e-12)
    td = pulse(text, "vckbis")[2]
    assert td == pytest.approx(5e-12 - 10e-12 + 2 * UI, abs=1e-15)


@pytest.mark.parametrize("duty,skew", [(0.02, 0.0), (0.99, 0.0), (0.5, 250e-12)])
def test_a_duty_or_skew_with_no_room_is_an_error(duty, skew):
    with pytest.raises(common.BenchError):
        deck(duty=duty, ckb_skew=skew)


def trapezoid_clock(t, rise_at, high, period, edge, vdd):
    """A clock with linear edges 0-100 % of edge, rising at rise_at + k period, high for high (mid to mid)."""
    ph = np.mod(t - rise_at + edge / 2, period)
    v = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - high) / edge, 0, 1)
    return vdd * (v - down)


def test_clock_figures_read_duty_edges_and_the_odd_edge():
    vdd, per, edge = 1.2, 2 * UI, 50e-12
    t = np.arange(0, 12e-9, 0.5e-12)
    raw = {"v(cki)": trapezoid_clock(t, 0.2e-9, 0.53 * per, per, edge, vdd),
           "v(ckbi)": trapezoid_clock(t, 0.2e-9 + 0.53 * per + 10e-12, 0.47 * per, per, edge, vdd),
           "v(xlane.ck)": trapezoid_clock(t, 0.4e-9, 0.5 * per, per, edge / 2, vdd),
           "v(xlane.ckb)": trapezoid_clock(t, 0.4e-9 + UI, 0.5 * per, per, edge / 2, vdd)}
    f = lane.clock_figures(t, raw, vdd, 2e-9, 11e-9)
    assert f["clkbuf_in_duty_p_pct"] == pytest.approx(53.0, abs=0.01)
    assert f["clkbuf_in_duty_n_pct"] == pytest.approx(47.0, abs=0.01)
    assert f["clkbuf_in_edge_ps"] == pytest.approx(0.6 * 50, abs=0.05)       # 20-80 of a linear edge
    assert f["clkbuf_in_odd_edge_ps"] == pytest.approx(30 + 10, abs=0.05)    # duty 30 ps + skew 10 ps
    assert f["clkbuf_out_duty_p_pct"] == pytest.approx(50.0, abs=0.01)
    assert f["clkbuf_out_edge_ps"] == pytest.approx(0.6 * 25, abs=0.05)
    assert f["clkbuf_out_odd_edge_ps"] == pytest.approx(0.0, abs=0.05)


def test_clock_figures_with_no_clock_is_an_error():
    t = np.arange(0, 5e-9, 1e-12)
    flat = np.zeros_like(t)
    raw = {k: flat for k in ("v(cki)", "v(ckbi)", "v(xlane.ck)", "v(xlane.ckb)")}
    with pytest.raises(common.BenchError):
        lane.clock_figures(t, raw, 1.2, 1e-9, 4e-9)


def test_clock_duty_verdict():
    ok = {"failed": [], "figures": {"bit_errors": 0}}
    bad = {"failed": [], "figures": {"bit_errors": 3}}
    lost = {"failed": ["no lane.raw"], "figures": {}}
    assert clock_duty.verdict([ok, ok]) == (0, 0, 0)
    assert clock_duty.verdict([ok, bad]) == (1, 0, 1)
    assert clock_duty.verdict([ok, bad, lost]) == (1, 1, 2)
    # the cases: nominal, both duty errors and the skew
    assert [(d, s) for _, d, s in clock_duty.CASES] == [(0.5, 0.0), (0.47, 0.0), (0.53, 0.0), (0.5, 10e-12)]

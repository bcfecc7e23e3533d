"""Fast tests of the slicer benches' own arithmetic and deck plans (no simulation)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import slicer_char as sc  # noqa: E402
import tap_sweep  # noqa: E402


def binary_table(thr0=-64.0, w=(2.0, 4.0, 8.0, 16.0, 32.0, 64.0)):
    return [thr0 + sum(w[b] for b in range(6) if (k >> b) & 1) for k in range(64)]


def test_fit_weights_recovers_bit_weights():
    w = (1.9, 4.1, 7.8, 16.2, 31.5, 64.3)
    thr0, fit = sc.fit_weights(binary_table(-60.0, w))
    assert thr0 == pytest.approx(-60.0, abs=1e-9)
    assert fit == pytest.approx(list(w), abs=1e-9)


def test_trim_stats_of_a_binary_dac():
    s = sc.trim_stats(binary_table())
    assert s["monotonic"]
    assert s["lsb"] == pytest.approx(2.0)
    assert s["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert s["reach_lo"] == pytest.approx(64.0) and s["reach_hi"] == pytest.approx(62.0)


def test_trim_stats_flags_a_weak_msb():
    # an MSB worth less than the other bits together: the threshold falls at 31 -> 32 (FC-2)
    s = sc.trim_stats(binary_table(w=(2.0, 4.0, 8.0, 16.0, 32.0, 50.0)))
    assert not s["monotonic"]
    assert s["dnl_max_lsb"] > 0.5


def test_thermometer_lines():
    assert sc.thermometer(0) == {j: 0 for j in range(1, 16)}
    assert [sc.thermometer(5)[j] for j in range(1, 16)] == [1] * 5 + [0] * 10


def test_segment_plan_counts_cycles():
    c = common.corner("tt")
    segs = [sc.segment(1, guess=0.0, steps=(4, 2, 1)), sc.segment(0, jump=2.0, steps=(1,), force=50.0)]
    deck, plan, ncyc = sc.segments_deck(c, "* no cells", segs, 0.85, 430.0)
    # warm-up, 3 + 4 cycles, then (1 forced + 1) + 4 x (1 forced + 1)
    assert ncyc == sc.WARMUP + 3 + 4 + 2 + 8
    assert [len(p[1]) for p in plan] == [3, 1] and [len(p[2]) for p in plan] == [4, 4]
    assert "specpair" in deck and "Vselq selq 0 PWL" in deck


def test_nearest_code():
    thr = binary_table()
    assert tap_sweep.nearest_code(thr, 40.0) == 52
    assert tap_sweep.nearest_code(thr, -40.0) == 12
    sub = [thr[k] for k in tap_sweep.CANDIDATES]
    assert tap_sweep.nearest_code(sub, 40.0, tap_sweep.CANDIDATES) == 52


# --- soft readings (benches/slicer_soft.py): the regeneration law and the bracket ---------------

import math  # noqa: E402

import slicer_soft as ss  # noqa: E402


def law(x, thr, tau=40e-12, t0=250e-12):
    """(sign, time) of a decision at level x under the regeneration law |x - thr| = C exp(-t / tau)."""
    return (1 if x > thr else -1, t0 - tau * math.log(abs(x - thr)))


def test_regen_fit_recovers_threshold_and_tau():
    levels = [0.5 + o for o in ss.CAL_LEVELS]
    thr, tau, resid = ss.regen_fit(levels, [law(x, 0.8) for x in levels])
    assert thr == pytest.approx(0.8, abs=0.01)
    assert tau == pytest.approx(40e-12, rel=0.01)
    assert resid < 0.01


def test_bracket_splits_the_levels_by_overdrive():
    for thr in (-2.5, 0.0, 1.7):
        lv = [ss.LEVELS[0], ss.LEVELS[1]]
        assert ss.bracket(lv, [law(x, thr) for x in lv], 40e-12) == pytest.approx(thr, abs=1e-9)


def test_bracket_refuses_levels_on_one_side_or_unresolved():
    lv = [10.0, 16.0]
    assert ss.bracket(lv, [law(x, 5.0) for x in lv], 40e-12) is None
    assert ss.bracket(lv, [(-1, None), (1, 200e-12)], 40e-12) is None
    assert ss.bracket(lv, [(1, 200e-12), (-1, 200e-12)], 40e-12) is None   # decisions out of order


def test_soft_deck_plans_settle_and_read_cycles():
    pts = [ss.point(1, guess=0.0), ss.point(0, trimm=5, guess=-50.0)]
    text, plan = ss.deck(common.corner("tt"), "", pts, 0.85, 430.0)
    first = sc.WARMUP + ss.SETTLE
    assert plan[0] == (first, [ss.LEVELS[0], ss.LEVELS[1]])
    assert plan[1][0] == first + len(ss.LEVELS) + ss.SETTLE
    assert plan[1][1] == [-50.0 + o for o in ss.LEVELS]
    assert "v(xdut.sap)" in text and "v(xdut.smn)" in text

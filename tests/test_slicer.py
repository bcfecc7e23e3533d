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


# --- the characterisation's tables in one soft run (benches/characterise.py) -------------------

import characterise  # noqa: E402
import numpy as np  # noqa: E402


def table_truth(p, sel):
    """A pair whose slicers sit at -2 mV, 2.1 mV a trim LSB, 13.5 mV a tap code."""
    return -2.0 + 2.1 * ((p["trimp"] if sel else p["trimm"]) - 32) + (13.5 if sel else -13.5) * p["tap"]


def stand_in_for_ngspice(monkeypatch, truth, decks=None, clip=None):
    """The soft run's deck, ngspice and waveforms stood in for by the regeneration law about truth(p,
    sel): each read cycle's decision and reading from its level against that threshold (readings
    linear, clipped at +-clip mV where given); decks, where given, collects each deck's point count."""
    seen = {}

    def fake_deck(c, netlist, points, vcm, rsrc, noise=None, levels=ss.LEVELS, settle=ss.SETTLE):
        per = levels if isinstance(levels, list) else [levels] * len(points)
        plan, n = [], sc.WARMUP
        for p, offs in zip(points, per):
            n += settle
            plan.append((n, [p["guess"] + o for o in offs]))
            for o in offs:
                seen[n] = (p, p["guess"] + o)
                n += 1
        if decks is not None:
            decks.append(len(points))
        return "", plan

    def fake_readings(raw, vdd, sel, cycles, frac):
        r = np.array([3.0 * (seen[k][1] - truth(seen[k][0], sel)) for k in cycles])
        return np.clip(r, -clip, clip) if clip else r

    monkeypatch.setattr(ss, "deck", fake_deck)
    monkeypatch.setattr(ss, "decisions", lambda raw, vdd, sel, cycles: [law(seen[k][1], truth(seen[k][0], sel))
                                                                        for k in cycles])
    monkeypatch.setattr(ss, "readings", fake_readings)
    monkeypatch.setattr(ss.common, "run_ngspice", lambda *a, **k: "")
    monkeypatch.setattr(ss.rawfile, "read_raw", lambda *a, **k: None)


def test_table_points_keep_both_runs_order_and_guess_tap_7_from_the_pair_run():
    pts = characterise.table_points({"ieP": 84.3, "ioP": 84.3, "ieM": -84.3, "ioM": -84.3})
    assert (pts[0]["sel"], pts[0]["trimp"], pts[0]["trimm"], pts[0]["tap"]) == (1, 32, 32, 0)
    assert pts[1:15] == characterise.trim_points()
    n = characterise.TAP_FIRST
    assert [(p["sel"], p["tap"]) for p in pts[15:18]] == [(1, n), (0, 0), (0, n)]
    assert pts[15]["guess"] == pytest.approx(characterise.TAP_OFF_GUESS + characterise.TAP_PAIR_RATIO * 84.3)
    assert pts[17]["guess"] == pytest.approx(characterise.TAP_OFF_GUESS - characterise.TAP_PAIR_RATIO * 84.3)
    later = [p for p in pts if p.get("later")]
    assert len(later) == 28 and {p["tap"] for p in later} == set(range(1, 16)) - {n}
    assert characterise.table_needs() == [0, 15, 16, 17]


def test_one_soft_run_gives_both_trims_and_both_tap_tables(tmp_path, monkeypatch):
    # the deck, ngspice and the waveforms stood in for by the regeneration law about table_truth()
    decks = []
    stand_in_for_ngspice(monkeypatch, table_truth, decks)
    # the pair's run as this pair gives it: its h1 at TAP_FIRST 1/TAP_PAIR_RATIO of the tables', its
    # offset TAP_OFF_GUESS above theirs
    h, off = 13.5 * characterise.TAP_FIRST / characterise.TAP_PAIR_RATIO, -2.0 - characterise.TAP_OFF_GUESS
    pts = characterise.table_points({"ieP": off + h, "ioP": off + h, "ieM": off - h, "ioM": off - h})
    thr, info = ss.run(common.corner("tt"), pts, "", tmp_path, "tables", 0.85, 430.0,
                       guide=characterise.table_guide, needs=characterise.table_needs())
    assert info["passes"] == 2 and decks == [1 + 18, 28]     # the later codes in the second pass only
    trims, vp, vm = characterise.tables_from(pts, thr)
    for side in "PM":
        assert trims[side][0] == pytest.approx(-2.0 - 2.1 * 32, abs=1e-6)
        assert trims[side][1] == pytest.approx([2.1 * 2 ** b for b in range(6)], abs=1e-6)
    assert vp == pytest.approx([-2.0 + 13.5 * k for k in range(16)], abs=1e-6)
    assert vm == pytest.approx([-2.0 - 13.5 * k for k in range(16)], abs=1e-6)


# --- the pair's timing deck (benches/slicer_timing.py) -----------------------------------------

import slicer_timing as st  # noqa: E402


def test_timing_deck_copies_each_odd_search_from_its_even_twin():
    deck, info = st.build(common.corner("tt"), "", 0.85, 430.0)
    b = {ln.split()[0]: ln for ln in deck.splitlines() if ln.startswith("B")}
    assert "+1*v(ieP)" in b["BioP"] and "+1*v(ieM)" in b["BioM"]
    assert "v(sieP)" in b["BieP"] and "v(sieM)" in b["BieM"] and "v(pitau)" in b["Bitau"]
    steps = {n: sum(1 for s in info["plan"].slots if s["tag"] == n) for n in ("ieP", "ioP", "ieM", "ioM")}
    assert steps == {"ieP": st.NSTEP, "ioP": st.COPY_NSTEP, "ieM": st.NSTEP, "ioM": st.COPY_NSTEP}
    assert sum(1 for s in info["plan"].slots if s["tag"] == "ap") == 1 + len(st.AP_STEPS)
    assert len(info["loop_slots"]) == len(st.OVERDRIVES) * len(st.PATTERNS) * st.REPEAT * 4


def test_retime_window_reads_setup_and_hold_where_the_captures_first_fail():
    # offsets in ps as seconds; captures pass up to -108 ps (setup) and from -28 ps (hold) on
    def cap(o):
        got = o < -106e-12
        tq = 170e-12 if (got or o > -30e-12) else 400e-12
        return (o, True, got, tq)
    res = [cap(o) for o in st.RT_SWEEP]
    ok, hl, base_new, base_old = st.retime_window(res, True)
    assert ok == pytest.approx(-108e-12) and hl == pytest.approx(-28e-12)
    coarse = [cap(o) for o in list(st.RT_SWEEP[::st.RT_COARSE]) + [st.RT_SWEEP[-1]]]
    ok_c, hl_c, _, _ = st.retime_window(coarse, True)
    assert ok_c <= ok and hl_c >= hl                    # the coarse sweep brackets the 4 ps edges
    with pytest.raises(common.BenchError, match="does not span"):
        st.retime_window([cap(o) for o in st.RT_SWEEP if o > -100e-12], True)


def dead_msb_truth(p, sel):
    """table_truth() with the P slicer's trim MSB dead (code 32 acts as code 0) and M 6 mV up."""
    if sel:
        return -2.0 + 2.1 * ((p["trimp"] & 31) - 32) + 13.5 * p["tap"]
    return 4.0 + 2.1 * (p["trimm"] - 32) - 13.5 * p["tap"]


def test_slicers_far_apart_are_each_guessed_from_their_own_pair_threshold(tmp_path, monkeypatch):
    # the pair's run at tap 7 as the pair with P's MSB dead gives it (its h1 1/1.12 of the tables')
    h = 13.5 * characterise.TAP_FIRST / characterise.TAP_PAIR_RATIO
    pair = {"ieP": -2.0 - 2.1 * 32 + h, "ioP": -2.0 - 2.1 * 32 + h, "ieM": 4.0 - h, "ioM": 4.0 - h}
    assert characterise.far_apart(pair)
    assert not characterise.far_apart({"ieP": 84.3, "ioP": 84.3, "ieM": -84.3, "ioM": -84.3})
    pts = characterise.table_points(pair)
    assert all(p.get("own") for p in pts if p["sel"] == 0 and not p.get("later"))
    assert not any(p.get("own") for p in pts if p["sel"] == 1)
    stand_in_for_ngspice(monkeypatch, dead_msb_truth, clip=300.0)   # readings saturate far from the threshold
    cal = ss.point(1, guess=pts[0]["guess"])
    thr, info = ss.run(common.corner("tt"), pts, "", tmp_path, "tables", 0.85, 430.0,
                       guide=characterise.table_guide, needs=characterise.table_needs(), cal=cal)
    trims, vp, vm = characterise.tables_from(pts, thr)
    assert trims["P"][1] == pytest.approx([2.1 * 2 ** b for b in range(5)] + [0.0], abs=1e-6)
    assert trims["M"][0] == pytest.approx(4.0 - 2.1 * 32, abs=1e-6)
    assert vm == pytest.approx([4.0 - 13.5 * k for k in range(16)], abs=1e-6)
    print("passes", info["passes"])


def test_two_agreeing_decisions_place_a_near_threshold_by_their_times():
    tau = 63.5e-12
    for thr, levels in ((-64.2, (-91.7, -79.7)), (-64.2, (-46.2, -34.2))):
        dec = [law(x, thr, tau=tau) for x in levels]
        assert ss.beyond(levels, dec, tau) == pytest.approx(thr, abs=1e-6)
    far = [law(x, -64.2, tau=tau) for x in (-150.0, -138.0)]
    assert ss.beyond((-150.0, -138.0), far, tau) is None          # past TRUST: not trusted
    assert ss.beyond((-6.0, 6.0), [law(x, 0.5, tau=tau) for x in (-6.0, 6.0)], tau) is None   # straddled

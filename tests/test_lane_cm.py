"""The slicer benches' drive at the lane's common mode (LB-1): the pieces that need no simulator.

The one-pair dip law and the pair's timing run are stood in for by known functions here; the
benches' own runs are signoff's (`signoff sim ... slicer_tap`, `slicer_offset`).
"""
import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import common  # noqa: E402
import lane  # noqa: E402
import slicer_char  # noqa: E402
import slicer_offset  # noqa: E402
import slicer_tap  # noqa: E402
import slicer_timing  # noqa: E402

TT = common.corner("tt")


def dip_law(a_mv, s, curve=0.0, ref=0.85):
    """A one-pair dip (mV) that grows with the drive d (V): a + s (d - ref) + curve (d - ref)^2."""
    def cm_dip(c, cells, folder, vcm, rsrc, aperture_ps, name="cm_dip", tap=0, ncyc=6):
        x = vcm - ref
        return a_mv + 1e3 * (s * x + curve * x * x)
    return cm_dip


def sampled_at(drive, law):
    return drive - law(TT, "", None, drive, 0, 0) * 1e-3


@pytest.mark.parametrize("target", [0.80, 0.8095, 0.83])
def test_secant_on_a_linear_dip_lands_on_the_target_cm(monkeypatch, tmp_path, target):
    law = dip_law(58.3, 0.2)
    monkeypatch.setattr(slicer_char, "cm_dip", law)
    d = characterise.table_drive(TT, "", tmp_path, 0.8335, 477.0, target, 40.0)["table_drive_v"]
    assert sampled_at(d, law) == pytest.approx(target, abs=1e-9)


def test_secant_on_a_curved_dip_leaves_only_the_curvatures_share(monkeypatch, tmp_path):
    # one secant step through the drives d0 and d1 misses a curved law by curve (d - d0)(d - d1):
    # 0.2 mV here, with the slope growing by 0.02 a 10 mV of drive (at ss the dip read 58.3 / 63.0 mV
    # at 0.8335 / 0.8678 V, a slope of 0.14: characterisation design note)
    law = dip_law(58.3, 0.14, curve=1.0)
    monkeypatch.setattr(slicer_char, "cm_dip", law)
    d0 = 0.8335
    d1 = 0.8095 + law(TT, "", None, d0, 0, 0) * 1e-3
    d = characterise.table_drive(TT, "", tmp_path, d0, 477.0, 0.8095, 40.0)["table_drive_v"]
    assert abs(sampled_at(d, law) - 0.8095) == pytest.approx(1.0 * abs((d - d0) * (d - d1)), rel=1e-6)
    assert abs(sampled_at(d, law) - 0.8095) < 0.25e-3


def test_the_drive_takes_the_pair_runs_cm_and_aperture(monkeypatch, tmp_path):
    seen = {}

    def lane_cm(c, cells, folder, vcm, rsrc):
        seen["drive"] = (vcm, rsrc)
        return {"cm_inst_v": 0.8095, "aperture_ps": 42.5}

    def cm_dip(c, cells, folder, vcm, rsrc, aperture_ps, name="cm_dip", tap=0, ncyc=6):
        seen.setdefault("ap", set()).add(aperture_ps)
        seen.setdefault("tap", set()).add(tap)
        return dip_law(60.0, 0.2)(c, cells, folder, vcm, rsrc, aperture_ps)
    monkeypatch.setattr(slicer_timing, "lane_cm", lane_cm)
    monkeypatch.setattr(slicer_char, "cm_dip", cm_dip)
    got = characterise.lane_cm_drive(TT, "", tmp_path, 0.834, 477.0)
    assert seen["drive"] == (0.834, 477.0)                  # the pair's run at the CTLE's operating point
    assert seen["ap"] == {42.5} and seen["tap"] == {characterise.TAP_FIRST}   # the tables' own dip reading
    assert got["pair_cm_v"] == 0.8095 and got["aperture_ps"] == 42.5
    assert sampled_at(got["drive_v"], dip_law(60.0, 0.2)) == pytest.approx(0.8095, abs=1e-9)


@pytest.mark.parametrize("lost", ["cm_inst_v", "aperture_ps"])
def test_the_drive_fails_without_the_pair_runs_cm_or_aperture(monkeypatch, tmp_path, lost):
    full = {"cm_inst_v": 0.8095, "aperture_ps": 42.5}
    monkeypatch.setattr(slicer_timing, "lane_cm", lambda *a, **k: {x: v for x, v in full.items() if x != lost})
    monkeypatch.setattr(slicer_char, "cm_dip", dip_law(60.0, 0.2))
    with pytest.raises(common.BenchError, match=lost):
        characterise.lane_cm_drive(TT, "", tmp_path, 0.834, 477.0)


def test_cm_figures_and_a_missing_reading():
    drive = {"drive_v": 0.8733, "pair_cm_v": 0.8095, "aperture_ps": 42.5}
    f = characterise.lane_cm_figures(0.8335, drive, 0.8112)
    assert f == pytest.approx({"ctle_cm_mv": 833.5, "lane_cm_mv": 809.5, "drive_cm_mv": 873.3,
                               "inst_cm_mv": 811.2, "inst_cm_vs_lane_mv": 1.7})
    with pytest.raises(common.BenchError, match="common mode"):
        characterise.lane_cm_figures(0.8335, drive, None)


def test_tap_bench_fails_when_its_run_reads_no_cm(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(common, "cells_netlist", lambda: "")
    monkeypatch.setattr(slicer_char, "operating_point", lambda c, cells, folder: (0.834, 477.0))
    monkeypatch.setattr(characterise, "lane_cm_drive",
                        lambda *a: {"drive_v": 0.873, "pair_cm_v": 0.8095, "aperture_ps": 42.5})
    table = ([10.0 * k for k in range(16)], [10.0 * k for k in range(16)], [-10.0 * k for k in range(16)])
    seen = {}

    def tap_table(c, cells, folder, vcm, rsrc, cm_delay=None):
        seen["args"] = (vcm, rsrc, cm_delay)
        return (*table, {"cm": None})
    monkeypatch.setattr(slicer_tap.slicer_soft, "tap_table", tap_table)
    with pytest.raises(SystemExit) as done:
        slicer_tap.main()
    assert done.value.code != 0
    assert seen["args"] == (0.873, 477.0, pytest.approx(42.5e-12))   # driven at the lane-CM drive
    assert "tap_max_mv" not in capsys.readouterr().out


def test_tap_bench_prints_the_cm_beside_the_tap(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(common, "cells_netlist", lambda: "")
    monkeypatch.setattr(slicer_char, "operating_point", lambda c, cells, folder: (0.834, 477.0))
    monkeypatch.setattr(characterise, "lane_cm_drive",
                        lambda *a: {"drive_v": 0.873, "pair_cm_v": 0.8095, "aperture_ps": 42.5})
    monkeypatch.setattr(slicer_tap.slicer_soft, "tap_table", lambda *a, **k: (
        [10.0 * j for j in range(16)], [10.0 * j for j in range(16)], [-10.0 * j for j in range(16)], {"cm": 0.8101}))
    slicer_tap.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["tap_max_mv"]) == 150.0
    assert float(out["lane_cm_mv"]) == 809.5 and float(out["inst_cm_mv"]) == 810.1
    assert float(out["inst_cm_vs_lane_mv"]) == pytest.approx(0.6)


def test_offset_deck_reads_the_cm_at_each_bisections_instant():
    text, segs, _ = slicer_offset.deck(TT, "* no cells", 0.873, 477.0, "* header", aperture=42.5e-12)
    cycles = slicer_offset.cm_cycles(segs)
    assert len(cycles) == sum(n for _, n in segs.values()) and "Esp spx 0 vol='0.873 +" in text
    for k in (cycles[0], cycles[-1]):
        t = slicer_offset.tclk(k) + 42.5e-12
        assert f"meas tran cmp{k} find v(sp) at={t:.7e}" in text
        assert f"meas tran cmn{k} find v(sn) at={t:.7e}" in text


def test_offset_cm_is_the_mean_and_a_missing_reading_fails():
    v = {"cmp3": 0.80, "cmn3": 0.82, "cmp4": 0.81, "cmn4": 0.83}
    assert slicer_offset.inst_cm(v, [3, 4]) == pytest.approx(0.815)
    with pytest.raises(common.BenchError):
        slicer_offset.inst_cm({"cmp3": 0.80, "cmn3": 0.82, "cmp4": 0.81}, [3, 4])
    with pytest.raises(common.BenchError):
        slicer_offset.inst_cm(v, [])


def placed_inputs(info):
    p = characterise.Params()
    for key, value in (("slicer_aperture", 40e-12), ("ck_delay", 50e-12), ("ckb_delay", 52e-12)):
        p.put(key, value, "test")
    model = {"train_done": 1, "model_eye_height_mv": 200.0, "trim_ep": 32, "trim_em": 32, "trim_op": 32,
             "trim_om": 32, "tap_code": 7, "eye_centre_ps": 7000.0}
    return p, info, model, {"characterise_cpu_s": 0.0, "model_cpu_s": 0.0}


def test_lane_prints_its_own_tables_tap_reach(monkeypatch, tmp_path, capsys):
    info = {"h1_table_mv": [10.0 * k - 1.0 for k in range(16)]}
    monkeypatch.setattr(lane, "trained", lambda *a: placed_inputs(info))
    lane.train_and_place(TT, tmp_path, "", argparse.Namespace(dev_codes=None))
    assert "tap_table_max_mv = 149" in capsys.readouterr().out.splitlines()


def test_lane_fails_without_its_tap_table(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "trained", lambda *a: placed_inputs({}))
    with pytest.raises(common.BenchError, match="tap table"):
        lane.train_and_place(TT, tmp_path, "", argparse.Namespace(dev_codes=None))


def test_a_bench_at_one_tap_code_reads_the_dip_there(monkeypatch, tmp_path):
    taps = set()

    def cm_dip(c, cells, folder, vcm, rsrc, aperture_ps, name="cm_dip", tap=0, ncyc=6):
        taps.add(tap)
        return 60.0
    monkeypatch.setattr(slicer_timing, "lane_cm", lambda *a, **k: {"cm_inst_v": 0.8095, "aperture_ps": 42.5})
    monkeypatch.setattr(slicer_char, "cm_dip", cm_dip)
    got = characterise.lane_cm_drive(TT, "", tmp_path, 0.834, 477.0, tap=0)
    assert taps == {0} and got["drive_v"] == pytest.approx(0.8695)


# the short run of the pair's deck (slicer_timing.lane_cm) that the slicer benches take

def test_cm_slots_follow_the_loops_select_at_each_of_its_overdrives():
    p = slicer_timing.Plan()
    p.add(base=slicer_timing.F, bit=1)
    slots = slicer_timing.cm_plan(p)
    ods = slicer_timing.OVERDRIVES
    assert len(slots) == 4 * len(ods) and {s % 2 for s in slots} == {0, 1}
    assert [p.slots[s]["tag"][1] for s in slots] == [od for od in ods for _ in range(4)]
    pats = {tuple(p.slots[s]["bit"] for s in slots[4 * i:4 * i + 4]) for i in range(len(ods))}
    assert pats == set(slicer_timing.PATTERNS)                # both of the loop's patterns
    for s in slots:
        sel = 1.0 if p.slots[s - 1]["bit"] else -1.0        # the other half's last bit selects P (+) or M (-)
        assert p.slots[s]["coef"] == {"ieP": sel}
        assert p.slots[s]["base"] == pytest.approx((1 if p.slots[s]["bit"] else -1) * p.slots[s]["tag"][1] * 1e-3)
    assert any(p.slots[s]["coef"]["ieP"] < 0 for s in slots)    # both slicers are selected


def test_short_deck_has_one_search_the_cm_slots_and_the_aperture():
    full, fi = slicer_timing.build(TT, "* no cells", 0.83, 477.0)
    short, si = slicer_timing.build(TT, "* no cells", 0.83, 477.0, ("thr", "cm", "ap"))
    assert si["nodes"] == ["ieP"] and si["loop_slots"] == [] and si["cin"] is None
    assert si["cm_slots"] and si["ap_first"] > max(si["cm_slots"])
    assert "Xpe spe sn clk clkb" in short and "Xpo sp sn clkb clk" in short    # both pairs, as in the lane
    assert short.split("Xpe")[1].split("\n")[0] == full.split("Xpe")[1].split("\n")[0]
    assert si["nslot"] < 0.55 * fi["nslot"]           # 32 cycles of the whole run's 62


def test_lane_cm_is_the_short_parts_of_the_pair_run(monkeypatch, tmp_path):
    seen = {}

    def run(c, cells, folder, vcm, rsrc, parts, name, searches):
        seen.update(parts=parts, drive=(vcm, rsrc), searches=searches)
        return {"cm_inst_v": 0.81, "aperture_ps": 40.0, "thr_ieP_mv": 70.0}
    monkeypatch.setattr(slicer_timing, "_run_pair", run)
    assert slicer_timing.lane_cm(TT, "", tmp_path, 0.83, 477.0)["cm_inst_v"] == 0.81
    assert seen == {"parts": ("thr", "cm", "ap"), "drive": (0.83, 477.0), "searches": slicer_timing.SEARCHES}


def test_short_run_reads_the_cm_at_its_cm_slots_instants(tmp_path):
    # sp = sn = a ramp in time: the CM read is the ramp at the mean of the CM slots' clk crossings plus
    # the aperture (AP_START with no aperture part)
    c = TT
    _, info = slicer_timing.build(c, "* no cells", 0.83, 477.0, ("thr", "cm"))
    t = np.arange(0.0, info["tstop"], 1e-12)
    ph = ((t - slicer_timing.T0) / slicer_timing.T) % 1.0
    clk = np.where((ph < 0.5), c["vdd"], 0.0)
    clkb = np.where((ph >= 0.5), c["vdd"], 0.0)
    ramp = 0.8 + 1e6 * t
    cols = [clk, clkb] + [np.zeros_like(t)] * 4 + [ramp, ramp] + [np.zeros_like(t)] * 3
    np.savetxt(tmp_path / "waves.txt", np.column_stack([x for col in cols for x in (t, col)]))
    out = slicer_timing.read_pair(c, info, tmp_path, {"th_iep": slicer_timing.TAP * slicer_timing.H1_GUESS * 1e-3})
    inst = [slicer_timing.tslot(s) for s in info["cm_slots"]]
    assert out["cm_inst_v"] == pytest.approx(0.8 + 1e6 * (np.mean(inst) + slicer_timing.AP_START * 1e-12), abs=2e-6)

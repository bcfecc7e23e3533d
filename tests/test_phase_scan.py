"""The phase margin scan's own steps (benches/phase_scan.py), on made-up rows: no simulation."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import phase_scan  # noqa: E402


def row(skew, errors, eye, failed=()):
    figures = {k: 0.0 for k in phase_scan.SHOWN}
    figures.update(bit_errors=errors, bits_compared=156, eye_height_mv=eye)
    return {"skew": skew, "figures": figures if not failed else {}, "failed": list(failed)}


def test_offsets_run_end_to_end_through_the_placed_phase():
    assert phase_scan.offsets(-150, 150, 50) == [-150, -100, -50, 0, 50, 100, 150]
    assert phase_scan.offsets(0, 0, 50) == [0.0]


@pytest.mark.parametrize("lo, hi, step", [(-150, 150, 0), (150, -150, 50), (-150, 140, 50), (50, 150, 50),
                                          (-250, 250, 50), (-200, 250, 50)])
def test_offsets_refuse_a_bad_range(lo, hi, step):
    with pytest.raises(common.BenchError):
        phase_scan.offsets(lo, hi, step)


def test_tags_carry_the_sign_and_three_digits():
    assert [phase_scan.tag(s) for s in (-150, 0, 50)] == ["skew-150", "skew+000", "skew+050"]


def test_summary_spans_stop_at_the_first_bad_offset_either_side():
    rows = [row(-150, 2, 60), row(-100, 0, 90), row(-50, 0, 150), row(0, 0, 200), row(50, 0, 120),
            row(100, 0, 70), row(150, 0, 85)]
    s = phase_scan.summary(rows)
    assert (s["error_free_from_ps"], s["error_free_to_ps"]) == (-100, 150)
    assert (s["error_free_eye80_from_ps"], s["error_free_eye80_to_ps"]) == (-100, 50)
    assert s["offsets_failed"] == 0


def test_a_failed_run_ends_the_span_and_is_counted():
    rows = [row(-50, 0, 150, failed=["ngspice run lane failed"]), row(0, 0, 200), row(50, 0, 150)]
    s = phase_scan.summary(rows)
    assert (s["error_free_from_ps"], s["error_free_to_ps"]) == (0, 50)
    assert s["offsets_failed"] == 1


def test_errors_at_the_placed_phase_give_no_span():
    s = phase_scan.summary([row(-50, 0, 150), row(0, 1, 200), row(50, 0, 150)])
    assert math.isnan(s["error_free_from_ps"]) and math.isnan(s["error_free_eye80_to_ps"])


def test_a_lane_run_that_fails_or_misses_a_figure_is_a_failed_row(monkeypatch, tmp_path):
    def broken(c, folder, cells, placed, nbits, skew):
        raise common.BenchError("ngspice run lane failed (exit 1)")
    monkeypatch.setattr(phase_scan.lane, "transistor_lane", broken)
    r = phase_scan.one_offset({"name": "ss"}, tmp_path, "", {}, 180, -50.0)
    assert r["failed"] == ["ngspice run lane failed (exit 1)"] and r["figures"] == {}

    def short(c, folder, cells, placed, nbits, skew):
        return {"bit_errors": 0, "bits_compared": 156, "eye_height_mv": 200.0}, ["retime slack"]
    monkeypatch.setattr(phase_scan.lane, "transistor_lane", short)
    r = phase_scan.one_offset({"name": "ss"}, tmp_path, "", {}, 180, 0.0)
    assert "retime slack" in r["failed"] and "eye_width_ui" in r["failed"]


def test_scan_in_turn_keeps_the_order_and_passes_each_offset(monkeypatch, tmp_path):
    seen = []

    def fake(c, folder, cells, placed, nbits, skew):
        seen.append((folder.name, skew))
        return {k: 0.0 for k in phase_scan.SHOWN}, []
    monkeypatch.setattr(phase_scan.lane, "transistor_lane", fake)
    rows = phase_scan.scan({"name": "ss"}, tmp_path, "", {}, 180, [-50.0, 0.0, 50.0], jobs=1)
    assert [r["skew"] for r in rows] == [-50.0, 0.0, 50.0]
    assert seen == [("skew-050", -50.0), ("skew+000", 0.0), ("skew+050", 50.0)]


def test_table_marks_a_failed_offset(tmp_path):
    placed = {"trims": {"tep": 32, "tem": 33, "top": 33, "tom": 33}, "tap": 6, "delay": 300e-12, "aperture": 50e-12}
    text = phase_scan.table([row(50, 0, 150), row(0, 0, 200, failed=["no figures"])], placed)
    lines = text.splitlines()
    assert lines[1].startswith("+0 missing") and "# failed: no figures" in lines[1]
    assert lines[2].startswith("+50 0 156 150")


def test_plot_writes_a_png_without_the_failed_offsets(tmp_path):
    out = tmp_path / "scan.png"
    phase_scan.plot([row(-50, 1, 60), row(0, 0, 200), row(50, 0, 150, failed=["crash"])], out, "test label")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_worker_gets_the_flop_timing_the_tables_cm_and_a_picklable_training():
    import pickle
    placed = {"info": {"flop_setup": 20e-12, "flop_hold": 10e-12, "table_cm_v": 0.813, "ctle_fit": lambda f: f},
              "tap": 6}
    s = phase_scan.slim(placed)
    assert s["info"] == {"flop_setup": 20e-12, "flop_hold": 10e-12, "table_cm_v": 0.813} and s["tap"] == 6
    pickle.dumps(s)


def test_scan_in_worker_processes_returns_every_offset_in_order(monkeypatch, tmp_path):
    def fake(c, folder, cells, placed, nbits, skew):
        return {k: float(skew) for k in phase_scan.SHOWN}, []
    monkeypatch.setattr(phase_scan.lane, "transistor_lane", fake)   # the workers are forked with it
    placed = {"info": {"flop_setup": 1e-12}, "tap": 6}
    rows = phase_scan.scan({"name": "ss"}, tmp_path, "", placed, 180, [-50.0, 0.0, 50.0], jobs=2)
    assert [r["figures"]["eye_height_mv"] for r in rows] == [-50.0, 0.0, 50.0]


def span_row(skew, errors, eye, lo=float("nan"), hi=float("nan")):
    r = row(skew, errors, eye)
    r["figures"].update(eye_open_from_ps=lo, eye_open_to_ps=hi)
    return r


def test_lb2_check_finds_the_first_erring_offsets_outside_the_placed_span():
    rows = [span_row(-200, 9, -20.0), span_row(-150, 0, 90.0), span_row(0, 0, 230.0, -180.0, 240.0),
            span_row(150, 0, 120.0), span_row(200, 2, -5.0)]
    s = phase_scan.lb2_check(rows)
    assert (s["first_error_early_ps"], s["first_error_late_ps"]) == (-200, 200)
    assert (s["placed_open_from_ps"], s["placed_open_to_ps"]) == (-180.0, 240.0)
    assert s["erring_inside_placed_span"] == 1            # +200 lies inside -180..+240
    assert s["erring_read_open"] == 0


def test_lb2_check_counts_an_erring_run_whose_eye_reads_open():
    # LB-2's failing case: 8 errors at -200 ps under an eye read 30.1 mV tall
    rows = [span_row(-200, 8, 30.1), span_row(0, 0, 230.0, -150.0, 150.0)]
    s = phase_scan.lb2_check(rows)
    assert s["erring_read_open"] == 1 and s["erring_inside_placed_span"] == 0
    assert math.isnan(s["first_error_late_ps"])

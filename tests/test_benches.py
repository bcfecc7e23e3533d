"""Tests of the bench functions and of the benches' handling of bad input.

Each bad input must give a clear error and a non-zero exit, before or instead of figures.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import common  # noqa: E402
import lane  # noqa: E402
import model as model_bench  # noqa: E402
import stimulus  # noqa: E402

CASES = ROOT / "tests/cases"


def run_lane(*args, env=None):
    full = dict(os.environ)
    for key in [k for k in full if k.startswith("SIGNOFF_")]:
        del full[key]
    full.update(env or {})
    return subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), *args], cwd=ROOT, env=full,
                          capture_output=True, text=True, timeout=600)


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_ones_in_any_16_bits():
    # the checker's stuck-stream rule (the architecture, Logic): any 16 bits of PRBS7 hold 3 to 11 ones
    bits = stimulus.prbs7(127 + 16)
    counts = [sum(bits[i:i + 16]) for i in range(127)]
    assert min(counts) >= 3 and max(counts) <= 11


def test_conditional_eye_on_a_known_signal():
    # a two-level signal with a post-cursor: v = 0.1*s_k + 0.03*s_(k-1); against the thresholds +-h1
    # that the previous bit selects the eye is 0.2 V high
    rng = np.random.default_rng(1)
    bits = list(rng.integers(0, 2, 200))
    s = 2 * np.array(bits) - 1
    ui = stimulus.UI
    t = np.arange(0, 200 * ui, 1e-12)
    k = np.minimum((t // ui).astype(int), 199)
    v = 0.1 * s[k] + 0.03 * s[np.maximum(k - 1, 0)]
    ks = list(range(5, 195))
    inst = np.array([(kk + 0.5) * ui for kk in ks])
    thr = np.array([0.03 if bits[kk - 1] else -0.03 for kk in ks])
    d, least = lane.conditional_eye(t, v, inst, bits, ks, thr)
    assert lane.eye_height(d, least) == pytest.approx(0.2, abs=1e-9)
    width, mid = lane.eye_width(d, least)
    assert width / ui == pytest.approx(1.0, abs=0.02)
    assert abs(mid) < 0.02 * ui


def test_pulse_fit_recovers_taps():
    rng = np.random.default_rng(2)
    bits = list(rng.integers(0, 2, 300))
    s = 2 * np.array(bits) - 1
    ui = stimulus.UI
    t = np.arange(0, 300 * ui, 5e-12)
    k = np.minimum((t // ui).astype(int), 299)
    v = 0.2 * s[k] + 0.05 * s[np.maximum(k - 1, 0)] - 0.01 * s[np.maximum(k - 2, 0)]
    taus, H, js, _ = lane.fit_pulse(t, v, bits, 0.0, 20, 280, phases=10)
    row = H[5]
    assert row[list(js).index(0)] == pytest.approx(0.2, abs=1e-6)
    assert row[list(js).index(1)] == pytest.approx(0.05, abs=1e-6)
    assert row[list(js).index(2)] == pytest.approx(-0.01, abs=1e-6)


def test_circuits_hold_no_behavioural_element():
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        assert lane.behavioural_lines(path.read_text()) == [], path.name


def test_unknown_corner_is_an_error():
    done = run_lane("--corner", "nokit_corner")
    assert done.returncode == 2
    assert "unknown corner" in done.stderr
    assert "bit_errors" not in done.stdout


def test_a_standin_in_the_deck_is_refused(tmp_path):
    # the project's cells with the CTLE swapped for its behavioural stand-in
    netlist = tmp_path / "cells.spice"
    cells = common.cells_netlist()
    stand = lane.subcircuits((ROOT / "benches/standins/standins.spice").read_text())
    text = cells.replace(".subckt ctle ", ".subckt ctle_transistors ")
    text += "\n.subckt ctle inp inn sp sn vdd vss\n" + "\n".join(stand["ctle"]) + "\n.ends ctle\n"
    netlist.write_text(text)
    done = run_lane("--corner", "tt", env={"SIGNOFF_NETLIST": str(netlist)})
    assert done.returncode == 2
    assert "behavioural" in done.stderr
    assert "bit_errors" not in done.stdout


def test_a_missing_block_is_an_error(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no specpair here\n.subckt rx_term padp padn inp inn zero vdd vss\n.ends rx_term\n")
    done = run_lane("--corner", "tt", env={"SIGNOFF_NETLIST": str(netlist)})
    assert done.returncode == 2
    assert "no subcircuit" in done.stderr


def test_a_missing_netlist_file_is_an_error(tmp_path):
    done = run_lane("--corner", "tt", env={"SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert done.returncode == 2
    assert "absent.spice" in done.stderr
    assert "bit_errors" not in done.stdout


def test_a_simulation_that_fails_raises(tmp_path):
    with pytest.raises(common.BenchError):
        common.run_ngspice((CASES / "broken_deck.sp").read_text(), tmp_path, "broken")


def test_dr1_deserialiser_order_at_tt():
    # DR-1: divider and both deserialisers (with the clock buffer) carry a split PRBS7 and the bits,
    # read on the falling edge of ck250 in the contract's order, equal those sent
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/dr1_deser.py"), "--corner", "tt"], cwd=ROOT,
                          env=full, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert int(figures["dr1_bit_errors"]) == 0
    assert int(figures["dr1_bits_compared"]) >= 127


def test_dr1_rejects_an_unknown_corner():
    done = subprocess.run([sys.executable, str(ROOT / "benches/dr1_deser.py"), "--corner", "nokit"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2


def test_lane_instance_matches_rx_lane_ports():
    # the bench's instance line names rx_lane's ports in the contract's order
    sub = lane.subcircuits((ROOT / "circuits/rx_lane.spice").read_text())
    text = (ROOT / "circuits/rx_lane.spice").read_text().replace("\n+", " ")
    header = next(line for line in text.split("\n") if line.lower().startswith(".subckt rx_lane"))
    ports = header.split()[2:]
    inst = lane.lane_instance().split()[1:-1]
    assert "rx_lane" in sub
    assert len(inst) == len(ports)
    assert [p for p in inst if p != "0"] == [p for p in ports if p != "vss"]


def test_tap_code_decodes_to_thermometer_as_rx_core():
    lines = lane.tapt_lines(5)
    high = {int(line.split()[1][4:]) for line in lines if "{vdd}" in line}
    assert high == {1, 2, 3, 4, 5}
    assert len(lines) == 15
    assert not any("{vdd}" in line for line in lane.tapt_lines(0))
    with pytest.raises(common.BenchError):
        lane.tapt_lines(16)


def test_ctle_fit_recovers_a_known_response():
    f = np.geomspace(1e6, 4e10, 400)
    s = 2j * np.pi * f
    h = 1.4 * (1 + s / (2 * np.pi * 7e8)) / ((1 + s / (2 * np.pi * 1.4e9)) * (1 + s / (2 * np.pi * 6e9)))
    gain, fz, fp1, fp2, err = characterise.fit_ctle(f, h)
    assert gain == pytest.approx(1.4, rel=1e-6)
    assert fz == pytest.approx(7e8, rel=1e-4)
    assert fp1 == pytest.approx(1.4e9, rel=1e-4)
    assert fp2 == pytest.approx(6e9, rel=1e-4)
    assert err < 1e-6


def test_compression_fit_recovers_vlin():
    x = np.linspace(-0.5, 0.5, 201)
    vlin, g0, rms = characterise.fit_vlin(x, 0.6 * np.tanh(1.3 * x / 0.6) + 0.01)
    assert vlin == pytest.approx(0.6, rel=2e-3)
    assert g0 == pytest.approx(1.3, rel=1e-3)


def test_parameter_file_marks_missing_keys_and_refuses_bad_values():
    p = characterise.Params()
    p.put("corner", "tt", "test")
    p.put("ctle_gain", 1.35, "test")
    p.miss("slicer_aperture", "not measured in this test")
    text = p.text()
    assert "\nctle_gain 1.35\n" in text
    assert "# MISSING slicer_aperture: not measured in this test" in text
    assert not any(line.startswith("slicer_aperture") for line in text.split("\n"))
    with pytest.raises(common.BenchError):
        p.put("ctle_gain", float("nan"), "test")
    with pytest.raises(common.BenchError):
        p.put("no_such_key", 1.0, "test")


def _fake_model(tmp_path, body):
    script = tmp_path / "fake_lane_tb"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return script


FAKE_FIGURES = "".join(f"echo '{k} = 1'\n" for k in model_bench.MODEL_FIGURES)


def test_model_run_reads_figures_and_a_failed_training(tmp_path):
    (tmp_path / "p").write_text("corner tt\n")
    out = model_bench.run_model(tmp_path / "p", tmp_path, binary=_fake_model(tmp_path, FAKE_FIGURES))
    assert out["train_done"] == 1
    fails = FAKE_FIGURES.replace("train_done = 1", "train_done = 0")
    out = model_bench.run_model(tmp_path / "p", tmp_path, binary=_fake_model(tmp_path, fails))
    assert out["train_done"] == 0


def test_model_run_errors(tmp_path):
    (tmp_path / "p").write_text("corner tt\n")
    with pytest.raises(common.BenchError, match="missing"):
        model_bench.run_model(tmp_path / "p", tmp_path, binary=tmp_path / "absent")
    with pytest.raises(common.BenchError, match="exited with 3"):
        model_bench.run_model(tmp_path / "p", tmp_path, binary=_fake_model(tmp_path, FAKE_FIGURES + "exit 3\n"))
    short = FAKE_FIGURES.replace("echo 'h1_mv = 1'\n", "")
    with pytest.raises(common.BenchError, match="h1_mv"):
        model_bench.run_model(tmp_path / "p", tmp_path, binary=_fake_model(tmp_path, short))
    with pytest.raises(common.BenchError, match="unparsed"):
        model_bench.run_model(tmp_path / "p", tmp_path, binary=_fake_model(tmp_path, FAKE_FIGURES + "echo 'x = abc'\n"))


def test_slicer_timing_keys_from_the_pair_bench(tmp_path, monkeypatch):
    # the resolve law t(v) = tres20 + tau ln(20 mV / v) is fitted to the pair bench's loop times
    import types
    fake = types.ModuleType("slicer_timing")
    law = {od: 220.0 + 30.0 * np.log(20.0 / od) for od in (10, 20, 40)}
    fake.timing = lambda c, netlist, folder, vcm, rsrc: {
        "aperture_ps": 41.0, "cin_ff": 31.5, "setup_ps": 56.0, "hold_ps": -6.0,
        **{f"t_loop_{od}mv_ps": v for od, v in law.items()}}
    monkeypatch.setitem(sys.modules, "slicer_timing", fake)
    p = characterise.Params()
    got = characterise.slicer_timing(common.corner("tt"), "", tmp_path, p, 0.85, 430.0)
    assert p.items["slicer_aperture"][0][0] == pytest.approx(41e-12)
    assert p.items["slicer_tres20"][0][0] == pytest.approx(220e-12)
    assert p.items["slicer_tau"][0][0] == pytest.approx(30e-12)
    assert got["c_pin"] == pytest.approx(31.5e-15)
    assert got["flop_setup"] == pytest.approx(56e-12) and got["flop_hold"] == pytest.approx(-6e-12)


def test_slicer_keys_missing_when_the_pair_bench_is_absent(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "slicer_timing", None)     # import fails
    p = characterise.Params()
    assert characterise.slicer_timing(common.corner("tt"), "", tmp_path, p, 0.85, 430.0) == {}
    assert set(characterise.TIMING_KEYS) <= set(p.missing)


def test_tap_table_trim_is_32_unless_a_dead_bit_moves_the_slicer():
    healthy = (-62.0, [2.0, 4.0, 8.0, 16.0, 32.0, 62.5])
    assert characterise.tap_table_trim(*healthy) == 32
    dead_msb = (-65.7, [2.25, 4.25, 8.5, 16.75, 33.5, 0.3])
    assert characterise.tap_table_trim(*dead_msb) == 63


def test_model_bench_prints_the_rows_needing_no_slicer_before_a_failed_characterisation(monkeypatch, capsys, tmp_path):
    # the review of the drawn slicer pair, DP-5: channel, termination and zeroing rows stand at every
    # corner whatever the slicer's characterisation does; the failure still ends the bench non-zero
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(common, "cells_netlist", lambda: "")
    for name in ("require_subckts", "require_transistors"):
        monkeypatch.setattr(model_bench, name, lambda *a: None)
    monkeypatch.setattr(model_bench, "channel_text", lambda: "")
    monkeypatch.setattr(model_bench, "channel_loss", lambda f, ch: {"channel_loss_db": 14.3, "channel18_loss_db": 18.3})
    monkeypatch.setattr(model_bench, "pulse_check", lambda f, ch: {"pulse_fft_error_pct": 0.13})
    monkeypatch.setattr(model_bench, "term_r", lambda f, c, cells: {"term_r_diff_ohm": 99.8})
    monkeypatch.setattr(model_bench, "zero_row", lambda f, c, cells: ({"zero_residual_mv": 0.0006}, (6e-7, "run")))

    def stops(c, folder, cells, zero=None):
        assert zero == (6e-7, "run")                 # the zeroing run is handed on, not repeated
        raise common.BenchError("trim at ss: 14 point(s) not read within 8 passes")
    monkeypatch.setattr(model_bench, "characterise_and_model", stops)
    with pytest.raises(SystemExit) as done:
        model_bench.main()
    assert done.value.code != 0
    out = capsys.readouterr()
    for row in ("channel_loss_db = 14.3", "channel18_loss_db = 18.3", "pulse_fft_error_pct = 0.13",
                "term_r_diff_ohm = 99.8", "zero_residual_mv = 0.0006"):
        assert row in out.out.splitlines()
    assert "not read within 8 passes" in out.err

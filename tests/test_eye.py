"""The lane bench's eye against the trained thresholds (benches/lane.py: slicer_thresholds,
conditional_eye, eye_height, eye_width, eye_phase, sub_eyes; the architecture's "Eye definition",
the review's LB-2 and DP-7), on synthetic signals with known answers: no simulator.

- A signal v = A s_k + h1 s_(k-1) against thresholds +h1 + oP (after a 1) and -h1 + oM (after a 0)
  has the least margin A - max(|oP|, |oM|): its height is twice that. A height without the factor 2,
  or with the thresholds' signs swapped (P at -h1), cannot give it (test_known_height_*), and the
  planted slips in tests/cases/eye_*.patch, each applied to a copy of the benches, are caught.
- A threshold that lies outside one sub-eye reads zero or less, while that sub-eye's opening (no
  threshold, the bench's old eye) still reads open (LB-2's case).
- An eye whose centre lies 0.25 UI from the sampling instants gives its whole width and a phase
  error of 0.25 UI with its sign (DP-7): a scan of half a UI either side cut it.
"""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import stimulus  # noqa: E402

UI = stimulus.UI
RAMP = 0.3 * UI        # linear edges centred on the bit boundaries
A, H1 = 0.100, 0.030   # main cursor and first post-cursor of the known-answer signal (V)

# the known-answer tables: h1(k) = (tap_P(k) - tap_M(k)) / 2 = 11 mV k, though P's tap moves more
# than M's; residual offsets thr0 + trim weights: P at code 34 (+4 mV), M at code 29 (-7 mV)
TABLES = {
    "slicer_P_tap": [0.012 * k for k in range(16)],
    "slicer_M_tap": [-0.010 * k for k in range(16)],
    "slicer_P_thr0": [-0.030],
    "slicer_P_trim_w": [0.001, 0.002, 0.004, 0.008, 0.016, 0.032],
    "slicer_M_thr0": [-0.040],
    "slicer_M_trim_w": [0.0005, 0.0025, 0.004, 0.008, 0.016, 0.032],
}
TRIMS = {"tep": 34, "tem": 29, "top": 32, "tom": 33}
# P at 34: -30 + 2 + 32 = +4 mV; M at 29: -40 + 0.5 + 4 + 8 + 16 = -11.5 mV; P at 32: +2 mV;
# M at 33: -40 + 0.5 + 32 = -7.5 mV
OFFSETS = {(0, 1): 0.004, (0, 0): -0.0115, (1, 1): 0.002, (1, 0): -0.0075}


def nrz(bits, amp=0.1, h1=0.0, ramp=RAMP):
    """amp s_k + h1 s_(k-1), bit k over [k UI, (k+1) UI), linear edges of ramp centred on each
    boundary, 1 ps grid."""
    s = np.asarray(bits, float) * 2 - 1
    level = amp * s + h1 * np.concatenate([[s[0]], s[:-1]])
    t = np.arange(0, len(bits) * UI, 1e-12)
    v = np.full(len(t), level[0])
    for k in range(1, len(bits)):
        te = k * UI
        f = np.clip((t - (te - ramp / 2)) / ramp, 0.0, 1.0) if ramp > 0 else (t >= te).astype(float)
        v += f * (level[k] - level[k - 1])
    return t, v


def setup(thr_of, ramp=RAMP, h1=H1):
    """The known-answer signal, its instants at the bits' middles, and each bit's threshold: the
    one its half (even, odd bits) and its previous bit select."""
    bits = stimulus.prbs7(260)
    t, v = nrz(bits, A, h1, ramp)
    ks = list(range(4, 255))
    inst = np.array([(k + 0.5) * UI for k in ks])
    thr = np.array([thr_of[(k % 2, bits[k - 1])] for k in ks])
    return bits, t, v, ks, inst, thr


def height_of(mod, thr_of):
    bits, t, v, ks, inst, thr = setup(thr_of)
    deltas, least = mod.conditional_eye(t, v, inst, bits, ks, thr)
    return mod.eye_height(deltas, least)


# ------------------------------------------------------------------------------------------
# the thresholds

def test_thresholds_are_plus_and_minus_h1_plus_each_slicers_residual_offset():
    thr = lane.slicer_thresholds(TABLES, TRIMS, 6)
    h1 = 0.066                                   # (0.072 + 0.060) / 2
    for (half, prev), off in OFFSETS.items():
        assert thr[(half, prev)] == pytest.approx((h1 if prev else -h1) + off, abs=1e-12)


def test_thresholds_need_the_tables():
    with pytest.raises(lane.common.BenchError):
        lane.slicer_thresholds({k: v for k, v in TABLES.items() if k != "slicer_M_trim_w"}, TRIMS, 6)


# ------------------------------------------------------------------------------------------
# the height: known answers that a factor of 2 or a swapped sign cannot meet

def known_thresholds():
    """+-h1 of the signal plus offsets of 4 / -7 mV (even) and 2 / -3 mV (odd)."""
    return {(0, 1): H1 + 0.004, (0, 0): -H1 - 0.007, (1, 1): H1 + 0.002, (1, 0): -H1 - 0.003}


def test_known_height_is_twice_the_least_margin():
    # least margin A - 7 mV = 93 mV: height 186 mV (93 without the factor 2, 372 with it twice)
    assert height_of(lane, known_thresholds()) == pytest.approx(2 * (A - 0.007), abs=1e-9)


def test_known_height_with_the_threshold_signs_swapped_is_not_met():
    # the same slicers with P at -h1 and M at +h1 (a swapped sign): the 0s after a 1 come within
    # A - 2 h1 + oP of the odd P threshold, 42 mV (84 mV tall), not 186
    swapped = {k: (-H1 if k[1] else H1) + (v - (H1 if k[1] else -H1)) for k, v in known_thresholds().items()}
    got = height_of(lane, swapped)
    assert got == pytest.approx(2 * (A - 2 * H1 + 0.002), abs=1e-9)
    assert abs(got - 2 * (A - 0.007)) > 0.05


def test_known_height_from_the_tables():
    # thresholds from the tables at tap code k whose h1 is the signal's: 11 mV k, k = 30/11 is no code,
    # so the signal's h1 is set to the code's (tap 3, 33 mV): least margin A - 11.5 mV
    thr = lane.slicer_thresholds(TABLES, TRIMS, 3)
    bits, t, v, ks, inst, thr_arr = setup(thr, h1=0.033)
    deltas, least = lane.conditional_eye(t, v, inst, bits, ks, thr_arr)
    assert lane.eye_height(deltas, least) == pytest.approx(2 * (A - 0.0115), abs=1e-9)


# ------------------------------------------------------------------------------------------
# LB-2: a threshold outside one sub-eye

def test_a_threshold_above_a_whole_sub_eye_reads_closed_while_the_sub_eye_reads_open():
    # the even P slicer's threshold above every sample after a 1 (the highest is A + h1 = 130 mV)
    thr_of = dict(known_thresholds())
    thr_of[(0, 1)] = A + H1 + 0.010
    bits, t, v, ks, inst, thr = setup(thr_of)
    deltas, least = lane.conditional_eye(t, v, inst, bits, ks, thr)
    # the 1s after a 1 sit 10 mV under it: least margin -10 mV
    assert lane.eye_height(deltas, least) == pytest.approx(-2 * 0.010, abs=1e-9)
    assert lane.eye_width(deltas, least) == (0.0, 0.0)
    prev = np.array([bits[k - 1] for k in ks])
    subs = lane.sub_eyes(np.interp(inst, t, v), [bits[k] for k in ks], prev)
    assert subs[0] == pytest.approx(2 * A, abs=1e-9) and subs[1] == pytest.approx(2 * A, abs=1e-9)
    width, phase = lane.eye_phase(t, v, inst, bits, ks, thr)
    assert width == 0.0 and np.isnan(phase)        # no span, so no middle: never a phase error of 0


def test_a_threshold_below_a_whole_sub_eye_reads_closed():
    # the odd M slicer's threshold below every sample after a 0 (the lowest is -A - h1 = -130 mV)
    thr_of = dict(known_thresholds())
    thr_of[(1, 0)] = -A - H1 - 0.004
    assert height_of(lane, thr_of) == pytest.approx(-2 * 0.004, abs=1e-9)


# ------------------------------------------------------------------------------------------
# DP-7: an eye off the instants

# Against thresholds at 0 (no h1), the eye of such a signal opens where the edge into the bit
# crosses zero (the bit's start) and closes where the edge out of it does (the bit's end): 1 UI wide,
# its centre half a UI after the bit starts. (The sub-eye, with no threshold, opened RAMP/2 earlier.)
WIDTH = 1.0
CENTRE = 0.5 * UI


@pytest.mark.parametrize("offset_ui", [-0.25, 0.25])
def test_an_eye_off_the_instants_gives_its_width_and_phase(offset_ui):
    # instants at the eye's centre + offset, so the phase error (instant less centre) is +offset
    bits = stimulus.prbs7(260)
    t, v = nrz(bits)
    ks = list(range(4, 255))
    inst = np.array([k * UI + CENTRE + offset_ui * UI for k in ks])
    width, phase = lane.eye_phase(t, v, inst, bits, ks, np.zeros(len(ks)))
    assert width == pytest.approx(WIDTH, abs=0.01)      # less up to a 2 ps step at each end
    assert phase == pytest.approx(offset_ui, abs=0.005)


def test_an_eye_on_the_instants_has_no_phase_error():
    bits = stimulus.prbs7(260)
    t, v = nrz(bits)
    ks = list(range(4, 255))
    width, phase = lane.eye_phase(t, v, np.array([k * UI + CENTRE for k in ks]), bits, ks, np.zeros(len(ks)))
    assert width == pytest.approx(WIDTH, abs=0.01)
    assert phase == pytest.approx(0.0, abs=0.005)


def test_a_threshold_off_zero_narrows_the_span_on_its_side():
    # with every threshold at +50 mV (half the swing) a rising edge crosses it RAMP/4 after the
    # boundary and a falling edge RAMP/4 before it: the span loses RAMP/4 at each end
    bits = stimulus.prbs7(260)
    t, v = nrz(bits)
    ks = list(range(4, 255))
    width, phase = lane.eye_phase(t, v, np.array([k * UI + CENTRE for k in ks]), bits, ks,
                                  np.full(len(ks), 0.05))
    assert width == pytest.approx(WIDTH - RAMP / 2 / UI, abs=0.01)
    assert phase == pytest.approx(0.0, abs=0.005)


# ------------------------------------------------------------------------------------------
# planted slips: each patch (a deliberate test bug) applied to a copy of the benches must make the
# known answers fail

PATCHES = sorted((ROOT / "tests/cases").glob("eye_*.patch"))


def patched_lane(tmp_path, patch):
    copy = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", copy, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{patch.name} does not apply to benches/lane.py: {done.stdout}{done.stderr}")
    spec = importlib.util.spec_from_file_location(f"lane_{patch.stem}", copy / "lane.py")
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(copy))
    try:
        spec.loader.exec_module(mod)
    finally:
        sys.path.remove(str(copy))
    return mod


def test_there_are_planted_slips():
    assert {p.name for p in PATCHES} >= {"eye_height_factor.patch", "eye_threshold_sign.patch"}


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_a_planted_slip_misses_the_known_answer(tmp_path, patch):
    mod = patched_lane(tmp_path, patch)
    thr = mod.slicer_thresholds(TABLES, TRIMS, 3)
    bits, t, v, ks, inst, thr_arr = setup(thr, h1=0.033)
    deltas, least = mod.conditional_eye(t, v, inst, bits, ks, thr_arr)
    assert mod.eye_height(deltas, least) != pytest.approx(2 * (A - 0.0115), abs=1e-3)

"""The lane bench's conditional eye off centre (benches/lane.py eye_phase; the architecture's "Eye
definition"): an eye whose centre lies 0.25 UI from the sampling instants must give its whole width
and a phase error of 0.25 UI with its sign, not half of it (a scan of half a UI either side of the
instants cut such an eye where the scan ended: 0.75 UI wide, 0.125 UI off).
"""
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


# Conditioned on the previous bit, the eye of such a signal opens as soon as the edge into the bit
# starts (RAMP/2 before the bit) and closes where the edge out of it crosses zero (the bit's end,
# the next bit being either): UI + RAMP/2 wide, its centre (UI - RAMP/2)/2 after the bit starts.
WIDTH = (UI + RAMP / 2) / UI                       # 1.15 UI
CENTRE = (UI - RAMP / 2) / 2                       # 0.425 UI after the bit starts


def nrz(bits, amp=0.1):
    """+-amp NRZ, bit k over [k UI, (k+1) UI), linear edges of RAMP centred on each boundary, 1 ps grid."""
    s = amp * (2 * np.asarray(bits, float) - 1)
    t = np.arange(0, len(bits) * UI, 1e-12)
    edges = np.arange(1, len(bits)) * UI
    v = np.full(len(t), s[0])
    for k, te in enumerate(edges):
        f = np.clip((t - (te - RAMP / 2)) / RAMP, 0.0, 1.0)
        v += f * (s[k + 1] - s[k])
    return t, v


@pytest.mark.parametrize("offset_ui", [-0.25, 0.25])
def test_an_eye_off_the_instants_gives_its_width_and_phase(offset_ui):
    # instants at the eye's centre + offset, so the phase error (instant less centre) is +offset
    bits = stimulus.prbs7(260)
    t, v = nrz(bits)
    ks = list(range(4, 255))
    inst = np.array([k * UI + CENTRE + offset_ui * UI for k in ks])
    width, phase = lane.eye_phase(t, v, inst, bits, ks)
    assert width == pytest.approx(WIDTH, abs=0.01)      # less up to a 2 ps step at each end
    assert phase == pytest.approx(offset_ui, abs=0.005)


def test_an_eye_on_the_instants_has_no_phase_error():
    bits = stimulus.prbs7(260)
    t, v = nrz(bits)
    ks = list(range(4, 255))
    width, phase = lane.eye_phase(t, v, np.array([k * UI + CENTRE for k in ks]), bits, ks)
    assert width == pytest.approx(WIDTH, abs=0.01)
    assert phase == pytest.approx(0.0, abs=0.005)

"""The model's eye (model/rxm_eye.sv: margin, width) against known answers, in Verilator.

tests/eye_tb.sv gives the model's eye a pulse whose only cursors at the instant are A = 100 mV and
h1 = 30 mV, with the CTLE linear and no kick, and prints each case's height, sub-eye openings and
open span. The answers are the same as the lane bench's (tests/test_eye.py): against thresholds
+h1 + oP after a 1 and -h1 + oM after a 0 the height is 2 (A - max(|oP|, |oM|)); a factor of 2 or
swapped threshold signs cannot meet it; a threshold outside one sub-eye reads zero or less while
the sub-eye (no threshold) reads 2 A; the CTLE's offset moves the samples and a trim that follows it
takes it out; with no h1 and thresholds at 0 the span runs from the crossing of the edge into the
bit to that of the edge out of it.
"""
import re
from pathlib import Path

import pytest
from verilated import run_testbench

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / f for f in ("rxm_params.sv", "rxm_prbs7.sv", "rxm_channel.sv", "rxm_ctle.sv",
                                         "rxm_slicer.sv", "rxm_eye.sv")] + [ROOT / "tests/eye_tb.sv"]
LINE = re.compile(r"^case (\w+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
A, H1 = 100.0, 30.0     # mV


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """{name: (height, sub-eye after 0, after 1, width ps, middle ps)} from the testbench."""
    stdout = run_testbench(tmp_path_factory.mktemp("eye_tb"), "eye_tb", SOURCES)
    out, done = {}, False
    for line in stdout.splitlines():
        m = LINE.match(line)
        if m:
            out[m.group(1)] = tuple(float(x) for x in m.groups()[1:])
        elif line == "done":
            done = True
        elif not line.startswith("- "):          # Verilator's own closing lines start with "- "
            pytest.fail(f"the testbench printed an unparsed line: {line!r}")
    if not done or len(out) != 7:
        pytest.fail(f"the testbench stopped early ({len(out)} cases):\n{stdout[-1000:]}")
    return out


def test_height_is_twice_the_least_margin_to_each_slicers_threshold(cases):
    height, sub0, sub1, _, _ = cases["known"]
    assert height == pytest.approx(2 * (A - 7.0), abs=1e-4)          # 186 mV: not 93, not 372
    assert sub0 == pytest.approx(2 * A, abs=1e-4) and sub1 == pytest.approx(2 * A, abs=1e-4)


def test_swapped_threshold_signs_miss_the_known_height(cases):
    # P at -h1, M at +h1: the 0s after a 1 come within A - 2 h1 + oP (odd, 2 mV) of P's threshold
    assert cases["signs_swapped"][0] == pytest.approx(2 * (A - 2 * H1 + 2.0), abs=1e-4)
    assert abs(cases["signs_swapped"][0] - cases["known"][0]) > 50


def test_a_threshold_outside_one_sub_eye_reads_closed(cases):
    height, sub0, sub1, width, _ = cases["p_above_sub_eye"]
    assert height == pytest.approx(-20.0, abs=1e-4) and width == 0.0   # the 1s after a 1 10 mV under it
    assert sub0 == pytest.approx(2 * A, abs=1e-4) and sub1 == pytest.approx(2 * A, abs=1e-4)
    assert cases["m_below_sub_eye"][0] == pytest.approx(-8.0, abs=1e-4)


def test_the_ctle_offset_is_in_the_samples(cases):
    # +5 mV on every sample: the 0s after a 0 in the even half come within A + oM - 5 = 88 mV
    assert cases["ctle_offset"][0] == pytest.approx(2 * 88.0, abs=1e-4)
    # trims that follow the offset (every threshold 5 mV up) give the known height again
    assert cases["ctle_offset_trimmed"][0] == pytest.approx(cases["known"][0], abs=1e-4)


def test_width_runs_from_crossing_to_crossing(cases):
    # the edges into and out of the bit cross 0 at -255 and +245 ps (10 ps ramps): on the 2 ps grid
    # the span is -254..+244 ps
    _, _, _, width, mid = cases["width"]
    assert width == pytest.approx(498.0, abs=1e-3)
    assert mid == pytest.approx(-5.0, abs=1e-3)

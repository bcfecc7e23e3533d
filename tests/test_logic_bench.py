"""Tests of the logic bench's reading of a run's phase lines (benches/logic.py): each run prints the
longest cal P, cal M, train and verify it saw and the time-outs out of reset, once each; a missing,
repeated or garbled line stops the bench, never gives a figure."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import logic  # noqa: E402

RUN = """case nominal: pass (expected run; seen run)
phase_wc calp 174 calm 188 train 955 verify 72
timeout_wc calp 240 calm 240 train 1400 verify 100
cases = 1
failures = 0
"""


def test_phase_lines_are_read():
    got = logic.phase_lines(RUN, "nominal")
    assert got == {"phase_wc": [174, 188, 955, 72], "timeout_wc": [240, 240, 1400, 100]}


@pytest.mark.parametrize("old, new", [
    ("phase_wc calp 174 calm 188 train 955 verify 72\n", ""),                       # missing
    ("timeout_wc calp 240 calm 240 train 1400 verify 100\n", ""),                   # missing
    ("phase_wc calp 174", "phase_wc calp x174"),                                    # garbled
    ("verify 100\n", "verify 100\ntimeout_wc calp 1 calm 1 train 1 verify 1\n"),    # twice
    ("train 955 verify 72", "train 955"),                                           # cut short
])
def test_a_bad_phase_line_fails(old, new):
    assert old in RUN
    with pytest.raises(common.BenchError):
        logic.phase_lines(RUN.replace(old, new, 1), "nominal")

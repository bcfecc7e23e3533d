#!/usr/bin/env python3
"""Development script, not a signoff bench: the signoff tap bench (benches/slicer_tap.py) with one
settling cycle after every code step, neighbours included (slicer_soft.neighbour made false here
only), so that a code step has 1.45 periods before its first read instead of 0.45. Used to tell the
bench's dwell from the drawn DAC's settling (the pair's document, the tap rows on the drawn pair).

CLI: SIGNOFF_CORNER=ss python3 benches/dev/tap_dwell.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import slicer_soft  # noqa: E402
import slicer_tap  # noqa: E402

slicer_soft.neighbour = lambda a, b: False

if __name__ == "__main__":
    slicer_tap.main()

# Slicer: the 64-code trim scan at the lane's CM stopped at its first code

**Failure.** `build/dev/lanecm.py ss 0.79 39.8 trim 0.9239` (slicer_char.trim_table, the 64-code
scan of each slicer, driven at the slicer tables' drive) on the schematic pair of commit b4d603c,
2026-12-21 13:48..14:00 UTC, exit 1: "trim_P: segment 0 (P trimp 0 trimm 32 tap 0): decisions all
0 at -62.38..-61.13 mV: no 50 % point there". The three-code reach run at the same drive and
corner had read code 0 at -61.09 mV (13:27..13:31 UTC).

**Cause.** Not established. The scan's first search sits on the reach run's reading to within
0.1 mV, so a threshold that moved by a few tenths of a mV during the search is enough. A likely
mover is the common-mode loop: its operating point is solved without the clocks, and once the
pair fires, the inputs' mean moves with the kicks and the loop, whose one slow pole is ncm's
capacitor, settles over many cycles, while the scan's first code is read within the bench's six
warm-up cycles.

**Fix.** Not made. To try: the loop's settling read from vr and vl over the first 100 ns of a
run, then a smaller ncm capacitor or more warm-up cycles; and the scan again.

# Slicer tap: at the lane's common mode h1 at code 15 is under 150 mV at ss

**Seen.** The slicer benches drove the pair at the CTLE's DC output (0.834 V through 477 ohm at ss),
where one pair's own kickback leaves its sampling instants about 58 mV lower; in the lane both
pairs' kickback leaves them at about 0.81 V at ss, where the characterisation takes its tables
(design note "Characterisation: the slicer tables sat at a common mode the lane does not present").
The tap row read 162.2 mV at code 15 at the bench's drive, 147..148 mV at the lane's (the design
review, LB-1). With the benches now driving where the lane samples (below), the third drawing's
extraction at ss reads:

| bench | CTLE CM | lane CM (pair's run) | drive | CM at the bench's instants | h1(15) | steps |
|---|---|---|---|---|---|---|
| slicer_tap, the lane's configuration | 833.8 mV | 810.6 mV | 874.4 mV | 808.7 mV | **147.80 mV** | 9.47..10.66 mV |
| slicer_tap, the drawn pair's configuration | 833.8 mV | 810.6 mV | 874.4 mV | 808.7 mV | **147.80 mV** | 9.47..10.66 mV |

Runs: `signoff sim signoff/lane.toml slicer_tap --corner ss` and `signoff sim signoff/specpair.toml
slicer_tap --corner ss`, 2026-12-21 11:59..12:04 UTC, commit 7acf8e1's benches on the third drawing,
and again on commit 26db538 (12:54..12:59 and 12:59..13:05 UTC) with the same figures; each exit 1,
the tap row (min 150 mV) missed, tap_step, tap_monotonic and tap_zero met. The two configurations
agree to the last digit: the same extraction, and the same CTLE (the lane's ctle cell is
circuits/ctle.spice, which the drawn pair's configuration takes for the operating point). The
lane's own table at ss (its characterisation, driven at 874.3 mV) reads 147.58 mV at code 15, steps
9.47..10.69 mV: `signoff sim signoff/lane.toml lane --corner ss`, 13:07..13:26 UTC, commit 26db538,
exit 1 (tap_table_max_mv, the project's row tap_table_reach, min 150: missed; every other lane row
at ss met: 0 errors in 156, eye 228.8 mV, 0.952 UI).

**Cause.** The tap is a threshold shift with no summer: each unit's current, switched at full supply,
moves the threshold by about its share over the input pair's gm. At the lane's CM the input pair
sits about 33 mV higher at its instants than under the old drive (808.7 against 775.6 mV: 833.8
less the one-pair dip of 58.2), and every step is about 9 % smaller there. The unit current does not
follow the input pair's operating point (the design review, LB-1 and LB-4; the same cause as the
tap's spread over the crossed corners, the pending list's tap_step_crossed). The input pair's gm at
the two common modes was not read here.

**Fix (the benches; the tap itself not here).** benches/slicer_tap.py and benches/slicer_offset.py
take the drive the characterisation takes (benches/characterise.py lane_cm_drive: the CM both
pairs leave at their instants, from the short run below since commit 8c7d88d, then table_drive's
secant through two one-pair dip runs) and print the CTLE's CM, the lane's, the drive and the CM at their own instants;
the lane prints its own table's h1(15) (tap_table_max_mv) against a row of the project's at ss, min
150 mV. The mend of the tap is a unit current that tracks the input pair's gm (a bias like the
trim's, or the tap off x: LB-4), which another change makes; until then the tap rows are missed at
ss and say so.

**The lane's CM from a short run (commit 8c7d88d).** The pair's whole timing run (slicer_timing
run_pair: threshold searches of all four slicers, the loop at four overdrives, the aperture and the
pin C, 62 cycles) cost each slicer bench about 3 CPU-minutes for two figures, the CM at both pairs'
instants and the aperture, and the offset bench paid it in each of its 12 samples. The benches now
take slicer_timing.lane_cm (characterise.lane_cm_run): the same deck with a reduced set of parts, 32
cycles: the warm-up, the even P threshold's search and the aperture's time bisection (the aperture
needs a threshold to step about; this is slicer_timing's own aperture run), and between them the CM
slots: one of the loop's two patterns at each of its four overdrives, the patterns in turn, each half
selected by the other's last decision as in the loop, with no searches (P's level from the even P
landing, M's from its negative). The CM is read as the whole run reads it: the mean at the slots'
clk crossings plus the aperture.

Both runs at the CTLE's operating point, both pairs as in the lane at tap code 7, the third drawing's
extraction of this tree (`python3 benches/dev/lane_cm_compare.py CORNER`, 2026-12-21, the whole runs
13:33..13:37 UTC, the short runs 13:38..13:40 UTC, two runs at once on a shared machine; exit 0):

| corner | CTLE CM | whole run: CM at the instants / aperture / CPU | short run: CM / aperture / CPU | CM difference |
|---|---|---|---|---|
| ss | 833.80 mV, 476.7 ohm | 810.60 mV / 57.66 ps / 168.2 s | 810.73 mV / 57.66 ps / 89.3 s | +0.13 mV |
| tt | 853.22 mV, 429.2 ohm | 826.12 mV / 48.75 ps / 163.3 s | 826.31 mV / 48.75 ps / 90.5 s | +0.19 mV |

The aperture is the same to the last digit: the same search and bisection on the same deck up to
that point but the CM slots. The CM is within 0.2 mV; what is left is the loop slots' history, which
the short run does not repeat (two patterns at each overdrive, the thresholds of each slicer found
first). The whole run's CM by overdrive reads 811.23 / 811.32 / 811.19 / 808.67 mV at 10 / 20 / 40 /
200 mV at ss (826.83 / 826.90 / 826.78 / 823.95 at tt): the 200 mV slots sit 2.5..2.8 mV lower. A
first short run with both patterns at 40 mV alone read 811.07 / 826.67 mV, 0.47 / 0.55 mV above
the whole run's: it left out the 200 mV quarter of the mean, so the short run takes every overdrive.
The short run's CPU is 53..55 % of the whole run's.

With the short run, `signoff sim signoff/lane.toml slicer_tap --corner ss` (2026-12-21 13:40..13:44
UTC, commit 8c7d88d, the third drawing's extraction, exit 1: tap_reach missed as before, tap_step,
tap_monotonic and tap_zero met) reads h1(15) **147.75 mV** (147.80 with the whole run), steps
9.465..10.659 mV (9.47..10.66), |h1(0)| 0.303 mV; lane CM 810.73 mV, drive 874.58 mV (874.4), CM at
the bench's instants 808.86 mV, 1.88 mV below the lane's (808.7, 1.9 below). The short run took
88 wall seconds of the bench's 3.8 minutes. Run again at 14:09..14:12 UTC for its CPU (the same
figures, exit 1): 172.7 s user and 1.5 s system for the command and its children (bash's `times`).

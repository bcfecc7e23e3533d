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
take the drive the characterisation takes (benches/characterise.py lane_cm_drive: the pair's
timing run for the CM both pairs leave at their instants, then table_drive's secant through two
one-pair dip runs) and print the CTLE's CM, the lane's, the drive and the CM at their own instants;
the lane prints its own table's h1(15) (tap_table_max_mv) against a row of the project's at ss, min
150 mV. The mend of the tap is a unit current that tracks the input pair's gm (a bias like the
trim's, or the tap off x: LB-4), which another change makes; until then the tap rows are missed at
ss and say so.

# Characterisation: the slicer tables sat at a common mode the lane does not present

**Seen.** DR-7's check in the lane (sp/sn common mode at the sampling instants against the one the
slicer tables were taken at, goal 20 mV) printed 26.4 / 21.2 / 27.9 mV at tt / ss / ff in the
clean-clone CI run of commit 5fb2462 (the pending list's sp_cm_vs_tables, taken off with this fix). Those figures compared the
lane with an estimate, the front end's CM less kick_cm. Saving sp/sn in the tables' own run and
reading them at its sampling instants (clk crossing plus the aperture) showed the truth was worse:
one pair driven at the CTLE's CM through its output resistance samples about 62 mV below its drive
at tt (50 at ss, 73 at ff), so the old tables sat about 45 mV below the lane's 0.822 V at tt.

**Cause.** At its own instant a pair's evaluation pulls sp/sn down (the tail's edge through the
input and tap devices' gate capacitance), and half a period later its reset pushes them up by as
much (the kickback run at tt: -57 mV at its own instant, +58 mV at the next). kick_cm, the sum of
the two, is near zero and predicted no sag. In the lane the other pair resets at the same clock
edge at which this one evaluates and takes back about half of the dip: the pair's timing run, both
pairs wired as in the lane, reads the CM at the loop's instants 29 / 24 / 31 mV below its drive at
tt / ss / ff, within 0.4 mV of the lane's own CM at ss (0.8063 against 0.8067 V, CI run of 5fb2462).
The dip also grows with the tap code (the tap units load the inputs): 68.5 / 80.5 / 91.0 mV at tap
codes 0 / 7 / 15, tt, driven at 0.893 V.

**Fix** (benches/slicer_timing.py, benches/slicer_char.py, benches/characterise.py,
benches/slicer_soft.py, benches/lane.py):
- the pair's timing run prints the CM at its loop's sampling instants (both pairs, as the lane);
- a short one-pair run (slicer_char.cm_dip: 6 cycles at tap code 7, about 9 CPU s) reads the dip
  one pair leaves at its own instants, at the front end's CM and again at the CM that first answer
  gives; the slicer tables, their noise run and the kickback run are driven at the CM found by the
  secant through the two, so that the tables' instants sit at the pair's CM;
- the tables' run saves sp/sn and reads the CM at its read cycles' instants (table_cm_v); the lane
  compares its own CM with that measured figure (sp_cm_vs_table_mv), no longer with an estimate.

**Attempts** (`signoff sim signoff/lane.toml lane --corner C -j 1` at tt, ss and ff on copies of
the project, 2026-12-21; lane CM / tables' CM at their instants / difference):

| attempt | drive | tt | ss | ff | lane errors | model eye error |
|---|---|---|---|---|---|---|
| before (CI of 5fb2462) | the CTLE's CM | 26.4 (estimate) | 21.2 (estimate) | 27.9 (estimate) | 0 / 0 / 0 | 7.6 / 7.3 / 7.5 % |
| 1 (04:02..04:21) | the pair's CM itself | 63.6 | 51.3 | 79.7 | 0 / 0 / 0 | 7.6 / 7.4 / 6.7 % |
| 2 (04:21..04:42) | pair's CM + dip at the CTLE's CM (tap 0) | 13.2 | 7.6 | 18.8 | 0 / 0 / 0 | 7.6 / 7.5 / 6.8 % |
| 3 (04:43..05:00) | secant, dip at tap 0 | 6.8 | 4.0 | 12.5 | 0 / 0 / 0 | 7.6 / 7.5 / 6.8 % |
| 4, kept (ss 05:17..05:34, ff 06:00..06:15, in the project) | secant, dip at tap 7 | - | 4.5 | 2.7 | - / 0 / 0 | - / 7.46 / 6.79 % |
| 4 on the third drawing (clean-clone CI run of commit 6f51f8d, 06:26..06:58) | secant, dip at tap 7 | 6.3 | 5.9 | 3.9 | 0 / 0 / 0 | 7.6 / 7.4 / 7.3 % |

Attempts 1..3 ran on copies of the project whose logs were lost when the machine restarted (up
again at 05:14 UTC); their figures are as they were read at the time. Attempt 4 at tt and ff (on
a copy, 04:56..) was cut off by that restart; ff was run again in the project (the second drawing,
tap 5, trims 33), and tt is the clean-clone CI run's (README; that run is on the third drawing,
merged after these). At ss attempt 4 read the tables' CM 0.8112 V at their instants against the lane's 0.8067 V (the pair's
timing run 0.8095 V); dip 58.3 mV driven at 0.8335 V and 63.0 mV at 0.8678 V, tables driven at
0.8733 V; the drive's two runs cost 15 CPU s of the characterisation's 421. At ss_cold (the lane alone,
05:36..05:56 UTC, second drawing) 9.0 mV, 0 errors in 156, model eye error 8.3 %.

Attempt 1 counted the one-pair dip twice over; attempt 3's dip run at tap code 0 read 68 mV where
the tables' own points, over tap codes 0..15, dipped 78 on average (tt), hence attempt 4.

**What moved.** With the tables at the lane's CM the tap's h1 at code 7 is 1.024 times the pair's
timing run's at tt, ss and ff (1.10..1.14 before: the pair's run is the lane's configuration, so
the tables now agree with it better), and the first guesses were set to that (TAP_PAIR_RATIO,
TAP_OFF_GUESS). The trim's weights read about 7 % smaller (on the second drawing, LSB at ss 1.96 / 1.92 mV for P /
M in attempt 4, against 2.03; the reach from code 32 58.1 mV up and 57.3 down, against 62.4 / 62.3): the
tables' input pair now sits at a higher CM before its instant. The specification's trim_range row
is the offset bench's, which this does not touch.

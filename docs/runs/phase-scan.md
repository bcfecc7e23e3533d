# Phase margin scan: the transistor lane with its clocks off the placed phase, at ss

Run: `make phase-scan JOBS=2` (`python3 benches/phase_scan.py --corner ss --from -200 --to 200
--step 50 --jobs 2 --plot docs/img/phase_scan_ss.png`), 2026-12-20 22:13:47..22:58:04 UTC (2,656 s
wall, 4,437 CPU s: characterisation 442, model 10, the nine lane runs 3,982), two lane runs at a
time (the scan's own limit is three; another run took the third core). Commit 0f2dd44 with working
changes: benches/phase_scan.py (new), benches/lane.py split into the training with the placed
phase (train_and_place) and the transistor lane at an offset (transistor_lane), which the scan
calls, and the Makefile's target. It ran on the pair drawn by hand in both halves
(build/extracted/specpair_sim.spice made by `make build` from commit 0f2dd44's layout scripts at
21:57 UTC, md5 f5007ffb...), the other blocks from circuits/.

What it does: the characterisation at ss and the model with the real logic once (as the lane
bench: trims 32 / 33 / 33 / 33, tap 6, h1 of that code 64.2 mV; eye centre 6,601 ps after launch;
clock buffer 113.0 / 111.0 ps; aperture 55.2 ps; placed bench clock delay 418.8 ps), then the
whole transistor lane on those codes nine times, the bench clocks moved -200..+200 ps from the
placed phase in 50 ps steps (0.1 UI a step), 180 bits of PRBS7 a run. The eye is read at each
half's actual instant, which moves with the clocks; positive offsets sample later.

![phase margin scan at ss](../img/phase_scan_ss.png)

| offset (ps) | bit errors / compared | eye height (mV) | eye width (UI) | phase error even / odd (UI) | DFE loop seen (ps) | retime slack setup / hold (ps) | lane CPU s |
|---|---|---|---|---|---|---|---|
| -200 | **8 / 156** | 30.1 | 0.952 | 0.412 / 0.436 | 585 | 271 / 334 | 452 |
| -150 | 0 / 156 | 92.9 | 0.948 | 0.312 / 0.336 | 459 | 397 / 333 | 462 |
| -100 | 0 / 156 | 147.1 | 0.952 | 0.212 / 0.234 | 381 | 475 / 332 | 412 |
| -50 | 0 / 156 | 191.8 | 0.952 | 0.116 / 0.138 | 366 | 489 / 332 | 398 |
| 0 (placed) | 0 / 156 | 228.6 | 0.952 | 0.030 / 0.038 | 351 | 506 / 332 | 474 |
| +50 | 0 / 156 | 259.4 | 0.952 | 0.070 / 0.064 | 342 | 514 / 331 | 458 |
| +100 | 0 / 156 | 262.2 | 0.948 | 0.170 / 0.162 | 344 | 512 / 330 | 427 |
| +150 | 0 / 156 | 206.4 | 0.952 | 0.268 / 0.262 | 367 | 494 / 331 | 453 |
| +200 | 0 / 156 | 119.4 | 0.948 | 0.366 / 0.358 | 429 | 447 / 331 | 447 |

Summary printed: error_free_from_ps -150, error_free_to_ps +200 (the same span with the eye at
least 80 mV); no run failed. The placed phase's run gives the lane bench's figures of the CI run
of commit bff46e4 at ss (0 / 156, 228.6 mV, 0.952 UI, 0.030 / 0.038 UI, loop 351 ps, slack 506 /
332 ps): the scan's zero is the lane bench.

**Holds.** With the clocks anywhere from 150 ps early to 200 ps late of the placed phase (0.70 UI
of the 0.95 UI eye) the lane makes no error in 156 bits and its eye stays over the specification's
80 mV (92.9 mV at -150 ps); each half's phase error at the placed phase is under the
architecture's 0.05 UI; the retime's slack stays over 270 ps setup and 330 ps hold at every
offset (goal 30 ps).

**The margin is the early side's.** At -200 ps (0.4 UI early) the lane makes 8 errors with an eye
30.1 mV tall: read from that run's eye traces (build/work/phase_scan/ss/skew-200/eye.npz), the
conditional eye's middle sits at -125 mV after a 0 and +138 mV after a 1, the h1 of that phase,
while the trained tap puts the slicers' thresholds at -+64 mV, the h1 of the placed phase; the
lowest 1 after a 0 (-105.9 mV) falls under its threshold. The eye height of the specification's
definition does not see where the threshold sits, so an open eye does not promise no errors this
far off. The DFE loop seen grows as the early samples lose overdrive (585 ps at -200 ps, over a UI;
459 ps at -150). At +200 ps the eye is 119.4 mV and the thresholds still fall inside it (its
middles -44 / +38 mV, the nearest edge 34 mV from a threshold). The reading is a guide to a few mV,
not a count: at -150 ps the highest 0 after a 1 (69.9 mV, odd half) lies 5.7 mV over the +64.2 mV
of the tap's table, yet no bit erred; the slicer's threshold at its trim (33, about one LSB over
code 32's) and its effective instant (the aperture, 55.2 ps) are known only that well.

**Not at the top of the eye.** The placed phase is the middle of the eye's open span (the
architecture's sampling phase, as the model finds it), but the eye is tallest later: read from
the placed run's own traces, 271.7 mV at +80 ps against 228.6 mV at the placed phase, 43 mV (16 %)
given away at ss. The moved clocks read 0.2..6.0 mV less than the placed run's traces show at the
same offsets (29.6 / 94.0 / 149.0 / 194.5 / 263.3 / 268.2 / 209.2 / 119.6 mV at -200..+200 ps,
without 0), 0.5 mV more at -200 ps: the slicers' kickback moves with their instants; so the lane
bench's one-run eye scan predicts this scan's heights within 6 mV at ss. Whether to place the clocks at the tallest point instead of
the span's middle is the architecture's choice (sampling phase; DR-5): at the tallest point the
early margin would be about 80 ps wider and the late one about 80 ps narrower, and the late side
(119.4 mV at +200 ps) has the room.

Not run: other corners (ss binds the eye); offsets of 250 ps and more, where the bench's eye cannot
tell which bit an instant belongs to (the script refuses them); more bits a run (180 sent, 156
compared: a run with no error bounds the error rate only to about 1 in 156).

## 2026-12-21: the third drawing, at ss

Two runs of the same target on commit 651a908, on the third drawing of the slicer pair
(build/extracted/specpair_sim.spice made by `make build` from that commit's layout scripts,
07:03..07:05 UTC; Magic's extraction build/extracted/specpair.spice md5 f6713fcb..., the one the
wiring budgets were read on; the merged netlist md5 5eb10094...), the other blocks from circuits/.

**Run 1, failed (exit 2).** `make phase-scan CORNER=ss JOBS=3` (`python3 benches/phase_scan.py
--corner ss --from -200 --to 200 --step 50 --jobs 3 --plot docs/img/phase_scan_ss.png`),
07:05:45..07:32:28 UTC (1,604 s wall, 3,920 CPU s: characterisation 419, model 9, the nine lane
runs 3,488), three lane runs at a time. Every lane run ended and printed its figures, but the
scan counted all nine offsets as failed (offsets_failed 9), so its spans came out as nan and its
plot drew no point: each run was missing `sp_cm_vs_table_mv` ("the CM at the slicer tables'
sampling instants: the characterisation gave none"). The characterisation did read that CM (0.8131 V,
printed). The cause is in the scan script: with more than one job, each worker gets the training's
info reduced to the retime flop's setup and hold (`slim` in benches/phase_scan.py), and the lane
run's comparison of its CM with the tables' own (DR-7, added to benches/lane.py in commit 8bff7c7,
after the scan was written) reads `table_cm_v` from that info. With one job the lane runs take the
whole info. The fix is to keep `table_cm_v` in `slim`; it is not made here (benches/ is not
changed by this run), and until it is made `make phase-scan` with JOBS of 2 or more exits 2 at
every offset.

**Run 2, complete (exit 0).** `make phase-scan CORNER=ss JOBS=1`, 07:32:43..08:33:11 UTC
(3,628 s wall, 3,633 CPU s: characterisation 282, model 6, the nine lane runs 3,343), one lane
run at a time, so that each run had the whole info. Its nine rows are the same as run 1's to the
last printed digit (fixed seeds; the same training: trims 32 / 32 / 32 / 32, tap 6, its h1 59.1 mV
in the model's table; eye centre 6,601 ps after launch; clock buffer 112.6 / 111.5 ps; aperture
57.7 ps; placed bench clock delay 416.3 ps), and no offset failed. Run 2 drew
docs/img/phase_scan_ss.png (kept; its label reads "commit 651a908 with working changes": the only
change in the tree then was that PNG, as run 1 had redrawn it empty).

![phase margin scan at ss, third drawing](../img/phase_scan_ss.png)

| offset (ps) | bit errors / compared | eye height (mV) | eye width (UI) | phase error even / odd (UI) | DFE loop seen (ps) | retime slack setup / hold (ps) | lane CPU s (run 2) |
|---|---|---|---|---|---|---|---|
| -200 | **9 / 156** (8) | 29.8 (30.1) | 0.948 (0.952) | 0.414 / 0.438 (0.412 / 0.436) | 482 (585) | 374 / 316 (271 / 334) | 370 |
| -150 | 0 / 156 (0) | 93.0 (92.9) | 0.948 (0.948) | 0.314 / 0.338 (0.312 / 0.336) | 443 (459) | 413 / 320 (397 / 333) | 405 |
| -100 | 0 / 156 (0) | 147.3 (147.1) | 0.948 (0.952) | 0.214 / 0.238 (0.212 / 0.234) | 354 (381) | 502 / 317 (475 / 332) | 394 |
| -50 | 0 / 156 (0) | 192.4 (191.8) | 0.952 (0.952) | 0.116 / 0.138 (0.116 / 0.138) | 343 (366) | 516 / 318 (489 / 332) | 341 |
| 0 (placed) | 0 / 156 (0) | 228.8 (228.6) | 0.952 (0.952) | 0.030 / 0.038 (0.030 / 0.038) | 328 (351) | 529 / 316 (506 / 332) | 363 |
| +50 | 0 / 156 (0) | 259.8 (259.4) | 0.952 (0.952) | 0.070 / 0.064 (0.070 / 0.064) | 322 (342) | 538 / 316 (514 / 331) | 366 |
| +100 | 0 / 156 (0) | 262.5 (262.2) | 0.948 (0.948) | 0.170 / 0.162 (0.170 / 0.162) | 326 (344) | 538 / 314 (512 / 330) | 371 |
| +150 | 0 / 156 (0) | 207.3 (206.4) | 0.948 (0.952) | 0.268 / 0.260 (0.268 / 0.262) | 345 (367) | 522 / 312 (494 / 331) | 377 |
| +200 | 0 / 156 (0) | 119.3 (119.4) | 0.948 (0.948) | 0.366 / 0.358 (0.366 / 0.358) | 392 (429) | 486 / 311 (447 / 331) | 355 |

In brackets: the second drawing's run above (2026-12-20 22:13..22:58 UTC). Summary printed by run
2: error_free_from_ps -150, error_free_to_ps +200, and the same span with the eye at least 80 mV;
offsets_failed 0. The placed phase's row gives the lane bench's figures at ss in the clean-clone
CI run of commit 6f51f8d (0 / 156, 228.8 mV, 0.952 UI, 0.030 / 0.038 UI, loop seen 328 ps, slack
529 / 316 ps): the scan's zero is again the lane bench. The scan checks that each lane run gives
the CM comparison but does not print it.

**Holds, as on the second drawing.** With the clocks anywhere from 150 ps early to 200 ps late of
the placed phase (0.70 UI of the 0.95 UI eye) the lane makes no error in 156 bits and its eye stays
over the specification's 80 mV (93.0 mV at -150 ps); each half's phase error at the placed phase
is under the architecture's 0.05 UI; the retime's slack stays over 310 ps setup and hold at every
offset (goal 30 ps). The eye heights are within 0.9 mV of the second drawing's at every offset;
the DFE loop seen is 16..103 ps shorter at every offset (328 against 351 ps at the placed phase)
and the setup slack 16..103 ps larger, the hold slack 13..20 ps smaller.

**The margin is still the early side's.** At -200 ps the lane makes 9 errors (8 on the second
drawing) with an eye 29.8 mV tall. Read from that offset's eye traces
(build/work/phase_scan/ss/skew-200/eye.npz), the conditional eye's middle sits at -126.3 mV after
a 0 and +137.4 mV after a 1, while the trained tap (code 6) puts the thresholds at -+59.1 mV: the
lowest 1 after a 0 (-107.4 mV) falls under its threshold, and the highest 0 after a 1 (122.5 mV,
odd half; 85.1 mV, even half) over its. At +200 ps the thresholds still fall inside the eye (its
middles -45.2 / +37.0 mV; the nearest edge, the lowest 1 after a 1 at 96.7 mV, even half, 37.6 mV
from the threshold). As before the reading is a guide to about 10 mV, not a count: at -150 ps the
highest 0 after a 1 (69.0 mV, odd half) lies 9.9 mV over the tap's +59.1 mV, yet no bit erred
(the slicer's effective instant, the 57.7 ps aperture, and its late input are known only that
well). The tap is one code lower than on the second drawing's run (59.1 mV against 64.2 mV; the
third drawing's tables), which puts the thresholds 5 mV further from the early eye's middles; the
one error more at -200 ps is in keeping with that.

**Not at the top of the eye.** Read from the placed run's own traces, the eye is tallest 90 ps
after the placed phase (271.9 mV against 228.8 mV: 43.1 mV, 16 %, given away at ss; 271.7 mV at
+80 ps on the second drawing). The moved clocks read 0.8..5.4 mV less than the placed run's traces
show at the same offsets (93.8 / 148.9 / 194.5 / 264.1 / 267.9 / 209.1 mV at -150..+150 ps,
without 0), 0.4 / 0.2 mV more at -200 / +200 ps (29.4 / 119.1 mV). The choice of the span's middle
over the tallest point is unchanged (sampling phase; DR-5).

Not run: other corners; offsets of 250 ps and more; more bits a run (156 compared: a run with no
error bounds the error rate only to about 1 in 156); the CM comparison's figure, which the scan does
not print.

**Afterwards:** the workers' missing CM (the first run's failure above) was mended in commit
e0c6386 (benches/phase_scan.py passes table_cm_v to each worker; tests/test_phase_scan.py checks
it). Run again after the mend, `make phase-scan CORNER=ss JOBS=3` on commit e0c6386's tree (a copy,
2026-12-21 08:42..09:05 UTC, 1,399 s wall, 3,569 CPU s): exit 0, offsets_failed 0, error-free from
-150 to +200 ps, and every offset's errors and eye the same as the JOBS=1 run above to the digit
printed; the committed PNG stays the JOBS=1 run's.

## 2026-12-21: the eye against the trained thresholds (LB-2), at ss

Run: `make phase-scan CORNER=ss JOBS=2` (`python3 benches/phase_scan.py --corner ss --from -200
--to 200 --step 50 --jobs 2 --plot docs/img/phase_scan_ss.png`), 2026-12-21 12:32:23..13:28:50
UTC, exit 0 (3,385 s wall, 5,422 CPU s: characterisation 464, model 7, the nine lane runs 4,948),
two lane runs at a time. Commit 24267fe. Its benches and model are those of commit 460098d, where
the lane bench and the model read the eye against the trained thresholds (the architecture's Eye
definition) and the model places its eye centre at the middle of that eye's open span. The plot's
label reads "with working changes" because docs/datasheet.md was edited while the scan ran; no file
the scan runs had changed. It ran on the third drawing of the pair (build/extracted/specpair.spice
md5 f6713fcb..., merged md5 5eb10094...: the same extraction as the runs above), with the other
blocks from circuits/. This run drew docs/img/phase_scan_ss.png.

Training, once: trims 32 / 32 / 32 / 32, tap 7 (window 0..13 at a margin of 31 LSB). The
thresholds of the eye are +68.6 mV (P: h1 of code 7, 68.6 mV, plus a residual offset of +0.07 mV at
trim 32) and -69.2 mV (M: -68.6 mV and -0.58 mV), the same in both halves. The model's eye where the
logic trained is at 6,632 ps after launch (ideal thresholds). Its centre at the trained thresholds,
the placed phase, is at 6,623 ps, where the model reads 232.6 mV and 0.752 UI. Clock buffer 112.6 /
111.5 ps, aperture 57.7 ps, placed bench clock delay 438.3 ps. The runs above trained tap 6 with
their centre at 6,601 ps: the new start centre moved the trained window and the tap by one code,
and the placed phase lies 22 ps later.

![phase margin scan at ss, the eye against the trained thresholds](../img/phase_scan_ss.png)

| offset (ps) | bit errors / compared | eye height (mV) | eye width (UI) | open span about the instants (ps) | sub-eye after 0 / after 1 (mV) | phase error even / odd (UI) | DFE loop seen (ps) | retime slack setup / hold (ps) | lane CPU s |
|---|---|---|---|---|---|---|---|---|---|
| -200 | **1 / 156** | **-58.4** | 0 | closed | 66.8 / 58.8 | 0.396 / 0 | 482 | 391 / 321 | 522 |
| -150 | 0 / 156 | 41.4 | 0.748 | -22..+352 | 125.9 / 118.0 | 0.298 / 0.338 | 365 | 491 / 320 | 491 |
| -100 | 0 / 156 | 124.7 | 0.744 | -70..+302 | 176.2 / 168.3 | 0.198 / 0.240 | 344 | 515 / 317 | 555 |
| -50 | 0 / 156 | 192.3 | 0.744 | -120..+252 | 217.2 / 209.0 | 0.098 / 0.142 | 337 | 523 / 318 | 549 |
| 0 (placed) | 0 / 156 | 227.8 | 0.740 | -168..+202 | 249.3 / 243.1 | 0.016 / 0.044 | 325 | 535 / 315 | 615 |
| +50 | 0 / 156 | 238.0 | 0.744 | -220..+152 | 274.0 / 265.2 | 0.084 / 0.058 | 321 | 541 / 313 | 596 |
| +100 | 0 / 156 | 192.3 | 0.744 | -270..+102 | 249.1 / 242.3 | 0.184 / 0.158 | 331 | 538 / 311 | 532 |
| +150 | 0 / 156 | 112.5 | 0.744 | -318..+54 | 178.1 / 171.4 | 0.282 / 0.256 | 351 | 518 / 310 | 541 |
| +200 | **2 / 156** | **8.5** | 0.740 | -368..+2 | 81.1 / 74.1 | 0.382 / 0.356 | 468 | 407 / 311 | 547 |

The eye's figures are read at each run's own instants, which move with the clocks. At -200 ps the
odd half's phase error printed 0, but that half's eye is closed there, so its span has no middle
and the 0 is not a reading. After this run the lane bench prints nan for a closed half (commit
3154224, tests/test_eye.py). Summary printed: error_free_from_ps -150, error_free_to_ps +150;
error_free_eye80_from_ps -100, error_free_eye80_to_ps +150; offsets_failed 0; LB-2's check:
first_error_early_ps -200, first_error_late_ps +200, placed_open_from_ps -168, placed_open_to_ps
+202, erring_inside_placed_span 1, erring_read_open 1. The placed row gives the lane bench's own
run at ss on the same commit's code to the digit printed (`signoff sim signoff/lane.toml lane
--corner ss`, 12:13:29..12:30:40 UTC, exit 0; the datasheet, "Eye at the slicer inputs").

**LB-2's failing case is mended.** At 200 ps early the lane makes 1 error, and the eye now reads
closed there (-58.4 mV, no width); the sub-eyes, read with no threshold, are open (66.8 / 58.8 mV).
The earlier bench printed 29.8 mV and 0.948 UI at that offset (9 errors, tap 6). The width no longer
reads 0.95 UI at every offset. It reads 0.740..0.748 UI wherever the eye is open, and the open span
moves with the clocks: the placed run's -168..+202 ps becomes -22..+352 ps at 150 ps early and
-368..+2 ps at 200 ps late.

**Where the lane errs, does its eye read closed? Early yes; late no, by 2 ps.** The first erring
offset early (-200 ps) lies outside the placed run's open span (-168..+202 ps), and its own eye
reads closed. The first erring offset late (+200 ps) lies 2 ps inside that span's edge, and its own
eye reads 8.5 mV open. Its least margin is 4.2 mV (one bit, even half, a 1 after a 1), the next
14.8 mV, yet the lane made 2 errors. So the check "the first erring offsets lie outside the
printed width" holds on the early side and is missed on the late side. The figures are
erring_inside_placed_span 1 and erring_read_open 1. The two sides disagree in the same direction.
At -200 ps three samples lie under their thresholds (-29.2, -13.8, -3.3 mV) and one bit errs; at
+200 ps none lies under and two err. The lane decides as if it sampled later than the eye's point,
clock crossing plus the 57.7 ps aperture. The slicer's late input does this: the pending list's
slicer_late_input has a StrongARM near its threshold still seeing the input 210..260 ps after the
edge, when the next bit's edge arrives. A first wrong decision also selects the wrong slicer for
the next bit. This run cannot tell which of these made the two errors, because the lane bench does
not print which bits erred. Design note "Lane: the eye reads open at the late edge where the lane
errs".

**The margins.** The lane carries data from 150 ps early to 150 ps late of the placed phase
(0.60 UI). The earlier scans read -150..+200 ps on tap 6 with a placed phase 22 ps earlier. The eye
stays at or above the specification's 80 mV from 100 ps early to 150 ps late: 41.4 mV at -150 ps,
where the sub-eye reads 118.0 mV. The eye is tallest near +50 ps (238.0 mV against 227.8 mV at the
placed phase: 10 mV, 4 %, where the sub-eye reading gave away 43 mV). Each half's phase error at the
placed phase is under the architecture's 0.05 UI (0.016 / 0.044). The retime's slack stays over
300 ps at every offset. The DFE loop seen is 321..482 ps, longest at the ends.

Not run: other corners; offsets of 250 ps and more; steps finer than 50 ps near the edges; more bits
a run (156 compared: a run with no error bounds the error rate only to about 1 in 156); which bits
erred (the lane bench prints the count).

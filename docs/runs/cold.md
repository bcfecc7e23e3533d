# Slow parts at 1.14 V and -20 C (second review, case 1)

The project's corner ss_cold: ss transistor models with wcs resistors and capacitors, 1.14 V,
-20 C (benches/common.py, EXTRA_CORNERS). It is a make target's run, recorded here, not a CI row:
the locked corners stay tt, ss, ff.

Run: `make cold` (BITS 180), 2026-12-20 21:57:53..22:18:13 UTC (1,220 s wall, 1,203 CPU s, one
thread), on commit 0f2dd44 with the Makefile's crossed target changed (not used here); the
benches ran as committed (benches/lane.py was rewritten for the phase scan while this run was in
its characterisation, after the process had loaded the committed file; the rewrite moves code
into functions and changes no figure). It ran on the pair drawn by hand in both halves:
build/extracted/specpair_sim.spice made by `make build` from that commit's layout scripts at
21:57 UTC (md5 f5007ffb...); the other blocks from circuits/. Three commands in turn:

- `python3 benches/lane.py --corner ss_cold --bits 180`: the characterisation at ss_cold, the
  model with the real logic on it, the transistor lane on the codes it trained (CPU 467 / 8 /
  488 s);
- `SIGNOFF_CORNER=ss_cold python3 benches/slicer_tap.py`: the tap table, both trims at 32;
- `python3 benches/slicer_timing.py ss_cold`: the pair's loop, aperture, input C and retime (86
  cycles in 163 s).

| figure | ss_cold, drawn pair (this run) | ss, drawn pair (CI run of commit bff46e4) | goal |
|---|---|---|---|
| training on the model: train_done, word clocks | 1, 1,311 | 1, 1,367 | 1, <= 20,000 (design 2,000) |
| trained codes: trims ep / em / op / om, tap (window) | 33 / 33 / 33 / 33, 6 (0..12) | 32 / 33 / 33 / 33, 6 (1..11) | |
| h1: the model's, the trained code's (table), the lane's (fitted) | 75.8, 73.5, 73.4 mV | 69.0, 64.2, 66.6 mV | |
| bit errors / bits compared, transistor lane | **0 / 156** | 0 / 156 | 0 / >= 127 |
| eye at sp/sn, conditioned on the previous bit | 269.4 mV, 0.956 UI | 228.6 mV, 0.952 UI | >= 80 mV, 0.35 UI |
| model eye and its error against the lane's | 291.9 mV, 8.3 % | 245.6 mV, 7.4 % | <= 20 % (design 5 %) |
| phase error, even / odd | 0.040 / 0.044 UI | 0.030 / 0.038 UI | <= 0.05 UI |
| on-chip margin (margined score) and its ratio to half the eye | 54.1 mV (at the trims' reach), 0.40 | 58.5 mV, 0.51 | |
| DFE loop seen in the lane | 348 ps | 351 ps | |
| retime slack in the lane, setup / hold | 504 / 323 ps | 506 / 332 ps | >= 30 ps |
| sp/sn CM at the instants against the slicer tables' | 0.819 V against 0.842 V: 22.9 mV | | within 20 mV |
| energy, every lane supply | 1.79 pJ/bit | 1.82 pJ/bit | (<= 8 at tt) |
| model's error rate estimates, log10: 14 dB / 18 dB channel | -856 / -6.36 | -523 / -5.53 (the phase scan's training) | stretch: 18 dB <= -12 |
| pair timing: T_loop at 10 / 20 / 40 / 200 mV | 495 / 415 / 379 / 321 ps, none wrong or late | 474 / 423 / 384 ps | <= 330 ps at the eye's overdrive |
| pair timing: aperture, input C of one pair | 47.0 ps, 22.8 fF | 55.2 ps, 25.1 fF | 20 fF |
| retime flop: setup / hold / clk to q; slack | 148 / -36 / 239 ps; 368 / 313 ps | | >= 30 ps |
| trim (characterisation, P / M): threshold at code 0, reach at code 63 | -58.9 / -59.9 mV, +54.0 / +55.9 mV | -64.2 / -64.8, +60.5 / +59.9 mV (the phase scan's characterisation) | >= +-40 mV (design 60) |
| tap, slicer_tap: h1 at code 15; steps largest / smallest; abs h1 at 0 | 182.5 mV; 12.53 / 11.94 mV; 0.27 mV | 156.8 mV at code 15 (specpair configuration's row) | >= 150; <= 12 / >= 1; <= 3 (rows bind at ss) |
| CTLE output CM / resistance | 0.849 V / 471 ohm | 0.834 V / 477 ohm | 0.80..0.90 V |

h1 at ss_cold (slicer_tap, mV, codes 0..15): 0.27 12.80 25.15 37.64 49.62 61.75 73.70 85.83 97.80
109.97 121.97 134.22 146.32 158.26 170.48 182.53.

**Holds.** The second review's case 1 on the pair drawn by hand: the lane trains on the model at
ss_cold and carries data, 0 errors in 156 compared, eye 269.4 mV / 0.956 UI, model within 8.3 %;
each half's phase error is under 0.05 UI; the retime has more than 300 ps of slack either way;
the trim's range holds the specification's +-40 mV (54.0..59.9 mV either way); the tap reaches
182.5 mV at code 15.

**Not met (kept, with the pending list's items):**
- The DFE loop: 415 ps at 20 mV at ss_cold (423 ps at ss) against the architecture's 330 ps
  (pending list, loop_goal_ss); the lane's own loop, 348 ps at its overdrive, does not make an
  error. The model counts 13 of its decisions whose loop reached a UI during training
  (loop_misses; 25 at ss in the phase scan's training, the same law).
- The tap step: 12.53 mV at ss_cold (code 0 to 1 of the P slicer's table: h1 0.27 to 12.80)
  over the row's 12 mV, which binds at the slow corner ss (10.35..11.32 mV there in the phase
  scan's characterisation); the crossings' cause and mend are in the run record "Crossed corners
  of the front end and clocks" (pending list, tap_step_crossed).
- The trim's reach up: 54.0 mV (P) against the architecture's 60 mV design target (pending list,
  trim_lsb_and_reach); the specification's +-40 mV holds.
- The sp/sn CM at the instants sits 22.9 mV below the CM the slicer tables were taken at (goal
  20 mV; pending list, sp_cm_vs_tables).
- The trained trims sit at 33, so the margined score stops at the trims' reach (margin_at_reach
  1, 54.1 mV, 0.40 of half the eye; pending list, trim_reach_in_training).

History: the earlier runs of this record were on the schematic pair. The first (2026-12-19,
commit a82e70e) had 2 odd-half errors in 196 at ss_cold from the DFE loop's timing (design note
"Lane at ss: odd-half bit errors from the DFE loop's timing"); the second cut (2026-12-20,
09:36..10:00 UTC, commit 1f11b3b) trained trims 31, tap 7 and gave 0 errors in 156, eye 294.3 mV /
0.956 UI, model eye error 5.4 %, loop seen 256 ps.

## The lane part again, with the slicer tables driven at the pair's CM (2026-12-21)

Run: `python3 benches/lane.py --corner ss_cold` (BITS 180), 2026-12-21 05:36..05:56 UTC (1,188 s
wall; CPU 584 / 11 / 576 s for the characterisation, the model and the transistor lane, one
thread, beside two other benches), on commit 8bff7c7 (the design note "Characterisation: the
slicer tables sat at a common mode the lane does not present"); the pair drawn by hand from that
commit's layout scripts. The tap bench and the pair's timing run were not repeated.

| figure | ss_cold, this run | ss_cold, the run above |
|---|---|---|
| training on the model: train_done, word clocks; trims, tap | 1, 1,255; 33 / 33 / 33 / 33, 7 | 1, 1,311; 33 / 33 / 33 / 33, 6 |
| bit errors / bits compared, transistor lane | **0 / 156** | 0 / 156 |
| eye at sp/sn | 270.0 mV, 0.956 UI | 269.4 mV, 0.956 UI |
| model eye and its error against the lane's | 292.4 mV, 8.3 % | 291.9 mV, 8.3 % |
| sp/sn CM at the lane's instants against the tables' own at theirs | 0.8206 V against 0.8296 V: **9.0 mV** (goal 20: met) | 22.9 mV (against an estimate) |
| trim (tables, P / M): LSB; reach from code 32 up / down | 1.42 / 1.64 mV; 48.1 / 49.8 mV (P), 48.9 / 49.9 mV (M) | reach at code 63 +54.0 / +55.9 mV |
| tap (tables): h1 at code 0 / 7 / 15; steps | 0.29 / 77.14 / 161.45 mV; 9.19..12.67 mV | |
| phase error even / odd | 0.036 / 0.044 UI | 0.040 / 0.044 UI |
| on-chip margin (at the trims' reach) | 46.7 mV | 54.1 mV |

With the tables at the lane's CM the trim's units read smaller (the tables' input pair sits
higher before its instant than before): the reach from code 32 is about 48 mV each way at ss_cold
against the architecture's 60 (the specification's +-40 mV holds; pending list,
trim_lsb_and_reach). The trained trims sit at 33 still, so the printed margin is the trims' reach.

## The third drawing of the slicer pair (2026-12-21)

Run: `make cold` (BITS 180), 2026-12-21 07:05:47..07:23:35 UTC (1,068 s wall, 1,066 CPU s, one
thread; the DR-9 bench and the tap bench at the other crossings ran beside it, one thread each, in
their own run folders), on commit 651a908, the benches as committed. It ran on the third drawing
of the pair by hand (the design note "Layout: the third drawing's common offset"):
build/extracted/specpair_sim.spice made by `make build` from that commit's layout scripts at
07:03..07:05 UTC (Magic's netlist md5 f6713fcb..., the merged one 5eb10094...); the other blocks
from circuits/. The three commands of the first run in turn: the lane (CPU 410 / 9 / 476 s for the
characterisation, the model and the transistor lane), the tap bench (102 cycles, both trims at
32), the pair's timing (62 cycles in 102 s).

| figure | ss_cold, third drawing (this run) | ss_cold, second drawing (2026-12-21 05:36 lane part; the tap and timing rows: 2026-12-20 `make cold`) | goal |
|---|---|---|---|
| training on the model: train_done, word clocks | 1, 1,283 | 1, 1,255 | 1, <= 20,000 (design 2,000) |
| trained codes: trims ep / em / op / om, tap (window) | 31 / 32 / 31 / 32, 7 (0..14) | 33 / 33 / 33 / 33, 7 | |
| h1: the model's, the trained code's (table), the lane's (fitted) | 75.9, 76.0, 73.7 mV | 75.8, 73.5, 73.4 mV (2026-12-20) | |
| bit errors / bits compared, transistor lane | **0 / 156** | 0 / 156 | 0 / >= 127 |
| eye at sp/sn, conditioned on the previous bit | 270.6 mV, 0.956 UI | 270.0 mV, 0.956 UI | >= 80 mV, 0.35 UI |
| model eye and its error against the lane's | 291.5 mV, 7.7 % | 292.4 mV, 8.3 % | <= 20 % (design 5 %) |
| phase error, even / odd | 0.038 / 0.044 UI | 0.036 / 0.044 UI | <= 0.05 UI |
| sp/sn CM at the lane's instants against the tables' own at theirs | 0.8212 V against 0.8318 V: 10.5 mV | 9.0 mV | within 20 mV |
| on-chip margin (margined score), margin_at_reach, ratio to half the eye | 48.6 mV (31 LSB), 1, 0.36 | 46.7 mV, 1 | |
| DFE loop seen in the lane; the model's loop misses in training | 322 ps; 2 | 348 ps; 13 (2026-12-20) | |
| retime slack in the lane, setup / hold | 533 / 306 ps | 504 / 323 ps (2026-12-20) | >= 30 ps |
| energy, every lane supply | 1.79 pJ/bit | 1.79 pJ/bit (2026-12-20) | (<= 8 at tt) |
| model's error rate estimates, log10: 14 dB / 18 dB channel | -947 / -6.62 | -856 / -6.36 (2026-12-20) | stretch: 18 dB <= -12 |
| trim (tables, P / M): LSB (bit-0 weight); reach from code 32 up / down | 1.46 / 1.67 mV; 49.1 / 50.3 mV (P), 50.0 / 50.3 mV (M) | 1.42 / 1.64 mV; 48.1 / 49.8 mV (P), 48.9 / 49.9 mV (M) | >= +-40 mV (design 60 mV, LSB <= 2 mV) |
| tap (tables): h1 at code 0 / 7 / 15; steps | 0.26 / 76.30 / 159.34 mV; 9.99..11.51 mV | 0.29 / 77.14 / 161.45 mV; 9.19..12.67 mV | |
| pair timing (slicer_timing): T_loop at 10 / 20 / 40 / 200 mV | 446.4 / 392.1 / 354.0 / 297.0 ps, none wrong or late | 495 / 415 / 379 / 321 ps | <= 330 ps at the eye's overdrive |
| pair timing: aperture, input C of one pair | 57.7 ps, 23.1 fF | 47.0 ps, 22.8 fF | 20 fF |
| pair timing: thresholds at tap 7, even / odd, P and M | +75.38 / +75.01, -73.14 / -76.08 mV | | |
| retime flop: setup / hold / clk to q; slack | 148 / -36 / 239 ps; 413 / 298 ps | 148 / -36 / 239 ps; 368 / 313 ps | >= 30 ps |
| tap, slicer_tap: h1 at code 15; steps largest / smallest; abs h1 at 0 | 183.09 mV; **12.56** / 11.94 mV; 0.35 mV | 182.53 mV; 12.53 / 11.94 mV; 0.27 mV | >= 150; <= 12 / >= 1; <= 3 (rows bind at ss) |
| tap, slicer_tap: the pair's midpoint's largest move with the code | 0.51 mV | 2.33 mV | |
| CTLE output CM / resistance | 0.8495 V / 471 ohm | 0.849 V / 471 ohm | 0.80..0.90 V |

h1 at ss_cold (slicer_tap, mV, codes 0..15): 0.35 12.91 25.30 37.82 49.79 61.92 73.87 86.00 97.96
110.14 122.14 134.42 146.54 158.48 170.73 183.09.

**Holds.** On the third drawing the lane trains on the model at ss_cold (1,283 word clocks) and
carries data, 0 errors in 156 compared, eye 270.6 mV / 0.956 UI, model within 7.7 %; each half's
phase error is under 0.05 UI; the lane's CM sits 10.5 mV from the tables' own; the retime has
about 300 ps of slack either way; the trim's range holds the specification's +-40 mV (49.1 mV the
least, P up); the tap reaches 183.09 mV at code 15 with |h1(0)| 0.35 mV. With the common offset
drawn out the trained trims come down from 33 to 31 / 32 and the pair's midpoint moves 0.51 mV
over the tap codes (2.33 on the second drawing).

**Not met (kept, with the pending list's items):**
- The DFE loop: 392.1 ps at 20 mV at ss_cold (446.4 at 10 mV, 354.0 at 40 mV) against the
  architecture's 330 ps (pending list, loop_goal_ss); 23 ps shorter than the second drawing's 415.
  The lane's own loop, 322 ps at its overdrive, makes no error; the model counts 2 decisions whose
  loop reached a UI in training (13 on the second drawing).
- The tap step: 12.56 mV at ss_cold (code 0 to 1 of the P slicer's table: h1 0.35 to 12.91) over
  the row's 12 mV, which binds at ss (pending list, tap_step_crossed; the crossings' table is in
  the run record "Crossed corners of the front end and clocks").
- The trim's reach: 49.1 mV up and 50.3 mV down from code 32 (P; M 50.0 / 50.3), LSB 1.46 / 1.67
  mV, against the architecture's 60 mV design target; the specification's +-40 mV holds (pending
  list, trim_lsb_and_reach).
- The margined score stops at the trims' reach (margin_at_reach 1, 48.6 mV, 0.36 of half the eye;
  pending list, trim_reach_in_training).
- The input C of one pair, 23.1 fF against 20 (pending list, pin_c); the model's eye error, 7.7 %
  against the design's 5 % (pending list, model_match_design); the 18 dB estimate, -6.62 against
  the stretch -12.

**Cross-check of the loop on the same tree.** The pending list quotes 389.9 ps at ss_cold and
393.3 ps at ss (at 20 mV) from `make pair-timing` on the kept drawing (05:50..05:58 UTC). This
run reads 392.1 ps at ss_cold, and the lane's characterisation in it 392 ps. `make pair-timing
CORNER=ss` on this tree (07:27:23..07:29:05 UTC, 102 s, one thread) read 429.1 / 390.3 / 357.5 /
296.3 ps at 10 / 20 / 40 / 200 mV, thresholds at tap 7 +70.15 / +69.78 / -67.91 / -67.54 mV, input
C 24.78 fF, none wrong or late. These are the figures the lane's characterisation on commit
6f51f8d read at ss (429 / 390 / 357 ps, that design note's last paragraph), not the design note's
row for the kept drawing (436.4 / 393.3 / 358.6 ps). So the committed extraction gives 390.3 ps at
ss and 392.1 ps at ss_cold; the note's two rows do not come back on it. Which state they were
run on was not found out here.

# Review table

Each fault found in the design review of the plan (DR-1..DR-12), with the test or run that shows
its fix in this project, or the later work that will. "Pending" rows are also on the pending list
(signoff/pending) where they are rows or faults of the specification.

| DR | fault | test or run that shows the fix | state |
|---|---|---|---|
| DR-1 | deserialiser load order swaps every bit pair | `make dr1` (benches/dr1_deser.py): clock buffer, divider and both deserialisers with a split PRBS7, the retimed decisions changing a flop's clock-to-q after their own pair's clock, bits read on ck250's falling edge in the contract's order; `make dr1-faults` plants two deliberate test bugs on copies (load clocks swapped; odd half loading from ck250) and needs both caught; the lane bench's bit_errors | held after the retime moved (FC-1): 0 errors in 264 at tt, ss, ff, ss_cold and the three other crossed corners, every margin >= 30 ps past the flops' own setup and hold (least 80 ps, even load hold at ff); both deliberate bugs caught (16 and 66 errors in 264); run record "DR-1 after the retime move" |
| DR-2 | offset calibration never tries code 0 | logic bench (`make logic`): each of the four slicers at +70 and -68 mV (beyond the trim) ends in fail with that slicer named; one LSB inside each end and +-48 mV on each slicer calibrate; a sweep of 229 offsets checks where each trim lands | held: the cases pass (logic bench, 49 cases, 0 failures, one listed miss of the tap training); the trims land within -0.75..+0.75 LSB (P) and -1.50..-0.50 LSB (M: the parked pair's kick moves its input), the bounds the bench now checks (the logic's datasheet) |
| DR-3 | split window accepted, no verify; model fault moves no row | logic bench: the model's tap MSB dead ends in "window split"; training verifies the chosen code over 1,024 bits; circuit fault 2 (dead trim MSB) | held in the logic bench (case tap_msb_dead: window split); circuit fault 2 (the P slicer's trim MSB dead) entered against training_done and caught at tt, ss and ff in the clean-clone CI run of commit 1f11b3b (train_done 0 at every corner: calibration fails on the even P slicer, its trim at 63) |
| DR-4 | PRBS7 checker passes a stuck stream | logic bench: de/do forced to 0 and to 1 after calibration end in a training failure (no window); the 3..11-ones rule over the whole PRBS7 sequence in tests/test_benches.py | held: 4 stuck cases pass |
| DR-5 | sampling phase rests on numbers nothing measures | the lane bench: clock-only pre-run at the pair pins, aperture from the slicer characterisation at the corner, each half's phase error printed; `make dr5` adds 50 ps to the bench clocks | held: phase errors 0.002..0.010 UI at tt, ss, ff on the pair drawn by hand (the lane bench, development runs of 18:00..18:19 UTC; goal 0.05); with 50 ps (0.1 UI) added at tt, 0.118 / 0.112 UI read with the scan over +-1 UI (DP-7; 0.070 with the old half-UI scan, which had read 0.018..0.030 and 0.076 / 0.072 before), on the first drawing (run record "DR-5 check") |
| DR-6 | near-zero figures fail the unit check; tap_zero zero by construction | near-zero figures printed as magnitudes and listed in their bench's as_printed (signoff/lane.toml); h1(c) = (V_P(c) - V_M(c))/2 with both trims at 32 in the slicer tap bench | held for the benches built: in the CI run of commit 1f11b3b zero_residual_mv (0.0005..0.0008) and tap_zero_abs_mv (0.001) passed as printed, no unit failure at any corner; the planted slip on tap_zero comes with the circuit fault (pending) |
| DR-7 | slicer tables at a common mode the lane never presents | the lane prints the sp/sn common mode at the sampling instants, its distance from the front end's operating point (sp_cm_dev_mv) and from the CM the slicer tables' own run read at its instants (sp_cm_vs_table_mv, goal <= 20 mV); the characterisation drives the tables where their instants sit at the pair's CM in the lane (design note "Characterisation: the slicer tables sat at a common mode the lane does not present") | met: 6.3 / 5.9 / 3.9 mV at tt / ss / ff in the clean-clone CI run of commit 6f51f8d (third drawing), 9.0 mV at ss_cold (second drawing, run record "Slow parts at 1.14 V and -20 C"); before the fix 26.4 / 21.2 / 27.9 mV against an estimate (about 45 mV at tt when read at the tables' own instants) |
| DR-8 | DFE loop budget leaves no room for the retime | the pair's timing bench (benches/slicer_timing.py, `make pair-timing`): loop at 10/20/40 mV with both halves wired as in the lane, the retime flop's own setup and hold, the retime slack; the lane prints the loop it sees and the slack | held: the retime moved to the pair's own next clk (FC-1): setup slack >= 549 ps and hold slack >= 132 ps at all seven corners; the loop at 20 mV 318 ps at ss, 314 at ss_cold (run record of the pair's timing) |
| DR-9 | tap target on both tap rows; threshold law and trim bend it | slicer_tap at ss; the sweep with +-40 mV of pair offset trimmed out | the tap rows hold at ss on the third drawing (162.22 mV at code 15, steps 10.36..11.40 mV, CI run of commit 6f51f8d); with +-40 mV of pair offset trimmed out at ss (`make dr9`, run record "DR-9 check", 2026-12-21 07:05..07:09 UTC) h1(15) 162.99 / 163.34 mV (DR-9's 160 met), steps 10.43..11.69 mV: DR-9's 10.7..11.5 mV window missed at both ends (pending list, dr9_step_window) |
| DR-10 | characterisation repeated nine times overruns CI | `make timing` times each bench at one corner and fails past 15 minutes for a lane corner | open: `make timing CORNER=tt` fails as it should: a lane corner takes 1,220 s against 15 minutes (run record "Bench times at one corner"); the whole CI run took 20.6 minutes on 8 cores |
| DR-11 | CTLE peaking as a floor cancels h1 | the model prints h1 and the window edges at every corner; logic bench cases h1 = 0 and h1 = -30 mV end with the window at code 0 flagged | held: h1 at sp/sn 54.8..65.1 mV at every corner simulated (front end's crossed-corner run and the model at ss); the two logic cases pass. Seen: over the 14 dB channel the eye is so open that every code is error-free, so training centres at code 7 and flags both edges (pending list, training_window_wide). Training now scores each code at a margin (every trim moved by +-k LSB; the logic's datasheet, "Tap training: the margined score"): with h1 forced to 40..100 mV on the model the trained code is within one code of the tabled h1 (5 of 5, logic bench 2026-12-20); a 257 mV eye still leaves the window on code 0 within the trims' reach, and with the drawn pair's M trims at 15 the code is two off (a listed miss); the lane on the new codes is to come |
| DR-12 | trim range budgeted without the CTLE's offset | ctle_offset (12 seeds); the trim's reach; logic bench: slicer +40 mV with CTLE +12 mV calibrates | held for the logic (2 cases pass); trim reach 59.3..66.7 mV from code 32 (the pair's datasheet), above the specification's 40, 0.7 mV short of the architecture's 60 at ss (pending list, trim_lsb_and_reach) |

## Second review of the plan (cases found by reading; simulated here where a part exists)

| case | what it says | shortest simulation run | state |
|---|---|---|---|
| 1 | slow transistors at 1.14 V and -20 C are never run, where slicer overdrive is least: trim and tap shifts shrink with overdrive | the project's own corner ss_cold (ss models, 1.14 V, -20 C) in benches/common.py; `make cold` runs the lane there, and the slicer characterisation (trim and tap tables, resolve time) takes the same corner; the CTLE's output common mode is held to 0.80..0.90 V there too (0.849 V) | still open (pending list): lane 2 errors in 196, trim at code 0 -55..-60 mV; run record "Slow parts at 1.14 V and -20 C" |

## Review of the first-cut lane (FC-1..FC-6)

| FC | fault | test or run that shows the fix | state |
|---|---|---|---|
| FC-1 | DFE loop and retime late at ss | the forcing mux and its inverter out of the loop (the other half's latch outputs straight on the select devices; calibration parks slicers at trim ends, the contracts page); a selecting latch with one stage to each output; the retime on the pair's own next clk; the pair's timing bench at seven corners; the lane on trained codes at ss | loop at 20 mV 318 ps at ss, 314 at ss_cold, 318 at ss_pbcs (budget 330); retime slack >= 132 ps everywhere; lane on trained codes 0 errors in 156 at tt, ss and ff with the loop seen at 193 / 262 / 146 ps and retime slack >= 132 ps (clean-clone CI run of commit 1f11b3b, the README), and at ss_cold 0 errors in 156, loop seen 256 ps (run record "Slow parts at 1.14 V and -20 C"); DR-1 held after the phase change |
| FC-2 | trim DAC neither binary nor monotonic | a source switch per unit (m = 2^b), 64 units conducting at every code; all 64 codes scanned in one transient (`slicer_char.trim_table`), DNL printed | monotonic at tt, ss, ff; DNL 0.27 / 0.23 / 0.24 LSB; LSB 2.03 / 1.92 / 2.20 mV (the pair's datasheet; scans taken with the former output buffers); LSB <= 2 mV with +-60 mV together missed by 0.2 mV and 0.7 mV (pending list) |
| FC-3 | decisions that do not repeat | equalisers in reset, heavier x-node reset, the latch's input load balanced against the held decision; `slicer_char.repeat_test`: threshold after forced 1s minus after forced 0s, counted decisions at fixed levels | -0.25 mV at tt and ss on the final circuit (limit 1 mV); ff 0.00 mV with the former buffers (the design note on the slicer's memory) |
| FC-4 | tap steps uneven | tap device lengths shaped against the threshold law; slicer_tap at ss; `make dr9` | slicer_tap at ss (thresholds from decision times since commit bb6a636): 164.46 mV at code 15, steps 10.69..11.41 mV, |h1(0)| 0.001 mV (rows tap_reach, tap_step, tap_monotonic, tap_zero met; CI run of commit 1f11b3b; the counted search gave 164.48, 10.61..11.36 in the run of 7e5549a); circuit fault 1 (one tap unit at twice its width) caught at 15.06 mV; DR-9's sweep +-40 mV trimmed out: 165.7 mV, steps 10.74..11.61 mV (run record "DR-9 check") |
| FC-5 | kickback that no model carries | cross-coupled dummies on the x nodes; `slicer_char.kickback` prints what remains; the model carries kick_diff and kick_cm; the front-end deck loaded with both pairs' measured pin C; the lane compares the CM | kick left at the next instant +0.08 / +0.17 / -0.02 mV at tt / ss / ff (19.3 % of the signal lost at the pair's own instant without the dummies, 1.0..2.6 % with); model eye 7.6 / 7.4 / 7.3 % above the lane's at tt / ss / ff (row 20 % met, design 5 % not: pending list, model_match_design; CI run of commit 6f51f8d); the lane's sp/sn CM against the slicer tables' own, now read at the tables' instants: DR-7 (the one-pair kickback run's kick_cm, 11.1 mV at ss, is the sum of a pair's dip at its own instant and its rise at the next, so it does not predict the lane's sag, which the other pair's reset halves: design note "Characterisation: the slicer tables sat at a common mode the lane does not present") |
| FC-6 | run time | no decoder in the slicers (the logic's thermometer), 93 devices a StrongARM (270 before); thresholds from decision times instead of counted searches (design note "Characterisation: soft readings of the slicer"); `make timing`; the CI run's CPU figures | transistor lane 344..376 CPU s a corner (budget 600, met); characterisation 305..351 CPU s a corner (budget 200: missed, pending list; ~1,500 before); CI 29.4 minutes and 92 CPU-minutes (clean-clone run of commit 1f11b3b; 43.3 and 212 before) |

## Review of the drawn slicer pair (DP-1..DP-7)

Figures from the development runs of 2026-12-20 on the pair drawn by hand (signoff sim, one bench
at one corner, and the make targets named); the README has the clean-clone CI run's.

| DP | fault | test or run that shows the fix | state |
|---|---|---|---|
| DP-1 | slicer outputs and latch nodes carry five to ten times their load | the pair drawn by hand (cross-coupled NMOS under their PMOS, linked in Metal1; the latch between the two StrongARMs' outputs); `make wirecap` per net; `make pair-timing` at ss and ss_cold | third drawing: loop at 10 / 20 / 40 mV 429 / 390 / 357 ps at ss (`make pair-timing`, 2026-12-21 07:27 UTC, and the CI run of commit 6f51f8d) and 446 / 392 / 354 ps at ss_cold (`make cold`), no decision wrong or late (second drawing 463 / 419 / 382 at ss; first drawing 633 / none / 641); outputs 5.31 / 5.47 fF (6.4..6.6 on the second, 17..20 on the first), 1.11 fF between them, latch nodes <= 2.68 fF, dmux / dmuxb 9.18 / 7.78 fF; energy 2.23 pJ/bit at tt (schematic 2.13). Budgets (outputs 5, latch 2, dmux 5) and the 330 ps goal not met (pending list: wiring_budgets, loop_goal_ss; design notes "Layout: the slicer pair drawn by hand" and "Layout: the third drawing's common offset") |
| DP-2 | x nodes carry 43..47 fF: trim and tap over seven rows | each trim unit and its switch on one diffusion, two units to an x contact, 16 short rows a side under the core; the tap devices in two rows of shared diffusion; footers centred | x nodes 20.9..21.1 fF on the third drawing (budget 18: missed by 3 fF; the trim and tap off x, the review's alternative, is the next step, pending list wiring_budgets); their wire cost the second drawing's loop 33 ps at ss |
| DP-3 | P and M, x1 and x2 not mirror images: the wiring offsets the slicers | one StrongARM cell, its x1 and x2 halves mirror images with the nets exchanged; P and M two instances, differing only in which tap side the top ties low | third drawing: DP-3's x1 / x2 coupling to each moving net within 0.1 fF in P and M (worst 0.099 fF) and x1 - x2 0.044 / 0.093 fF (`make wirecap`); thresholds at tap 7 at ss +70.15 / -67.91 mV, (P + M)/2 +1.12 mV (the second drawing's asymmetric exits had moved it to -7.8 mV before they were redrawn: design note "Layout: the third drawing's common offset"); untrimmed thresholds over 12 samples at ss -11.00..+9.49 mV, mean -0.01 mV (`make dp6`); trained trims 32 at tt, ss, ff; h1 at code 0 0.31 mV at ss (row tap_zero) |
| DP-4 | the layout script is a row-and-channel router | one short script a cell by explicit coordinates (layout/strongarm.py, strongarm_trim.py, srlatch.py, rtff.py, specpair.py, with draw.py's primitives) | DRC clean, LVS matched; area 2,940 um^2 (15,669 before; about 2,000 was the estimate: pending list wiring_budgets), 717 fF of wiring on the third drawing (1,566 on the first) |
| DP-5 | pending list understates what is known; rows needing no slicer blocked | the model bench (and the lane bench's same steps) measures channel, termination and zeroing first and prints them before the slicer's characterisation; a test that they print and that a later failure still exits non-zero | the rows print at every corner; at ss the characterisation now reads the drawn pair, so every row at ss is measured (lane at ss: 0 errors in 156, eye 241.7 mV / 0.952 UI, model within 5.96 %) |
| DP-6 | trim and tap tuned on nominal devices only | `make dp6` (benches/mismatch_sweep.py): tap table and trim transitions at ss over the 12 seeds, the 64-code scan at tt against the model's weights; run record "DP-6: tap and trim over mismatch" | third drawing (`make dp6`, 2026-12-21 07:05..07:24 UTC): the tap's largest step 11.37..12.20 mV (over 12 in 2 samples, each within its reread; 11.19..11.87 on the second drawing); trim DNL 0.35..2.93 LSB, goal 0.5 missed in every sample (0.32 LSB nominal); the model's weights 1.68 LSB from the scan (goal 0.25; no per-bit table meets it on that scan): pending list dp6_mismatch, trim_weights_vs_scan |
| DP-7 | the lane's eye scanned only half a UI either side | the conditional eye scanned over +-1 UI in the lane bench and in the model (rxm_eye); tests/test_eye.py: a synthetic eye 0.25 UI off the instant gives its width and +-0.25 UI; `make dr5` again | the test passes (the old scan gave 0.088 UI); with 50 ps added at tt the phase errors read 0.118 / 0.112 UI (0.070 with the old scan), on the first drawing (run record "DR-5 check") |

## Review of the lane as built (LB-1..LB-5)

Figures from the development runs of 2026-12-21 named (signoff sim, one bench at one corner, and
the make targets named); the README has the clean-clone CI run's.

| LB | fault | test or run that shows the fix | state |
|---|---|---|---|
| LB-1 | the tap row read at a common mode the lane does not present | slicer_tap and slicer_offset drive the pair where its sampling instants sit at the lane's common mode, found as the characterisation finds its tables' drive (a short run of the pair's deck, both pairs wired as in the lane: its CM within 0.2 mV of the whole timing run's at ss and tt, design note "Slicer tap: at the lane's common mode h1 at code 15 is under 150 mV at ss"), and print it; the lane prints its own table's h1(15), a row of the project's own at ss (tap_table_reach); tests/test_lane_cm.py | read right and missed: 147.75 mV at code 15 at ss (slicer_tap, 13:40..13:44 UTC), 147.58 mV in the lane's own table (13:07..13:26 UTC), 147.80 mV in the drawn pair's configuration: tap_reach, tap_table_reach and tap_reach_extracted on the pending list. The offset rows hold at the lane's CM (12 samples at tt: after trim 0.25..2.23 mV, reach 52.4..58.8 mV, spread -21.8..+21.4 mV, 13:44..14:06 UTC). The mend, the tap through an auxiliary pair, reads 162.54 mV at ss on its schematic but did not land (LB-4) |
| LB-2 | the eye ignores the trained thresholds | one eye function in the lane bench and the model (rxm_eye): twice the least margin to the threshold of the slicer the previous bit selects (+-h1 of the trained tap and each slicer's residual offset), the width where that margin stays above zero, the sub-eyes beside it, the phase placed at the middle of that span; tests/test_eye.py and tests/test_model_eye.py (known answers a factor of 2 or a swapped sign cannot meet, planted slips applied to copies); `make phase-scan CORNER=ss` with its check that the lane errs only where its eye reads closed | held at the early edge, missed at the late: at ss 227.8 mV, 0.740 UI (was 0.952), model 2.1 % from the lane (`signoff sim signoff/lane.toml lane --corner ss`, 12:13..12:30 UTC); in the phase scan (12:32..13:28 UTC) 1 error at 200 ps early where the eye reads closed, 2 errors at 200 ps late where it reads 8.5 mV open (pending list, lb2_late_edge) |
| LB-3 | ideal bench clocks | the bench clocks through a fixture of the kit's devices (1 kohm, two inverters, 250 um of wire: 53 / 50 ps edges at cki at tt), ideal sources only at its input, duty and skew its parameters; the clock-only pre-run reads the same fixture; `make clock-duty`; tests/test_clocks.py | held: 0 errors in 156 at tt with 47 % and 53 % duty and with 10 ps of skew (run record "Bench clocks through a source: duty error and cki/ckbi skew"); the odd half's phase error 0.094 UI at 47 % duty, placed on nominal clocks (pending list, clock_duty_phase) |
| LB-4 | trim and tap on the regenerating nodes | the auxiliary pair with its DACs (design note "Slicer: trim and tap through an auxiliary pair, kept aside") | open: on its schematic the loop (287 ps at 20 mV at ss), the tap at the lane's CM and the nominal DNL hold; on its fourth drawing the signoff tap bench leaves points unread (it reads 450 ps after a code step; with one settling cycle a development copy reads h1(15) 179.06 mV, steps 11.03..11.77 mV, |h1(0)| 5.31 mV against 3) and offset_spread misses at ss and tt on the schematic (-37.3..+46.4 mV at tt); kept aside, the third drawing stays in the lane |
| LB-5 | a PRBS7 eye hides the channel's tail | the worst-case eye of random data from the fitted pulse beside the PRBS7 eye | not built: carried by the issue of the CTLE peaking code (pending list, worst_case_eye) |

# Review table

Each fault found in the design review of the plan (DR-1..DR-12), with the test or run that shows
its fix in this project, or the later work that will. "Pending" rows are also on the pending list
(signoff/pending) where they are rows or faults of the specification.

| DR | fault | test or run that shows the fix | state |
|---|---|---|---|
| DR-1 | deserialiser load order swaps every bit pair | `make dr1` (benches/dr1_deser.py): clock buffer, divider and both deserialisers with a split PRBS7, the retimed decisions changing a flop's clock-to-q after their own pair's clock, bits read on ck250's falling edge in the contract's order; `make dr1-faults` plants two deliberate test bugs on copies (load clocks swapped; odd half loading from ck250) and needs both caught; the lane bench's bit_errors | held after the retime moved (FC-1): 0 errors in 264 at tt, ss, ff, ss_cold and the three other crossed corners, every margin >= 30 ps past the flops' own setup and hold (least 80 ps, even load hold at ff); both deliberate bugs caught (16 and 66 errors in 264); run record "DR-1 after the retime move" |
| DR-2 | offset calibration never tries code 0 | logic bench (`make logic`): each of the four slicers at +70 and -68 mV (beyond the trim) ends in fail with that slicer named; one LSB inside each end and +-48 mV on each slicer trim within one LSB | held: the 24 cases pass (logic bench, 39 cases, 0 failures; the logic's datasheet) |
| DR-3 | split window accepted, no verify; model fault moves no row | logic bench: the model's tap MSB dead ends in "window split"; training verifies the chosen code over 1,024 bits; circuit fault 2 (dead trim MSB) | held in the logic bench (case tap_msb_dead: window split); circuit fault 2 (the P slicer's trim MSB dead) entered against training_done and caught at tt, ss and ff in the clean-clone CI run of commit 1f11b3b (train_done 0 at every corner: calibration fails on the even P slicer, its trim at 63) |
| DR-4 | PRBS7 checker passes a stuck stream | logic bench: de/do forced to 0 and to 1 after calibration end in a training failure (no window); the 3..11-ones rule over the whole PRBS7 sequence in tests/test_benches.py | held: 4 stuck cases pass |
| DR-5 | sampling phase rests on numbers nothing measures | the lane bench: clock-only pre-run at the pair pins, aperture from the slicer characterisation at the corner, each half's phase error printed; `make dr5` adds 50 ps to the bench clocks | held: phase errors 0.018..0.030 UI at tt, ss, ff (goal 0.05); with 50 ps added, 0.076 / 0.072 UI (run record "DR-5 check") |
| DR-6 | near-zero figures fail the unit check; tap_zero zero by construction | near-zero figures printed as magnitudes and listed in their bench's as_printed (signoff/lane.toml); h1(c) = (V_P(c) - V_M(c))/2 with both trims at 32 in the slicer tap bench | held for the benches built: in the CI run of commit 1f11b3b zero_residual_mv (0.0005..0.0008) and tap_zero_abs_mv (0.001) passed as printed, no unit failure at any corner; the planted slip on tap_zero comes with the circuit fault (pending) |
| DR-7 | slicer tables at a common mode the lane never presents | the lane prints the sp/sn common mode at the sampling instants and its distance from the front end's operating point (sp_cm_dev_mv, goal <= 20 mV); slicer benches drive the pair at the CTLE's operating point through its output resistance | open: the common mode at the instants sags 44..63 mV (the slicers' kickback through the CTLE's ~430 ohm), so the slicer benches, which model the source resistance but not the lane's other pair, see a different CM; next: characterise with both pairs' kickback or buffer sp/sn |
| DR-8 | DFE loop budget leaves no room for the retime | the pair's timing bench (benches/slicer_timing.py, `make pair-timing`): loop at 10/20/40 mV with both halves wired as in the lane, the retime flop's own setup and hold, the retime slack; the lane prints the loop it sees and the slack | held: the retime moved to the pair's own next clk (FC-1): setup slack >= 549 ps and hold slack >= 132 ps at all seven corners; the loop at 20 mV 318 ps at ss, 314 at ss_cold (run record of the pair's timing) |
| DR-9 | tap target on both tap rows; threshold law and trim bend it | slicer_tap at ss; the sweep with +-40 mV of pair offset trimmed out | open: reach 155.5 mV at ss (design 160), steps 0.72..18.3 mV (rows tap_step and tap_monotonic pending); the sweep is later work |
| DR-10 | characterisation repeated nine times overruns CI | `make timing` times each bench at one corner and fails past 15 minutes for a lane corner | open: `make timing CORNER=tt` fails as it should: a lane corner takes 1,220 s against 15 minutes (run record "Bench times at one corner"); the whole CI run took 20.6 minutes on 8 cores |
| DR-11 | CTLE peaking as a floor cancels h1 | the model prints h1 and the window edges at every corner; logic bench cases h1 = 0 and h1 = -30 mV end with the window at code 0 flagged | held: h1 at sp/sn 54.8..65.1 mV at every corner simulated (front end's crossed-corner run and the model at ss); the two logic cases pass. Seen: over the 14 dB channel the eye is so open that every code is error-free, so training centres at code 7 and flags both edges (pending list, training_window_wide) |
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
| FC-5 | kickback that no model carries | cross-coupled dummies on the x nodes; `slicer_char.kickback` prints what remains; the model carries kick_diff and kick_cm; the front-end deck loaded with both pairs' measured pin C; the lane compares the CM | kick left at the next instant +0.08 / +0.17 / -0.02 mV at tt / ss / ff (19.3 % of the signal lost at the pair's own instant without the dummies, 1.0..2.6 % with); model eye 6.4 / 5.9 / 5.9 % above the lane's at tt / ss / ff (row 20 % met, design 5 % not; CI run of commit 1f11b3b); sp/sn CM 27.6 / 19.0 / 30.7 mV below the slicer tables' (goal 20 missed at tt and ff, pending list: the one-pair kickback run, now at the right aperture, predicts 5..12 mV of the lane's 31..38 mV sag; the 11.2 / 4.1 / 13.3 mV of the run of commit 7e5549a came from an aperture measured with sp/sn at vdd, design note "Characterisation: the front end's operating point fell back to a transient op") |
| FC-6 | run time | no decoder in the slicers (the logic's thermometer), 93 devices a StrongARM (270 before); thresholds from decision times instead of counted searches (design note "Characterisation: soft readings of the slicer"); `make timing`; the CI run's CPU figures | transistor lane 344..376 CPU s a corner (budget 600, met); characterisation 305..351 CPU s a corner (budget 200: missed, pending list; ~1,500 before); CI 29.4 minutes and 92 CPU-minutes (clean-clone run of commit 1f11b3b; 43.3 and 212 before) |

# DP-6: tap and trim over mismatch

Script: benches/mismatch_sweep.py (`make dp6`; the design review of the drawn slicer pair, DP-6 and
its lesser finding on the trim weights; the architecture, Budgets: "tap and trim over mismatch").
Per mismatch sample (seeds 1..12, signoff's draw for a row of 12 samples), in a process of its own
with that sample's model header: the tap table at trims 32 (slicer_soft.tap_table) and each
slicer's thresholds at trim codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63 (the ends and one of
each bit transition 2^b - 1 -> 2^b; DNL over those six steps, LSB = (thr(63) - thr(0)) / 63).
Then, with nominal devices at tt, each slicer's 64-code scan against the per-bit weights that
characterise.py gives the model. Every reading is the soft readings'; the pair is driven at the
CTLE's output CM through its output resistance (slicer_offset.operating_point). Design goals: tap
steps <= 12 mV and DNL < 0.5 LSB in every sample; the model's weights within 0.25 LSB of the scan.

Why the transitions and not all 64 codes a sample: a sample of the transitions took 156..230 CPU s
at tt (24 trim readings and 32 tap readings); the 64-code scan of both slicers alone took 367..397
CPU s (128 readings), so a full scan in every sample would cost about two and a half times as
much, about 95 CPU-minutes for the 12. The six transitions are every step the trim takes where its
bits add; where they do not (the nominal check below), a sample's DNL is read on one transition of
each kind only.

## 2026-12-20: dry runs on the old drawing (the review's row-and-channel drawing)

Drawing: layout/specpair.py of commit 52bc160 (the tree at commit afe5daa), `make layout` and
`make extract` at 16:33 UTC (GDS md5 74ca7e00..., merged extraction md5 01349d68...). The cells'
netlist with that extraction was frozen in each run folder (cells.spice, md5 6a7f8544..., the same
in every run below). One process a sample, two at a time, one ngspice thread each. These figures
are of the drawing being replaced: a dry run of the script, not the pair's result.

### At ss (the command `make dp6` runs), 16:46..17:06 UTC

`python3 benches/mismatch_sweep.py --corner ss --jobs 2 --out build/work/helper_dp6/dp6_ss`:
exit 2. **No sample was read**: every one stopped in its tap table after 8 passes ("4 point(s) not
read within 8 passes": P and M at tap codes 0 and 15), 103..159 CPU s a sample. The pair's
decisions at ss are not made within the 500 ps of evaluation near its thresholds (sample 5, pass
8: P at tap 0 read at -1.3 and +10.7 mV, neither decided; M at tap 15 the same), the failure the
pending list holds as drawn_pair_speed (design note "Characterisation: the soft readings on the
drawn pair"). The nominal scan at tt in the same run: the figures of the table below. The run took
1,944 CPU s (32.4 CPU-minutes: 1,546 in the 12 failing samples, 397 in the nominal scan) and 19.6
minutes.

### At tt (the script's dry run with figures), 17:06..17:25 UTC

`python3 benches/mismatch_sweep.py --corner tt --nominal-corner none --jobs 2 --out
build/work/helper_dp6/dp6_tt`: exit 1 (goals missed), all 12 samples read.

| seed | tap step max / min, mV | trim DNL P / M, LSB | LSB P / M, mV | untrimmed threshold P / M, mV | reread, mV | CPU s |
|---|---|---|---|---|---|---|
| 1 | **13.11** / 11.19 | **1.90 / 1.23** | 2.037 / 2.195 | +23.82 / +31.77 | 0.23 | 158 |
| 2 | **13.27** / 11.69 | **1.10 / 1.28** | 2.083 / 2.196 | +24.73 / +6.13 | 0.49 | 161 |
| 3 | **12.32** / 11.20 | **1.57 / 1.08** | 2.070 / 2.057 | +14.00 / +29.85 | 0.42 | 171 |
| 4 | **12.58** / 10.89 | **1.40 / 1.52** | 2.111 / 2.112 | -1.71 / +48.54 | 0.22 | 185 |
| 5 | **13.11** / 11.53 | **1.84 / 1.61** | 2.005 / 2.116 | +13.01 / +14.87 | 0.31 | 194 |
| 6 | **13.15** / 11.94 | **2.26 / 1.98** | 1.935 / 2.030 | +29.20 / +13.01 | 0.23 | 156 |
| 7 | **12.96** / 10.83 | **1.78 / 1.29** | 2.078 / 2.168 | +1.80 / +26.23 | 0.33 | 230 |
| 8 | **12.46** / 10.96 | **2.37 / 1.18** | 2.023 / 2.002 | +24.50 / +34.96 | 0.14 | 198 |
| 9 | **13.04** / 10.72 | **1.86 / 1.68** | 1.877 / 2.081 | -7.90 / +17.07 | 0.17 | 200 |
| 10 | **12.79** / 11.14 | **1.33 / 1.32** | 1.925 / 1.996 | +11.53 / +24.73 | 0.12 | 203 |
| 11 | **12.54** / 10.99 | **1.80 / 2.71** | 1.921 / 1.991 | +8.36 / +37.27 | 0.13 | 190 |
| 12 | **13.13** / 10.60 | **2.90 / 1.23** | 1.899 / 2.219 | +10.13 / +28.57 | 0.43 | 209 |

(untrimmed threshold: trims 32, tap 0; reread: code 32 at tap 0 read in the tap table and again in
the trim run, the larger difference of P and M.) Worst: tap step 13.27 mV, DNL 2.90 LSB. The 12 mV
step is missed in every sample (at tt; the nominal table of this drawing at tt gave 11.7..12.8 mV,
the slicer tap bench at 13:02 UTC), and DNL < 0.5 LSB in none. The readings repeat within 0.49 mV
(0.25 LSB) in every sample, so steps several LSB off between codes whose thresholds lie a few mV
apart are the drawing's, not the readings' scatter. The largest steps are at the
upper transitions (15 -> 16 and 31 -> 32: up to 3.90 LSB, sample 12's P), and the M slicer's 1 -> 2
step is below zero in 6 samples (-0.31..+0.31 LSB over the 12): M's trim is not monotonic there. CPU:
2,254 s (37.6 CPU-minutes) and 19.1 minutes for the 12 samples.

### The 64-code scan against the model's weights, tt, nominal devices, 17:26..17:32 UTC

`python3 benches/mismatch_sweep.py --seeds none --nominal-corner tt --jobs 1 --out
build/work/helper_dp6/nom_final` (the same figures as the ss run's nominal part): exit 1.

| | P | M |
|---|---|---|
| per-bit weights the characterisation gives (thr0; bits 0..5), mV | -56.33; 0.75 2.88 7.94 15.64 32.75 65.21 | -39.54; 1.93 4.18 9.11 17.48 34.36 67.59 |
| weights fitted to the 64-code scan (least squares), mV | -56.33; 1.32 3.58 8.00 15.44 32.95 65.38 | -39.80; 1.88 4.16 8.31 16.75 33.55 67.11 |
| scan: LSB, DNL (all 63 steps), DNL on the six transitions | 2.016 mV, 1.469 LSB, 1.469 LSB | 2.123 mV, 0.933 LSB, 0.926 LSB |
| model (thr0 + set bits' weights) against the scan, largest | -1.06 LSB at code 63 | **+1.87 LSB** at code 60 |

(The least-squares weights and what follows on the steps were computed after the run from the
scan's printed thresholds, with slicer_char.trim_stats; the script prints them since, as
scan_fit_*.) Missed: the model's weights disagree with the scan by up to 1.87 LSB (goal 0.25).
Two causes, about equal here:
- the two runs read the same codes differently: the codes of the weights run read again in the
  scan differ by up to 1.20 mV (M code 2; M code 0 by 0.70 mV, which enters the model's threshold
  at code 60 three times over): 1.19 of M's 1.87 LSB at code 60 is that;
- within the one scan the bits do not add: steps of one kind drift with the bits above them (P's
  bit-0 steps 0.41..0.93 LSB, rising with the code; its bit-2 steps falling from 1.83 to 1.23; M's
  bit-1 steps rising from 0.28 to 1.93), so even the least-squares weights leave 0.31 LSB (P) and
  1.40 LSB (M) at their worst code. Whether that is the trim's or a bias of the readings that moves
  with the code, this run cannot tell (the second instrument could not read this drawing: below).

At nominal devices the six transitions gave the whole scan's DNL (1.469 / 0.926 LSB against 1.469 /
0.933), which is what the per-sample figures rest on; on a drawing whose bits drift as here, one
transition of each kind is not every step. Both scans are monotonic at nominal devices, and the
old drawing misses DNL < 0.5 LSB even there (P 1.47, M 0.93 LSB). The review's reading of the drawn
P slicer's bits 0..2 (0.70 / 2.97 / 7.82 mV) comes again (0.75 / 2.88 / 7.94); the scan's fitted
bits are 1.32 / 3.58 / 8.00 mV.

Tried and failed: the counted search (slicer_char.trim_table, P slicer, tt, nominal) as a second
instrument for the scan, 17:26..17:33 UTC, 428 CPU s: it stopped at code 0 ("decisions all 0 at
-56.91..-55.66 mV: no 50 % point there"), the drawn pair's slow decisions near its threshold.

### Cost

A sample that reads took 156..230 CPU s (mean 188) at tt on this drawing: 5..6 passes of the tap
table (129..141 cycles) and 3..6 of the trim run (105..135 cycles), about 0.75 CPU s a cycle. The
whole of `make dp6` on a drawing that reads would then take about 12 x 188 + 380 = 2,640 CPU s, 44
CPU-minutes, 22 minutes on two cores: above the 30 CPU-minutes aimed at. The passes are this
drawing's (its undecided band sends points back): with two passes of each table the readings need
about 160 cycles a sample, about 30 CPU-minutes in all; the new drawing's run is the measure. The
cut left if it is not: fewer trim codes per sample (the MSB transition and the ends alone).

Left for the new drawing: `make dp6` at ss, its figures recorded here with their drawing.

## 2026-12-20: the pair drawn by hand, at ss (`make dp6`)

Drawing: the pair drawn by hand (layout/specpair.py with strongarm.py, strongarm_trim.py,
srlatch.py and the retime flop of that hour), extraction of about 17:50 UTC, frozen in the run's
cells netlist. `python3 benches/mismatch_sweep.py --corner ss --jobs 2` (the make target's command),
17:48..18:06 UTC: exit 1 (a goal missed), **all 12 samples read**; 1,818 CPU s (30.3 CPU-minutes),
17.5 minutes on 2 cores.

| seed | tap step max / min, mV | trim DNL P / M, LSB | LSB P / M, mV | untrimmed threshold P / M, mV | reread, mV | CPU s |
|---|---|---|---|---|---|---|
| 1 | 11.21 / 9.94 | **0.54 / 0.99** | 1.760 / 1.999 | +2.89 / +3.48 | 0.46 | 122 |
| 2 | 11.78 / 10.14 | **1.67 / 0.83** | 2.015 / 1.932 | -8.98 / -2.81 | 0.67 | 131 |
| 3 | 11.87 / 9.73 | **1.26 / 1.54** | 2.058 / 1.992 | -0.07 / -9.32 | 0.09 | 142 |
| 4 | 11.81 / 9.72 | **1.93 / 2.37** | 1.894 / 2.016 | -2.79 / -2.02 | 0.47 | 142 |
| 5 | 11.19 / 9.24 | **1.13 / 1.18** | 1.768 / 1.869 | -3.15 / +12.44 | 0.58 | 118 |
| 6 | 11.35 / 9.80 | **1.33 / 1.39** | 1.826 / 1.855 | -6.23 / +7.02 | 0.13 | 129 |
| 7 | 11.80 / 9.61 | **0.62 / 1.59** | 2.024 / 1.998 | -4.97 / +8.52 | 0.12 | 114 |
| 8 | 11.75 / 10.05 | **1.67 / 1.68** | 1.767 / 2.089 | +5.30 / -4.54 | 0.46 | 117 |
| 9 | 11.23 / 9.82 | **1.75 / 0.66** | 1.970 / 2.140 | -3.25 / -2.25 | 0.53 | 125 |
| 10 | 11.43 / 9.72 | **0.87 / 2.12** | 1.849 / 1.864 | -0.55 / -6.82 | 0.23 | 123 |
| 11 | 11.60 / 10.25 | **1.01 / 0.52** | 1.931 / 2.078 | +12.84 / -3.34 | 0.80 | 129 |
| 12 | 11.83 / 9.73 | **1.67 / 1.29** | 1.726 / 1.849 | +13.96 / +2.94 | 0.56 | 123 |

- **Tap:** the largest step is 11.87 mV (seed 3), at most 12 mV in **every** sample: the goal is
  met at ss on the new drawing (the old one, at tt, passed 12 mV in every sample).
- **Trim DNL:** 0.52..2.37 LSB, the 0.5 LSB goal met in **no** sample (missed, bold). The nominal
  scan below has 0.31 LSB, so the DNL is the units' mismatch, as the review estimated (a 0.15 x
  0.3 um unit, sigma about 18 % of its current; the MSB transition moves about 126 units). The
  fix it names, units sized for matching (area up, same W/L) or the trim moved off x, is not made
  (the pending list, dp6_mismatch).
- **Untrimmed thresholds at code 32:** P -8.98..+13.96 mV, M -9.32..+12.44 mV; their mean over the
  24 slicers is +0.4 mV (the old drawing: +24 mV at tt).

Nominal devices at tt (both slicers' 64-code scan, in the same run):

| figure | P | M | goal |
|---|---|---|---|
| LSB, mV | 2.080 | 2.080 | |
| DNL over the 64 codes, LSB | 0.31 | 0.31 | < 0.5 |
| model's per-bit weights against the scan, worst, LSB (at code 60) | **1.27** | **1.17** | 0.25 |
| reread of one code, mV | 0.68 | | |

The scan's DNL meets the goal with nominal devices; the characterisation's per-bit weights (the
model's table) still miss the scan by up to 1.27 LSB, more than two of the readings' repeat (0.68
mV = 0.33 LSB) can explain (pending list, trim_weights_vs_scan).

## 2026-12-21: the third drawing, at ss (`make dp6`)

Drawing: the third drawing of the slicer pair (design note "Layout: the third drawing's common
offset"; layout/ as of commit e1c6177, unchanged in the tree's HEAD, commit 651a908, whose product
files are those of the clean-clone CI run of commit 6f51f8d). `make build` at 07:03..07:05 UTC
made the GDS (md5 18aee429...) and the merged extraction (md5 5eb10094...), frozen in the run's
cells netlist (cells.spice, md5 1790cf79...). `make dp6` (`python3 benches/mismatch_sweep.py
--corner ss --jobs 2`, run folder build/work/mismatch_sweep/ss), 07:05:40..07:24:19 UTC: exit 1
(a goal missed; make reports Error 1), **all 12 samples read** and the nominal scan read; 2,010
CPU s (33.5 CPU-minutes: 1,786 in the 12 samples, 107..199 s each, mean 149; 225 in the nominal
scan), 18.7 minutes on 2 cores (`time`: real 18 m 40 s, user 33 m 20 s, sys 11 s).

| seed | tap step max / min, mV | trim DNL P / M, LSB | LSB P / M, mV | untrimmed threshold P / M, mV | reread, mV | CPU s |
|---|---|---|---|---|---|---|
| 1 | 11.37 / 9.88 | **0.83 / 1.12** | 1.843 / 2.046 | +0.79 / +0.41 | 0.05 | 111 |
| 2 | 11.81 / 9.50 | **2.93 / 1.15** | 1.828 / 1.941 | -11.00 / +3.36 | 0.83 | 129 |
| 3 | 11.81 / 9.67 | **0.74 / 2.21** | 1.860 / 1.951 | -1.28 / +1.60 | 0.32 | 162 |
| 4 | 11.52 / 9.31 | **1.57 / 1.96** | 1.784 / 1.936 | +4.92 / -1.64 | 0.72 | 179 |
| 5 | 11.40 / 9.73 | **1.80 / 1.11** | 2.071 / 1.798 | -7.77 / +2.98 | 0.31 | 199 |
| 6 | 11.50 / 9.84 | **1.63 / 0.59** | 1.896 / 2.054 | -5.62 / -5.89 | 0.05 | 191 |
| 7 | 11.39 / 9.96 | 0.46 / **1.56** | 1.809 / 1.996 | +3.72 / +9.49 | 0.48 | 155 |
| 8 | 11.71 / 9.69 | **0.68 / 1.15** | 1.767 / 1.907 | -0.40 / +7.11 | 0.16 | 160 |
| 9 | **12.20** / 10.17 | **0.93** / 0.49 | 1.972 / 2.050 | -1.33 / -4.01 | 0.71 | 152 |
| 10 | **12.05** / 9.77 | **1.36** / 0.35 | 1.911 / 1.926 | -0.88 / +5.66 | 0.50 | 126 |
| 11 | 11.70 / 9.99 | **0.92 / 0.61** | 1.793 / 1.962 | -1.70 / +7.95 | 0.36 | 115 |
| 12 | 11.66 / 10.34 | **0.94 / 2.42** | 1.968 / 2.050 | +0.34 / -7.09 | 0.03 | 107 |

Beside the second drawing's run above (the pair drawn by hand, 2026-12-20 17:48..18:06 UTC):

| figure, 12 samples at ss | second drawing | third drawing | goal |
|---|---|---|---|
| largest tap step, mV | 11.19..11.87 | 11.37..**12.20** | <= 12, every sample |
| smallest tap step, mV | 9.24..10.25 | 9.31..10.34 | |
| samples with every tap step <= 12 mV | 12 of 12 | **10 of 12** (9 and 10 miss) | 12 of 12 |
| trim DNL (six transitions), LSB | 0.52..2.37 | 0.35..2.93 | < 0.5, every sample |
| samples with both slicers' DNL < 0.5 LSB | 0 of 12 | **0 of 12** (3 of 24 slicers: 7 P, 9 M, 10 M) | 12 of 12 |
| trim LSB P / M, mV | 1.726..2.058 / 1.849..2.140 | 1.767..2.071 / 1.798..2.054 | |
| untrimmed threshold (code 32, tap 0) P / M, mV | -8.98..+13.96 / -9.32..+12.44 | -11.00..+4.92 / -7.09..+9.49 | |
| its mean over the 24 slicers, mV | +0.4 | -0.01 | |
| reread, mV | 0.09..0.80 | 0.03..0.83 | |
| CPU s a sample; the whole run | 114..142; 1,818 s (30.3 min) | 107..199; 2,010 s (33.5 min) | |

- **Tap:** the largest step is 11.37..12.20 mV; the 12 mV goal is **missed in 2 samples**: seed
  9 by 0.20 mV (12.20 mV, code 14 -> 15) and seed 10 by 0.05 mV (12.05 mV, code 0 -> 1). Both are
  within those samples' reread (0.71 / 0.50 mV), so this run cannot tell whether the third
  drawing moved the step or the readings' scatter did; as read, the goal is missed. On the second
  drawing it was met in every sample (largest 11.87 mV). h1 at code 15 is 151.8..167.3 mV.
- **Trim DNL:** 0.35..2.93 LSB (seed 2's P: its MSB transition 31 -> 32 steps 3.93 LSB); the 0.5
  LSB goal is met in **no** sample, as on the second drawing. The worst transition of a slicer is
  the MSB's in 9 of the 24 and bit 4's in 7. A transition steps below zero in 9 of the 24 slicers
  (6 of them at the MSB, down to -1.42 LSB, seed 12's M; 1.42 LSB is 2.9 mV, more than any
  sample's reread): those trims are not monotonic. With nominal devices the scan's DNL is 0.32 LSB
  (below), so the spread is the units' mismatch, as on the second drawing; the fix the pending list
  names (dp6_mismatch) is not made.
- **Untrimmed thresholds:** -11.00..+9.49 mV over the 24 slicers, mean -0.01 mV; at nominal
  devices and tt, code 32 reads +0.04 (P) and -0.48 mV (M).
- **Cost:** 33.5 CPU-minutes, above the 30 aimed at (the second drawing: 30.3).

Nominal devices at tt (both slicers' 64-code scan, in the same run):

| figure | P, second | P, third | M, second | M, third | goal |
|---|---|---|---|---|---|
| LSB, mV | 2.080 | 2.073 | 2.080 | 2.072 | |
| DNL over the 64 codes, LSB | 0.31 | 0.32 | 0.31 | 0.32 | < 0.5 |
| DNL on the six transitions, LSB | | 0.29 | | 0.28 | |
| monotonic | | yes | | yes | |
| per-bit weights the characterisation gives (thr0; bits 0..5), mV | | -66.63; 2.17 4.18 8.90 17.09 34.28 66.68 | | -67.26; 2.16 4.18 8.93 17.12 34.27 66.69 | |
| least-squares weights of the scan (thr0; bits 0..5), mV | | -65.51; 2.11 4.18 8.34 16.49 32.92 64.95 | | -66.03; 2.10 4.18 8.34 16.49 32.91 64.93 | |
| least-squares fit against the scan, worst, LSB | | 0.55 | | 0.55 | |
| model's per-bit weights against the scan, worst, LSB | **1.27** (code 60) | **1.68** (code 61) | **1.17** (code 60) | **1.68** (code 60) | 0.25 |
| reread (the weights run's codes in the scan), mV | 0.68 | 0.54 | | | |

(Blank: not recorded for the second drawing.) The scan's DNL meets the goal with nominal devices;
the model's weights miss the scan by up to 1.68 LSB, more than on the second drawing (1.27 / 1.17)
and far more than the readings' repeat (0.54 mV, 0.26 LSB). The characterisation reads each bit
alone from code 0; in the scan the bits do not add: the six single-bit steps from code 0, read in
the scan itself, sum to 135.43 / 135.29 mV against the 130.62 / 130.56 mV from code 0 to code 63
(P / M), 4.8 / 4.7 mV (2.3 LSB) less together than alone. The weights run reads the single-bit
codes 0.30..0.54 mV below the scan (codes 0 and 32 within 0.09 mV), which narrows the miss: the
scan's own single-bit steps would miss it by 2.49 / 2.45 LSB. Even the least-squares weights leave
0.55 LSB at their worst code, so no table of per-bit weights meets 0.25 LSB on this scan. Whether
the shortfall is the trim's or a bias of the readings that moves with the code, this run cannot
tell (as on the old drawing). No plot is drawn by the target.

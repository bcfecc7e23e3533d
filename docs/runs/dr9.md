# DR-9 check: the tap with +-40 mV of pair offset trimmed out

Run: `make dr9` (`python3 benches/tap_sweep.py ss`), 2026-12-20 22:07:01..22:10:27 UTC (206 s wall,
203 CPU s, one thread), on commit 0f2dd44 with working changes: benches/tap_sweep.py reading its
thresholds from decision times (below); the Makefile, benches/lane.py and a new
benches/phase_scan.py changed beside it, which this bench does not use. It ran on the pair drawn by hand: build/extracted/specpair_sim.spice made
by `make build` from that commit's layout scripts at 21:57 UTC (md5 f5007ffb...), the other blocks
from circuits/.

CTLE operating point at ss: 0.834 V, 477 ohm per side. The pair offset is trimmed out by setting
both slicers' trims to the code whose threshold is nearest +40 mV (and -40 mV), read from the P
slicer's thresholds at codes 8..16 and 48..56 (M's trim at 32) in one run; h1 = (V_P - V_M)/2 does
not depend on an offset common to both slicers, and the input devices then sit where a 40 mV pair
offset would put them. Every threshold is read from two decisions that straddle it, split by the
slicer's regeneration law, as the slicer tap bench reads them (benches/slicer_soft.py; design note
"Characterisation: soft readings of the slicer"): the 18 codes in one pass (calibration point
-1.64 mV, tau 68.2 ps), each tap table's 32 thresholds in 4 passes (tau 69.3 / 69.1 ps).

| case | trim code | its threshold | h1 at code 0 | h1 at code 15 | largest step | smallest step |
|---|---|---|---|---|---|---|
| +40 mV trimmed out | 54 | +40.09 mV | 0.26 mV | 162.66 mV | 11.28 mV | 10.44 mV |
| -40 mV trimmed out | 12 | -40.04 mV | 0.22 mV | 162.94 mV | 11.58 mV | 10.42 mV |
| trims at 32 (signoff's specpair configuration, CI run of commit bff46e4) | 32 | | | 156.79 mV | | |

h1 (mV), codes 0..15:
- +40: 0.26 11.43 22.40 33.29 43.73 54.34 64.84 75.56 86.18 97.03 107.82 118.86 129.86 140.79 152.06 162.66
- -40: 0.22 11.80 22.50 33.31 43.73 54.33 64.83 75.51 86.10 96.95 107.72 118.78 129.76 140.69 151.93 162.94

**Holds** against the specification's tap rows (at least 150 mV at code 15, every step at most
12 mV, slow corner) with the offset trimmed out either way: 162.66 mV, steps 10.42..11.58 mV; and
DR-9's reach of at least 160 mV at code 15. **Not met:** DR-9's design window of 10.7..11.5 mV a
step, at both ends: the largest step, 11.58 mV (-40 case, code 0 to 1), is 0.08 mV over 11.5, and
the smallest, 10.42 mV (-40 case, code 3 to 4; 10.44 mV in the +40 case at the same codes), is
0.28 mV under 10.7 (the rows' 12 mV and 1 mV
hold).

**Failed first: the counted search.** The same command with the bench as committed at 0f2dd44
(the candidates' thresholds by the counted search of benches/slicer_char.py, the tap tables by its
tap_table), 21:57:53..21:59:52 UTC, stopped with exit 2 at its first code: "codes: segment 0 (P
trimp 8 trimm 32 tap 0): decisions all 1 at -48.38..-47.13 mV: no 50 % point there". The
bisection had located a level whose eight counted decisions all came out 1: on the drawn pair at
ss, decisions near the threshold are not made within the evaluation half period, so the latch
keeps its last decision and the two phases of the search see different thresholds (the cause in
the design notes "Slicer: trim scans that did not complete at ss_cold, and ragged staircases at
ff" and "Characterisation: the soft readings on the drawn pair"). The bench now reads every
threshold as the slicer tap bench does.

History: the record's earlier run (2026-12-20 04:35..04:49 UTC, the schematic pair with the
StrongARM's former output buffers, counted search) gave codes 53 / 11, 165.68 / 165.80 mV at code
15 and steps 10.74..11.61 mV.

## The third drawing of the slicer pair (2026-12-21)

Run: `make dr9` (`python3 benches/tap_sweep.py ss`), 2026-12-21 07:05:47..07:08:48 UTC (181 s wall,
181 CPU s, one thread; `make cold` and the tap bench at the crossings ran beside it, one thread
each, in their own run folders), on commit 651a908, the bench as committed. It ran on the third
drawing of the pair by hand (the design note "Layout: the third drawing's common offset"):
build/extracted/specpair_sim.spice made by `make build` from that commit's layout scripts at
07:03..07:05 UTC (Magic's netlist md5 f6713fcb..., the merged one 5eb10094...), the other blocks
from circuits/. CTLE operating point at ss: 0.834 V, 477 ohm per side. The 18 candidate codes in
one pass (calibration point +0.13 mV at code 32, tau 61.3 ps; the second drawing's -1.64 mV, 68.2
ps), each tap table's 32 thresholds in 4 passes (tau 61.6 / 61.6 ps).

| case | trim code | its threshold | h1 at code 0 | h1 at code 15 | largest step | smallest step |
|---|---|---|---|---|---|---|
| +40 mV trimmed out, third drawing | 53 | +39.73 mV | 0.30 mV | 162.99 mV | 11.31 mV | 10.43 mV |
| -40 mV trimmed out, third drawing | 11 | -39.87 mV | 0.26 mV | 163.34 mV | 11.69 mV | 10.43 mV |
| +40 mV, second drawing (the run above) | 54 | +40.09 mV | 0.26 mV | 162.66 mV | 11.28 mV | 10.44 mV |
| -40 mV, second drawing (the run above) | 12 | -40.04 mV | 0.22 mV | 162.94 mV | 11.58 mV | 10.42 mV |

h1 (mV), codes 0..15:
- +40: 0.30 11.61 22.61 33.52 43.96 54.54 65.02 75.73 86.36 97.21 108.00 119.05 130.07 141.02 152.28 162.99
- -40: 0.26 11.95 22.71 33.55 43.97 54.56 65.04 75.73 86.35 97.20 107.99 119.06 130.06 141.01 152.29 163.34

The codes nearest +-40 mV are one lower than on the second drawing (53 and 11 against 54 and 12):
the P slicer's threshold at code 32 is +0.13 mV here against -1.64 mV there.

**Holds** against the specification's tap rows (at least 150 mV at code 15, every step at most
12 mV, slow corner) with the offset trimmed out either way: 162.99 mV the least, steps
10.43..11.69 mV; and DR-9's reach of at least 160 mV at code 15. **Not met:** DR-9's design window
of 10.7..11.5 mV a step, at both ends, as on the second drawing: the largest step, 11.69 mV (-40
case, code 0 to 1: 0.26 to 11.95 mV), is 0.19 mV over 11.5 (0.08 on the second drawing), and the
smallest, 10.43 mV (code 3 to 4 in both cases), is 0.27 mV under 10.7 (the rows' 12 mV and 1 mV
hold). The trim and tap devices are the same on both drawings; the first step grew by 0.11 mV in
the -40 case and 0.03 mV in the +40 case, and the tap's reach by 0.3..0.4 mV.

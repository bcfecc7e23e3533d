# Speculative pair timing: DFE loop, aperture, input C, retime window

Bench: benches/slicer_timing.py (the pair's timing; the architecture, Critical timing; FC-1,
DR-8). Both halves wired as the lane wires them: the even pair on clk, the odd pair on clkb, each
pair's select the other pair's dmux/dmuxb with 10 fF of wire on each, sp/sn driven at the CTLE's
output common mode through its output resistance (slicer_char.operating_point on
circuits/ctle.spice at the corner) with 20 fF of wire, ideal 1 GHz clocks with 40 ps edges, tap
code 7, every trim at 32. One transient a corner: the four slicers' thresholds by bisection, then
the bit patterns 1100 and 1001 at 10, 20, 40 and 200 mV from the selected slicer's measured
threshold (every half's dmux changes every cycle, its select moving 130..220 ps before it samples,
the unselected slicer agreeing in one pattern and not in the other), then the aperture and the
input C; a second short deck sweeps a data edge across the retime flop's clock edge.

- T_loop: clk crossing at the pin to the later of the dmux and dmuxb crossings (the other half
  needs both on its select devices), worst over both halves, rise and fall, P and M selected.
- fastest clk to dmux: the earliest dmux crossing at 200 mV (the retime's hold rests on it).
- aperture: clk crossing at the pin to the crossing of the bisected +-20 mV step at sp/sn.
- C_in: one pair's inp, charge over a clk cycle (mid-reset to mid-reset) with and without a
  50 mV ramp on sp: the average over the cycle.
- setup: latest data edge before clk with clk-to-q within 10 % of its early-data value; hold:
  earliest data edge after clk that leaves the old value with clk-to-q within 10 %; data edge
  50 ps; worst of rising and falling data.
- retime slack: setup: 1000 ps - slowest clk-to-dmux (any overdrive) - setup; hold: fastest
  clk-to-dmux - hold (the retime edge is the pair's own next sampling edge).

## Run of 2026-12-20, 04:16..04:33 UTC (the pair as it stands)

Commands, one corner each, two at a time, on one netlist frozen for all seven:
`SIGNOFF_NETLIST=build/st_final2/netlist.spice SIGNOFF_DIR=build/st_final2/CORNER python3
benches/slicer_timing.py CORNER` for tt, ss, ff, ss_cold, ff_hot_lv, ss_pbcs, ff_pwcs. The
netlist: circuits/ctle.spice, specpair.spice and srlatch.spice of this change (selecting latch
with one stage to each output, shared select devices, the FC-3 balancing capacitors) and
circuits/strongarm.spice of commit 15dac57 (no output buffers). It was frozen because the
StrongARM file changed several times under the earlier runs; each run's deck (pair.sp in its
folder) holds it. Times in ps unless named; CTLE operating point per side.

| corner | T_loop 10 mV | 20 mV | 40 mV | 200 mV | fastest clk to dmux | aperture | C_in fF | setup | hold | clk to q | setup slack | hold slack | CTLE cm / R | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 257 | 232 | 212 | 178 | 169 | 37.5 | 11.8 | 56 | -6 | 199 | 687 | 175 | 0.853 V / 429 | 205 |
| ss | 356 | 318 | 290 | 240 | 229 | 45.7 | 13.5 | 80 | -6 | 283 | 565 | 235 | 0.834 V / 477 | 190 |
| ff | 185 | 170 | 158 | 137 | 128 | 31.2 | 13.2 | 36 | -4 | 145 | 779 | 132 | 0.866 V / 385 | 207 |
| ss_cold | 365 | 314 | 282 | 240 | 226 | 44.2 | 13.6 | 86 | -4 | 278 | 549 | 230 | 0.850 V / 471 | 201 |
| ff_hot_lv | 231 | 213 | 197 | 166 | 156 | 33.6 | 11.3 | 44 | -4 | 180 | 725 | 160 | 0.796 V / 390 | 195 |
| ss_pbcs | 355 | 318 | 288 | 238 | 228 | 42.7 | 13.7 | 80 | -6 | 283 | 565 | 234 | 0.847 V / 393 | 198 |
| ff_pwcs | 187 | 171 | 159 | 139 | 130 | 31.6 | 13.1 | 36 | -4 | 145 | 777 | 134 | 0.855 V / 466 | 214 |

No wrong decision at any overdrive or corner. Even-half thresholds at tap 7 (P / M): tt +85 / -84,
ss +69 / -68, ff +100 / -99, ss_cold +75 / -75, ff_hot_lv +79 / -78, ss_pbcs +67 / -66, ff_pwcs
+102 / -102 mV.

**Holds:** T_loop <= 330 ps at 20 mV at every corner (318 ps at ss and ss_pbcs, 314 ps at
ss_cold: 12..16 ps of margin); retime slack >= 30 ps at every corner (setup >= 549 ps, hold
>= 132 ps). At 10 mV the loop takes 355..365 ps at the slow corners. On the same frozen
netlist the slicer's memory (slicer_char.repeat_test: threshold after forced 1s minus after
forced 0s, P slicer, trims 32, tap 0) is -0.25 mV at tt and at ss (FC-3: <= 1 mV), 04:33 UTC.
**Depends on:** the StrongARM without its output buffers (commit 15dac57). With the buffers of the
working tree of 04:10 the loop is ~80 ps longer (the earlier run below); the balancing
capacitors cost ~20 ps at ss (294 ps at ss and 297 ps at ss_cold without them, 04:09 runs of
the same bench on the same StrongARM).

**Commit ae4728d (04:39) as committed:** this latch with the StrongARM's output buffers back in:
`SIGNOFF_NETLIST=build/st_head/netlist.spice SIGNOFF_DIR=build/st_head/ss python3
benches/slicer_timing.py ss` (the netlist: ctle, specpair, srlatch and strongarm of ae4728d),
04:47 UTC: T_loop 426 / 398 / 377 / 335 ps at 10 / 20 / 40 / 200 mV at ss, retime slack 494 /
331 ps. FC-1 is met only with the buffers out (the table above).

## Earlier runs of 2026-12-20 (for the design notes)

- 03:13..03:17, latch with a device per branch, StrongARM of commit def1699: T_loop at 20 mV
  230 ps tt, 315 ps ss_cold (315 ps at ss in the latch's size comparison).
- 03:20..03:37, the same latch, StrongARM with two-inverter output buffers (FC-3): T_loop at
  20 mV tt 286, ss 394, ff 213, ss_cold 398, ff_hot_lv 260, ss_pbcs 392, ff_pwcs 213 ps; retime
  slack >= 468 / 190 ps. (tt, ss, ff, ss_cold on the StrongARM working copy of 03:18, the rest on
  commit 92a19bf, which differ only in the trim bias.)
- 04:09, shared select devices, no balancing capacitors, StrongARM of commit 15dac57: 294 ps at
  ss, 297 ps at ss_cold.

## Slicer offset bench, 12 mismatch samples at tt (2026-12-20)

Command: `signoff sim signoff/lane.toml slicer_offset --corner tt --samples 12 -j 2 --out
build/signoff/so_tt12`, 04:00..04:10 UTC (benches/slicer_offset.py: per sample one CTLE operating
point and one transient of 113 clk cycles: each slicer's thresholds at codes 32, 63 and 0, the
logic's search with the other slicer parked, the threshold at the final code). Netlist: signoff's,
with circuits/srlatch.spice of 03:51 (shared select devices, before the balancing capacitors) and
circuits/strongarm.spice as the StrongARM work left it at 03:55, without output buffers (each
sample's deck, offset.sp, holds it). Thresholds are read
on the bisection's grid: 0.25 mV steps at codes 32 and final, 0.5 mV at 63 and 0.

| sample | code-32 threshold P / M mV | codes P / M | left after trim P / M mV | trim range mV | wall s |
|---|---|---|---|---|---|
| 1 | +0.25 / -18.59 | 31 / 40 | -2.73 / -1.24 | 60.7 | 94 |
| 2 | +1.24 / -4.21 | 32 / 34 | -0.25 / -0.25 | 63.5 | 99 |
| 3 | -8.18 / -5.20 | 36 / 33 | +2.23 / **-4.71** | 63.5 | 99 |
| 4 | +18.09 / +2.73 | 23 / 31 | +0.25 / +1.24 | 63.5 | 98 |
| 5 | +1.24 / +1.24 | 32 / 32 | -1.24 / -0.25 | *59.8* | 103 |
| 6 | +5.20 / +2.23 | 27 / 32 | -2.73 / -0.25 | 62.7 | 93 |
| 7 | +4.71 / +8.67 | 30 / 28 | +2.23 / -2.73 | *59.3* | 104 |
| 8 | +2.73 / +4.71 | 31 / 28 | +0.25 / -2.73 | 60.3 | 101 |
| 9 | -1.24 / -5.20 | 32 / 33 | -1.24 / -2.73 | 61.5 | 105 |
| 10 | -10.66 / +16.11 | 37 / 24 | -2.23 / -2.73 | *56.8* | 105 |
| 11 | +2.23 / -2.73 | 32 / 32 | -0.25 / -2.73 | 63.5 | 98 |
| 12 | -5.20 / +2.23 | 35 / 28 | +1.24 / -2.73 | 63.5 | 97 |

Rows (signoff's table): offset_after_trim 0.25..4.71 mV, met (row <= 12); trim_range
56.8..63.5 mV, met (row >= 40); offset_spread mean +- 3 sigma 32.1 mV, met (row +-40). Design
targets: offset after trim <= 4 mV missed in sample 3 (M: -5.20 mV at code 32, -4.71 at 33, and
the search found code 34 above zero: a trim step of more than 4.7 mV at 33 -> 34, the trim's DNL,
FC-2); trim range >= 60 mV missed in samples 5, 7 and 10 (56.8 mV the least). No search failed.
Each sample took 93..105 s (two at once on a shared machine), over the 60 CPU s aimed at.

## Slicer offset bench, second run of 12 samples at tt (2026-12-20, 04:35..04:45 UTC)

Command: `signoff sim signoff/lane.toml slicer_offset --corner tt --samples 12 -j 2 --out
build/signoff/so_tt12b`. Netlist: signoff's, with circuits/srlatch.spice as it stands (balancing
capacitors) and circuits/strongarm.spice as the StrongARM work left it at 04:24 (with its
two-inverter output buffers again, and a changed trim).

| sample | code-32 threshold P / M mV | codes P / M | left after trim P / M mV | trim range mV | wall s |
|---|---|---|---|---|---|
| 1 | -1.74 / +17.60 | 32 / 24 | -1.74 / -1.74 | *52.8* | 126 |
| 2 | -0.74 / +8.67 | 32 / 28 | -0.74 / -1.24 | 60.7 | 116 |
| 3 | -6.69 / +10.16 | 35 / 27 | -0.74 / -1.24 | *56.8* | 124 |
| 4 | +18.59 / -1.24 | 22 / 32 | -0.74 / -1.24 | *59.3* | 122 |
| 5 | -2.23 / +6.69 | 33 / 30 | -0.74 / -0.25 | *57.3* | 104 |
| 6 | +7.19 / +1.24 | 27 / 31 | -1.74 / -0.74 | *59.8* | 101 |
| 7 | +6.20 / -4.71 | 30 / 34 | -0.74 / -0.74 | *55.8* | 97 |
| 8 | +5.20 / -2.23 | 30 / 32 | -0.25 / -2.23 | *56.8* | 104 |
| 9 | +0.25 / +0.25 | 31 / 32 | -2.73 / -0.25 | 60.7 | 122 |
| 10 | -12.14 / +7.19 | 38 / 28 | -1.24 / -1.24 | *58.3* | 124 |
| 11 | -0.25 / +4.71 | 32 / 30 | -0.25 / -0.74 | *53.3* | 129 |
| 12 | -4.21 / -11.65 | 34 / 37 | -0.74 / -0.74 | 60.3 | 128 |

Rows: offset_after_trim 0.74..2.73 mV, met (and the 4 mV design target in every sample);
trim_range 52.8..60.7 mV, met (row >= 40), the 60 mV design target missed in 9 of 12 (the
StrongARM's trim of that time); offset_spread mean +- 3 sigma 33.5 mV, met (row +-40). Every
threshold left after the search is at or below zero: the logic keeps the highest code whose
trial gave ones, so the residual lies between minus one step and zero, not within half a step.
97..129 s a sample, two at once.

## Not run

The lane at ss and ss_cold with this pair (the lane bench is another helper's; FC-1's own test);
the timing bench at tap codes other than 7.

# specpair: speculative slicer pair (second cut, drawn)

One half of the half-rate, loop-unrolled one-tap DFE (the architecture, Blocks: strongarm,
srlatch, specpair). Files: circuits/strongarm.spice (this page's slicer), circuits/srlatch.spice
and circuits/specpair.spice (the selecting latch, the pair and its retime flop: the pair's
timing run, docs/runs/slicer-timing.md). Benches: benches/slicer_char.py (thresholds, trim and
tap tables, repeatability, kickback, noise, the model's slicer keys), benches/slicer_tap.py (the
specification's tap rows, a signoff bench), benches/tap_sweep.py (DR-9, `make dr9`),
benches/slicer_timing.py and benches/slicer_offset.py (the pair's timing and mismatch benches).

## Layout (the pair drawn by hand)

The pair is drawn by explicit coordinates, one short KLayout script a cell, on the kit's PCells
(SG13_dev nmos, pmos, rhigh, ptap1, ntap1); `make layout` runs layout/specpair.py in batch mode and
writes build/layout/specpair.gds, never committed. No router, no track packing: every wire is
placed by the script of its cell (the architecture, Layout; the review of the drawn pair, DP-4).

- layout/strongarm.py: the StrongARM's core, mirror-symmetric about its own vertical axis with the
  nets exchanged (x1 <-> x2, inp <-> inn, outn <-> outp). Top to bottom: the tail switch (six
  fingers about a vss contact on the axis); the input pair as a cross-quad (row 1 A|B, row 2 B|A,
  two-finger pieces about their tail contact, the two rows' tails joined straight) with the
  kickback dummies at the row ends as end dummies; the cross-coupled NMOS, each under its PMOS with
  the gates on straight poly from the PMOS to the NMOS (the two fingers joined by a poly bar in the
  gap), the two cross links crossing in Metal1 and Metal2 in that gap; the PMOS row (x resets,
  XMPP, the output resets, the outputs' equaliser on the axis) and the x equaliser under it on the
  same poly. The outputs leave in that gap toward the latch, outn on Metal1 above outp on Metal2,
  outp down to its pin past the x2 reset (not over its diffusion).
- layout/strongarm_trim.py: under the core, the x2 half drawn once and placed mirrored for x1: the
  tap devices in two rows of shared diffusion, the footers centred (XMFA's fingers between XMFY's),
  the 16 trim rows a side (ys | S | s | U | x | U | s | S | ys: each unit and its switch on one
  diffusion, two units to an x contact, rows paired upside down to share a bar), x on a Metal3
  column over each group, then the bits' lines, inverters and the unit bias (rhigh in two 16.5 um
  pieces).
- layout/srlatch.py: the selecting latch, P's side the mirror of M's, the select devices centred;
  its two input inverters a side drawn as one block between the StrongARM's outputs and the latch's
  rows (PMOS under sap's line, NMOS over san's, each gate one poly line contacted on the line of
  its input), pa and na joined on Metal1 beside their rows, the loop nets 2 um apart at the top.
- layout/rtff.py: the retime flop, two rows back to back on one vdd rail, under the latch.
- layout/specpair.py: two instances of the one StrongARM cell (P, and M its mirror image), the
  latch between their outputs, the flop under it; inputs and the loop's nets (selq, selqb, dmux,
  dmuxb) by the top edge, crossing once on other metals; codes (tapt, trims), d and the supplies by
  the bottom; clk and clkb by the left. P takes the tap code on its x2 side and ties its x1 side
  low, M the reverse, at this level. Every port is labelled on metal here.
- layout/draw.py: the primitives these share (a box, a via with its pads, a strip of PCells on one
  diffusion, a gate contact).

![the pair drawn by hand](img/specpair_layout.png)

(The picture: `make layout-png` from the GDS of the drawing committed with it.)

Checks (`signoff run signoff/specpair.toml`, kind analog, with the locked tap row): DRC zero errors
in the kit's deck and LVS matched at every change; area 2,940 um^2 (44.5 x 66.1 um) and 716 fF of
wiring in Magic's extraction of the third drawing (2026-12-21 04:27 UTC; the second drawing 725 fF,
the first: 15,669 um^2, 1,566 fF). Against the second drawing: slicer outputs 6.6 / 6.4 -> 5.35 /
5.20 fF with 1.89 -> 1.01 fF between them, dmux / dmuxb 11.8 / 10.7 -> 9.2 / 7.8 fF, the latch's
worst inner node 3.1 -> 2.65 fF; the pair's DFE loop at 20 mV at ss 423 -> 388 ps (development
runs of `make pair-timing`'s bench, 03:37 and 04:28 UTC; goal 330 ps). The locked tap rows hold on
it (`signoff sim signoff/specpair.toml slicer_tap --corner ss`, 04:34..04:36 UTC: h1(15) 162.63 mV,
steps 10.35..11.44 mV, |h1(0)| 0.32 mV), but the pair's midpoint moved by up to 12.5 mV with the
code (2.7 mV on the second drawing). With the outputs' exits and the input rows' crossovers drawn
for equal coupling (design note "Layout: the third drawing's common offset"): (P + M)/2 at tap 7
+1.12 mV at ss and +1.12 / -0.53 mV (even / odd) at ss_cold (was -7.8 / -6.5), the loop at ss 429
/ 390 / 358 ps at 10 / 20 / 40 mV (`make pair-timing CORNER=ss` on the committed tree, 2026-12-21
07:27..07:29 UTC, and `make cold`, run record "Slow parts at 1.14 V and -20 C"), the tap rows at ss
h1(15) 162.22 mV, steps 10.36..11.40 mV, |h1(0)| 0.31 mV, midpoint within 0.48 mV over the codes
(05:50..05:52 UTC), the bench then driving the pair at the CTLE's DC output; driven where the
pair's instants sit at the lane's common mode, as the architecture's Critical timing asks (the
review of the lane as built, LB-1), h1(15) is 147.75 mV at ss, steps 9.47..10.66 mV, |h1(0)|
0.30 mV (the clean-clone CI run of commit 51b7b78): the specification's 150 missed (pending list);
`make wirecap` 4 of 16 budgets met (DP-3's in both slicers). The
wire per net against
the architecture's budgets is `make wirecap`'s (design note "Layout: the slicer pair drawn by
hand" has the table, and the pending list's wiring_budgets what is not met). The layout fault
(tests/cases/faults/layout_via_missing.patch: the Via3 of M's inp trunk left out) fails LVS.

The netlist the benches simulate: `make extract` runs `signoff extract` (Magic; a build-only
configuration, layout/magic.toml) and layout/merge_fingers.py merges each device's fingers back into
one instance (ngspice's time grows with the instance count) and gives the devices whose source and
drain are one net their own diffusion (design note "Layout: Magic's diffusion on a device with
source and drain on one net"; the pending list's tool row magic_sd_area). Both configurations name
build/extracted/specpair_sim.spice as the pair's extracted netlist; signoff checks it against the
schematic and against Magic's capacitance.

**State** (development runs of 2026-12-20 on this drawing; the README has the CI run's): the loop
closes at ss with no decision wrong or late at 10 / 20 / 40 mV (463 / 419 / 382 ps; ss_cold 497 /
416 / 378 ps), the untrimmed thresholds sit near zero (P +69.5 / M -67.9 mV at tap 7 at ss; trained
trims 32..33 at every corner), the tap reaches 156.3 mV at code 15 at ss with steps 10.0..11.0 mV,
and the lane trains and carries data at tt, ss and ff (0 errors in 156; eye 241.7 mV / 0.952 UI at
ss). Two circuit changes came with the drawing: the output resets at 0.75 um (the cross-coupled
PMOS's finger, to share its diffusion) and the retime flop without its second clock inverter (its
other phase is ck itself: design note "Layout: the retime flop too slow at ss"); the latch and the
flop are back at their first sizes. The sections below keep the schematic pair's figures where
they say so.

## Ports (the project's contracts page)

- strongarm: inp inn clk trim5..trim0 ta15..ta1 tb15..tb1 outp outn vdd vss. Reset (outputs
  high) while clk is low; inp above inn by more than the threshold: outn falls (a 1).
- specpair: inp inn clk clkb selq selqb tapt15..tapt1 trimp5..trimp0 trimm5..trimm0 d dmux dmuxb
  vdd vss. P's ta lines and M's tb lines are the thermometer code; the other side is tied low.

## How the StrongARM works

- Core: NMOS input pair 6u/0.13u on an 8u clocked tail; cross-coupled 2u NMOS (sources on the
  integration nodes x1/x2) and 1.5u PMOS; reset PMOS 0.8u on the core outputs and 2u on the x
  nodes; PMOS equalisers in reset between x1 and x2 (1.5u) and between the core outputs (0.5u).
- Kickback neutralisation (FC-5): each input also sees the other side's x node through a 3u dummy
  (source and drain on that node), so only the x nodes' common swing reaches the inputs.
- Outputs: straight to the selecting latch, which balances its input load against the decision
  it holds (FC-3, its file). Two inverters a side between the core and the latch, which this work
  had first, are gone: they cost ~80 ps of DFE loop at ss (see Timing); the tables below marked
  "buffered" were taken with them.
- Offset trim (FC-2): 64 mirror units (0.15u/0.3u, gate on vb) with drains straight on x1/x2,
  switched at the source, one 0.15u switch per unit: bit b is 2^b units on x2 (switches on the
  bit) and 2^b on x1 (switches on its complement), one more unit always on x1; 64 units conduct at
  every code, x2 carries code units and x1 64 - code. The unit bias sums a long replica of the
  input device (0.15u/0.6u, gate on vdd, mirrored by a 1.2u:0.73u PMOS pair) and rhigh
  (0.5u x 33u) into a diode of 6 units (the design note on the trim).
- Tap (FC-4): 15 thermometer devices a side on their own clocked footer, 0.15u wide, lengths
  shaped against the threshold law (0.45u for device 1 down to 0.24u for device 15).
- Devices: 93 a StrongARM (81 in its body, 12 in the trim bits' inverters), 238 in the pair with
  the latch (28) and the retime flop (24). Each bit group of the trim is one instance with m = 2^b.

## How the thresholds are measured (FC-3)

As calibration uses the slicer: decisions counted at fixed input levels, the threshold their 50 %
point. Each search (one slicer through selq, one set of codes, codes stepped by PWL while the
slicer resets) first locates the threshold with a few bisection cycles, started from the previous
search's point plus the expected step, then counts one decision at each of a fixed staircase of
levels 0.25 mV apart about that point (6 levels for the trim scans, 8 for the tap table); the
threshold is the count's 50 % point (good to 0.125 mV). A staircase that is all 0 or all 1 is an
error; one whose decisions are not a clean step is reported (a decision that does not repeat).
The pair is driven at the CTLE's output common mode through its output resistance at the corner
(operating_point on circuits/ctle.spice: tt 0.853 V / 429 ohm, ss 0.834 V / 477 ohm, ff 0.866 V /
385 ohm, ss_cold 0.849 V / 471 ohm per side), with 20 fF of wire on sp and sn and 10 fF on dmux,
dmuxb and d; clocks 1 GHz, 40 ps edges.

The characterisation and the slicer tap bench read a threshold in fewer cycles
(benches/slicer_soft.py, design note "Characterisation: soft readings of the slicer"): two cycles
at -3 and +3 mV about a guess (-6 and +6 mV since the pair is drawn: design note
"Characterisation: the soft readings on the drawn pair"); where their decisions differ, the
threshold splits the window in the ratio of the two overdrives, each C exp(-t / tau) by the instant
t at which |outp - outn| reaches vdd/2, with tau from a calibration point each run (43 / 67 / 28 /
95 ps at tt / ss / ff / ss_cold on the schematic; 84 ps at tt, 56 ps at ff on the drawn pair). Against the counted search at nine points: within 0.28 mV at tt, 0.63 mV at ss
(where the counted staircase reads high), and complete at ss_cold where the counted search stops.
Calibration's binary search (the offset bench) and the FC-2 and FC-3 scans stay counted.

## Offset trim (FC-2)

This circuit, the short run (`python3 benches/slicer_char.py --reach CORNER`: codes 0, 32, 63,
each decision after a forced 0), 2026-12-20 05:11..05:14 UTC:

| corner | code 0 | code 32 | code 63 | reach lo / hi | LSB (end to end) |
|---|---|---|---|---|---|
| tt | -66.24 | +0.50 | +63.50 | 66.7 / 63.0 | 2.059 |
| ss | -62.26 | +0.75 | +60.01 | 63.0 / **59.3** | 1.941 |

Buffered (the circuit with the two output inverters; the trim and core otherwise as now). All 64 codes of the P slicer in one transient per corner (`trim_table`; the other slicer at 32,
tap 0). LSB = (thr(63) - thr(0)) / 63; DNL = largest |step / LSB - 1|; reach from code 32;
w0..w5 = least-squares per-bit weights. Runs of 2026-12-20 (UTC): the bench function
`trim_table(corner, slicers="P")` called from a development wrapper (not kept; the CLI
`python3 benches/slicer_char.py --trim CORNER` runs the same function for both slicers). The tt
scan ran at 03:44 with 4 counted levels and no settling cycles after a code change, on a circuit
that differs from this one only in tap device 3 (0.41u, off at tap code 0); ss at 04:10 and ff
at 04:30 ran with 6 levels and two settling cycles, on this circuit.

| corner | LSB mV | DNL LSB | monotonic | code 0 | code 32 | code 63 | reach lo / hi | w0..w5 mV | ragged | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.034 | 0.27 | yes | -65.74 | +0.44 | +62.42 | 66.2 / 62.0 | 2.08 4.13 8.17 16.32 32.56 64.86 | 0 | 405 |
| ss | 1.916 | 0.23 | yes | -61.76 | +0.44 | +58.93 | 62.2 / **58.5** | 1.94 3.85 7.72 15.39 30.63 61.03 | 0 | 491 |
| ff | **2.200** | 0.24 | yes | -71.22 | +0.44 | +67.39 | 71.7 / 66.9 | 2.22 4.50 8.86 17.66 35.25 70.32 | 11 of 64 | 634 |
| ss_cold | 1.810 (end to end) | - | - | -57.78 | +0.75 | +56.28 | **58.5 / 55.5** | - | scan stopped | 62 (short run) |

Buffered, ss_cold: the full scan stopped at code 12 (a staircase all 0; the design note on the scans at
ss_cold and ff); the row gives the short run (`python3 benches/slicer_char.py --reach ss_cold`,
04:57 UTC: codes 0, 32, 63 only, each decision after a forced 0, no DNL). Crossed corners, the
same short run, buffered (04:59..05:05 UTC):

| corner | code 0 | code 32 | code 63 | reach lo / hi | LSB (end to end) |
|---|---|---|---|---|---|
| ff_hot_lv | -72.46 | +0.50 | +67.48 | 73.0 / 67.0 | 2.221 |
| ss_pbcs | -68.23 | +0.75 | +64.99 | 69.0 / 64.2 | 2.115 |
| ff_pwcs | -70.22 | +0.25 | +66.23 | 70.5 / 66.0 | 2.166 |

**Holds (buffered scans):** binary weights (each bit 1.98..2.02x the one below), monotonic, DNL
<= 0.27 LSB at tt, ss and ff. **Not met:** LSB <= 2 mV together with >= +-60 mV: this circuit's
LSB is 2.06 mV at tt (2.20 at ff, buffered), and the reach is 59.3 mV at ss (code 63) and 55.5 at
ss_cold (buffered). The full scans were not repeated on this circuit. The unit current tracks the
pair's gm to 0.87..1.08 of tt across the corners; the window asks 0.97..1.0 (the design note on the
trim). The M slicer's full scan was not run on this circuit (the same subcircuit; trim_bits gives
its weights for the model).

## Tap (FC-4, DR-9, the specification's tap rows)

In the clean-clone CI run of commit 1f11b3b (thresholds from decision times, 139 cycles):
tap_max_mv 164.46, tap_step_max_mv 11.408, tap_step_min_mv 10.689, tap_zero_abs_mv 0.001; the
circuit fault 1 run of the same CI 15.056 mV (caught). The counted search before it:

`signoff sim signoff/lane.toml slicer_tap --corner ss`, 2026-12-20 05:20..05:27 UTC, this circuit
and bench (391 s, 454 cycles; CTLE 0.834 V / 477 ohm): tap_max_mv 164.48, tap_step_max_mv
11.361, tap_step_min_mv 10.614, tap_zero_abs_mv 0.001, tap_offset_max_mv 0.748: rows tap_reach,
tap_step, tap_monotonic and tap_zero met on the schematic. (05:10 with the tap searches' reach
of +-7.75 mV: 164.40, 11.361, 10.614, 0.001, 0.785; buffered, 04:10: 164.81, 11.485, 10.614,
0.001, 0.498.)

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| h1 mV | 0.00 | 11.36 | 22.35 | 33.34 | 44.07 | 54.86 | 65.47 | 76.46 | 87.20 | 98.31 | 109.17 | 120.28 | 131.40 | 142.26 | 153.62 | 164.48 |

Circuit fault 1 (tests/cases/faults/tap_unit_double.patch applied to a copy in /tmp, the same
signoff command at ss, 05:20..05:27 UTC): h1 = 0.00 11.36 22.22 33.34 43.95 54.81 65.50 76.36
91.46 102.19 112.93 123.80 134.66 145.40 156.51 167.12 mV, tap_step_max_mv 15.093: row tap_step
missed, exit 1 (caught). (At 05:14 the bench's tap searches reached only +-7.75 mV about the
expected step and the faulty step ended the run with an error, exit 1 with no figure; the
searches now reach +-15.75 mV.)

DR-9 (`make dr9`, run record "DR-9 check: the tap with +-40 mV of pair offset trimmed out",
2026-12-20 22:07..22:10 UTC, on the pair drawn by hand; thresholds from decision times): with
+40 / -40 mV of pair offset trimmed out (trims 54 / 12) h1(15) = 162.66 / 162.94 mV, steps
10.42..11.58 mV: the rows hold and DR-9's 160 mV reach too, its 10.7..11.5 mV window is missed at
both ends (pending list, dr9_step_window). On the third drawing (`make dr9`, 2026-12-21
07:05..07:09 UTC): trims 53 / 11, h1(15) 162.99 / 163.34 mV, steps 10.43..11.69 mV. The tap row of the pair's own configuration read 156.79 mV at code 15 in the CI run of commit
bff46e4 because its netlist has no CTLE and the bench then drove the pair at the CTLE's design
values (0.85 V through 500 ohm) instead of its operating point at ss (0.834 V through 477 ohm, as
the lane's rows and the characterisation drive it: 161.86 mV); the bench now takes the CTLE's
operating point from its schematic (design note "Characterisation: two instruments read the tap 3 %
apart at ss").
The buffered fault run (04:17..04:24 UTC) gave tap_step_max_mv 15.095 (caught).

## Decisions that repeat (FC-3)

`python3 benches/slicer_char.py --repeat CORNER` (threshold after a forced 1 minus after a forced
0, P slicer, codes 32, tap 0; 7 counted levels 0.25 mV apart, so the figure is good to 0.25 mV),
2026-12-20. FC-3 asks <= 1 mV at tt, ss and ff.
- This circuit: -0.25 mV at tt (05:11 UTC); -0.25 mV at ss (05:07, the same netlist built from
  the buffered file by a development deck); the tap table at ss below has no ragged staircase.
- Buffered: 0.00 mV at tt (05:02), ss (04:55) and ff (04:29), -0.25 mV at ss_cold (04:56); 0.00
  mV at tap code 8 at ss (a development call on the tap lengths of that time).
- No buffers with the latch before its load balance: +1.74 mV at tt and ss (the design note on
  the slicer's memory).

## Kickback (FC-5) and noise

`python3 benches/slicer_char.py --kick CORNER` (input +-30 mV alternating; instants = clk crossing +
the aperture measured in the same call), 2026-12-20, buffered (not repeated on this circuit):

| corner | aperture ps | left at the next instant (towards the decision) | lost at the own instant | CM drop at an instant |
|---|---|---|---|---|
| tt | 38.8 | +0.08 mV | 1.8 % | 5.2 mV |
| ss | 49.6 | +0.17 mV | 1.0 % | 6.2 mV |
| ff | 31.9 | -0.02 mV | 2.6 % | -1.3 mV (a rise) |

In the lane each pair's evaluation pulls sp/sn down at its instant while the other pair's reset
takes back about half: the CM at the instants sits 24..31 mV below the front end's. The
characterisation's slicer tables (the model's, not the signoff benches above) are therefore driven
where their own instants sit at the pair's CM in the lane (design note "Characterisation: the
slicer tables sat at a common mode the lane does not present"): at ss 0.8733 V, instants at 0.8112 V
against the lane's 0.8067 V.

The common mode moves by tens of mV within ~100 ps of the clk edge (at tt: -57 mV 10 ps after
the crossing, -64 mV at 30 ps, back to -3 mV at 130 ps), so its value at the instant depends on
the aperture to a few ps; the model takes it as measured at its corner. Without the dummies (tt, development deck, earlier
circuit): 19.3 % lost at the own instant and +3.6 mV left at the next.

Noise (`python3 benches/slicer_char.py --noise tt`, 04:49..05:02 UTC, seed 7, buffered): the input pair's
thermal noise (2 x 4kT / gm, gm = 3.83 mS at the start of evaluation) as a seeded trrandom
source at the input (0.93 mV rms per 5 ps sample), decisions counted 6 times at each of 16 fixed
levels; the probit fit gives 0.29 mV rms input-referred at tt. Other noise sources of the slicer
(the latch pair, the trim units) are not in this figure. Not run at other corners.

## Timing

On the third drawing by hand, the characterisation's timing run of the clean-clone CI run of
commit 6f51f8d (both pairs wired as in the lane, tap 7, trims 32): T_loop at 10 / 20 / 40 mV 300 /
276 / 256 ps at tt, 429 / 390 / 357 ps at ss, 219 / 204 / 191 ps at ff; ss_cold 446 / 392 / 354 ps
(`make cold`, development run, 2026-12-21 07:05..07:24 UTC); no decision
wrong or late at any of these; aperture 48.7 / 57.7 / 40.0 ps; pin C 23.3 / 24.8 / 22.5 fF; retime
slack in the lane >= 529 ps setup and >= 170 ps hold. The loop seen in the lane on trained codes:
237 / 328 / 178 ps. The architecture's goal of 330 ps at 20 mV at ss is not met by the pair's own
run (where the time goes: design notes "Layout: the slicer pair drawn by hand" and "Layout: the
third drawing's common offset"). The second drawing gave 474 / 423 / 384 ps at ss (CI run of
commit bff46e4). The schematic's figures of the earlier sections (286 ps at tt, 394 at ss with the
former output buffers; 318 ps at ss without them) are the run records'.

## Open issues

The pending list has each with its figures: the loop's 330 ps goal at ss (390 ps on the pair's
own run); the wiring budgets (4 of 16 met: x nodes, outputs, latch nodes, dmux, inputs and clk
missed) and the pin C (24.8 fF against 20); the trim's DNL over mismatch (0.35..2.93 LSB against
0.5; nominal 0.32) and the tap's largest step over mismatch (12.20 mV in one sample of 12 against
12), the model's trim weights against the 64-code scan (1.68 LSB against 0.25); the trim's LSB and reach together (reach 54.9..62.9 mV from code 32 at the
lane's CM against 60); the characterisation's CPU (352..377 s a corner against 200 in the clean-clone CI run of commit
db11fa2).

# specpair: speculative slicer pair (third cut: trim and tap through an auxiliary pair)

One half of the half-rate, loop-unrolled one-tap DFE (the architecture, Blocks: strongarm,
srlatch, specpair). Files: circuits/strongarm.spice (this page's slicer), circuits/srlatch.spice
and circuits/specpair.spice (the selecting latch, the pair and its retime flop: the pair's
timing run, docs/runs/slicer-timing.md). Benches: benches/slicer_char.py (thresholds, trim and
tap tables, repeatability, kickback, noise, the model's slicer keys), benches/slicer_tap.py (the
specification's tap rows, a signoff bench), benches/tap_sweep.py (DR-9, `make dr9`),
benches/slicer_timing.py and benches/slicer_offset.py (the pair's timing and mismatch benches).

## Third cut: trim and tap off the regenerating nodes (LB-4, LB-1)

The second cut hung a 6-bit trim of 64 switched 0.15 um current units and a 15-device tap straight
on the StrongARM's integration nodes x1/x2. Larger units loaded the DFE loop, small ones did not
match (trim DNL up to 2.93 LSB over mismatch), and full-supply gates did not track the input pair's
gm over temperature (tap steps 17.47 mV at ff_pwcs). The design is changed (the review of the lane
as built, LB-4; the architecture, Blocks: strongarm):

- **Auxiliary pair** (circuits/strongarm.spice): XMAR on x2 (gate vr) and XMAL on x1 (gate vl),
  3.3u/0.13u, 0.55 of the input device, on their own clocked footer XMFA (half the tail switch).
  vr above vl raises the threshold. x1 and x2 carry these two drains alone of the trim and tap.
  The strongarm's ports are now inp inn clk vr vl outp outn vdd vss.
- **DAC per slicer** (circuits/slicer_dac.spice, slicer_dac): NMOS current units on one gate nb,
  each behind a switch pair that steers it to vr or vl; rppd loads from vdd (~4 kohm); the total
  current, and so the common mode, does not depend on any code. Trim: offset binary, bit b = 2^b
  units (0.3u x 5.4u) to vl when set, to vr when clear, one extra unit always on vr: vr - vl =
  2 R I (code - 32). Tap: 15 units (0.3u, m=3, lengths shaped 2.55..1.76 um against the threshold
  law), each to tu when its thermometer line is set and to td when clear, and one fixed unit of
  their sum on tu; the pair wires tu/td to vl/vr in P and to vr/vl in M, so h1(0) = 0 by
  construction and the two DACs are one cell. Decoupling of ~13 fF on vr and vl (0.1 ns with the
  loads: a code settles within the reset).
- **Bias and common-mode loop, one per pair** (slicer_bias): a Vgs-over-R reference (XB1's Vgs
  across the rppd XRB, ~14 uA) copied into the units' master diode, so the DAC's scale is
  Vgs1 R / Rb: the resistors cancel and Vgs1 holds 0.40..0.45 V over the corners where vdd moves
  10.5 %. A five-device OTA holds the DACs' common mode (vr and vl sensed through rppd) at the
  inputs' (inp and inn through rhigh into vic, no DC load) by the common-mode units' gate ncm: the
  aux pair's gain is a ratio of overdrives and followed vdd by 19 % from ss to ff without it
  (design note "Slicer: the aux pair's gain moved 19 % between ss and ff with the DAC's common
  mode").
- **specpair**: ports unchanged (trimp/trimm 6 bits, tapt15..1), so rx_core, the model and the
  lane deck need no change; 15 shared inverters give the tap code's complements (sa_tapinv, NMOS
  0.6 / PMOS 1.2 um, four times the minimum: each drives a line of 32..48 fF of wire across both
  DACs on the fourth drawing; design note "Layout: the tap code's lines and the tap bench's dwell").

Devices (instances, m counted once): 18 a StrongARM (the core's 15 and the aux pair's 3), 87 a
DAC (12 of them the trim bits' inverters), 18 in the bias and loop, 30 in the tap inverters, 308 in
the pair with the latch (28) and the retime flop (22) (second cut: 238).

### Figures of the third cut (schematic pair)

Development runs on the schematic pair (the cells' netlist with the pair's schematic in
$SIGNOFF_NETLIST, one ngspice thread each), 2026-12-21. "Lane CM": the slicer tables' own drive
(characterise.table_drive: one pair driven so that its instants sit at the CM both pairs leave at
their instants in the pair's timing run), build/dev/lanecm.py (development script, not committed);
"CTLE CM": the front end's DC output, as benches/slicer_tap.py on this branch drives it.

Commits: 79d52ca (sizes before the tap's last lengths), b4d603c (this cut's sizes). Times UTC.

| figure | corner | reading | goal | run |
|---|---|---|---|---|
| DFE loop at 10 / 20 / 40 mV | ss | 327.1 / 287.3 / 255.8 ps, no wrong or late decision | 20 mV <= 330 ps | `benches/slicer_timing.py ss`, b4d603c, 13:12..13:17 (second cut's schematic: 318 ps) |
| DFE loop at 10 / 20 / 40 mV | ss_cold | 348.2 / 290.7 / 252.0 ps, no wrong or late decision | 20 mV <= 330 ps | `benches/slicer_timing.py ss_cold`, b4d603c, 13:17..13:22 |
| DFE loop at 20 mV | tt / ff | 204.8 / 151.9 ps | | `benches/slicer_timing.py tt` (79d52ca, 12:54..12:58) / `ff` (b4d603c, 13:31..13:35) |
| input C of one pair (single-ended ramp) | ss / ss_cold / tt | 17.06 / 19.79 / 17.94 fF | <= 20 fF | the same timing runs |
| h1(7), both pairs as in the lane | ss / ss_cold / tt / ff | 79.11 / 75.38 / 78.37 / 82.10 mV | | the same timing runs (tt on 79d52ca) |
| tap at the lane's CM: h1(15), steps | ss | 162.21 mV, 10.66..10.82 mV (h1(0) 1.08 mV) | >= 160, 10.7..11.5 | `lanecm.py ss 0.79 39.5 tap 0.9239`, b4d603c less its last 0.8 % on the tap, 13:10..13:12 |
| tap at the lane's CM: h1(15), steps | ss | **162.54 mV, 10.64..10.85 mV** (h1(0) 1.12 mV): the last two steps 0.06 mV under 10.7 | >= 160, 10.7..11.5 | `benches/dev/slicer_lanecm.py ss 0.79 39.8 tap 0.9239`, b4d603c, 13:59..14:02 |
| tap at the lane's CM: h1(15), steps | tt | 172.19 mV, 10.99..11.67 mV | steps <= 12 | `lanecm.py tt 0.81 30.9 tap 0.9630`, b4d603c, 13:22..13:24 |
| tap at the lane's CM: h1(15), steps | ff | 168.91 mV, 10.82..11.69 mV | steps <= 12 | `lanecm.py ff 0.83 27.3 tap`, b4d603c, 13:37..13:40 |
| tap at the lane's CM: h1(15), steps | ss_cold | 149.75 mV, 9.06..10.00 mV (h1(0) 3.56 mV) | recorded | `lanecm.py ss_cold 0.82 40.8 tap`, b4d603c, 13:46..13:50 |
| tap at the CTLE's CM (this branch's slicer_tap bench) | ss | 195.39 mV, 12.63..13.25 mV, h1(0) 1.43 mV: **tap_step row missed on this bench** | rows: >= 150, <= 12 | `signoff sim signoff/lane.toml slicer_tap --corner ss --schematic`, b4d603c, 13:31..13:33, exit 1 |
| tap at the CTLE's CM, crossed corners | ff_pwcs / ff_hot_lv / ss_pbcs | ff_pwcs 218.73 mV, 13.98..16.39 mV; ff_hot_lv 198.61 mV, 12.78..14.14 mV; ss_pbcs 184.27 mV, 11.93..12.55 mV (second cut at this bench, largest step: ff_pwcs 18.51 and ff_hot_lv 13.38 mV on the schematic, ss_pbcs 10.99 mV on its third drawing) | <= 12 (at the lane's CM, where the ss table reads 0.83 of this bench's, about 13.6 / 11.7 / 10.4 mV: estimated, not run) | `SIGNOFF_CORNER=C python3 benches/slicer_tap.py` ($SIGNOFF_NETLIST the schematic cells), b4d603c, 13:47..13:55 |
| trim at the lane's CM: LSB, reach up / down from code 32 | ss | P 1.938 mV, 59.75 / 62.33 mV; M 1.937 mV, 60.26 / 61.76 mV | LSB <= 2, reach >= 60 | `lanecm.py ss 0.79 39.8 reach 0.9239`, b4d603c, 13:27..13:31 |
| trim at the lane's CM | tt | P 2.051 mV, 63.24 / 65.99 mV; M 2.051 mV, 63.74 / 65.49 mV | LSB <= 2 (missed), reach >= 60 | `lanecm.py tt 0.81 30.9 reach 0.9630`, b4d603c, 13:24..13:27 |
| trim at the lane's CM: LSB, reach | ff / ss_cold | ff: P and M 1.996 mV, up 61.50 / 62.00, down 64.25 / 63.75 mV; ss_cold: P and M 1.917 mV, up 59.01 / 59.76, down 61.76 / 61.01 mV | LSB <= 2, reach >= 60 | `lanecm.py ff 0.83 27.3 reach` (13:44..13:48), `lanecm.py ss_cold 0.82 40.8 reach` (13:40..13:44), b4d603c |
| trim, 64-code scan at the lane's CM | ss | not read: the scan stopped at its first code with an error (design note "Slicer: the 64-code trim scan at the lane's CM stopped at its first code") | DNL < 0.5 LSB | `lanecm.py ss 0.79 39.8 trim 0.9239`, b4d603c, 13:48..14:00, exit 1 |
| trim, 64-code scan, nominal devices, CTLE's CM | tt | LSB 2.550 / 2.551 mV (P / M), DNL 0.055 / 0.057 LSB | DNL < 0.5 | `benches/mismatch_sweep.py --corner ss --jobs 2` (its nominal scan), 79d52ca, 13:02..13:37 |
| trim DNL over the 12 mismatch samples (six bit transitions, CTLE's CM) | ss | 0.10..1.04 LSB, >= 0.5 in 13 of 24 slicers, the MSB step 0.66..2.04 LSB | < 0.5 in every sample: **missed** | the same run |
| tap steps over the 12 samples (CTLE's CM) | ss | 11.93..14.26 mV | <= 12 in every sample: missed at this CM (the nominal table reads 12.6..13.3 mV here) | the same run |
| untrimmed offset (code 32) over the 12 samples | ss | -20.95..+19.95 mV, mean +2.5 mV (P +1.0, M +3.9) | mean within +-5 mV | the same run |
| model's per-bit weights against the scan | tt | 0.45 / 0.68 LSB (P at code 31 / M at code 62); least-squares fit 0.18 LSB | within 0.25 LSB: missed | the same run |
| circuit fault tap_unit_double (patch on a copy), tap at the lane's CM | ss | h1(0) -5.08 mV, step 7 -> 8 21.29 mV, the others 10.20..11.04 mV | tap_step row to fail | `benches/dev/slicer_lanecm.py ss 0.79 39.8 tap 0.9239` in a patched copy, b4d603c, 14:02..14:05 |
| circuit fault trim_msb_dead (patch on a copy), P's trim reach at the lane's CM | ss | code 0 read; code 32 below -32.5 mV (the search, made for a live MSB, ends in an error there: code 32 acts as code 0, about -61 mV) | calibration to fail | `benches/dev/slicer_lanecm.py ss 0.79 39.8 reach 0.9239` in a patched copy, b4d603c, 14:02..14:08, exit 2 |
| decisions repeat (threshold after forced 1s less after forced 0s) | ss | -0.50 mV | within 1 mV | `lanecm.py ss 0.79 39.8 repeat 0.9239`, b4d603c, 13:30..13:31 |
| offset rows, 12 mismatch samples (CTLE's CM) | ss | after trim 0.74..2.23 mV (met), trim range 61.27..61.74 mV (met), **untrimmed offset mean +- 3 sigma -36.5..+46.4 mV: offset_spread row missed** (sigma 13.8 mV; design note "Slicer: the untrimmed offset's spread over mismatch grew past the row") | after trim <= 12, range >= 40, spread within +-40 | `signoff sim signoff/lane.toml slicer_offset --corner ss --schematic`, b4d603c, 13:33..14:02, exit 1 |
| offset rows, 12 mismatch samples at the lane's CM (branch `cmfast` merged) | tt | after trim 0.25..2.23 mV (met), trim range 60.75..61.74 mV (met), **untrimmed offset -37.3..+46.4 mV at 3 sigma (mean +4.5, sigma 14.0): offset_spread missed at tt too**; each slicer alone P -32.9..+34.3, M -27.2..+35.3 mV (sigma 11.2 / 10.4): the row takes each sample's larger of the two | spread within +-40 | `signoff sim signoff/lane.toml slicer_offset --corner tt -j 2 --schematic`, 0cfa9b6, 15:22..15:44, exit 1 (design note "Slicer: the untrimmed offset's spread over mismatch grew past the row": the split by device group at ss) |
| characterisation CPU | tt | 569 CPU s (pair's timing 203, slicer tables 262), no key missing: **missed** | <= 200 CPU s (second cut 352..377) | `benches/characterise.py --corner tt`, b4d603c, 13:37..13:47, exit 0 |
| static current of the two DACs, bias and loop of one pair | tt / ss / ff | 391 / 322 / 462 uA (DC, inputs' CM at 0.95 / 0.924 / 0.96 V) | | DC deck of two slicer_dac and one slicer_bias (development, 12:58: the sizes of 79d52ca but the tap units' last two reshapings, a few % of their current) |

"lanecm.py" is build/dev/lanecm.py, the development script whose calls benches/dev/slicer_lanecm.py
makes (committed after those runs; the committed form made the final row at ss). The dp6 sweep ran on
79d52ca's cells: the tap's unit lengths changed by up to 3 % after it (b4d603c), the trim not.

Energy: the lane was not run on this cut. The DACs' static current is about 0.39 mA a pair at tt,
0.78 mA for the lane's two pairs: 0.94 mW, 0.47 pJ/bit at 2 Gb/s, against the second cut's 2.23 pJ/bit
for the whole lane (its trim and tap units drew current only while the slicer evaluated); an
estimate from the DC current above, not a lane figure.

What reads differently by bench. The aux pair's gain follows its overdrive against the input
pair's at the sampling instant. The common-mode loop puts vr and vl at the inputs' mean; in the lane
the mean is the CTLE's DC output and the instants sit 25..45 mV below it (both pairs' kicks). A lone
pair driven at the CTLE's CM (this branch's slicer_tap and slicer_offset benches, the dp6 sweep)
samples 110 mV below its mean, so the aux pair reads about 20 % stronger there: the tap's steps
12.6..13.3 mV at ss against 10.7..10.8 mV at the lane's CM. The slicer tables' drive (instants at
the lane's CM) reads h1(7) within 3 % of the pair's timing run with both pairs as in the lane
(ss: 77.1 against 79.1 mV). The design is sized for the lane's CM (LB-1); the tap rows hold there
and miss on this branch's slicer_tap bench until that bench drives the pair at the lane's CM.


Design failures met on the way, each with its note: the trim MSB's units in triode behind one
switch (design note "Slicer DAC: the trim MSB's units in triode behind one minimum switch"), the
aux pair's gain following vdd (above), a code not settled when the bench's search began ("Slicer
DAC: a code that had not settled when the bench's search began"), a scale that moved with the
corner ("Slicer DAC: a scale that moved with the corner through unit widths, a leak and a mirror"),
a one-pair bench that drives the DACs' common mode to its ceiling ("Slicer: a one-pair bench at
the lane's instants drives the DAC's common mode to its ceiling"); and, not mended, the trim's MSB
over mismatch ("Slicer DAC: the trim's MSB step over mismatch"), the untrimmed offset's spread
("Slicer: the untrimmed offset's spread over mismatch grew past the row"), the characterisation's
CPU ("Characterisation: the third cut costs more CPU, not less") and the trim scan at the lane's CM
("Slicer: the 64-code trim scan at the lane's CM stopped at its first code").

The sections below, from "Layout" on, describe the second cut (trim units and tap devices on x) as
drawn, and their figures are that circuit's; the drawing of the third cut is the layout's work.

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
(05:50..05:52 UTC); `make wirecap` 4 of 16 budgets met (DP-3's in both slicers). The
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

- strongarm: inp inn clk vr vl outp outn vdd vss (third cut). Reset (outputs high) while clk is
  low; inp above inn by more than the threshold: outn falls (a 1).
- slicer_dac: trim5..trim0 ta15..ta1 tab15..tab1 nb ncm vcs vr vl tu td vdd vss; slicer_bias: nb
  ncm vcs inp inn vdd vss.
- specpair: inp inn clk clkb selq selqb tapt15..tapt1 trimp5..trimp0 trimm5..trimm0 d dmux dmuxb
  vdd vss (unchanged).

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

Third cut (schematic; the drawing is the layout's work), from the figures above:
- trim DNL over the 12 mismatch samples: 0.10..1.04 LSB, 13 of 24 slicers at 0.5 or more, all at
  the MSB step (0.66..2.04 LSB), with nominal devices 0.055 LSB. The kit draws one width error
  (4 nm) for an instance whatever its m, so bit 5's 32 units (one instance, 0.3 um wide) move
  together by 1.3 %: 0.43 LSB at the MSB from that alone. Wider units (area) or the MSB's units as
  instances of their own (as drawn) are the mends, not made;
- the trim's LSB and reach together: 1.94 mV and 59.8..62.3 mV at ss, 1.92 mV and 59.0..61.8 mV at
  ss_cold, 2.05 mV at tt: the DAC's scale and the aux pair's gain together move about 7 % over the
  corners against the 3 % the window allows;
- the model's per-bit trim weights against the scan: 0.45 / 0.68 LSB (goal 0.25; second cut 1.68):
  the bits now add (nominal DNL 0.055 LSB), what is left is the threshold law's curvature, which
  weights read from code 0 do not see;
- the specification's offset_spread row at ss on the schematic: -36.5..+46.4 mV against +-40 (its
  sources not yet separated; design note "Slicer: the untrimmed offset's spread over mismatch grew
  past the row");
- the characterisation's CPU: 569 s at tt against 200 (second cut 352..377);
- the 64-code trim scan at the lane's CM stopped at its first code (design note "Slicer: the
  64-code trim scan at the lane's CM stopped at its first code"), so the nominal DNL there is not
  read (at the CTLE's CM, tt: 0.055 LSB);
- the tap's steps at the crossed corners are read only at the CTLE's CM (ff_pwcs up to 16.39 mV);
- the tap and the trim read 20 % higher on a lone pair driven at the CTLE's CM than at the lane's
  (this branch's slicer_tap bench misses its step row there, 13.25 mV); the lane's CM is the
  design's (LB-1).

Second cut, as the pending list had them: the loop's 330 ps goal at ss (390 ps on the pair's
own run); the wiring budgets (4 of 16 met: x nodes, outputs, latch nodes, dmux, inputs and clk
missed) and the pin C (24.8 fF against 20); the trim's DNL over mismatch (0.35..2.93 LSB against
0.5; nominal 0.32) and the tap's largest step over mismatch (12.20 mV in one sample of 12 against
12), the model's trim weights against the 64-code scan (1.68 LSB against 0.25); the trim's LSB and reach together (reach 54.9..62.9 mV from code 32 at the
lane's CM against 60); the characterisation's CPU (352..377 s a corner against 200 in the clean-clone CI run of commit
db11fa2).

## Layout: the fourth drawing (the auxiliary pair and the DACs)

This section supersedes "Layout (the pair drawn by hand)" above, which describes the third
drawing's trim and tap array (layout/strongarm_trim.py, now gone). Same rules: one short KLayout
script a cell, explicit coordinates, the kit's PCells (nmos, pmos, rppd, rhigh, ptap1, ntap1), no
router; sizes read from the schematic (circuits/strongarm.spice, circuits/slicer_dac.spice), so a
SIZES commit on the circuits is drawn by `make layout` with no change to the scripts, as long as the
counts it draws stay as they are.

- layout/strongarm.py: the core as in the third drawing; under its x equaliser the auxiliary pair
  and its footer in one row, mirror-symmetric about the cell's axis (x1 | vl | ya | clk | vss | clk
  | ya | vr | x2, the footer's fingers next to the axis, the pair's outside, 0.24 um apart where
  their widths differ). The footer's gates meet in a poly bar on the axis that runs on into the x
  equaliser's gate and the core's clock stack; the drains reach the x trunks on short Metal2 straps;
  vl and vr leave the cell's bottom edge on Metal3 at -+2.75 um. The footer's three fingers of the
  schematic are drawn as four of the same total width (the axis's symmetry; LVS merges them).
  Supply rails on Metal4 at the cell's outer edge.
- layout/slicer_dac.py: one DAC cell placed under each StrongARM (M's mirrored), 3.3 um further out
  than its StrongARM. Top to bottom: the trim switch band (seven switch pairs, each its bit's
  inverter above it, the trim lines leaving on Metal5 to the bottom edge); a jog channel (Metal3);
  the trim units in one array of rows of two units on one diffusion, their gates one poly sheet
  (nb), bits 5..2 in mirror pairs of rows about the array's middle (common centroid along y), bit 1
  in the middle, bit 0 and the extra unit in the top row, a dummy row (every terminal on vss) at the
  top; each row's drain on a via stack to its group's Metal4 bus over the gates; the tap steps, a
  row each (its switch pair upright at the left: td | S | tn | S | tu), the fixed unit XTF in rows
  under them and a dummy row, the steps' gates joined row to row by poly bars (their lengths differ
  by step); the common-mode units one to a row, vr and vl rows in mirrored pairs, dummy rows at both
  ends; the loads (rppd) as a matched pair with a dummy each side, the decoupling capacitors under
  them; the sense resistors as five series segments each. vl and vr run down the inner side on
  Metal3; tu, td, vl and vr leave the inner edge for the pair's wiring.
- slicer_bias (draw_bias in layout/slicer_dac.py): its transistors in one cell under the retime flop
  (PMOS row, a channel of Metal2 tracks one a net, NMOS row, the MOS capacitors, the master and tail
  units in a small array with dummy rows); its long resistors (XRB, XST) drawn by the top level in
  series segments beside the tap code's risers; XRI1 and XRI2 over the cores next to the input lines.
- layout/specpair.py: P and M, each over its DAC; the latch and flop between the outputs as before;
  the tap code's lines across the middle column from P's DAC to M's (both take it on ta / tab) with
  their risers from the inverters at the foot; the jumpers that make P's tu / td its vl / vr and M's
  its vr / vl (the only difference between the two, as in the schematic); vic from the inputs'
  resistors down the block's outer edges to the bias.

Checks on the drawing (commits 0f79082 .. b5a3b7c: the circuits of the slicer branch's SIZES
commits 79d52ca and b4d603c, which differ in the tap units' lengths only; the later commits move
the DACs' vl / vr / tu / td wiring and the middle column's lines, not the core, latch or flop):

| check | command | UTC | result |
| --- | --- | --- | --- |
| DRC | `signoff run signoff/specpair.toml --only drc,lvs` | 13:14 | clean |
| LVS | same run | 13:14 | matched |
| extraction | `make extract` | 13:14 | 719 fingers into 300 devices, 3,054 capacitors, 1,712 fF |
| wire C | `make wirecap` | 13:20 | 5 of 16 budgets met (below) |
| layout fault | tests/cases/faults/layout_via_missing.patch on a copy, `make layout`, `signoff run signoff/specpair.toml --only lvs` | 13:16 | LVS fails (inp lacks M's two input gates): caught |
| trim_msb_dead, drawing side | the patch on a copy, `make layout`, `--only drc,lvs` | 13:17 | DRC clean, LVS matched: the drawing carries the schematic's slip |
| tap_unit_double, drawing side | the patch on a copy, `make layout`, `--only drc,lvs` | 13:25 | DRC clean, LVS matched: XT8 drawn as three 0.6 um fingers (six 0.3 um in the schematic) |
| the tap rows at ss | `signoff sim signoff/lane.toml slicer_tap --corner ss` (extraction of commit 6087eda) | 13:23..13:28, exit 1 | not measured: "16 point(s) not read within 8 passes" |
| the same | the same (commit 16ce0ab: ncm and vcs apart) | 13:31..13:34 | the same pattern; stopped |
| the same | the same (commit 5a712dc: vl and vr apart and short) | 13:36..13:41, exit 1 | not measured: "14 point(s) not read within 8 passes" (the end codes read, the inner ones not) |
| the same, the drawing as committed | the same (extraction of commit b5a3b7c) | 14:00..14:05, exit 1 | not measured: "14 point(s) not read within 8 passes" |
| the same on the schematic pair | `signoff sim signoff/lane.toml slicer_tap --corner ss --schematic --out build/signoff/tap_sch` | 13:40..13:41, exit 1 | read in 2 passes: h1(15) 195.39 mV, steps 12.63..13.25 mV (tap_step missed on the schematic too), abs(h1(0)) 1.43 mV |
| the pair's timing at ss | `make pair-timing CORNER=ss` (extraction of commit 0f79082, SIZES 79d52ca) | 13:14..13:21, exit 0 | T_loop 408.7 / 362.9 / 325.1 / 263.2 ps at 10 / 20 / 40 / 200 mV, no decision wrong or late; aperture 44.2 ps; pin C 29.5 fF; thresholds at tap 7 +91.1 / +90.7 mV (P even / odd), -84.3 / -84.1 mV (M): (P + M)/2 +3.3 mV; retime slack 450 ps setup, 265 ps hold |
| the same, on the drawing as committed | `make pair-timing CORNER=ss` (extraction of commit b5a3b7c) | 13:52..13:58, exit 0 | T_loop 414.9 / 365.8 / 326.4 / 263.3 ps at 10 / 20 / 40 / 200 mV, no decision wrong or late; aperture 44.2 ps; pin C 28.4 fF; thresholds at tap 7 +90.5 / +90.1 mV (P), -84.3 / -84.0 mV (M): (P + M)/2 +3.1 mV; retime slack 453 ps setup, 265 ps hold |
| DRC and LVS, the drawing as committed | `signoff run signoff/specpair.toml --only drc,lvs` (commit b5a3b7c) | 13:51 | clean, matched |
| the three faults on the drawing as committed | each patch on a copy, `make layout`, `--only lvs` (layout fault) or `--only drc,lvs` | 14:00..14:01 | layout_via_missing: LVS fails (caught); trim_msb_dead and tap_unit_double: DRC clean, LVS matched with the slip drawn |
| DRC and LVS, the tap code's inverters at sa_tapinv's sizes | `signoff run signoff/specpair.toml --only drc,lvs` (commit 7bf1ded) | 15:22..15:23 | clean, matched (308 devices); `make extract` 15:23: 719 fingers into 300 devices, 3,090 capacitors; taptb lines 32..48 fF, tapt 32..50 fF, vrp / vlp 49.5 / 39.8 fF, vrm / vlm 41.6 / 44.7 fF |
| the tap rows at ss at the lane's CM (branch `cmfast` merged) | `signoff sim signoff/lane.toml slicer_tap --corner ss` (extraction of commit 7bf1ded) | 15:23..15:32, exit 1 | not measured: "10 point(s) not read within 8 passes" (P's codes 3..12; M's all read) |
| the DAC's settling at the bench's read instants | `python3 benches/dev/dac_settle.py ss 0.9101 477 11.7` (development, the same extraction) | 15:32..15:33 | after a one-code step 13.6..14.1 mV of the 21.7..23.3 mV step of vr - vl still to come at the first read (450 ps), within 0.4 mV at the second (1.45 ns); taptb 10..90 % 0.36..0.38 ns |
| the tap rows, a settling cycle after every code step | `SIGNOFF_CORNER=ss python3 benches/dev/tap_dwell.py` (development, the same extraction) | 15:33..15:39, exit 0 | read in 5 passes: h1(15) 179.06 mV, steps 11.03..11.77 mV, abs(h1(0)) **5.31 mV (tap_zero's 3 missed)**, instants 0.81 mV under the lane's CM |
| tap_unit_double, drawing side, on the drawing with sa_tapinv | the patch on a copy (`git archive` of commit d7acc92), `make layout`, `signoff run signoff/specpair.toml --only drc,lvs` | 16:00 | DRC clean, LVS matched (308 devices) with the slip drawn: XT8 as three 0.6 um fingers in each DAC (34 devices of 0.6 um width in the extraction against 28) |

Wire C per net (`make wirecap`, the architecture's Layout budgets; x nodes 5 fF now that the trim
and tap act through the auxiliary pair):

| net | budget | drawn |
| --- | --- | --- |
| x1 / x2 (P; M) | <= 5 fF | 6.65 / 6.75 fF; 6.62 / 6.74 fF: over |
| abs(C(x1) - C(x2)) | <= 0.2 fF | 0.103 / 0.127 fF: met |
| x1 / x2 to each moving net | equal within 0.1 fF | worst 0.098 fF (outputs): met |
| slicer outputs | <= 5 fF, <= 0.5 fF between | 5.30 / 5.47 fF, 1.107 fF: over (the core's, unchanged) |
| latch inner nets | <= 2 fF | 2.67 fF worst: over (unchanged) |
| dmux / dmuxb | <= 5 fF, <= 1 fF between | 9.22 / 7.78 fF, 1.63 fF: over (unchanged) |
| inp / inn | <= 4 fF | 12.81 / 13.04 fF: over (the inputs' resistors XRI1 / XRI2 on them now) |
| clk | <= 20 fF | 19.62 fF: met |
| block area | about 2,000 um^2 | 8,751 um^2 (55.6 x 157.4 um): over; 8,884 um^2 (55.6 x 159.8 um) with sa_tapinv's taller rows (`make wirecap` on the extraction of commit 7bf1ded, 16:00 UTC: the other nets' figures unchanged, 5 of 16 budgets met) |

The x nodes lost the trim and tap array's wire (21 fF in the third drawing); what remains is the
core's own: on x1 (P) 1.25 fF to vss, 1.20 to x2, 1.08 to vdd, 0.76 to the tail, 0.67 to the aux
footer ya, 0.3..0.4 each to san, clk, inp and inn. The area is the DACs' long-channel units (trim
0.3 x 5.4 um, 64 a DAC; common-mode 0.3 x 8 um, 36; tap and fixed units 0.3 x ~2.2 um, 90) and the
resistors (the bias's 240 um rhigh and 60 um rppd, the inputs' 2 x 40 um rhigh, each DAC's 2 x 40 um
sense and 2 x 7.7 um loads), drawn in 20 um and 8 um segments. Design note "Layout: lines of two
nets meeting on one metal in the fourth drawing" lists the shorts met while drawing.

The tap rows on the drawn pair. The signoff tap bench steps the codes inside one transient and reads
each threshold in the cycles after a step; on this drawing it does not settle its readings (table
above), while the schematic pair of the same tree reads in two passes. Development runs of the same
bench (`SIGNOFF_CORNER=ss python3 benches/slicer_tap.py` on copies of the extraction of commit
5a712dc with some nets' capacitor lines taken out; not committed, 13:43..13:51 UTC) place the cause:
with every capacitor on the DACs', the bias's and the code's nets taken out, the drawn pair reads in
2 passes (h1(15) 195.65 mV, steps 12.34..13.39 mV, abs(h1(0)) 2.22 mV: the core's own wiring is not
the cause); with vl's and vr's alone taken out, the end codes read at once but the inner ones do not
settle; with the bias's nets alone (nb, ncm, vcs, vic) or the code lines alone (tapt, taptb) taken
out, the end codes do not settle either. So two loads each slow a code step past the bench's
reading: the DAC outputs' wire (now 40..54 fF a net, was 111..113 fF, design note "Layout: the DAC's
outputs too slow for a code step"), and the tap code's lines, 31..48 fF a line of wire (each runs
from its inverter at the foot to its rows and across both DACs), which the schematic's minimum
inverters (sa_inv, 0.15 / 0.3 um) drive with edges of the order of a nanosecond at ss. The drawing
alone cannot make the second fast enough: the code's inverters sized for their wire (the circuit),
or the bench waiting for the DAC after a code step, is needed, and then the row is read on the
extraction. Not done this session; for the pending list.

Since then (design note "Layout: the tap code's lines and the tap bench's dwell"): the code's
inverters are sized for their lines (sa_tapinv, 0.6 / 1.2 um) and drawn so; the signoff tap bench
still does not read the table on the extraction (10 of P's inner codes, 15:23..15:32 UTC). The
cause left is the bench's dwell after a one-code step (450 ps before the first read), not the DAC:
with a settling cycle after every step the same bench reads the drawing in 5 passes (h1(15) 179.06
mV, steps 11.03..11.77 mV, |h1(0)| 5.31 mV, development run tap_dwell, 15:33..15:39 UTC). On that
reading tap_zero misses (5.31 mV against 3) and DR-9's window misses (11.77 against 11.5); the rows'
150 mV and 12 mV hold.


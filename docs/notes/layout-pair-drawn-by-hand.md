# Layout: the slicer pair drawn by hand

**Seen.** The pair drawn by the row-and-channel script (the design note "Layout: what the drawn
pair's wiring did to the DFE loop") carried 43..47 fF of wire on each x node, 17..20 fF on each
slicer output and 26..30 fF on dmux, ran about 1.8 times slower than its schematic and offset its
slicers by its own wiring; at ss its loop did not close and nothing was measured there (the review
of the drawn pair, DP-1..DP-4).

**Cause.** A general row-and-channel scheme (every net up through Metal2 straps, Metal3 columns,
Metal4 tracks and Metal5 spines) cannot give a net of a few terminals a few um of wire, and it has
no notion of the block's symmetry.

**Fix.** The pair is drawn by explicit coordinates, one script a cell (the architecture, Layout):
`layout/strongarm.py` (the StrongARM's core: tail switch, input cross-quad with the kickback
dummies at the row ends, cross-coupled NMOS under their PMOS with one Metal1 link an inverter,
resets and equalisers on the axis), `layout/strongarm_trim.py` (trim units and switches on one
diffusion a row, two units to an x contact, the tap rows, footers centred, bias and inverters; the
x2 half drawn once and mirrored), `layout/srlatch.py` (the selecting latch, P's side the mirror of
M's), `layout/rtff.py` (the retime flop, under the latch), `layout/specpair.py` (two instances of
the one StrongARM cell, P and its mirror M, the latch between their outputs; inputs and loop nets
by the top, codes by the bottom, clock by the left). `layout/draw.py` holds the few primitives they
share (a box, a via with its pads, a strip of PCells on one diffusion, a gate contact). DRC clean in
the kit's deck and LVS matched by signoff on every change.

Two circuit changes came with it: the output resets XMR1/XMR2 0.8 -> 0.75 um (the cross-coupled
PMOS's finger, so that they share its output diffusion), and the latch and the retime flop back at
their first sizes (they had been doubled and tripled to push the first drawing's wire). The lane's
wire on the loop nets between the two pairs was re-estimated for the new block: 10 -> 2 fF a net
(rx_lane, and the slicer benches' C_DMUX).

**Result** (extractions of 2026-12-20, and of 2026-12-21 for the third drawing, below; `make
wirecap`; the pair's timing run `make pair-timing`):

| | first drawing | drawn by hand | third drawing |
|---|---|---|---|
| wire on x1 / x2, P | 47.2 / 42.8 fF | 20.9 / 21.2 fF | 20.97 / 20.95 fF |
| x1 - x2 | 4.4 fF | 0.21 fF | 0.03 fF (M: 0.02) |
| slicer outputs sap / san; between them | 18.1 / 17.1; 5.4 fF | 6.6 / 6.4; 1.9 fF | 5.35 / 5.20; 1.01 fF |
| latch inner nodes, worst | 8.8 fF | 3.1 fF | 2.65 fF (sp; rp 1.81, pa 2.00, na 1.67) |
| dmux / dmuxb; between them | 30.2 / 26.2; 7.3 fF | 11.6 / 10.4; 1.8 fF | 9.18 / 7.78; 1.63 fF |
| inp / inn; between them | 17.7 / 16.8 fF | 11.9 / 11.7; 5.0 fF | 11.87 / 11.68; 5.0 fF |
| clk | 81.5 fF | 19.8 fF | 22.7 fF |
| all wire | 1,566 fF | 725 fF | 716 fF |
| area | 15,669 um^2 | 2,940 um^2 | 2,940 um^2 |
| loop at ss, 10 / 20 / 40 mV | 633 / none / 641 ps | 463 / 419 / 382 ps, no wrong or late decision | 429 / 388 / 355 ps, no wrong or late decision |
| loop at ss_cold, 10 / 20 / 40 mV | | 497 / 416 / 378 ps, none wrong or late | 460 / 392 / 351 ps, none wrong or late |
| thresholds at tap 7, ss, P / M | +72.4 / -24.6 mV | +69.5 / -67.9 mV | +61.2 / -76.9 mV |
| pin C of a pair, ss | 35.4 fF | 26.6 fF | 25.2 fF |

Where the loop's time goes now (ss, 20 mV, the extraction with one group of wire capacitors taken
out, 17:45 UTC): 419 ps as drawn; 386 ps without the x nodes' wire; 356 ps without the slicer
outputs'; 339 ps without the latch's and dmux's. The outputs (their wire and the 1.9 fF between
them, Miller-doubled while they part) and the latch's nodes are what is left above the
architecture's 330 ps goal; the x nodes cost 33 ps.

**Not met** (the pending list's own item wiring_budgets, with these figures): x nodes 21 fF against
18 (the two x columns of each trim array run about 20 um each; moving trim and tap off x, DP-2's
alternative, is the next step), outputs 6.5 against 5, latch nodes up to 3.1 against 2, dmux 11.6
against 5, inputs 11.9 against 4, area 2,940 against about 2,000 um^2; the loop goal of 330 ps at
20 mV at ss (419 ps).

**Later reading.** `make wirecap` on the extraction that CI simulates (2026-12-21 02:16 UTC, md5
f5007ffb...) gives clk 22.7 fF and dmux / dmuxb 11.8 / 10.7 fF, not the 19.8 and 11.6 / 10.4 fF
of the table above (an earlier extraction of 2026-12-20): no budget of the Layout section is met
(pending list, wiring_budgets).

## The third drawing (2026-12-21, 03:35..04:52 UTC)

The same circuit (circuits/*.spice untouched: every device, size and net as before), the wire cut
where the loop's time goes. Each step DRC clean in the kit's deck and LVS matched by signoff
(`signoff run signoff/specpair.toml --only drc,lvs`), then `make wirecap` and the pair's timing
run at ss (`benches/slicer_timing.py ss` on that step's extraction; about 3 minutes, 5 when a
threshold search falls back to its wide search).

**Where the time went, first.** On the second drawing as extracted (03:37 UTC) the loop at 20 mV at
ss was 423.3 ps (469.6 / 385.2 ps at 10 / 40 mV; thresholds +68.1 / -68.5 mV; pin C 25.1 fF). The
same run on copies of that extraction with capacitors changed (03:37..03:53 UTC): the 1.89 fF
between sap and san (and sam and smn) moved to ground, the same total on each net, 399.7 ps; all
of dmux's and dmuxb's wire out, 381.2 ps; all of the latch's inner nodes' wire out, 380.5 ps; the
couplings among the loop nets (dmux-dmuxb, selq-selqb, dmux-selq) moved to ground, 411.5 ps. So a
femtofarad between the two outputs of a slicer costs about 13 ps (Miller-doubled while they part),
one of total wire on dmux or the latch's nodes 2..4 ps. Magic on clipped pieces of the GDS (a
development aid, not committed) put the 1.89 fF at 0.64 fF in the core, 0.1 fF between core and
latch and 0.93 fF inside the latch, 0.67 fF of that around the two inverters' gate columns (sbp's
and rbp's Metal3 columns 0.51 um apart over 2.9 um, and the two gate-contact stacks side by side).

**What was drawn** (each line a step; the loop at 20 mV at ss after it):
1. The select lines and dmux/dmuxb leave the latch's top on a Metal4 jog to 2 um apart at the top
   edge (dmux-selq 1.70 -> 1.00 fF); sbp's Metal3 column moved to the latch's edge (2P from rbp's):
   420.1 ps (03:47). The input lines 1.5 um apart instead of 3 (a lower top edge) raised pin C 25.06
   -> 25.56 fF and were put back: the inputs stay 2.8 um apart.
2. The inverters' NMOS gate contacts 2P apart (sap-san 1.89 -> 1.68 fF after step 1, 1.43 after
   this); the StrongARM's cross-coupled gates on straight poly from each PMOS to its NMOS, the two
   fingers on a poly bar contacted clear of the drain's Metal2 column (no Metal1 links beside that
   column): 413.3 ps (03:54).
3. outp leaves the core over the NMOS/PMOS gap and down past XMR4, not over XMR4's x2 diffusion and
   its vias (x2-outp 0.82 -> 0.53 fF against x1-outn 0.42; |C(x1) - C(x2)| 0.21 -> 0.05 fF, met):
   409.4 ps (03:59).
4. The latch's two input inverters drawn as one block between each StrongARM's outputs and the
   latch's edge (sap and san pins at +-7.5 um, the core ends at +-8.25): PMOS under sap's line in
   the latch's well, NMOS over san's, each inverter's gate one poly line between them contacted off
   its supply column on the line of its input, the drains joined on Metal1 at the block's ends;
   sp on Metal2 and rp on Metal4 into the latch's C row. The two Metal3 gate columns, the split
   inverters (PMOS by B, NMOS by C) and their 4.8 um output columns are gone: sap/san 5.93 / 6.00
   -> 5.26 / 5.58 fF, sap-san 1.45 -> 1.03 fF, rp 2.71 -> 1.82 fF: 400.8 ps (04:05).
5. A's sbp line on Metal1 (sp's second-finger Metal4 ran exactly over its Metal2: sp-san 0.55 ->
   0.32 fF): 395.0 ps (04:12).
6. pa and na joined on Metal1 beside their rows (A's outer pa column down to B's; C's outer na
   column to the next over C), so no pa track lies between q's and qb's over A and na's over C
   spans the inner two columns only (pa 2.48 -> 2.00, na 1.87 -> 1.67, dmux 10.77 -> 10.01 fF):
   395.1 ps (04:21).
7. q and qb go up to the top edge at 4P, 2P from the selects (dmux-selq 1.00 -> 0.63 fF); the PMOS
   keepers' qb line on Metal2 under q's Metal4 instead of beside it (dmux-dmuxb 2.14 -> 1.63 fF):
   388.1 ps (04:28; 429.4 / 354.9 ps at 10 / 40 mV, none wrong or late; pin C 25.19 fF). Kept.

Tried and not kept: the inverters' drains joined on Metal3 instead of Metal1 (04:37; the vias'
pads by sap's line: sap 5.35 -> 5.51 fF, sp 2.65 -> 2.99 fF; no timing run).

**Result** (the table's third column; extraction md5 e3c0d949..., `make wirecap` 04:33 UTC):
2 of 16 budgets met (|C(x1) - C(x2)| in P and M); the loop at 20 mV at ss 423 -> 388 ps against the
goal of 330. Not met: x nodes 20.9..21.0 fF against 18 (not touched: the trim array's columns),
x1 and x2 to the inputs 0.144 fF apart and to the outputs 0.109 fF against 0.1, outputs 5.20..5.35
fF against 5 with 1.01 fF between them against 0.5 (about 0.6 fF of it in the core: the gates'
poly beside the other output's drain column, and the two outputs' Metal2 posts at +-0.255 um),
latch nodes up to 2.65 fF (sp) against 2 (pa 2.004), dmux / dmuxb 9.18 / 7.78 fF against 5 with
1.63 fF between against 1, inputs 11.9 / 11.7 fF against 4, clk 22.7 fF against 20, area 2,940
um^2 against about 2,000 (no step above moved the block's outline).

**Checked on it.** The locked tap rows at ss hold (`signoff sim signoff/specpair.toml slicer_tap
--corner ss`, 04:34..04:36 UTC): h1(15) 162.63 mV (at least 150), steps 10.35..11.44 mV (at most
12, at least 1), |h1(0)| 0.32 mV (at most 3). The lane at ss on this drawing (`signoff sim
signoff/lane.toml lane --corner ss -j 1`, 04:34..04:51 UTC, 17.2 min): trains (trims 36 / 35 / 35
/ 35, tap 6), 0 errors in 156 bits, eye 228.7 mV / 0.948 UI, 1.81 pJ/bit, model within 7.4 %; the
loop seen 327 ps (351 ps on the second drawing, the clean-clone CI run of 5fb2462), the model's
decisions whose loop reached a UI in training 8 (25 in the phase scan's training at ss on the
second drawing); margin 51.0 mV at the trims' reach (27 LSB: the trims sit 3..4 codes off 32 with
the offset below). The pair's timing at ss_cold (04:36..04:40 UTC): 460 / 392 / 351 ps, none wrong
or late, pin C 22.9 fF. `make test` passes (146, 3 expected failures; 04:43..04:51 UTC); the three
fault patches apply to a copy (`git apply --check`) and the layout fault still fails LVS
(`signoff run signoff/specpair.toml --only faults`, 04:28 UTC).

**Seen on the way: the pair's common offset.** The thresholds at tap 7 at ss went from +68.1 /
-68.5 mV (second drawing) to +61.2 / -76.9 mV: (P + M)/2 from -0.2 to -7.8 mV, most of it at
step 3 (-7.1 mV), when x2's excess coupling to outp (0.39 fF) was taken out. That excess had been
cancelling other asymmetries; the largest left are x1 and x2 to the inputs (x1-inn 0.465 against
x2-inp 0.321 fF: the row-2 crossover lines, one under row 2 over inn's Metal2 line, one over the
row) and the outputs to clk (sap 0.52, san 0.32 fF). h1 = (P - M)/2 is not moved by a common
offset, and the trims take it out (their reach is about 62 mV each way at ss), but the wiring
offsets the slicers again, as DP-3 says it must not: design note "Layout: the third drawing's
common offset", which has its cause (mostly the outputs' coupling to clk) and the fix drawn after
(2026-12-21 05:50 UTC: (P + M)/2 +0.56 mV at ss, the loop at 20 mV 393 ps; on the committed tree
+1.12 mV and 390 ps, 07:27 UTC, design note "Layout: the third drawing's common offset").

# Layout: what the drawn pair's wiring did to the DFE loop

**Seen.** The speculative pair drawn by layout/specpair.py (DRC clean in the kit's deck, LVS
matched, Magic's extraction with fingers merged: layout/merge_fingers.py) is about 1.8 times
slower than its schematic, and its DFE loop does not close at ss. Figures from runs of
2026-12-20, 11:00..12:35 UTC, on the development extractions named below (`signoff extract` on
the layout of the moment; quick decks: one pair, ideal 1 GHz clocks, the selects driven):

| | schematic | drawn, first version | drawn, as committed |
|---|---|---|---|
| wire C on x1 / x2 (P), fF | (none) | 90 / 105 | 47 / 43 |
| wire C on sap / san, fF | (none) | 82 / 69 | 18 / 17 |
| wire C on dmux / dmuxb, fF | 10 (the lane's) | 58 / 54 | 30 / 26 |
| wire C on inp / inn, fF | 20 (the lane's) | 67 / 77 | 18 / 17 |
| clk to the slicer's output, ss, +-250 mV | 94 ps | (decisions wrong at tt) | 161..173 ps |
| clk to dmux, ss, +-250 mV | 186..210 ps | (decisions wrong at tt) | 306..397 ps |
| pair timing run, T_loop at 10 / 20 / 40 mV, tt | 232 ps at 20 mV (datasheet) | fails | 475 / 409 / 366 ps (a) |
| pair timing run, T_loop at 10 / 20 / 40 mV, ss | 318 ps at 20 mV (datasheet) | fails | 633 / no close / 641 ps (b) |
| pin C of one pair's inp | 11.3..13.7 fF | | 33.3 fF at ss (b) |

(a) the layout of 12:10 UTC with the latch at three times and the StrongARM's cross-coupled pair at
1.5 times its size; (b) the characterisation's timing stage of `signoff sim signoff/lane.toml lane
--corner ss` at 12:13 UTC on the layout of 12:11 (latch at twice its size, as committed).

Where the time goes (ss, the extraction of 11:50 UTC, clk to the M slicer's output / to dmux at
130 mV): 192 / 447 ps as extracted; 131 / 380 ps with the x nodes' wire capacitors removed; 153 /
382 ps with the slicer outputs' removed; 184 / 317 ps with the latch's removed; 99 / 186 ps with
every wire capacitor removed, against 109 / 216 ps on the schematic. The devices as drawn are as
fast as the schematic's; the wiring is the whole of the loss.

The layout also offsets the slicers: at tt, trims 32, tap 0, the P slicer's threshold is +5.8 mV
and the M slicer's +31.5 mV (the slicer tap bench on the drawn pair, 13:02 UTC: h1 at code 0
-12.8 mV), against 0.5 mV for both on the schematic; the untrimmed offset's mean over 12 mismatch
samples is near +27 mV (the lane configuration's run of 13:51 UTC). A static ramp on the layout of
11:47 UTC (tt, tap 7) gave P +62.2 mV and M -93.8 mV against +77.2 / -72.8 on the schematic.

**Cause.** Every net of the drawing runs strap (Metal2), column (Metal3), channel track (Metal4)
and spine (Metal5); a net with ten terminals on two rows carries 100..200 um of wire, 0.2 fF/um
with its neighbours. The slicer's outputs and the latch's nodes, designed for a few fF, carry
17..30 fF; the x nodes, with their 64 trim units and 15 tap devices a side spread over 7 rows,
43..47 fF. The loop at ss then needs more than the 500 ps UI at 20 mV.

**Tried** (three recorded attempts; the figure is clk to dmux at ss, +-250 mV, unless said):
1. The first drawing: rows of one device type, a channel over each, spines in a region beside the
   rows, the StrongARMs, latch and flop as separate leaves joined by buses: decisions already wrong
   at tt (the latch's outputs held 1.24 V, pumped by their neighbours; the flop looked late).
2. The wiring: spines over the rows among their terminals; neighbours on one net share a strap;
   one set of rows for the whole pair with the latch between the two cores; the loop's nets on the
   tracks nearest their rows, spaced; the supplies on the highest: wire C as in the table's last
   column, clk to dmux 447 -> 363 ps at 130 mV (the first sizes of the latch). Spacing every net
   (twice the pitch) made the rows taller and the loop slower (434 ps).
3. The circuit: the latch at twice its size (kept: 447 -> 404 ps at 130 mV, extractions of 11:50
   and 12:10 UTC), at three times (399 ps: no gain, the slicer loaded more), the StrongARM's
   cross-coupled pair at 1.5 times (h1 fell by about 30 %, below what the tap rows need: not kept).

**Fixed on the way.** The retime flop, drawn, lagged: its inner nodes carry 5..19 fF of wire
(ckn / ckp 19 / 18 fF) against a few fF at its first sizes, its clock phases followed clk so late
that it took dmux 300..400 ps after clk, inside the next decision, and d moved 680..900 ps after
clk; the lane at tt made 42 bit errors in 154 with its eye at sp/sn open (253.9 mV, 0.93 UI;
`signoff sim signoff/lane.toml lane --corner tt`, 13:25 UTC). Every device of the flop is now three
times its first size: d moves 339..346 ps after clk (quick deck, tt), and the lane at tt and ff
carries data (below). The characterisation's readings were made to read the slower, offset pair
(design note "Characterisation: the soft readings on the drawn pair").

**State** (the clean-clone CI run of commit 44e6922, 2026-12-20, 14:17..14:34 UTC, the drawn pair
in both halves): at tt the logic trains (trims 29 / 18 / 29 / 18, tap 7), 0 bit errors in 156, eye
254.5 mV / 0.944 UI, model eye error 3.5 %, 2.69 pJ/bit, loop seen 325 ps, the pair's timing run
476 / 415 / 372 ps at 10 / 20 / 40 mV; at ff 0 in 156, eye 245.2 mV / 0.920 UI, model 3.7 %; at ss
the characterisation stops: the P slicer's "0" decisions are not made within the 500 ps of
evaluation (a ramp at ss, 13:01 UTC: none from 18 mV below its threshold up), so every row at ss,
the tap rows among them, stays pending.

Why the "0" decisions stall at ss (ramps across the P slicer's threshold at ss, tap 7, on the
extraction of commit 44e6922 with some capacitors taken out, 14:38 UTC): with the x nodes' wire
capacitors out, or the latch's, "0" is still never decided within 500 ps; with the slicer outputs'
out, or with only the 5.4 fF between sap and san (4.7 fF between sam and smn) out, the "0"
decisions come back (405..495 ps from 12 mV below the threshold). The outputs' mutual capacitance,
a Miller load on the regeneration, is what stalls them: the cross-coupled devices' gate and drain
columns (0.44 um apart), the reset and equaliser straps and the outputs' spines lie side by side.

A fourth attempt (14:43 UTC, not kept): the drain and gate columns of the devices whose drain and
gate are the two outputs drawn 0.88 um apart instead of 0.44: sap-san 5.4 -> 3.7 fF, sam-smn 4.7 ->
3.0 fF, and still no "0" decision at ss within 500 ps (the same ramp). The outputs' coupling must
come down further, which the row-and-channel drawing does not give.

What is left:
the outputs of each StrongARM drawn apart (the first step: sap-san near 1 fF), then a compact
drawing of the core and the latch (outputs and latch nodes near 5 fF, q/qb near 10 fF, the x nodes
near 25 fF), with the outputs' and the x nodes' wiring mirrored so that the slicers' offsets come
back near zero; then the timing, the tables and the lane at ss again.

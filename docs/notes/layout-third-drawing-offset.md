# Layout: the third drawing's common offset

**Seen.** On the third drawing of the slicer pair the thresholds at tap 7 at ss are +61.2 mV (P)
and -76.9 mV (M) (the pair's timing run on the extraction of 2026-12-21 04:27 UTC), against +68.1
/ -68.5 mV on the second drawing (03:37 UTC): the pair's common offset (P + M)/2 moved from -0.2 to
-7.8 mV (ss_cold: -6.5 mV, 04:36 UTC). Of it -7.1 mV came with one step (03:59 UTC): outp leaving
the core over the gap instead of over XMR4's x2 diffusion. The tap bench at ss reads the largest
|V_P + V_M|/2 over the codes as 12.54 mV (`signoff sim signoff/specpair.toml slicer_tap --corner
ss`, 04:34..04:36 UTC), against 2.70 mV on the second drawing (the same bench on that drawing's
extraction, 04:41..04:42 UTC).

**Cause.** The asymmetry that sets the offset is the slicer outputs' coupling to clk: sap 0.52
against san 0.32 fF (sam / smn alike). outp's new line over the gap ran 0.38 um above the PMOS
clock gates' Metal1 bar, vias and Metal4 line beside XMR4, and the left cross link (outp, Metal1 at
3.84 um) passes the lone clock gate of XMR1; outn's link and exit (Metal1 at 4.27 um) pass nothing
of clk. When clk rises the outputs, released by their resets, are kicked unequally. Measured with
the bench's threshold search alone (a development script, not committed, on copies of the tree;
one ngspice run a slicer, 05:29..05:41 UTC), from -6.72 mV: 0.2 fF added from san to clk and from
smn to clk gives -1.12 mV (28 mV a femtofarad); 0.11 fF from x1 to outn with 0.06 fF from x1 to
outp changes nothing to the bisection's 0.375 mV. The x nodes' coupling to the inputs (x1-inn 0.465
against x2-inp 0.321 fF: the input pad rows put inn's line on the row side in both rows, and the
row-2 crossover of x2 ran over inn's line) was worth 1.1 mV (-7.84 -> -6.72 mV when put right,
below). So the -7.1 mV of 03:59 most likely came with the clock coupling the new outp line brought,
not with the x2-outp coupling it took away.

**Fix** (the same circuit, devices and nets; DRC clean and LVS matched by `signoff run
signoff/specpair.toml --only drc,lvs` at each step kept; layout/strongarm.py, layout/specpair.py):
1. The two row-2 crossovers both over the row: x1 straight at its via's height (its Metal4 pad
   turned along the line), x2 up its own diffusion column on Metal3 under x1's line and over the row
   higher up; the input pad rows each put a different input on the row side (inp above row 1, inn
   below row 2), so that each input lies near one row. x1 / x2 to inp / inn 0.356 / 0.369 and
   0.396 / 0.433 fF (were 0.345 / 0.427 and 0.465 / 0.321); x1 / x2 to clk 0.546 / 0.529 fF in P and
   0.483 / 0.523 fF in M (were 0.534 / 0.592 and 0.472 / 0.586: the straight crossover carries
   about 0.03 fF more of clk than the rising one, so it is x1's, whose trunk in M the top level's
   clock line does not pass).
2. The outputs' exits exchanged in height: outn leaves its link down a Metal1 jog at x = 1.70 um
   and runs out on Metal1 at 3.74 um past the PMOS clock gates (where outp ran), then up to its pin's
   height at the core's edge; outp leaves its NMOS drain column on Metal2 at 4.15 um and goes down
   to its pin at x = 4.9 um. outp keeps the left link near XMR1's clock gate, outn now passes
   XMR4's: sap / san to clk 0.390 / 0.383 fF. The Metal3 pads of the PMOS clock gates' via stacks
   turned along the gate line (sap and x1, x2 to clk each 0.01..0.015 fF less).

Runs on each state (the pair's bench `benches/slicer_timing.py ss`, tap 7, every trim at 32):

| state | P / M (mV) | (P + M)/2 | loop 10 / 20 / 40 mV | run |
| --- | --- | --- | --- | --- |
| third drawing as committed (94faf59) | +61.19 / -76.87 | -7.84 | 429.4 / 388.1 / 354.9 ps | 05:19..05:24 UTC |
| step 1 as first drawn (x2 straight, inp on row 2's side) | +61.94 / -75.38 | -6.72 | 428.6 / 387.9 / 354.8 ps | 05:21..05:27 |
| that, with step 2's exits at 4.27 um (outp) and 3.74 um (outn) | +68.38 / -68.75 | -0.19 | 429.1 / 390.1 / 357.1 ps | 05:44..05:50 |
| step 1 as kept with those exits | +68.47 / -68.85 | -0.19 | 433.3 / 391.8 / 357.8 ps | 05:54..05:57 |
| step 1 as first drawn with the exits as kept | +69.40 / -69.78 | -0.19 | 437.7 / 393.8 / 358.8 ps | 05:54..05:57 |
| **kept** (`make pair-timing CORNER=ss`) | +70.15 / -69.03 | **+0.56** | **436.4 / 393.3 / 358.6 ps** | 05:50..05:54 |
| kept, ss_cold (`make pair-timing CORNER=ss_cold`) | +75.38 / -75.75 | -0.19 | 442.9 / 389.9 / 353.3 ps | 05:54..05:58 |

No loop decision wrong or late in any run; pin C 24.78 fF, aperture 57.7 ps at ss (kept). The
exits as kept (outp at 4.15 um, its drop at 4.9 um, outn's rise on Metal1 at the edge) cost 1.5 ps
at 20 mV and 3 ps at 10 mV against the 4.27 um exits, and were kept because those leave x2-sap
against x1-san 0.105 fF apart, over DP-3's 0.1. The tap bench at ss on the kept drawing
(`signoff sim signoff/specpair.toml slicer_tap --corner ss -j 1 --out build/work/tap_ss`,
05:50..05:52 UTC): h1(15) 162.22 mV (at least 150), steps 10.36..11.40 mV, |h1(0)| 0.31 mV, the
largest |V_P + V_M|/2 over the codes 0.48 mV (12.54 before; 1.90 mV on the third row's state,
05:44..05:47).

`make wirecap` on the kept extraction (md5 f6713fcb...): 4 of 16 budgets met (was 2): DP-3's x1 /
x2 to each moving net within 0.1 fF in P and M (worst x1-san against x2-sap, 0.428 / 0.527 fF,
0.099: a thin margin), |C(x1) - C(x2)| 0.044 / 0.093 fF. Worse than before, all already over
budget: san / smn 5.20 -> 5.47 fF (outn's longer exit), sap-san 1.009 -> 1.107 fF, sp 2.65 -> 2.68
fF, the larger input 11.87 -> 12.01 fF (inn now; inp 11.87 -> 11.57), x2 20.95 -> 21.08 fF; better:
clk 22.67 -> 22.54 fF, sap 5.35 -> 5.31 fF; dmux / dmuxb and the area unchanged.

Tried and not kept (extraction only, no timing run unless said): outp's exit on Metal2 at 4.6 um
over outn's Metal1 line at 4.27 um (sap-clk 0.378 fF, but sap-san 1.84 fF); on Metal4 at 4.6 um (sap-clk
0.459 fF, sap-san 1.05 fF); on Metal1 at 4.6 um with outn's exit as kept
(DP-3 met with 0.077 fF and (P + M)/2 -1.12 mV by the threshold search, but sap-san 1.24 fF, and a
Metal1 spacing error with outn's jog at 1.70 um); the PMOS clock gates' Metal4 line moved under the PMOS to 1.38 um
(sap-clk unchanged, 0.522 fF); the x trunks on Metal4 (3.7..4.75 um) or Metal5 (2.75..4.85 um)
where the outputs cross them (x-clk +0.14 fF, x2-sap unchanged); the x trunks' jog to the array
under the clock line moved from -0.25 to -0.75 um (x-clk 0.01 fF less, M's pair unchanged).

The fault patches (tests/cases/faults/) apply to a copy with their hunks' line numbers refreshed
(layout/specpair.py moved 3 lines up: layout_via_missing and trim_msb_dead), and plant the same
bugs: the layout fault's copy fails LVS, trim_msb_dead's copy builds and matches its own schematic
(`signoff run signoff/specpair.toml --only lvs` on each copy, 05:51 UTC). `make test` on the kept
drawing: 146 passed, 3 expected failures (06:00..06:06 UTC).

**The lane on the kept drawing** (`signoff sim signoff/lane.toml lane --corner ss -j 1` on a copy of
the merge, commit 6f51f8d's tree, 2026-12-21 06:09..06:26 UTC): trains to trims 32 / 32 / 32 / 32
(33 on the second drawing: the common offset is nearer zero) and tap 6; 0 errors in 156, eye 228.8
mV / 0.952 UI, model eye error 7.44 %, the loop seen in the lane 328 ps (351 on the second drawing),
the lane's CM 5.9 mV from the slicer tables' own; the characterisation's timing run 429 / 390 / 357
ps at 10 / 20 / 40 mV. Circuit fault 2 (the P slicer's trim MSB tied low) on the kept drawing
(`signoff sim signoff/lane.toml model --corner ss -j 1` on a patched copy, 06:09..06:19 UTC): the
P slicer reaches -2.35 mV at code 63, training fails (train_done 0): caught at ss.

**The kept rows read again on the committed tree.** `make pair-timing CORNER=ss` on commit 651a908
(2026-12-21 07:27..07:29 UTC) reads 429.1 / 390.3 / 357.5 ps at 10 / 20 / 40 mV and thresholds at
tap 7 of +70.15 / +69.78 mV (P even / odd) and -67.91 / -67.54 mV (M): (P + M)/2 +1.12 mV; `make
cold` (07:05..07:24 UTC) reads 446.4 / 392.1 / 354.0 ps at ss_cold, (P + M)/2 +1.12 / -0.53 mV
(even / odd); the lane's characterisation in the clean-clone CI run of commit 6f51f8d read 429 / 390
/ 357 ps at ss, the same (run record "Slow parts at 1.14 V and -20 C"). The table's two "kept"
rows above (393.3 ps and +0.56 mV at ss, 389.9 ps and -0.19 mV at ss_cold) do not come back on the
committed extraction; which state of the drawing they were run on was not found. The figures of the
committed tree stand; the common offset is within the architecture's +-5 mV either way.

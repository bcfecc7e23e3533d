# Layout: the fourth drawing over the x nodes' wire budget and the block's area

**Seen.** On the fourth drawing of the slicer pair (the auxiliary pair and its DACs; `make
extract` then `make wirecap`, 2026-12-21 13:14..13:20 UTC, the drawing of commit 0f79082) the x
nodes carry 6.65 / 6.75 fF (P) and 6.62 / 6.74 fF (M) of wire against the architecture's 5 fF now
that the trim and tap are off x (21.0..21.1 fF on the third drawing against 18), and the block
measures 55.6 x 157.4 um, 8,751 um^2, against about 2,000 (2,940 um^2 on the third drawing). The
symmetry budgets hold: abs(C(x1) - C(x2)) 0.103 / 0.127 fF, x1 / x2 to each moving net within
0.098 fF. The slicer outputs, the latch, dmux / dmuxb and the inputs stay over as on the third
drawing (the core, latch and flop are redrawn unchanged); clk is 19.62 fF, met.

**Cause.** x: what remains is the core's own wiring, drawn for the third cut: on P's x1, 1.25 fF to
vss (the substrate, mostly the Metal3 trunk of about 10 um at 2.985 um from the axis and the Metal2
straps of the input rows), 1.20 to x2 (the two row-2 crossovers on Metal4 over the input rows, the
collinear straps' ends), 1.08 to vdd (the x resets' contact columns beside their vdd columns, the
vdd line crossing the trunk), 0.76 to the tail, 0.67 to the auxiliary footer ya, 0.3..0.4 each to
san, clk, inp and inn. The auxiliary pair adds 0.9 um of strap and 0.6 um of trunk a side.
Area: the DACs' devices are long-channel for matching (64 trim units of 0.3 x 5.4 um, 36 common-mode
units of 0.3 x 8 um, 45 + 45 tap and fixed units of 0.3 x 1.75..2.53 um per DAC) and the resistors
are long (the bias's 240 um rhigh start-up resistor and 60 um rppd, the inputs' 2 x 40 um rhigh,
each DAC's 2 x 40 um rppd sense resistors), drawn in series segments of 20 um and 8 um; the tap rows
sit at 1.6 um pitch for their upright switch pairs and gate contacts.

**Fix (not made this session).** x: the trunks on Metal5 (less to the substrate) and the row-2
crossovers redrawn so that x1's and x2's lines do not run side by side, then the straps shortened;
the loop at ss on this drawing (363 ps at 20 mV, the pair's timing run) shows what the remaining
wire costs against the schematic pair. Area: the resistors folded under the DACs' arrays and the
tap rows at the trim array's pitch with the switches in a band of their own, or units of a smaller
area where the mismatch budget allows (the slicer branch's sizing, not the drawing's). Both stay
printed as over in `make wirecap` and are for the pending list.

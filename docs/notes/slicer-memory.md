# Slicer: decisions that remembered the previous one (FC-3)

**Seen.** The first cut's thresholds scattered by ~4 mV and its tap steps alternated (the
design review, FC-3). Measured on the second cut with `repeat_test` of benches/slicer_char.py:
P slicer, trims 32; each decision of a search follows one forced cycle at +100 mV from the
located point (then at -100 mV); threshold = 50 % point of decisions counted at 7 fixed levels
0.25 mV apart. Figures are after-1 minus after-0.
1. Before the equalisers, with the selecting latch replaced by an ideal one (a development deck):
   after a forced 1 all counted decisions were 0 up to -1.49 mV, after a forced 0 the threshold
   was -2.3 mV; at the sampling instant x1 - x2 was +4.5 mV after a 1 and +1.9 mV after a 0.
2. With the equalisers and the ideal latch: 0.00 mV at tt (below the 0.25 mV step). With the
   pair's selecting latch (NAND form): +2.99 mV at tt, and the trim scan's counted decisions
   alternated 0101 at fixed levels 0.25 mV apart.
3. At tap code 8 at ss, with either latch: +1.24 mV.
4. With the pair's present latch (one stage to each output, its file of 2026-12-20 03:16) and no
   buffers: +1.74 mV at tt and at ss.

**Cause.** (1) The loser's x node falls to 0 and its reset PMOS did not bring it back to vdd in
the 500 ps of reset, so the next decision started from an x1 - x2 that depended on the last one.
(3) The same at ss with the tap on: the x nodes, heavier now, were ~70 mV short of vdd at the end
of reset and the input devices, 100 mV apart, leak unequally into the floating tail. (2, 4) The
outputs drive the latch's pull-up PMOS whose drain is q or qb, the decision held: after a 1 the
PMOS on outn sits between two nodes at vdd and shows its full channel when it turns on, the one on
outp has the supply across it; outn carries ~0.6 fF more and the next decision leans to 0. A
load that depends on the held decision is a memory of it.

**Fixes.** (1) PMOS equalisers in reset, x1-x2 and outp-outn. (3) x-node reset PMOS 0.8u -> 2u,
equaliser 0.8u -> 1.5u: 0.00 mV at tap 8 at ss (the loop at ss grew by ~10 ps). (2) First fix:
two inverters a side between the core and the latch: 0.00 mV at tt, ss, ff, but the pair's
timing run gave T_loop 394 ps at ss at 20 mV against 315 ps without them (the budget is 330 ps):
removed. (4) The fix belongs to the latch: a MOS capacitor from each slicer output to the other
latch output (PMOS 1.2u/0.13u, source and drain on qb for sbp and sbm, on q for rbp and rbm), so
that the output's load is the same whichever state is held. On a development copy of the latch
(no buffers): -0.25 mV at tt and ss, -0.50 mV at ff, -0.25 mV at tap 8 at ss; 2.5u
overcompensates (-1.49 mV at tt). The single-pair loop check at ss at 20 mV: 289 ps without the
capacitors, 298 ps with them, 370 ps with the buffers. The latch has carried these capacitors
since 2026-12-20 04:09 UTC (its file); the StrongARM still has its buffers, and all of the
pair's datasheet figures are with them. Next: take the buffers out and check the tap lengths and
the trim bias again at ss.

**Run.** `python3 benches/slicer_char.py --repeat tt` (and ss, ff), 2026-12-20, on the circuits
of each step; the latch and ideal-latch variants were development decks, not kept.

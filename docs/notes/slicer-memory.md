# Slicer: decisions that remembered the previous one (FC-3)

**Seen.** The first cut's thresholds scattered by ~4 mV and its tap steps alternated (the
design review, FC-3). Measured on the second cut with `repeat_test` of benches/slicer_char.py
(P slicer, codes 32, tap 0, tt; each decision of a search follows one forced cycle at +100 mV,
then at -100 mV; threshold = 50 % point of decisions counted at 7 fixed levels 0.25 mV apart):
1. Before the equalisers: with the selecting latch replaced by an ideal one (a bench-only
   stand-in), after a forced 1 all counted decisions were 0 up to -1.49 mV while the threshold
   after a forced 0 was -2.3 mV; at the sampling instant x1 - x2 was +4.5 mV after a 1 and
   +1.9 mV after a 0.
2. With the equalisers, the ideal latch repeated (difference 0.00 mV, below the 0.25 mV
   staircase step), but the real selecting latch gave +2.99 mV (threshold higher after a 1), and
   the trim scan's counted decisions alternated 0101 at fixed levels 0.25 mV apart.

**Cause.** (1) The x nodes were not back to the same state at the end of reset: the loser's x
node falls to 0 and its 0.8 um reset PMOS does not bring it all the way to vdd in 500 ps, so the
next decision starts from an x1 - x2 that depends on the last one. (2) The core's outputs drove
the selecting latch directly. Its series PMOS (gate on the slicer output) has its drain on q or
qb, which hold the last decision: after a 1 the PMOS on outn sits between two nodes at vdd (full
channel capacitance when it turns on), the one on outp has 1.2 V across it, so outn carries
~0.6 fF more than outp and falls later: the next decision leans to 0. A load that depends on
the held decision is a memory of it.

**Fix.** (1) PMOS equalisers in reset between x1 and x2 (0.8 um) and between the core outputs
(0.5 um). (2) Two inverters a side between the core and the latch (first skewed, 1.0u/0.3u, so
the small common sag of the core outputs does not reach the latch; second 1.2u/0.6u for the
latch's ~5 fF): the core sees one small gate whose output is low at the start of every decision.

**Run.** `python3 benches/slicer_char.py --repeat tt` (the bench function `repeat_test`),
2026-12-20, on the circuits before and after each fix: +2.99 mV before the buffers, 0.00 mV
after (the staircase's step is 0.25 mV). The ideal-latch check was a development deck (the
pair with its latch replaced), not kept. The figures at tt, ss and ff are in the pair's
datasheet.

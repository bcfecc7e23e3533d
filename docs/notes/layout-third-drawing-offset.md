# Layout: the third drawing's common offset

**Seen.** On the third drawing of the slicer pair the thresholds at tap 7 at ss are +61.2 mV (P)
and -76.9 mV (M) (the pair's timing run on the extraction of 2026-12-21 04:27 UTC), against +68.1
/ -68.5 mV on the second drawing (03:37 UTC): the pair's common offset (P + M)/2 moved from -0.2 to
-7.8 mV (ss_cold: -6.5 mV, 04:36 UTC). Of it -7.1 mV came with one step (03:59 UTC): outp leaving
the core over the gap instead of over XMR4's x2 diffusion. The tap bench at ss reads the largest
|V_P + V_M|/2 over the codes as 12.54 mV (`signoff sim signoff/specpair.toml slicer_tap --corner
ss`, 04:34..04:36 UTC), against 2.70 mV on the second drawing (the same bench on that drawing's
extraction, 04:41..04:42 UTC).

**Cause.** During evaluation x1 and x2 fall and couple into the outputs, which float high until the
latch regenerates; the coupling from x2 to outp against x1's to outn acts as an input offset
(about 30 mV a femtofarad in these steps). The second drawing's 0.39 fF of extra x2-outp coupling
cancelled the other asymmetries by chance. With it down to 0.11 fF (DP-3's budget is 0.1) those
show: x1 and x2 to the inputs (x1-inn 0.465 against x2-inp 0.321 fF, the row-2 crossover lines
of the cross-quad, one under the row over inn's Metal2 line and one over the row) and the outputs
to clk (sap 0.52 against san 0.32 fF).

**Fix (not made).** Put the balance back by symmetry, not by chance: the row-2 crossovers both over
the row (their vias' pads turned so that the two lines pass), and the outputs' paths to the latch
with equal coupling to clk; then `make wirecap` (every x coupling within 0.1 fF) and the untrimmed
thresholds again. The trims take the present offset out (reach about 62 mV each way at ss), and
h1 = (P - M)/2, the tap rows' figure, does not move with it.

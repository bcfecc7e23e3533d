# Slicer: 15 mV of hysteresis from the latch's input load

**Failure.** With each StrongARM output on the top (drain-side) NMOS of its NAND in the SR
latch, the slicer's threshold depended on the previous decision: at tt, code 32, an input of
0 or +10 mV read 1 after a 1 and 0 after a 0; the threshold moved by about 15 mV.

**Cause.** The top device's source is the stack's middle node, which floats or is grounded
depending on the held state, so the gate capacitance each StrongARM output sees (and its
regeneration) depended on the latch state: a load imbalance of ~1.5 fF on ~15 fF outputs.

**Fix.** Each StrongARM output drives the bottom NMOS (source at vss, or at a node held low
in reset): its load no longer depends on the held state. Measured after the fix with
alternating +-0.1 V and probe levels (bench deck of the hysteresis check, tt and ss): the
threshold lies between -20 and 0 mV after a 1 and after a 0 alike (no state dependence at
the 20 mV step of that check).

A later apparent "hysteresis" of 50-110 mV at ss was a bench error, not the circuit: the probe
levels changed at the clk edge, so the slicer sampled mid-transition. Levels now change
mid-way through reset.

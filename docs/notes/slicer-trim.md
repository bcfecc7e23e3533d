# Slicer: offset trim that loaded, pumped or dumped the integration nodes

Three trims failed before the one in the circuit.

1. **Long-channel units at full gate drive** (W 0.15u, L 1.5..3.5u, gate = code bit, on
   the tail). The units needed for a 2 mV LSB are long, and in reset they conduct with their
   whole channel: each x node saw ~250 fF and was still at 0.6 V at the end of reset (tt).
   Reset was incomplete and the decision followed the previous cycle.
2. **Mirror-biased units switched at the gate** (gate = vb or 0 through a pass NMOS). The
   switched gate nodes (~37 fF) were pumped by the x/footer swings to 0.73 V against
   vb = 0.47 V: a 60 mV offset at code 32 and bits 0-4 without effect.
3. **Units behind a clocked switch on the drain side, nodes discharged in reset.** At the
   clk edge x dumped its charge onto the discharged switch and unit nodes; this dump, not
   the unit current, set the shift (the range did not move when the unit current was cut
   by 30 %), and with the bit switches on the sources the off units' floating sources leaked
   at 105 C and the trim became non-monotonic at ss (codes 0 and 63 both +21 mV).

**Fix (in the circuit).** Units biased by a local mirror (rhigh into a diode of two units,
4u x 4u MOS capacitor on vb), their drains switched onto x2 by the code bits (x1: a fixed
32-unit set and 31 dummies behind the same switches), their sources on their own clocked
footer ys. No node is discharged in reset and then connected to x, the off units hang on
x only by a switch's drain, and no current flows in reset.

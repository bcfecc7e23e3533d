# Slicer: offset trim that loaded, pumped, dumped or cancelled

Five trims failed before the one in the circuit (all measured with the specpair at 0.85 V CM).

1. **Long-channel units at full gate drive** (W 0.15u, L 1.5u, gate = code bit). In reset they
   conduct with their whole channel: each x node saw ~250 fF and was still at 0.6 V at the end
   of reset (tt). Incomplete reset.
2. **Mirror-biased units switched at the gate** (gate = vb or 0 through a pass NMOS). The switched
   gate nodes were pumped by the x and footer swings to 0.73 V against vb = 0.47 V: +60 mV offset
   at code 32 (tt).
3. **Units behind a clocked drain switch, nodes discharged in reset.** At the clk edge x dumped
   charge onto the discharged nodes; the dump, not the unit current, set the shift (cutting the
   unit current by 30 % left the range at about +-97 mV, tt).
4. **NMOS drain switches per bit, fixed 32-unit set on x1.** The NMOS switch leaves the unit node
   at vdd - Vt, the units drew late and the switch capacitance won: code 63 gave -10.9 mV and
   code 48 +20.5 mV at ss. With PMOS switches the range was +-5 mV at ss (units too weak); with
   5x the unit current the range was -95 / +45 mV at ss: the fixed set against a variable set
   changes the total current with the code.
5. **Steered PMOS drain switches** (d node moves from x1 to x2 with the bit): at tt the unit
   node's capacitance, which moves with the bit, cancelled the unit current: code 63 gave ~0 mV.

**Fix (in the circuit).** Current-steering cells: each bit is a source of 2^b mirror-biased units
on the clocked footer ys under a pair of NMOS switches whose drains sit on x1 and x2 at every
code; the bit steers the current. One extra unit always on x1 centres the range on code 32.
Total current and the load on each x node are the same at every code. Range with rhigh 0.5u x 7u
(input stepped by 5 mV a cycle): tt -60..-65 / +65..+80 mV, ss -60..-65 / +65..+70 mV, ff
-65..-80 / +75..+90 mV, ss_cold -55..-60 / +65..+70 mV at codes 0 / 63.

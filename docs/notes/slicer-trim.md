# Slicer: offset trim that loaded, pumped, dumped, cancelled, lagged or drifted

The trim must be binary and monotonic with LSB <= 2 mV, DNL < 0.5 LSB and >= +-60 mV from code
32 at tt, ss, ff and ss_cold (the architecture, Blocks: strongarm; the design review, FC-2).
Eight designs failed before the one in the circuit.

First cut (specpair at 0.85 V CM):
1. **Long-channel units at full gate drive** (W 0.15u, L 1.5u, gate = code bit). In reset they
   conduct with their whole channel: each x node saw ~250 fF and was still at 0.6 V at the end
   of reset (tt). Incomplete reset.
2. **Mirror-biased units switched at the gate through a pass NMOS.** The switched gate nodes were
   pumped by the x and footer swings to 0.73 V against vb = 0.47 V: +60 mV offset at code 32 (tt).
3. **Units behind a clocked drain switch, nodes discharged in reset.** At the clk edge x dumped
   charge onto the discharged nodes; the dump, not the unit current, set the shift.
4. **NMOS drain switches per bit, fixed 32-unit set on x1.** Code 63 gave -10.9 mV and code 48
   +20.5 mV at ss: the fixed set against a variable set changes the total current with the code.
5. **Steered PMOS drain switches.** The unit node's capacitance, which moves with the bit,
   cancelled the unit current at tt: code 63 gave ~0 mV.
6. **Current-steering cells, one NMOS switch pair per bit group** (the first cut's circuit). The
   0.15 um switches of the groups of 1..8 units limited the group currents (15 / 28 / 46 / 60 /
   89 / 178 uA at tt against 15 x 2^b, FC-2): the threshold fell at codes 15->16, 31->32 and
   47->48, LSB ~5 mV.

Second cut (this work; `bits` checks: thresholds at codes 0, 1, 2, 4, 8, 16, 31..33, 48, 63 by
the counted-decision search of benches/slicer_char.py, development decks not kept):
7. **The same cells with one switch per unit** (m = 2^b). Binary by construction, but the
   drain-side switch is a cascode whose source starts at vdd - Vt: it conducts only as x falls,
   and x collapses ~50 ps after clk. At tt the whole range was -15.7..-1.5 mV and bits 0..3
   moved the threshold by almost nothing (codes 1..8 all at -15.7..-15.4 mV).
8. **Units with drains straight on x, switched at the gate** between vb and 0 by inverters
   powered from vb. With one driver per four units, the x nodes' fall kicked the gates and bits
   0 and 1 weighed 2.0 and 2.7 units' worth against 0.9 for bits 2..5; with one driver per unit
   the bits were binary (w0..w3 = 1.99, 3.98, 7.96, 15.93 mV at tt), but a code change switched
   up to 63 gates from vb: vb dipped 73 mV and took ~8 ns to recover, and the search after the
   31 -> 32 change failed.

**Fix (in the circuit).** Mirror units with their drains straight on x1 and x2 and their gates
on vb at every code, switched at the source: each unit reaches the clocked footer ys through its
own switch (bit b: 2^b units and switches on x2 gated by the bit, 2^b on x1 by its complement;
one extra unit always on x1 centres the range on code 32). 64 units conduct at every code, no
gate moves when the code changes, and every unit sees the same switch. At tt (ideal latch): w =
2.99, 6.22, 12.44, 24.64, 48.79, 94.84 mV for bits 0..5 before the unit current was set.

**Bias: a unit current that tracks the pair.** The LSB is a unit current over the pair's gm.
Normalised to tt, with the core of that time:
- rhigh into the units' diode: ss 1.16, ff 0.96, ss_cold 0.83;
- a replica of the input device with its gates on inp/inn: ss 0.97, ff 1.05, ss_cold 0.80;
- a long replica (0.15u/0.6u) with its gate on vdd: ss 0.91, ff 1.05, ss_cold 1.0.
The circuit sums the long replica (mirrored by a PMOS pair) and rhigh (about one quarter of the
LSB at tt): 0.95..1.07 with the unbuffered core. With the final core (buffered outputs) the full
scans give LSB 2.03 mV at tt, 1.92 at ss, 2.20 at ff (0.94 and 1.08 of tt) and ss_cold lower
still (the pair's datasheet): the unit current is set so that tt and ss sit near 2 mV; then ff is
above 2 mV and ss (code 63) and ss_cold fall short of 60 mV. **Not solved:** a bias that tracks
the pair's gm within the 3 % that LSB <= 2 mV and >= +-60 mV together allow.

**Run.** Full scans: `trim_table` of benches/slicer_char.py at tt, ss and ff, 2026-12-20 (the
pair's datasheet); the bias variants were `bits` checks (development decks, not kept).

# Slicer: DFE loop time at ss

**Failure.** With a NAND SR latch per slicer and a static AOI22 mux after them, clk to dmux at
ss (1.14 V, 105 C) with +-20 mV was 530 ps (rising) - more than the 500 ps half period, so the
loop could not close at ss, against 330 ps in the budget (DR-8).

**Cause.** The kit's gates are slow at ss: a fan-out-of-4 inverter takes 90 ps at ss (65 ps at
tt; a six-stage chain run at both corners). The path was StrongARM + two NAND stages + AOI +
inverter; the StrongARM itself needs ~250-300 ps at 20 mV at ss to reach full swing.

**Fix, partial.** The selection is folded into the latch (srlatch selects the set and reset
inputs of the selected slicer): one gate after the StrongARM for a 1, two for a 0. The latch
also holds dmux until this half fires again (the other half's select no longer changes it),
so dmux is valid for most of a period and the retime flop runs on clkb delayed by two
inverters (DR-8's replica-delayed clkb). Input pair 4u -> 6u, tail 6u -> 8u, reset PMOS 1.5u
-> 0.8u. See the datasheet for the measured loop time; it still exceeds 330 ps at ss.

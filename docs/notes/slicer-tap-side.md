# Slicer: tap side chosen by a source switch moved the pair's midpoint

**Failure.** The tap devices of both sides shared the decoded thermometer gates; tsgn chose
the side by switching the sources (ts1/ts2) to the footer. At ss, code 15: P at +238 mV but
M at -135 mV; the pair's midpoint (V_P + V_M)/2 moved by +51 mV with the code.

**Cause.** The unused side's devices were on (gate high) with their sources floating: the
floating node hung on that side's x node as a capacitor, slowing it in every evaluation, so
both slicers' thresholds moved the same way.

**Fix.** The side is chosen at the gates: g2_k = t_k and tsgn, g1_k = t_k and not tsgn (30
NOR2 after the decoder). Unused devices are off; each x node sees the same 15 off drains at
every code. slicer_tap prints the midpoint's largest move as tap_offset_max_mv.

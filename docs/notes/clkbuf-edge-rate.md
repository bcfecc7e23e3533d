# clkbuf: output stage too weak for 60 ps edges (twice)

**Failure 1.** The first cut (first stage 1/2 um, output stage 4/8 um nmos/pmos) gave 20-80
edges of 55 ps at tt into a 75 fF lumped load (a clock-only deck of the clkbuf alone, 5 ns,
`meas` on the third edge). The contract is <= 60 ps at every corner, and ss/ss_cold are about
1.35x slower than tt: that cut would have missed at ss by about 15 ps.
Fix 1: output stage 10/20 um, first stage 2.5/5 um: 30..34 ps tt, 42..46 ps ss into the
architecture's budgeted load (15 fF a slicer clock pin, 30 fF wire, the flop pins).

**Failure 2.** The budgeted slicer pin was wrong. A charge measurement on the specpair's
clock pins (two StrongARM clock inputs on one ideal 50 ps clock edge, `meas integ` of the
source current over the rising edge, tt) gave 65.7 fC on clk, i.e. about 55 fF at 1.2 V (each
slicer's 8 um tail switch and four 0.8 um reset pmos), and 2 fF on clkb (the retime flop).
ck carries the even pair's clk and the odd pair's clkb, ckb the reverse, so each net sees about
40 fF more than budgeted. Into that load, the 10/20 um stage gave 57 ps at ss: 3 ps from the
limit (a clock-only pre-run of benches/dr1_deser.py with 55 fF stand-ins).

**Cause.** Sizing against the budget's pin estimate instead of the block that will be there.

**Fix 2.** Output stage 16/32 um (fingers of 4 um), first stage 4/8 um, cross-couplers scaled
with them; the DR-1 bench now loads each clock net with 55 fF (a specpair clk pin, measured)
plus 15 fF (a clkb pin, the budget's figure, above the 2 fF measured) plus 30 fF of wire.
45 ps at ss in the same pre-run. The clock load figure goes to the lead: the lane's clock
power grows with it.

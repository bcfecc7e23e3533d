# Layout: lines of two nets meeting on one metal in the fourth drawing

**Seen.** While the pair was drawn again for the auxiliary pair and its DACs (layout/strongarm.py,
layout/slicer_dac.py, layout/specpair.py; 2026-12-21 12:00..13:14 UTC), LVS (`signoff run
signoff/specpair.toml --only drc,lvs`, and the same checks on each cell alone against its own
subcircuit in development runs) refused these states of the drawing, each a short between nets:

| nets shorted | where |
| --- | --- |
| vr - vl (DAC) | a load's, a sense resistor's and a decoupling capacitor's riser to its own link crossed the other net's link on the same metal (Metal2; the two capacitors' gate lines on Metal4 at one height) |
| vdd - vss | the common-mode array's dummy bar line ran into the loads' vdd line (Metal2); the capacitors' vss lines crossed the vdd line |
| ncm - vss | the common-mode array's dummy row 0.86 um from the gate bar: their poly touched (the trim array's 1.04 um kept) |
| ut0 - utx | a via pad 0.72 um tall on one bus touched the other group's Metal3 stub |
| tapt_k - taptb_k | the output riser's via stack had a 0.72 um Metal2 pad that reached the input riser's pad at the tap inverters |
| ta_k - ta_j (all k) | the tap switches' gate stacks had 0.72 um Metal3 pads that reached the vl column |
| trim5 - vss | the band's supply via had a 0.72 um Metal2 pad over trim5's gate line |
| vrm - vlm (wired differently) | M's held tap halves tied with the wrong polarity (ta high, tab low) at the top level, before the tap's second freeze removed the held halves |

DRC found no short; it found the same places only where the spacing, not the overlap, was short.

**Cause.** Each line was placed by hand from its own terminal to its destination; where a riser's
end or a via stack's default pad (0.72 um along one axis) reached a line of another net on the
same metal, the two merged. The same script's cells passed LVS alone and failed in the block where
a top-level line met them.

**Fix.** Each place as listed: the risers ordered so that the one to the farther link is the outer
one (XRL to the upper line, XRR to the lower; the sense chains likewise), the capacitors' gate lines
at different heights, the dummy rows at 1.04 um from the bars, the via stacks' pads turned or made
narrow (0.2 um) where a line of another net passes, the tap ties by the DAC's pin order (ta above,
tab below). The checks were run again on the whole pair after each: DRC clean and LVS matched
(13:14 UTC on the drawing as committed). The tracer used to find the second net of a short
(build/dev, not committed) followed metal, vias, contacts and poly, with the resistors' bodies
taken out.

# specpair: speculative slicer pair (second cut, schematic)

One half of the half-rate, loop-unrolled one-tap DFE (the architecture, Blocks: strongarm,
srlatch, specpair). Files: circuits/strongarm.spice (this page's slicer), circuits/srlatch.spice
and circuits/specpair.spice (the selecting latch, the pair and its retime flop: the pair's
timing run, docs/runs/slicer-timing.md). Benches: benches/slicer_char.py (thresholds, trim and
tap tables, repeatability, kickback, noise, the model's slicer keys), benches/slicer_tap.py (the
specification's tap rows, a signoff bench), benches/tap_sweep.py (DR-9, `make dr9`),
benches/slicer_timing.py and benches/slicer_offset.py (the pair's timing and mismatch benches).

## Ports (the project's contracts page)

- strongarm: inp inn clk trim5..trim0 ta15..ta1 tb15..tb1 outp outn vdd vss. Reset (outputs
  high) while clk is low; inp above inn by more than the threshold: outn falls (a 1).
- specpair: inp inn clk clkb selq selqb tapt15..tapt1 trimp5..trimp0 trimm5..trimm0 d dmux dmuxb
  vdd vss. P's ta lines and M's tb lines are the thermometer code; the other side is tied low.

## How the StrongARM works

- Core: NMOS input pair 6u/0.13u on an 8u clocked tail; cross-coupled 2u NMOS (sources on the
  integration nodes x1/x2) and 1.5u PMOS; reset PMOS 0.8u on the core outputs and 2u on the x
  nodes; PMOS equalisers in reset between x1 and x2 (1.5u) and between the core outputs (0.5u).
- Kickback neutralisation (FC-5): each input also sees the other side's x node through a 3u dummy
  (source and drain on that node), so only the x nodes' common swing reaches the inputs.
- Output buffers (FC-3): two inverters a side (1.0u/0.3u skewed low, then 1.2u/0.6u), so the core
  never sees the latch, whose input load depends on the decision it holds. They cost ~80 ps of
  DFE loop at ss (see Open issues).
- Offset trim (FC-2): 64 mirror units (0.15u/0.3u, gate on vb) with drains straight on x1/x2,
  switched at the source, one 0.15u switch per unit: bit b is 2^b units on x2 (switches on the
  bit) and 2^b on x1 (switches on its complement), one more unit always on x1; 64 units conduct at
  every code, x2 carries code units and x1 64 - code. The unit bias sums a long replica of the
  input device (0.15u/0.6u, gate on vdd, mirrored by a 1.2u:0.73u PMOS pair) and rhigh
  (0.5u x 33u) into a diode of 6 units (the design note on the trim).
- Tap (FC-4): 15 thermometer devices a side on their own clocked footer, 0.15u wide, lengths
  shaped against the threshold law (0.45u for device 1 down to 0.24u for device 15).
- Devices: 101 a StrongARM (89 in its body, 12 in the trim bits' inverters), 254 in the pair with
  the latch (28) and the retime flop (24). Every device of the trim is one instance with m = 2^b.

## How the thresholds are measured (FC-3)

As calibration uses the slicer: decisions counted at fixed input levels, the threshold their 50 %
point. Each search (one slicer through selq, one set of codes, codes stepped by PWL while the
slicer resets) first locates the threshold with a few bisection cycles, started from the previous
search's point plus the expected step, then counts one decision at each of a fixed staircase of
levels 0.25 mV apart about that point (6 levels for the trim scans, 8 for the tap table); the
threshold is the count's 50 % point (good to 0.125 mV). A staircase that is all 0 or all 1 is an
error; one whose decisions are not a clean step is reported (a decision that does not repeat).
The pair is driven at the CTLE's output common mode through its output resistance at the corner
(operating_point on circuits/ctle.spice: tt 0.853 V / 429 ohm, ss 0.834 V / 477 ohm, ff 0.866 V /
385 ohm, ss_cold 0.849 V / 471 ohm per side), with 20 fF of wire on sp and sn and 10 fF on dmux,
dmuxb and d; clocks 1 GHz, 40 ps edges.

FIGURES

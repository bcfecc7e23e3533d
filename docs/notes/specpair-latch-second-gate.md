# Specpair: the selecting latch's second output came a gate late

**Seen.** The pair's timing bench (benches/slicer_timing.py: both halves wired as in the lane,
each select driven by the other half's real latch, tap code 7, trims 32) on the NAND set-reset
latch of the first cut, forcing mux already removed: at tt the decisions of 0 took 376..447 ps
from clk to dmux even at 200 mV of overdrive, against 204..290 ps for the 1s. A single-pair deck
(select held, the other half's select devices as load, +-20 mV) gave clk to the later of q and
qb of 418 ps at tt and 571 ps at ss (the earlier one 255 / 341 ps): the architecture's loop
budget is 330 ps at ss.

**Cause.** In a NAND set-reset latch only one output moves straight from the slicer (q rises
through the PMOS pair when outn falls; qb rises when outp falls). The other output moves only
after the first has swung, through a three-high NMOS stack (state, select, slicer), into ~25 fF
(the lane's 10 fF of wire, the other half's four select devices, the retime flop). The other
half needs both q and qb on its select devices, so the loop waits for the second gate: ~160 ps
at tt, ~220 ps at ss.

**Fix.** circuits/srlatch.spice drives each of q and qb in one stage from each slicer output:
a PMOS branch (select at the rail, slicer output at the node) pulls up straight from the falling
output, and an NMOS branch (select at vss) pulls down from a small local inverter on the other
output, so both outputs move together; a minimum keeper holds them through the slicers' reset
(every branch is off then, whatever the select does). Sizes from the pair's timing bench at ss,
20 mV (select PMOS / slicer PMOS / NMOS): 3u/1.5u/2u 339 ps, 4u/2.5u/1.5u 319 ps, 4u/2.5u/2u
315 ps (kept), 5u/3u/2.5u 313 ps. With the new latch the slowest path is the PMOS branch, 15..50 ps
behind the NMOS branch; the slicer is most of the rest.

**Run.** `python3 benches/slicer_timing.py ss` (and the other corners), figures in the run record
of the slicer timing (docs/runs/slicer-timing.md). The single-pair decks of the comparison were
development runs under build/ and are not kept.

**Later the same day: the StrongARM's output buffers, and shared select devices.** The StrongARM
work added two inverters on each slicer output (FC-3: the latch's PMOS, drain on q, moved the
threshold with the decision held). On the same bench at ss the loop went from 315 to 394 ps at
20 mV; the latch's two outputs still cross within 0..10 ps of each other. The select devices are
now one per select line and branch kind, shared by the q and qb branches of a slicer (only one
conducts in a decision): each select line, the other half's q or qb, drives one 4u PMOS and one 2u
NMOS instead of two of each. Same bench and StrongARM copy at ss, 20 mV: 393 ps with a device per
branch, 379 ps shared (kept); 3u/1.5u shared select 382 ps; slicer PMOS 3.5u with 1.5u NMOS 395 ps.
Runs: `benches/slicer_timing.py` run_pair(parts thr, loop) on a frozen copy of the StrongARM under
build/ (it was changing under the runs; each run's deck holds its netlist).

**Then: the balancing capacitors, and the buffers out again.** The latch now carries a 1.2u PMOS
capacitor from each slicer output to the other latch output (FC-3: the input load no longer
depends on the decision held), so the StrongARM drives it directly. On one frozen netlist (this
latch, the StrongARM of commit 15dac57, no buffers), T_loop at 20 mV: 318 ps at ss, 314 ps at
ss_cold, 318 ps at ss_pbcs, 232 ps at tt; the capacitors cost ~20 ps at ss (294 ps without).

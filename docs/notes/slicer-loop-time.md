# Slicer: DFE loop time at ss

**Failure.** clk to dmux at ss (1.14 V, 105 C) is above the 330 ps of DR-8. First cut, P slicer,
trims 32, tap 0, measured by slicer_char.timing: 399 / 373 / 347 ps at 10 / 20 / 40 mV
(tt: 284 / 268 / 253 ps).

**Cause.** The kit's gates are slow at ss: a fan-out-of-4 inverter takes 90 ps at ss and 65 ps at
tt (a six-stage chain, same decks' header). The StrongARM needs ~250-300 ps at 20 mV at ss before
its outputs swing, and a NAND latch needs one gate for one polarity and two for the other.

**Changes made.** The DFE selection is folded into the latch (srlatch selects the set and reset
inputs of the selected slicer): StrongARM, then one gate for a 1 and two for a 0, with no mux
after the latch. The latch holds dmux until this half fires again, so dmux is valid for most of a
period and the retime flop runs on clkb delayed by two inverters (DR-8's replica-delayed clkb;
56 ps tt, 70 ps ss). The first loop-time figures of this work (~530 ps) came from a bench whose
probe levels changed at the clk edge; they overstated the loop time and are not used.

**Still open.** 43 ps over budget at 20 mV at ss. Next steps: a faster latch input (the
StrongARM outputs drive 2u PMOS / 1.5u NMOS), the trim's common-mode current (64 units of
~25 uA on the x nodes) lowers the integration gain and could be made smaller with a bias that
tracks the pair's gm.

**Second cut (FC-1), 2026-12-20.** The forcing mux is gone (the other half's q/qb drive the select
devices straight); the pair's timing bench (benches/slicer_timing.py) now measures the loop as the
lane closes it: both halves wired as in the lane, tap code 7, each overdrive taken from the
selected slicer's measured threshold, clk to the later of dmux and dmuxb (the other half needs
both). On that bench the NAND latch's second output came a gate late: 571 ps at ss at 20 mV
(design note: the selecting latch's second gate). The latch now drives q and qb in one stage
each, with shared select devices and capacitors that balance its input load (FC-3); T_loop at
20 mV is 318 ps at ss, 314 ps at ss_cold, 232 ps at tt, inside the 330 ps of the architecture,
Critical timing, with the StrongARM driving the latch directly (its output buffers cost ~80 ps:
design note "Specpair: T_loop at ss above 330 ps once the slicer outputs are buffered"). Figures
of every corner: the run record of the slicer timing. The first-cut figures above
(slicer_char.timing, one pair, dmux only, tap 0) are not comparable with these.

**Second cut (2026-12-20).** Without the forcing mux and with the pair's new latch, the pair's
timing run gave 315 ps at ss and ss_cold at 20 mV. The StrongARM's output buffers, added for
FC-3 (the design note on the slicer's memory), brought it to 394 / 398 ps; the larger x-node
reset PMOS (2u, same note) added ~10 ps more in a single-pair check at ss (360 -> 370 ps). The
way back under 330 ps is a latch whose input load does not depend on its state, so the buffers
can go (single-pair check at ss: 298 ps with such a latch and no buffers); asked of the latch.

# Specpair: T_loop at ss above 330 ps once the slicer outputs are buffered

**Seen.** The pair's timing bench (benches/slicer_timing.py, both halves as in the lane, tap 7,
20 mV from the selected threshold): with the StrongARM's FC-3 output buffers (two inverters a side)
T_loop is 394 ps at ss, 398 ps at ss_cold and 392 ps at ss_pbcs with the latch of one device per
branch, 379 ps at ss with the shared select devices; the architecture's budget is 330 ps. The same
bench gave 315 ps at ss and ss_cold before the buffers.

**Cause.** At ss, 20 mV (single-pair deck, select held): the core's outputs part ~190 ps after
clk, the buffered output crosses vdd/2 at ~241 ps, the latch's outputs at ~371..375 ps. The
buffers cost ~80 ps of loop; the latch's stage into ~30 fF (q, wire, the other half's select
devices, the retime flop) ~130 ps, of which the local inverter of the NMOS branch is one stage.
The buffers stay: without them the latch's PMOS, drain on q, loads the core by the decision held
(FC-3, the StrongARM work's note).

**Measured options (not all in the product).**
- Shared select devices (in circuits/srlatch.spice now): 393 -> 379 ps at ss.
- One buffer inverter in the StrongARM, outputs rising (low in reset), and the latch's NMOS
  branches on them directly, its PMOS branches through the local inverters: 377 ps at ss; with
  NMOS-heavy local inverters (0.6u/1.2u) 365 ps (a device per branch, StrongARM copy of 03:27
  with the second inverter removed, build/ only). This changes the StrongARM's output polarity in
  the contracts page's port list: the lead's and the StrongARM work's decision.
- Neither reaches 330 ps alone: the core's resolve (~190 ps at 20 mV at ss to parting) must come
  down, the StrongARM work's "lighter x nodes" (FC-1, FC-6).

**Fix (second step).** The buffers were there only because the latch's input load depended on
the decision it held (FC-3). The latch now carries a 1.2u PMOS capacitor from each slicer output
to the other latch output, so each output's load is the same whichever decision is held (the
StrongARM work measured -0.25 mV of memory at tt and ss with it on a copy of this latch, against
+1.74 mV without), and the StrongARM can drive the latch directly again. Without the buffers and
with the shared select devices, T_loop at 20 mV was 294 ps at ss and 297 ps at ss_cold before the
capacitors (StrongARM of commit 15dac57); with them, the run record of the slicer timing.

**Run.** `python3 benches/slicer_timing.py ss` (run record of the slicer timing); the option
decks under build/specpair_w1/exp (development, not kept).

**Checked (FC-3 with the capacitors).** `slicer_char.repeat_test` (P slicer, trims 32, tap 0,
threshold after forced 1s minus after forced 0s) on the frozen netlist of the run record (this
latch with the capacitors, StrongARM of commit 15dac57 without buffers): -0.25 mV at tt and at ss
(+0.37 mV after 1s, +0.62 mV after 0s; the counted staircase is 0.25 mV a step), inside the 1 mV
of FC-3. Run 2026-12-20 04:33, `repeat_test(corner, frozen netlist)` from Python, tt and ss.

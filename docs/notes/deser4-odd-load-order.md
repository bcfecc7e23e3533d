# deser4: the odd half's load from ck250 comes one bit pair early

**Seen.** With the retime moved to each pair's own next clock edge (the first-cut review, FC-1;
the contracts page, "Timing of the retimed decisions"), d_e changes after ck and d_o after ckb,
so the even deser4 shifts on ckb and the odd one on ck, each loading on the other phase. The
straight rewiring keeps one load flop per half retiming ck250: even on ck, odd on ckb. On a copy
of the DR-1 bench with the odd load flop wired that way (tests/cases/dr1_odd_loads_from_ck250.patch,
`make dr1-faults CORNER=tt`, 2026-12-20) the words were pair-swapped: 66 bit errors in 264.

**Cause.** ck250 changes a divider delay (151 ps at tt, 211 ps at ss) after a rising ck. The
even load flop (on ck) takes it a whole period later; the odd load flop (on ckb) takes it half a
period later, i.e. half a period before the even load instead of after it. The odd register then
holds bits 2k-7..2k-1 when the even one holds 2k-6..2k: the newest odd bit is 2k-1, not the
contract's 2k+1 (DR-1's failing case, with the phases exchanged). And ck250 into a ckb flop is a
half-period path whose setup arrival shrinks with the divider's delay at the slow corners (the
design note on div4's slow ck250).

**Fix.** deser4 gets a load-clock input ldi and output ld. The even instance retimes ck250 on ck
(ld_e, a full period from the divider); the odd instance retimes ld_e on ckb (ld_o, 500 ps after
ld_e), so the odd load always follows the even one by half a period and nothing from the divider
has a half-period path. rx_lane and the DR-1 bench wire it so.

**Run.** `python3 benches/dr1_deser.py --corner C` at tt, ss, ff, ss_cold and the crossed
corners ff_hot_lv, ss_pbcs, ff_pwcs (2026-12-20): 0 errors in 264 at each. The least margins
after the dff's own setup and hold are the odd ldi setup (ld_e at the ckb flop: 166 ps at ss) and
the even ldi hold (ck250 at the ck flop, the divider's delay less the hold: 80 ps at ff). Run
records "DR-1 after the retime change" and "Crossed corners of the front end and clocks".

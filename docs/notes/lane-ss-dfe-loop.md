# Lane at ss: odd-half bit errors from the DFE loop's timing

**Seen.** `python3 benches/lane.py --corner ss --aperture-ps 30` (first whole-lane run at ss, 220
bits): 2 errors in 196 bits compared, though the eye at sp/sn was 230 mV high and 0.95 UI wide.
Both errors were odd bits (rx index 103 and 149, captured at 58.8 and 82.8 ns). In each, dmux_o
changed 484..543 ps after its own sampling edge (ckb), that is just after ck rose and the odd
slicers went into reset, although the input was 120..159 mV beyond the selected threshold. At
those instants the odd pair's select (dmux_e) was itself still moving: dmux_e transitions fell
200..500 ps after ck, the late ones right on the next ckb edge.

The clean-clone run of .ci/run at commit a82e70e (aperture measured at ss, 31.6 ps) gave 3
errors in 196 at ss, with the eye at 228.5 mV and 0.95 UI, and 0 errors at tt and ff.

**Cause.** The loop-unrolled DFE's loop time at ss (resolve + latch + select) is 347..399 ps at
40..10 mV in the slicer characterisation, against the architecture's 330 ps (DR-8), and in the
lane a late dmux_e arrives while the odd pair evaluates; the odd pair's selecting latch then
settles only when its slicers reset, which is after the retime clock's edge (clkb delayed by
two inverters, about 70 ps at ss). One late decision makes the next half late.

**Closer look (CI run's ss waveforms).** Odd decisions are slow (478..534 ps from ckb) exactly when
dmux_e changed shortly before the odd pair sampled: at 56.61 ns dmux_e had moved only 137 ps
before ckb, with 175 mV of overdrive on the selected slicer; the same transition with a select
that had been still for a whole period took 295..329 ps. The select reaches the latch through
mux2 (fsel_en ? fsel : sel) and an inverter for selb, about 150 ps at ss, so a dmux_e that comes
362..397 ps after ck (its own loop time at ss) is still moving at the odd latch's gates while the
odd slicers resolve.

**Fix (not done in this issue).** Bring T_loop at ss under 330 ps with margin (take the fsel_en/fsel forcing out of the loop's path, faster latch and select stage, smaller load on dmux), and make
the selecting latch hold through its slicers' reset whatever its select does; then re-run the
lane at ss. The row prbs_errors stays pending at ss with this figure until then.

**Fix done (FC-1, second cut, 2026-12-20).** The forcing mux and its inverter are out of the loop
(the lead's change to the pair's ports); the selecting latch drives both outputs in one stage
from the slicers (design note: the selecting latch's second gate), so the loop's select settles
with the first latch output instead of a gate later; the latch holds through its slicers' reset
whatever its select does (every branch is off in reset; a keeper holds q/qb); its select
devices are shared by the q and qb branches (half the load on the other half's outputs); the
retime flop runs on the pair's own next clk, one period after the sample. On the pair's timing
bench (both halves wired as in the lane, tap 7) T_loop at 20 mV is 318 ps at ss, 314 ps at
ss_cold, 318 ps at ss_pbcs, with the StrongARM driving the latch directly (no output buffers; the
latch balances its own input load, FC-3); the retime slack is >= 549 ps setup and >= 132 ps hold
at every corner (the run record of the slicer timing). Not yet done here:
the lane run at ss and ss_cold (the lane bench is another helper's), which is the test of FC-1.

# Slicer: trim scans that did not complete at ss_cold, and ragged staircases at ff

**Seen.** The full trim scan (trim_table, P slicer, benches/slicer_char.py), 2026-12-20:
- ss_cold (04:41..04:52 UTC): stopped at code 12 with an error (all six counted decisions 0 at
  -36.69..-35.44 mV). Up to there every staircase read 000001 or 000011: the threshold sat at the
  top of the staircase, ~0.5 mV above the point the bisection had located, at every code.
- ff (04:30..04:41 UTC): complete and monotonic, but 11 of 64 staircases were not a clean step
  (e.g. 000010, 000101), while the repeat test at ff (each decision after a forced +-100 mV
  cycle) gave 0.00 mV.

**Cause (ss_cold, understood in part).** The bisection reads the latch after each decision; the
counted staircase climbs from below, so its decisions follow 0s. At ss_cold the slicer resolves
20 mV in ~400 ps (the pair's timing run) and a few tenths of a mV in more than the 500 ps of
evaluation: such a decision is left to the reset and the latch keeps the last one. Decisions
within ~0.5 mV of the threshold then repeat the previous decision, which the two phases of the
search see differently. **Cause (ff): not found**; candidates are the same effect at a smaller
scale and the simulator's time step at the fastest edges.

**Fix.** Not made. The trim figures at ss_cold come from the short run (trim_reach: codes 0, 32
and 63, each searched from its own guess) in the pair's datasheet. A scan at ss_cold needs a
wider staircase or repeated decisions at each level, or a slicer that resolves a few tenths of a
mV within the evaluation at ss_cold (FC-6's lighter slicer).

**Seen again (lead, 2026-12-20 06:40..06:57 UTC).** `python3 benches/lane.py --corner ss_cold` on
commit 25fd6f5: the characterisation stops in its trim weights (benches/characterise.py, codes 0,
1, 2, 4, 8, 32 of both slicers each searched afresh): "no 50 % point at the located level" for
every code but 16, so the lane on trained codes does not run at ss_cold (the second review's case
1 stays open). Not mended in this session: the same cause as above (decisions near the threshold
not resolved within the evaluation at ss_cold), so the fix belongs to the slicer's resolve at
ss_cold or to a search that tolerates an unresolved decision.

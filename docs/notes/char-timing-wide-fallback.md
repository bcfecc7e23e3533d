# Characterisation: the pair's timing run lost a slicer far from its neighbour

**Seen.** The clean-clone CI run of commit fc5c23f (2026-12-21 00:37..01:08 UTC) failed one fault:
circuit fault 2 (the P slicer's trim MSB tied low, in the schematic and the drawing) was to fail
the row training_done, but the model bench stopped at every corner in the characterisation's
timing run: "threshold ieM: the bisection ended at -28.71 mV, the edge of its reach (+-5.62 mV)
from -23.11 mV" (exit 2, no figure: no catch). The rows and the other faults passed.

**Cause.** To save cycles (design note "Characterisation: over its CPU budget at one corner",
attempt 2), the timing run's searches for the odd P, even M and odd M thresholds start where an
earlier search landed (even M at minus even P) and reach only +-5.6 mV, since P and M lie about
the pair's small offset with nominal devices. With the P slicer's MSB dead its threshold at code 32
sits about 108 mV from where M's does (+23.1 against -85.1 mV at tt), so M's search could not
bracket its threshold. The same would happen to a pair whose slicers are far apart by mismatch;
the check that raised the error did its job, the bench had no way on.

**Fix.** benches/slicer_timing.py runs the transient again, with every search from its own guess
over +-96 mV (as before the cut), when a search that followed another slicer ends at the edge of
its reach; the nominal pair still takes the one short transient. On a copy with the fault applied
(`python3 benches/slicer_timing.py tt`, 01:09..01:15 UTC): the first transient stopped as in CI,
the second gave thresholds +23.11 / +22.36 / -85.09 / -85.01 mV and the loop at 10 / 20 / 40 mV
325 / 296 / 273 ps (the nominal pair's 325 / 296 / 273), 70 cycles in 179 s.

## Second fix: each slicer searched and guessed from its own threshold

**Seen.** With that fix circuit fault 2 was caught in the clean-clone CI run of commit 5fb2462, but
its model bench cost about 980 CPU s a corner against the nominal pair's 440..470: the pair's
transient ran twice (its M search copied from P ended at its reach every time), the tables' run
took five passes (277 cycles at ss: the calibration point, P at trims 32 and tap 0, was guessed at
+0.5 mV and sat at -63.9, so two passes went to finding it, and its offset then moved M's points,
which sit near zero, by -64 mV), and the tap table at the trims found took four passes (114
cycles). Three model benches of the fault on two of signoff's cores made the faults' phase the
longest part of CI (34 minutes; the pending list's ci_time).

**Cause.** Every first guess assumed that P and M share one offset, as they do with nominal
devices; a dead trim bit moves one slicer alone.

**Fix** (benches/slicer_timing.py, benches/characterise.py, benches/slicer_soft.py):
- the pair's transient gives even M its own search from its guess over +-96 mV (four cycles more
  a run, 62 instead of 58); only the odd slicers copy their even twin;
- where the pair's run puts P and M at tap code 7 about a mean more than 8 mV from zero
  (FAR_APART), each slicer's tap-0 and trim points are guessed from its own threshold in that run
  less seven design tap steps, the calibration point too, and M's points are not moved by P's
  offset ("own");
- a point whose two decisions agree is placed by their times (beyond(): the nearer level decides
  later) where that puts it within 24 mV of them; further out the early readings' secant stands;
- the tap table at the trims found is guessed from the shape of the tap table already read at
  trims 32, every code in its first pass.
With nominal devices none of the three guesses applies and the tables' run is unchanged (two
passes, 134 cycles at ss); the extra M search moved the loop times by 1..5 ps (ss: 476 / 426 / 386
ps against 471 / 424 / 385 in the CI run of 5fb2462) and the tap thresholds at code 7 by 0.12 mV.

**Result** (`signoff sim signoff/lane.toml model --corner ss -j 1` on copies of the project with and
without the fault's patch, 2026-12-21 03:36..04:10 UTC, side by side with two helpers' runs): with
the fault the characterisation took 589 CPU s (the pair's transient once, 62 cycles, 151 s; the
tables' run 4 passes, 229 cycles; the tap table 2 passes, 91 cycles; the calibration point found
in the first pass) and the model bench gave training_done 0: the fault is still caught. The
nominal pair's characterisation took 431 CPU s in the same hour.

In the clean-clone CI run of commit 6f51f8d (the third drawing, its common offset near zero) the
fault's three model benches took 387 / 403 / 379 CPU s of characterisation at tt / ss / ff, each
with training_done 0, and the faults' phase 13.8 minutes (34 before); the pending list's ci_time
was taken off (31.9 minutes, 128.5 CPU-minutes).

# Slicer offset bench: the CTLE's output resistance came out negative under mismatch

**Seen.** The first signoff run of the slicer offset bench (`signoff sim signoff/lane.toml
slicer_offset --corner tt --samples 12 -j 2`, 2026-12-20) failed in 3 of the first 6 samples with
"Timestep too small": the CTLE operating point it drove the pair at read -94, -431 and -85 ohm per
side (294 and 556 ohm in two others; 429 ohm at the schematic corner).

**Cause.** The operating point took the output resistance as the difference of two CTLE instances,
one with 10 uA into sp (the slicer characterisation's operating_point). In a mismatch sample each
instance draws its own mismatch, so the difference is mostly the two instances' offsets (tens of
mV against the 4 mV that 10 uA makes). A negative source resistance then made the transient fail.

**Fix.** benches/slicer_offset.py takes the operating point of one CTLE instance twice in one run
(op; alter the 10 uA source; op): the same instance keeps its mismatch, so the difference is the
resistance alone (431 ohm at tt, seed 3). It also stops when the resistance is outside 50..5000 ohm.
The slicer characterisation's operating_point has the same two-instance form; it is right only
at schematic corners (its owner's file: reported).

**Run.** The same signoff command after the fix: 12 of 12 samples ran (run record of the slicer
timing, section on the offset bench).

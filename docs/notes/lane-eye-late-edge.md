# Lane: the eye reads open at the late edge where the lane errs

**Seen.** In the phase margin scan at ss on the eye against the trained thresholds (run record
"Phase margin scan", 2026-12-21 12:32..13:28 UTC), the lane made 2 errors in 156 with its clocks
200 ps late of the placed phase. There its eye read 8.5 mV open: a least margin of 4.2 mV on one
bit, the next 14.8 mV. That offset lies 2 ps inside the placed run's open span (-168..+202 ps), so
LB-2's check (the first erring offsets lie outside the printed width) is missed on the late side.
On the early side it holds: at 200 ps early the eye reads closed (-58.4 mV) and the lane makes 1
error. There three samples lie under their thresholds (-29.2, -13.8, -3.3 mV).

**Cause (likely, not established).** The eye takes sp-sn at one point, the clock crossing at the
pair's pin plus the slicer's aperture (57.7 ps at ss). Both sides of the scan disagree with it in
one direction: the lane decides as if it sampled later. A StrongARM near its threshold still sees
its input 210..260 ps after the edge (design note "Slicer: the next bit moves the threshold through
the late input"; pending list, slicer_late_input). At 200 ps late the next bit's edge reaches the
slicer while it regenerates, so bits the point reads a few mV open are decided wrong. A first wrong
decision then selects the wrong slicer for the next bit, which may make the second error. The lane
bench prints only the count of errors, not which bits erred, so the run cannot separate the two.

**Fix: not made.** The eye stays the architecture's Eye definition, read at the point. No margin
is added to it and no limit is changed. Ways to close this: print which bits erred and their
margins from the lane run; read the eye at the slicer's effective instant near its threshold (the
aperture taken at small overdrive with the next bit moving, as slicer_late_input describes); or
model the late input in the slicer, which would also serve model_match_design. The scan's check
stays in benches/phase_scan.py as erring_inside_placed_span and erring_read_open, and prints 1
and 1 for this run.

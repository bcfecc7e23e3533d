# Model: the eye centre of a nearly full-UI eye depends on where its scan starts

**Seen.** At tt (front end from the characterisation's tt run), the model puts the eye centre at
6586 ps after the launch (h1 there 70.0 mV). Re-scanning the model chain's conditional eye about
that centre with the lane bench's own functions (conditional_eye, eye_width, +-UI/2) puts the
middle of the open span 17 ps earlier, and a +-1 UI scan finds the open span 0.952 UI wide with
its middle at 6564 ps: the centre is not a fixed point of its own definition.

**Cause.** The definition (the bench's, which the model follows: the phase of the best opening
with h1 cancelled, then the middle of the conditional eye's open span scanned over +-UI/2 about
it) clips one side of an eye wider than the scan allows for, so the "middle" moves with the
starting phase. The starting phase comes from each side's own pulse (the model's fitted CTLE
against the transistor CTLE, 2.1 % apart at the peak), so the model's and a transistor bench's
centres can differ by tens of ps on the same lane. The height is not flat there: the model chain
gives 271.9 mV at 6586 ps and 290.6 mV at 6640 ps (h1 63.1 mV there).

**Fix.** Not made here: the model keeps the bench's definition, as the architecture asks that both
use one function. Proposed to the lead: scan the open span over +-1 UI in that one function
(benches/lane.py and model/rxm_eye.sv together), so that the centre is the span's own middle.
The lane bench places its clocks on the model's centre, so the trained tap and the transistor run
see the same phase either way.

**Run.** lane_tb on the tt front end with the nominal file's slicer keys, and build/model_dev
checks with benches/lane.py's functions on the same pulse through H(s) by FFT; 2026-12-20.

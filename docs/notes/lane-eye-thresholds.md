# Lane: the conditional eye read open where the lane erred

**Seen.** In the run record "Phase margin scan" the lane bench printed, at 200 ps early at ss, an
eye 30.1 mV tall and 0.952 UI wide while 8 of 156 bits were wrong (9 of 156 and 29.8 mV on the
third drawing); the width read 0.948..0.952 UI at all nine offsets (the review's LB-2). Re-read at
tt against the trained thresholds (tap 6, +-71.9 mV), the same traces gave 229.0 mV (printed
236.8) and 0.744 UI (printed 0.932).

**Cause.** benches/lane.py conditional_eye took, for each previous bit, the lowest 1 less the
highest 0 with no threshold (the sub-eye opening), and the model's eye (model/rxm_eye.sv) did the
same. A sub-eye lying wholly above or below the trained +-h1 reads open by that measure, though its
slicer decides against a threshold outside it. Early at ss the sub-eyes sit at -126 and +137 mV
(the h1 of that phase) while the trained tap puts the thresholds at -+59 mV. The architecture's Eye
definition was ambiguous on this and has been corrected.

**Fix.** One definition in the lane bench and the model (the architecture, Eye definition):
each bit's threshold is that of the slicer its previous bit selects, +h1 of the trained tap code
(P) or -h1 (M) plus that slicer's residual offset at its trained trim, taken from the corner's
tables (benches/lane.py slicer_thresholds; rxm_slicer::eye_threshold). The margin is sample less
threshold for a 1 and threshold less sample for a 0. The height is twice the least margin over both
previous bits and both halves, and the width is the span about the instants where that margin
stays above 0. The sub-eye openings are printed beside them (subeye_prev0_mv, subeye_prev1_mv). The
model places its eye centre at the middle of that span after training (rx_model report_eye), and
the lane bench places its clocks there.

Tests: tests/test_eye.py covers the lane bench's functions. A threshold outside one sub-eye reads
zero or less. Known heights cannot be met by a factor of 2 or a swapped sign, and the planted slips
tests/cases/eye_height_factor.patch and eye_threshold_sign.patch, each applied to a copy, are
caught. The DP-7 case 0.25 UI off the instants still gives its width and phase. For the model,
tests/test_model_eye.py runs tests/eye_tb.sv in Verilator on the same known answers.
benches/phase_scan.py prints LB-2's check on the scan: the erring offsets that lie inside the placed
run's open span, and the erring runs whose own eye reads open. Both should be 0. The run record
"Phase margin scan" gives the run.

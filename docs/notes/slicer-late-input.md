# Slicer: the next bit moves the threshold through the late input

**Seen.** At tt, tap code 7, trims 32, the P slicer's threshold is 98.1 mV in the one-pair decks
of the characterisation (soft readings; 98.25 mV counted, 2026-12-20) and 85.1 mV in the pair of
halves of benches/slicer_timing.py (`python3 benches/slicer_timing.py tt`, 2026-12-20, 09:45 UTC;
M -84.3 against -97.0 mV). A start of the timing run's search from the table's value (+-5.4 mV of
reach) ended at the edge of its reach at tt and ss.

**Cause (understood in part).** The one-pair decks hold the input for the whole clock period. In
the pair of halves the input moves to the other half's level a quarter period after this half's
sampling edge (a slot is half a period), and while a P slicer is searched that level is always
+250 mV (it selects P), -250 mV for M. Near its threshold a StrongARM decides 210..260 ps after the
edge at tt (decision times of the soft readings at -+3 mV), so its input pair still sees the next
slot: a 250 mV step there moves the threshold by about 13 mV, some 5 % of the step, towards the
step's sign. In the lane the next bit arrives in the same way with either sign, so the decision
carries about 5 % of the next bit at sp/sn: a pre-cursor of the slicer's own.

**Fix.** None made in the circuit. The timing run keeps its own bisection (its thresholds are
those of its pattern, which is what its overdrives are taken from); the characterisation's tables
stay the held-input thresholds, which is how calibration (input zeroed) and the logic's tap
training (the decision's mean over random next bits) see the slicer. The model does not carry the
late input: part of model_eye_error_pct, and an own open item on the pending list (a term of the
model's slicer, or a sharper end of the sampling window: a shorter evaluation before the input
pair's drains fall, at the cost of the loop time).

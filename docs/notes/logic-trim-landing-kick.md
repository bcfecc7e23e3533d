# Logic: "every trim lands within one LSB" did not hold for the M slicers

**Seen.** The logic's datasheet said every trim lands within one LSB of zero; an M slicer's landing
was up to about 1.5 LSB below zero for some offsets.

**Cause.** In calibration the other half's parked pair kicks the searched slicer's input by
kick_diff towards its own decisions: up in cal P (parked slicers decide 1), down in cal M (they
decide 0). The search lands within one LSB below the input it sees, so an M slicer's residual lies
in [-kick - LSB, -kick].

**Fix.** The datasheet states the landing: P in [kick - LSB, kick], M in [-kick - LSB, -kick]; the
logic bench checks every calibration case against those intervals (widened by 0.5 mV for the
majority's noise) and sweeps the offset to measure them (case cal_landing_sweep).

**Run.** `make logic`, 2026-12-20, 229 offsets from -56 to +58 mV every 0.5 mV, LSB 2 mV, kick 1 mV:
P residuals -0.75..+0.75 LSB, M -1.50..-0.50 LSB.

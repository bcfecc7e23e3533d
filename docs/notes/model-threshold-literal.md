# Model: error-rate estimate read the M slicers' thresholds as 0

**Seen.** The first statistical error rate over the logic bench's nominal lane (135 mV eye, noise
1.06 mV rms) came out at 1e-2.1, and its bathtub was a smooth hump with no flat bottom. A
temporary print inside the estimate showed thresholds 77 / 0 mV for the even half and 0 / 0 mV
for the odd half, where P at +77 mV and M at -77 mV were applied (trims 32, tap code 7).

**Cause.** The four thresholds were built as one array literal of function calls,
`thr = '{threshold(P, ...), threshold(M, ...), ...}`. Verilator 5.046 warned SIDEEFFECT
("Expression side effect may be mishandled") on that line, and did mishandle it: only the first
element received its value. The warning had been hidden by -Wno-fatal.

**Fix.** One assignment a threshold, through temporaries (rx_model.sv, report_ber). The estimate
at the same codes went to 1e-393 (eye open by 67 sigma). The build now shows every warning of
the model files; none is left.

**Run.** build/model_dev stand-in bench with tests/cases/logic/nominal.params, tt, 2026-12-20.

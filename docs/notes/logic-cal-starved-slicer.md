# Logic: both P slicers searched at once starve one of them

**Seen.** First run of the logic bench (on a throw-away stand-in of the lane under build/, before
the lane model existed; offsets 0, noise 0.7 mV): the nominal case ended with trim_ep at code 0
(64 mV off) while op trimmed to 32. A trace of the search showed the ep slicer made no decision at
all in most trials: its vote count stayed at 0 (a tie, read as zeros), so every bit was cleared.

**Cause.** In the contracts' scheme (cal P: both M parked at code 0 so they decide 1, both P
searched at once) a slicer decides only after a 1. Once one P slicer's trial code puts its
threshold above zero it decides 0; the next bit is then the other half's M slicer (parked: 1), and
the bit after that is the same P slicer again, which decides 0 again. The stream locks into
"P_o 0, M_e 1, P_o 0, ..." and P_e never decides. From the second trial on the two searched codes
differ, so one slicer is starved whenever the other sits above zero: the search has no
information about it. The same holds for cal M with the roles of 0 and 1 swapped.

**Fix.** One slicer searched at a time, with the other three parked at the same end (code 0 while a
P slicer is searched, 63 for an M slicer): the other half's two slicers then give every bit the
value that selects the searched slicer, which decides every other bit (8 decisions a word). The
sequencer keeps the architecture's states: cal P searches ep then op, cal M em then om. Parked
slicers are still checked (majority of their own decisions, picked out by the previous bit) and
judged before the searched one. Cost: about 2 x 98 word clocks a cal state instead of 98.
The contracts' page ("Calibration reaches one slicer") still says "both P slicers at once" and
needs the lead's change.

**Run.** Logic bench on the stand-in after the fix: the offset cases trimmed to within one LSB.
Then `python3 benches/logic.py` on the lane model with tests/cases/logic/nominal.params
(2026-12-20): all 26 calibration cases pass (8 beyond the reach fail naming their slicer, 16
inside it and 2 with the CTLE's offset trim within one LSB); nominal run after 648 word clocks.

# Logic: a parked slicer's failure wrote the stopped search's code

**Seen.** Logic bench, op 6 mV beyond the top of its reach: calibration failed with "cal op"
(detail 3, a parked slicer) while ep was searched, and TRIM_EP read 0 afterwards, though ep had
been trimmed to 22 by the run before (case cal_parked_keeps_trim on the former logic).

**Cause.** The sequencer wrote the searched slicer's register on every end of a search, a failure
included. A parked op that decides 0 starves the ep search (its decisions stop), so the search
ended at code 0, and that code went into TRIM_EP: the register no longer said what the slicer held
in its last good state.

**Fix.** A failure writes the searched slicer's register only when it is that slicer's own (detail
1 or 2, its search ended at a trim end); a parked slicer's failure leaves it at its last good code.

**Run.** `make logic`, 2026-12-20: cal_parked_keeps_trim passes (TRIM_EP still 22, TRIM_OP still
32); the former logic with the same bench failed it (TRIM_EP 0). Every calibration case names the
same slicer, detail and state as before.

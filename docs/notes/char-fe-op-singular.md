# Characterisation: the front end's operating point fell back to a transient op

**Seen.** With the slicer tables moved ahead of the pair's timing run, both driven at the
characterisation's first operating point (vcm_op, rout_ohm of `frontend_ac` in folder op), the
trim run at tt read every trim code alike and the tap at code 15 at 117 mV instead of 208 mV: its
deck drove sp/sn at 1.19982 V (2026-12-20, 09:25 UTC, `python3 benches/characterise.py --corner
tt`). The same vcm_op had driven the pair's timing run in every characterisation before (the
parameter file's source lines: "sp/sn at 1.140 V through 471 ohm" at ss_cold), so the model's
slicer_aperture, slicer_tres20 and slicer_tau and the pairs' pin C came from the pair at the
supply instead of the CTLE's common mode, and ctle_offset (0.0 uV) was read at that operating
point too.

**Cause.** The fe_ac deck loads a third CTLE copy (the output-resistance probe) through
`fe_load_lines("3")`, which also put the lane's input wire capacitors on inp3 and inn3: nodes
that nothing else touches. The operating point was singular ("check node inn3"), gmin and source
stepping failed, and ngspice fell back to a transient op, in which the termination's vcm divider
sat at 37 mV: the CTLEs off, their outputs at vdd. The ac, noise and DC analyses after it found
the proper point (gain 1.354, rout 429 ohm, as the slicer benches' own operating point gives), so
only the printed operating-point values were wrong.

**Fix.** `fe_load_lines(tag, c_pin, inputs=False)` for the third copy: its inputs are the second
copy's. The operating point is found directly (no stepping notes in the log): vcm_op 0.8532 V at
tt, as benches/slicer_char.py operating_point and the PRBS run's vcm (0.853 V) give; gain, poles
and rout unchanged; vlin 953 -> 949 mV. The pair's timing in the characterisation now runs at
the CTLE's common mode; the standalone pair timing bench (`make pair-timing`) always did.

**Run.** `frontend_ac` alone at tt, 2026-12-20, 09:35 UTC (the log has no singular-matrix line).

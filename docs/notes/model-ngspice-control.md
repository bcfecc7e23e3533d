# Model bench: two ngspice control-language slips

**Seen.** (1) `print -db(s21) -db(s21b)` printed 32.6 dB for a 14.3 dB channel: ngspice read the
line as one expression, -db(s21) - db(s21b), the sum of both channels' losses.
(2) After a one-point `ac lin 1 1e9 1e9`, `echo "x = $&m[0]"` on `let m = mag(...)` failed with
"indexing a scalar": a one-point vector is a scalar there.

**Fix.** One vector a `let`, then `echo "name = $&vector"` without an index, and the loss taken
in Python from |S21| (`benches/model.py`, channel_loss). The bench exits non-zero on either
message, since common.run_ngspice treats any "Error" line as a failed run.

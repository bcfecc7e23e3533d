# Slicer DAC: a code that had not settled when the bench's search began

**Failure.** benches/slicer_char.py's trim_reach at ss on the schematic pair ended in an error:
"segment 2 (P trimp 63 trimm 32 tap 0): decisions all 0 at 60.88..62.63 mV: no 50 % point there"
(2026-12-21 ~12:15 UTC), while the DC value of vr - vl at code 63 put the threshold within the
search's reach.

**Cause.** vr and vl had 4u x 4u MOS capacitors (~130 fF) on 3.4 kohm loads: a time constant of
~0.45 ns. The bench changes codes while the slicer resets and starts its bisection at the next
clock edge, half a nanosecond later, so the first, widest steps of the search saw the old
threshold and steered the search away from the new one.

**Fix.** Capacitors of 1u x 1.5u: ~0.1 ns, and a code settles within the reset. The kicks that
the aux pair's drains couple into vr and vl are larger on the smaller capacitor but decay within
the same cycle; the threshold after forced 1s against forced 0s (FC-3) is the check, recorded in
the pair's document.

# Slicer: a one-pair bench at the lane's instants drives the DAC's common mode to its ceiling

**Failure.** With the slicer tables' drive (one pair driven so that its sampling instants sit at
the CM both pairs leave in the lane: 0.924 V at ss for instants at 0.79 V), raising the DACs'
currents by 9 % moved the trim's LSB by 1.4 % (1.763 -> 1.787 mV, P) and raising the tap units'
by 10 % moved h1(15) by 2.2 % (148.1 -> 151.3 mV) (build/dev/lanecm.py, development runs at ss,
2026-12-21 12:51..12:58 UTC). The same drive had read h1(7) within 1.5 % of the pair's timing run,
where both pairs are wired as in the lane (67.2 against 66.2 mV, 12:46..12:50 UTC).

**Cause.** The common-mode loop holds vr and vl at the inputs' mean. In the lane that mean is the
CTLE's DC output (0.834 V at ss); a lone pair driven at 0.924 V asks for 0.924 V, above what the
DACs can give with their common-mode units off (vdd less the signal units' drop, about 0.81..0.83 V
at ss). There the loop rests at its ceiling, which falls as the signal currents rise, and the aux
pair's gain falls with it (about 0.3 % a mV): the readings grew by a fifth of the current.

**Fix.** The scale is set by the aux pair's width (3.0u -> 3.3u), which does not move the ceiling,
not by the units' current. The ceiling itself stays below the lone-pair drive at ss: in the lane
the mean lies 60..110 mV under it at every corner, so the lane is not affected; what the one-pair
tables read against the lane is checked on the pair's timing run (both pairs), h1 at its tap code.

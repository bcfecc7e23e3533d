# ctle: output CM leaves 0.80..0.90 V at cross corners outside the project's set (open)

**Seen.** At the project's corners the CM at sp/sn is 0.853 / 0.834 / 0.866 / 0.849 V (tt / ss / ff /
ss_cold). An operating-point sweep of process (tt, ss, ff, each with its own resistor corner) x
vdd (1.14, 1.26 V) x temperature (-20, 105 C) (scratch script build/work/fe/cmsweep.py, op only)
gave 0.796..0.913 V: ff at 1.14 V and 105 C is 4 mV under the window, ss at 1.26 V is 1..13 mV over
it. Those combinations are not corners of the locked limits or of the project's extra ss_cold.

**Cause.** The bias sets CM = vdd - k (vdd - Vgs), k = 8 RL/Rb ~0.48: vdd moves the CM by (1 - k)
and the diode's Vgs (process, little temperature) by k. Over +-5 % supply and ss..ff the sum is
near 115 mV whatever k is (k = 1 removes vdd but doubles the process term), so no choice of this
one ratio fits a 100 mV window over the full cross.

**Fix (not done in this issue).** A replica-bias loop: a half-size replica of one CTLE half at vcm
and a small OTA that sets the tail gate so that the replica's drain sits at a reference, with the
reference chosen with the slicer pair (a fraction of vdd spans 85 mV alone; a Vth-tracking level
would follow the slicers' own need for overdrive). To be decided with the slicer pair's CM range.

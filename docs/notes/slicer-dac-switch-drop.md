# Slicer DAC: the trim MSB's units in triode behind one minimum switch

**Failure.** The first cut of the slicer's DAC (circuits/slicer_dac.spice, commit 3e68cd0 before its
sizes) gave, in a DC run of one DAC with its bias at tt, vr - vl of -4.16 / -1.73 / +4.16 mV at trim
codes 31 / 32 / 33: the step into code 32 was 2.43 mV against 5.89 mV for the next (DNL -0.59 LSB at
the MSB, before any mismatch). Development deck build/dev/dac.py (not committed), 2026-12-21 ~12:10 UTC.

**Cause.** Each bit's units share one switch pair; every switch was 0.3u/0.13u. Bit 5's 32 units
(about 22 uA) dropped enough across that switch to take the units' drains below their saturation
voltage, so bit 5 carried less than 32 units' current.

**Fix.** Switch width scaled with the bit's current: 0.3u for bits 0..2, 0.6u, 1.2u and 2.4u for
bits 3, 4, 5. The same run then gave -6.01 / +0.12 / +6.01 mV (steps 6.13 / 5.89 mV).

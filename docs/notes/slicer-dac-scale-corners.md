# Slicer DAC: a scale that moved with the corner through unit widths, a leak and a mirror

**Failure.** DC runs of one DAC with its bias (the trim's vr - vl from code 0 to 63) over the seven
corners, 2026-12-21 12:10..12:40 UTC (development decks, not committed):
- trim units 0.3 um and tap units 1.65 um wide: the tap's weight over the trim's moved by +8 % at
  ss and -11 % at ff against tt;
- with the bias's start-up leak an rhigh of 0.5u x 60u: the scale at ff_pwcs 5.7 % below ff (the
  two differ only in the resistors' corner);
- with the quarter copy of the loop's current in 1 um long PMOS: the scale at ff 9 % above its
  reference voltage's share (Vgs1 over Rb).

**Cause.** A narrow device's current per W/L moves with the corner, so a width ratio between
0.3 um and 1.65 um is not a constant; the leak (about 2 uA against the loop's 14 uA) is an rhigh
current whose corner is not the rppd's; and the PMOS mirror's two sides sat at drain voltages 0.1 to
0.2 V apart, which 1 um devices do not ignore.

**Fix.** Every unit of one width (0.3 um), the tap's weight by length and m (2.75 um, m=3, against
the trim unit's 6 um); the leak lengthened to 240 um; the mirror at 2 um length. The scale then
spans 194..216 mV over the seven corners (tt 216, ss 207, ff 209), where vdd alone would move it by
10.5 %. What is left is the reference's own drift (Vgs1 0.40..0.45 V over the corners).

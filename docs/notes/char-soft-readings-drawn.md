# Characterisation: the soft readings on the drawn pair

**Seen.** With the drawn pair in the lane (2026-12-20, 12:35 UTC, `signoff run signoff/lane.toml`)
the characterisation stopped at every corner: the trim table's points were "not read within 8
passes" at tt and ss, and at ff the noise run stopped on "Timestep too small". The slicer tap bench
stopped the same way.

**Cause.** Three, all from the drawn pair being slower and offset (design note "Layout: what the
drawn pair's wiring did to the DFE loop"):
- The readings straddle a threshold with two cycles at -3 / +3 mV and need both decisions made
  within the evaluation half period. A ramp across the P slicer's threshold (tt, tap 7, 13:00 UTC)
  left 75.7..81.7 mV undecided within 500 ps on the drawn pair, against 75.7 alone on the
  schematic: a 6 mV band, so a 6 mV window could never hold two decisions. Its regeneration
  constant is 84 ps at tt (the calibration point's fit), where the schematic's decisions span
  215..375 ps over the same inputs.
- The calibration point (P, trims 32, tap 0) was read at +-6 mV about the schematic's 0.5 mV and
  relocated from its soft readings, which on the drawn pair do not follow the schematic's slope:
  the guesses wandered (-77, -61, -57, -32 mV in successive passes at tt) and never held it.
- The noise run's trrandom source steps every 10 ps from t = 0, so one step fell on the clock's
  edge at 480 ps; on the drawn pair ngspice could not take that step ("Timestep too small", 2.5e-23
  s, at a source's branch).

**Fix** (benches/slicer_soft.py): points are read at -6 / +6 mV (a 12 mV window); the calibration
point's first read spans -32..+32 mV and its fit uses the levels that were decided (a level left
undecided sits at the threshold), later reads +-6..+-12 mV; once its threshold is known, the other
points of the first pass move by its offset from the guess; tau's fit reaches 250 ps; the noise
source starts 3 ps late. With these the tap bench reads all 32 thresholds at tt on the drawn pair
(h1 169.2 mV at code 15, steps 11.7..12.8 mV, 13:02 UTC) and the lane's characterisation at tt and ff
reads its trim and tap tables. At ss it still cannot: the P slicer's "0" decisions are not made
within 500 ps anywhere from 18 mV below its threshold up (the ramp at ss, 13:01 UTC), which is the
drawn pair's failure, not the bench's; it stays on the pending list.

# Characterisation: soft readings of the slicer instead of counted searches

**Seen.** The characterisation of one corner took 1,454 / 1,489 / 1,498 CPU s at tt / ss / ff
(clean-clone CI run of commit 7e5549a) against the architecture's 200 (DR-10, FC-6), and it
stopped at ss_cold ("no 50 % point at the located level" in the trim weights): design notes
"Characterisation: over its CPU budget at one corner" and "Slicer: trim scans that did not complete
at ss_cold". Each threshold was a bisection (6..9 cycles) and a counted staircase (6..8 cycles),
with settling cycles, for 14 trim codes and 32 tap codes: ~730 cycles of the pair at 0.6..0.85
CPU s a cycle, plus ~100 cycles of counted noise decisions.

**Cause.** Counting asks each cycle one bit, and most cycles land where the answer is already
known. At ss_cold a decision within a few tenths of a mV of the threshold is not resolved within
the evaluation, so a staircase that climbs through it reads the last decision again.

**Fix.** benches/slicer_soft.py reads two cycles a threshold, at -3 and +3 mV about a guess, and
takes from each cycle more than its bit: the instant |outp - outn| of the slicer reaches vdd/2.
The regeneration law (overdrive = C exp(-t / tau)) splits the 6 mV between the two levels in the
ratio of their overdrives; tau comes from one calibration point a run (six levels, P slicer at
trims 32, tap 0: 42.3 / 65.6 / 25.9 / 95.0 ps at tt / ss / ff / ss_cold, fit residual <= 0.17
mV). A point whose two decisions agree is read again about a new guess: the zero of the outputs'
differential at the instant their common mode falls through 0.6 vdd, which is linear in the input
over about +-10 mV, or, further out, of an earlier reading (0.9 vdd), secant over passes. One
settling cycle follows each code change (a trim code's first cycle read 0.8 mV off at tt; the
second and later within 0.02 mV). Noise: 24 decisions at the threshold -+3 mV with the input
pair's thermal noise at the input, the spread of their overdrives.

A first version took the zero of the early reading (0.6 vdd) as the threshold: within 0.1 mV at
trims 32, but 1.0..1.45 mV short at trim codes 0 and 63 at tt and ss, since the trim current
keeps acting after that instant. The decision time carries all of the evaluation.

**Runs (2026-12-20, development, one ngspice each).**
- Soft against counted (benches/slicer_char.py search, 8 levels 0.25 mV apart) at 9 points (P and
  M at trims 32; P at codes 0, 16, 63; M at code 1; P and M at tap 7; P at tap 15): tt within
  -0.28..+0.08 mV; ss -0.63..-0.14 mV (the counted staircase climbs from below and reads high
  where decisions near the threshold are slow: the ss_cold cause at a smaller scale); ff: counted
  failed at 2 of 9 points; ss_cold: counted failed at 8 of 9, soft read all 9.
- The characterisation's slicer stage alone (48 thresholds, kickback, noise): 179 / 183 / 218 / 198
  CPU s at tt / ss / ff / ss_cold (each with ngspice of the other corners' runs on the same cores);
  ss: h1 164.46 mV at code 15, steps 10.69..11.44 mV, trim LSB 2.02 mV (the slicer_tap bench's
  counted figures in the CI run of 7e5549a: 164.48 mV, 10.61..11.36 mV). P and M weights, the same
  subcircuit, agree within 0.03 mV at tt and ss and within 0.35 mV at ff and ss_cold: the figure
  of the reading's precision there.
- `python3 benches/characterise.py` at tt and ff: 379 and 401 CPU s (slicer timing 130 / 122,
  slicer tables 198 / 222, front end and clock-only runs ~50). Still over the 200 CPU s: the pair's
  timing run (two pairs, ~87 cycles, 99 s at tt, and the retime flop's sweep, 31 s) and the tables'
  ~180..290 cycles.

Three more misses of the first versions, each mended:
- a settling cycle at the guess itself (near the threshold) decides late and moved the next
  decision's time: P at tap 1, ss, 0.45 mV off. The settling cycle sits 10 mV above the guess (a
  clear 1), the calibration point's levels alternate in sign, and a point one tap code from the
  last one (same slicer and trims) needs no settling cycle (the next read within 0.01 mV).
- the calibration point (P, trims 32, tap 0) is where a faulty P slicer is not: with circuit fault 2
  (dead trim MSB) its six levels all decided 1 at tt, ss and ff, and the run stopped. It is now
  located like any point until its decisions straddle (two extra passes under the fault); the tap
  run calibrates on its own first point.
- starting the pair-of-halves timing run's searches from the tap table (+-5.4 mV) ended at the edge
  of their reach at tt and ss: that deck's thresholds differ by 13 mV (design note "Slicer: the next
  bit moves the threshold through the late input"); the timing run keeps its own bisection.

After these and the front end's operating-point repair: 299 / 328 / 349 CPU s at tt / ss / ff
(`python3 benches/characterise.py`, three corners at once), 305 / 310 / 345 in the lane bench of the
clean-clone CI run of commit 1f11b3b (slicer tables 139..180 s, pair timing 107..117 s). The
architecture's 200 CPU s stays missed (pending list).

The counted search stays the instrument of the FC-2 scans, the FC-3 repeat test, the slicer_tap
and slicer_offset benches: it uses the slicer as calibration does.

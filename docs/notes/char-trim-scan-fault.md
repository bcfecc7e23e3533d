# Characterisation: the trim scan stopped on the dead-MSB fault instead of measuring it

**Seen.** The model bench on a copy with circuit fault 2 applied (tests/cases/faults/
trim_msb_dead.patch: the P slicer's trim5 pin tied to vss inside specpair) stopped at tt in the
characterisation's trim scan with "trim_P: segment 32 (P trimp 32 trimm 32 tap 0): decisions all 1
at -1.90..-1.15 mV: no 50 % point there", exit 2. A fault that crashes the bench is no catch:
the model never ran, so training_done was never judged.

**Cause.** The 64-code scan of benches/slicer_char.py trim_table locates each code's threshold
from the previous code's plus one expected LSB, within +-1.5 mV. With the MSB dead, code 32 acts
as code 0 and its threshold falls by about 62 mV from code 31's: outside the search, so every
counted decision is 1. The same scan cost about 400 CPU s a slicer at tt (char-runtime note).

**Fix.** The characterisation takes the trim keys from what the contract needs, thr0 and the
per-bit weights: code 0 and each single-bit code (1, 2, 4, 8, 16, 32) of each slicer, each located
afresh from its expected value over +-127.5 mV (steps 64 .. 0.5 mV) and then counted at fixed
levels as before (benches/characterise.py trim_weights, with benches/slicer_char.py's segment and
run_segments). A dead or weak bit is then measured as it is, and the model carries it. 14 searches
in one transient instead of 128. The 64-code scan with its DNL stays the slicer bench's (FC-2).

Two more misses of the first version of that search, each seen at tt and ss:
- with a last bisection step of 0.5 mV the located point can lie up to 0.5 mV from the threshold,
  outside the counted levels (+-0.375 mV): "decisions all 1 at -48.87..-48.12 mV" at code 8. The
  search ends with a 0.25 mV step (this is also what the 64-code scan's occasional "no 50 % point"
  errors look like: its searches end at 0.5 mV too).
- a code jump from 16 to 32 right before the search misled its first (64 mV) decision, which a
  halving search cannot undo: located at -0.25 mV, counts all 0 up to +0.13 mV at code 32. Each
  code now gets three clock cycles at its starting level before its search (TRIM_SETTLE).

**Run.** `SIGNOFF_CORNER=tt python3 benches/model.py` in a copy (build/fault_trim_msb) with the
patch applied, 2026-12-20.

Left open: the kickback run of benches/slicer_char.py drives the P slicer at trim code 32 with
+-30 mV; with the MSB dead the slicer sits at about -64 mV there and decides 1 throughout, and the
run stops ("kickback: decision 5 is not the bit driven", tt, 05:22 UTC). It needs the trim codes
as arguments (the characterisation would pass the code nearest 0 mV, as it does for the tap table,
benches/characterise.py tap_table_trim).

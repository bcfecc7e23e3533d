# Specpair: one slicer's threshold moves with the other slicer's decision

**Seen.** The first version of the slicer offset bench (benches/slicer_offset.py, tt, seed 1)
searched P and M at once, toggling the select between them cycle by cycle, with both slicers'
trims moving. The P search's trial at code 33 gave three ones, the extra trial at the same code 33
a few cycles later three zeros, and the bisection put P's threshold at code 33 at +2.7 mV. The only
difference between the two trials was the M slicer's code (39, deciding 0 at zero input, then 38,
deciding 1). In the same sample, P's untrimmed threshold at code 32 was -2.7 mV with M at code 32
(M deciding 1, ~16 mV beyond its own threshold, so resolving slowly) and +1.2 mV with M parked at
code 0 (deciding 1, ~95 mV beyond it).

**Cause.** The two StrongARMs of a pair sample the same sp/sn at the same instant through the
CTLE's ~430 ohm. Each slicer's regeneration kicks sp/sn differentially through its input pair, and
the other slicer, still integrating, sees that kick: P's threshold moves by ~4 mV at tt with what M
decides in the same evaluation and how fast M resolves. The logic's calibration parks the other slicer (M at code 0 deciding 1
while P is searched; P at 63 deciding 0 while M is searched), so what the search trims out is the
threshold in that context; in the DFE the other slicer decides whatever the data gives.

**Fix (bench).** The offset bench now measures and searches each slicer in the calibration's
context: the other slicer parked as the logic parks it, the select held on the slicer measured.
**Open (circuit).** The coupling itself is the pair's kickback (the design review, FC-5: a
differential kickback at sp/sn, to be reduced and carried by the model as a term). It belongs to
the StrongARM (neutralising dummies on the input pair); a pair-level check is to measure P's
threshold with M parked at 0 and at 63 and print the difference.

**Run.** `python3 benches/slicer_offset.py --corner tt --seed 1`, both versions of the bench.

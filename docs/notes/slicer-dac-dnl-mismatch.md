# Slicer DAC: the trim's MSB step over mismatch

**Failure.** `benches/mismatch_sweep.py --corner ss --jobs 2` on the schematic pair (cells of
commit 79d52ca in $SIGNOFF_NETLIST, 2026-12-21 13:02..13:37 UTC, exit 1): the trim's DNL over the
six bit transitions is 0.10..1.04 LSB in the 24 slicers of the 12 samples, 0.5 or more in 13 of
them, every time at the MSB step (31 -> 32: 0.66..2.04 LSB); the lower transitions stay within
0.67..1.29 LSB. With nominal devices the 64-code scan at tt gives 0.055 LSB (the same run).

**Cause.** The kit's mismatch section draws, for each instance, a width error of 4 nm (1 sigma) and
a threshold error scaled by 1/sqrt(m W L). The width error is not scaled by m: bit 5's 32 units,
one instance with m=32 and 0.3 um wide, move together by 1.3 % (sigma), which is 0.43 LSB at the
MSB transition by itself; the threshold part adds about 0.1 LSB. The units were sized for the
threshold term alone.

**Fix.** Not made in this cut. Either units wide enough that 4 nm is small (1 um: 0.13 LSB, but at
the same current 18 um long, about 1,100 um^2 of trim a slicer), or bit 5 and bit 4 drawn and
netlisted as instances of their own (as they are drawn, each unit its own device), so that each
draws its own width error. The second changes the device list; left for the next round with the
drawing.

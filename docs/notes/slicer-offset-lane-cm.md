# Offset bench: at the tables' drive its instants sat above the lane's common mode

**Seen.** The first version of the offset bench at the lane's CM took the drive exactly as the
characterisation takes its tables' (the one-pair dip read at tap code 7). In
`signoff sim signoff/lane.toml slicer_offset --corner tt -j 2` (2026-12-21 12:09..12:20 UTC, commit
3f8a6ea, stopped after four samples) the CM at the bench's own sampling instants read 11.41..11.68 mV
above the lane's (the pair's timing run of the same sample: 822.7..828.2 mV). Before that, the run
of commit 7acf8e1 (12:05..12:09 UTC, stopped) showed each sample's pair run ending a threshold search
at the edge of its reach and running again with every search wide.

**Cause.** The dip one pair leaves at its own instants grows with the tap code (the tap units load
the inputs: 68.5 / 80.5 / 91.0 mV at codes 0 / 7 / 15, tt). The tables span codes 0..15, so code 7
is their middle; the offset bench runs at code 0 alone, dips less, and so sampled above the CM it
was aimed at. The second fault: a mismatch sample's odd slicers do not sit within the pair run's
copied reach (+-5.6 mV) of their even twins, so its first try is wasted.

**Fix** (commit 3020afa): the bench reads the dip at its own tap code (characterise.lane_cm_drive and
table_drive take the code, the tables' 7 by default), and its pair run searches every threshold from
its own guess at once (the run's own second try). The four samples' other figures at the tap-7 drive
(offset after trim 0.74..1.74 mV, trim range 50.8..54.8 mV) are not kept as the bench's: the run
record is the one after this fix.

**After the fix** (`signoff sim signoff/lane.toml slicer_offset --corner tt -j 2`, 2026-12-21
12:20..12:52 UTC, commit 3020afa, third drawing, exit 0): the CM at the bench's instants is
0.15..0.48 mV below the lane's in every sample; the rows hold: offset after trim 0.25..2.23 mV
(row <= 12), trim range 52.4..58.8 mV (row >= 40), untrimmed offset mean +- 3 sigma -21.7..+21.4 mV
(row +-40). Per sample (mV; wall seconds of the pair's run + the offset transient, two samples at
once):

| sample | code-32 threshold P / M | codes P / M | left after trim P / M | trim range | lane CM | drive | CM at instants less lane's | s |
|---|---|---|---|---|---|---|---|---|
| 1 | +1.24 / +0.25 | 30 / 30 | -1.24 / -1.74 | 55.8 | 827.6 | 896.7 | -0.33 | 163 + 149 |
| 2 | -11.15 / +2.73 | 38 / 30 | -0.25 / -0.25 | 52.4 | 822.7 | 891.1 | -0.31 | 159 + 125 |
| 3 | -0.74 / +1.24 | 32 / 29 | -0.74 / -0.74 | 55.8 | 825.0 | 894.9 | -0.21 | 182 + 125 |
| 4 | +4.21 / -1.24 | 29 / 32 | -0.25 / -1.24 | 53.8 | 828.2 | 897.0 | -0.39 | 177 + 128 |
| 5 | -8.12 / +2.23 | 36 / 31 | -0.25 / -1.24 | 52.8 | 825.5 | 894.5 | -0.34 | 188 + 118 |
| 6 | -6.20 / -6.69 | 35 / 35 | -0.74 / -0.25 | 57.3 | 828.1 | 898.5 | -0.26 | 186 + 118 |
| 7 | +3.22 / +9.17 | 30 / 26 | -0.74 / -0.25 | 52.8 | 826.4 | 894.4 | -0.28 | 169 + 113 |
| 8 | +0.25 / +7.68 | 31 / 28 | -0.74 / -0.74 | 53.8 | 826.8 | 895.8 | -0.27 | 168 + 125 |
| 9 | -1.74 / -4.71 | 32 / 34 | -1.74 / -0.74 | 58.8 | 826.0 | 895.2 | -0.35 | 174 + 89 |
| 10 | -0.74 / +4.71 | 32 / 29 | -0.74 / -1.24 | 56.8 | 826.8 | 896.9 | -0.48 | 174 + 83 |
| 11 | -1.24 / +8.18 | 32 / 28 | -1.24 / -0.74 | 53.3 | 828.8 | 898.7 | -0.15 | 176 + 125 |
| 12 | +0.74 / -7.68 | 31 / 35 | -0.74 / -2.23 | 58.3 | 826.1 | 896.5 | -0.37 | 186 + 130 |

The pair's run and the two dip runs now cost each sample about 3 minutes beside the offset
transient's 1.5..2.5.

**With the lane's CM from the short run** (commit 8c7d88d: slicer_timing.lane_cm in place of the
pair's whole timing run; the comparison of the two in the design note "Slicer tap: at the lane's
common mode h1 at code 15 is under 150 mV at ss"). The short run searches the even P threshold
alone, from its own guess, so a sample's odd slicers need no wide search (lane_cm_drive's wide is
gone). `signoff sim signoff/lane.toml slicer_offset --corner tt -j 2`, 2026-12-21 13:44..14:06 UTC,
commit 8c7d88d, third drawing, exit 0, 42.7 CPU-minutes user and 15 s system for the command and its
children (bash's `times`), 22 wall minutes (32 with the whole run): every row held with the same
figures as above: offset after trim 0.25..2.23 mV, trim range 52.4..58.8 mV, untrimmed offset mean
+- 3 sigma -21.76..+21.43 mV. Every sample lands on the same codes and the same thresholds after
trim and code 32 but sample 5's P at code 32, -8.18 against -8.12 mV; the lane's CM reads 0.1..0.3
mV higher than the whole run's and the CM at the bench's instants 0.15..0.48 mV below it as before.
The short run took 76..102 wall seconds a sample (the whole run 159..188), two samples at once:

| sample | code-32 threshold P / M | codes P / M | left after trim P / M | trim range | lane CM | drive | CM at instants less lane's | s |
|---|---|---|---|---|---|---|---|---|
| 1 | +1.24 / +0.25 | 30 / 30 | -1.24 / -1.74 | 55.8 | 827.8 | 896.9 | -0.33 | 89 + 131 |
| 2 | -11.15 / +2.73 | 38 / 30 | -0.25 / -0.25 | 52.4 | 823.0 | 891.4 | -0.31 | 90 + 130 |
| 3 | -0.74 / +1.24 | 32 / 29 | -0.74 / -0.74 | 55.8 | 825.2 | 895.0 | -0.21 | 99 + 129 |
| 4 | +4.21 / -1.24 | 29 / 32 | -0.25 / -1.24 | 53.8 | 828.3 | 897.1 | -0.39 | 102 + 130 |
| 5 | -8.18 / +2.23 | 36 / 31 | -0.25 / -1.24 | 52.8 | 825.7 | 894.7 | -0.34 | 92 + 123 |
| 6 | -6.20 / -6.69 | 35 / 35 | -0.74 / -0.25 | 57.3 | 828.4 | 898.8 | -0.26 | 93 + 121 |
| 7 | +3.22 / +9.17 | 30 / 26 | -0.74 / -0.25 | 52.8 | 826.5 | 894.6 | -0.28 | 76 + 112 |
| 8 | +0.25 / +7.68 | 31 / 28 | -0.74 / -0.74 | 53.8 | 827.0 | 895.9 | -0.27 | 77 + 107 |
| 9 | -1.74 / -4.71 | 32 / 34 | -1.74 / -0.74 | 58.8 | 826.2 | 895.5 | -0.35 | 80 + 93 |
| 10 | -0.74 / +4.71 | 32 / 29 | -0.74 / -1.24 | 56.8 | 827.1 | 897.2 | -0.48 | 82 + 93 |
| 11 | -1.24 / +8.18 | 32 / 28 | -1.24 / -0.74 | 53.3 | 829.0 | 898.9 | -0.15 | 76 + 92 |
| 12 | +0.74 / -7.68 | 31 / 35 | -0.74 / -2.23 | 58.3 | 826.3 | 896.8 | -0.37 | 83 + 83 |

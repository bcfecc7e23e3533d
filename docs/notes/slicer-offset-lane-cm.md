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

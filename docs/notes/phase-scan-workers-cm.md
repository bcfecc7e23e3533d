# Phase scan: the workers lost the slicer tables' common mode

**Seen.** `make phase-scan CORNER=ss JOBS=3` on the third drawing (commit 651a908's tree,
2026-12-21 07:05..07:32 UTC, run record "Phase margin scan") ran all nine lane runs to the end, but
counted every offset as failed ("sp_cm_vs_table_mv (the CM at the slicer tables' sampling instants:
the characterisation gave none)"), exited 2 and drew an empty plot. With JOBS=1 the same scan was
complete and gave the same figures.

**Cause.** DR-7's check in the lane (design note "Characterisation: the slicer tables sat at a common
mode the lane does not present") reads table_cm_v from the characterisation's info. With more than
one job the scan hands each worker process a reduced info (benches/phase_scan.py, slim(): only the
retime flop's setup and hold travel), so table_cm_v never reached the lane runs. With one job the
full info is used, which is why the lane bench and JOBS=1 passed; no test covered the reduced info
against what the lane reads.

**Fix** (commit e0c6386): slim() passes table_cm_v too; tests/test_phase_scan.py checks that a
worker gets it. `make phase-scan CORNER=ss JOBS=3` again (08:42..09:05 UTC): exit 0, offsets_failed
0, every offset's figures as in the JOBS=1 run.

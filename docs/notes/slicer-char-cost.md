# Slicer characterisation over its CPU budget (FC-6, DR-10)

**Seen.** The goal is the whole slicer characterisation of a corner (both trim scans, the tap
table, noise and kickback) in about 120 CPU s. Measured on the second cut (benches/
slicer_char.py, one ngspice a run): the 64-code trim scan of one slicer took 405 s at tt (458
cycles) and 491 s at ss (586 cycles); the tap table 353 s at ss (424 cycles; 249 s with 4 counted
levels instead of 8; 454 cycles since its searches reach +-15.75 mV about the expected step); the repeat test 57 s at ff (58 cycles).

**Cause.** A clock cycle of the pair costs 0.6 s of CPU at tt and 0.85 s at ss: 254 PSP devices,
~60 time points and ~200 Newton iterations a cycle, nearly all of it device evaluation (the
matrix work is ~3 %). Raising the time step or the tolerances changed it by < 10 % (0.45..0.5 s a
cycle at tt in a 20-cycle deck). A threshold needs a few located cycles and a counted staircase:
64 codes x 2 slicers x ~9 cycles is ~1,150 cycles a corner for the two full scans alone.

**Fix (partial).** The model's trim keys come from trim_bits (each slicer at codes 0, 1, 2, 4, 8,
16, 32, 63 in one transient, per-bit weights fitted by least squares): 16 searches instead of
128. The full scans (trim_table, with DNL) remain the FC-2 check, run per corner, not in the
model's characterisation. Still over budget: trim bits (~200 cycles) + tap table (~300..420)
+ kickback with its aperture run (~25) + noise (~110) is ~500..600 s at ss. Not solved: fewer
counted levels once the latch's state no longer reaches the slicer, or a lighter pair.

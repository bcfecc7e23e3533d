# Model: the error-rate estimate's random tail cut at 6 RJ

**Seen.** The model's bathtub (model/rxm_ber.sv) summed the random jitter over +-6 RJ in quarter
steps; fed a clean pulse it gave RJpp/RJrms 11.9..12.0 at 1e-12, where the dual-Dirac table of the
class notes "Jitter in High-Speed I/O" gives 14.07 (Q 7.03): below about 1e-9 the random tail was
gone and the estimate optimistic (the review of the drawn pair, its section 3).

**Cause.** A sum that stops at 6 sigma cannot produce a rate below the Gaussian's mass beyond it.

**Fix.** Between grid points the log of the voltage error rate is linear and beyond the ends
constant, so each interval and each end tail is an exact Gaussian integral; nothing is cut off.
tests/test_ber.py runs the SystemVerilog function itself (Verilator) against the table
(tests/cases/jitter_rj_table.txt, 1e-3..1e-16): RJpp/RJrms 14.069 and Q 7.034 at 1e-12, DJ moving
each edge by DJ/2; the table's 1e-9 row repeats its 1e-8 figure and stands as a listed miss.

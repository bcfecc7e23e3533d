# DR-9 check: the tap with +-40 mV of pair offset trimmed out

Run: `make dr9` (`python3 benches/tap_sweep.py ss`), 2026-12-20 04:35..04:49 UTC, on the
circuits/strongarm.spice of that time (tap lengths 0.45..0.24 um as now, source-switched trim, and
two-inverter output buffers since removed; not rerun without them), with the working copies of
circuits/specpair.spice and circuits/srlatch.spice of that time (the latch as committed at 04:09
and 04:39 UTC; the buffers kept its load off the slicer).
CTLE operating point at ss: 0.834 V, 477 ohm per side. The pair offset is trimmed out by setting
both slicers' trims to the code whose threshold is nearest +40 mV (and -40 mV), read from the P
slicer's thresholds at codes 8..16 and 48..56 in the same run (h1 = (V_P - V_M)/2 does not depend
on an offset common to both slicers; the input devices then sit where a 40 mV pair offset would
put them). Thresholds as in the pair's datasheet: located by bisection, then the 50 % point of
decisions counted at 8 fixed levels 0.25 mV apart. CPU: 143 s (codes) + 2 x ~330 s (tap tables).

| case | trim code | its threshold | h1 at code 15 | largest step | smallest step |
|---|---|---|---|---|---|
| trims at 32 (slicer_tap, 04:10 UTC, same circuit) | 32 | +0.44 mV (P, scan of 04:10) | 164.81 mV | 11.49 mV | 10.61 mV |
| +40 mV trimmed out | 53 | +40.13 mV | 165.68 mV | 11.61 mV | 10.74 mV |
| -40 mV trimmed out | 11 | -40.08 mV | 165.80 mV | 11.61 mV | 10.74 mV |

h1 (mV), codes 0..15:
- +40: 0.00 11.61 22.60 33.71 44.57 55.31 66.17 77.16 88.02 99.01 110.12 121.23 132.34 143.45 154.81 165.68
- -40: 0.00 11.61 22.47 33.71 44.45 55.43 66.17 77.28 88.02 99.13 110.12 121.35 132.47 143.58 154.94 165.80

**Holds:** reach >= 160 mV and every step 10.7..11.7 mV with the offset trimmed out either way
(DR-9's fix asks 10.7..11.5 mV and >= 160 mV at code 15; the rows are >= 150 mV and <= 12 mV).
**Not met:** the largest step, 11.61 mV, is 0.11 mV over DR-9's 11.5 mV design target in both
cases (the row's 12 mV is met).

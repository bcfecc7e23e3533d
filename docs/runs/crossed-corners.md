# Crossed corners of the front end and clocks

The specification's ranges (supply 1.2 V +-5 %, -20..105 C, passives on either side of the
transistors) allow crossings that the locked corners (tt, ss, ff: passives and supply follow the
transistors) never visit. The project's own corners for them are in benches/common.py
(EXTRA_CORNERS):

| corner | transistors | vdd | temp | res / cap |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_hot_lv | ff | 1.14 V | 105 C | bcs |
| ss_pbcs | ss | 1.14 V | 105 C | bcs |
| ff_pwcs | ff | 1.26 V | -20 C | wcs |

Each block's shortest bench ran once at each, outside CI, on 2026-12-20 on the circuits after
commit 54347ad (deser4 with the load-clock chain of the run record "DR-1 after the retime change";
rx_term and ctle unchanged). They ran again in `make crossed`, 2026-12-20 21:57:53..22:32:02 UTC
(2,049 s wall, 2,025 CPU s, one thread), on commit 0f2dd44 with the target changed to run the slicer
tap bench after them at each corner (below): every figure of the table below came out the same to
the digits printed (the blocks have not changed since), so the table stands as it was and names
both runs. The lane at ss_cold is the run record "Slow parts at 1.14 V and -20 C". Commands (C the
corner; `make crossed` runs them all in turn):

- rx_term, ctle (linearity): `python3 benches/fe_checks.py C`
- ctle (bias, response, pulse through the 14 dB channel): `python3 benches/fe_pulse.py C --chan channel/channel.spice:channel14 --bits 400`
- ctle offset: `python3 benches/fe_offset.py C` (the ctle_offset deck, 12 mismatch seeds, the
  project's header); cross-checked where signoff can reach the corner:
  `signoff sim -j 1 signoff/lane.toml ctle_offset --corner ss --at temp=-20` (ss_cold) and
  `--corner ff --at vdd=1.14 --at temp=105` (ff_hot_lv) gave the same figures to the 1 uV that
  the script prints, as did the script at tt against `--corner tt`. ss_pbcs and ff_pwcs cross the passives, which signoff's corners tie
  to the transistors, so only the script reaches them.
- clkbuf, deser4: `python3 benches/dr1_deser.py --corner C` (clkbuf figures from its clock-only
  pre-run)
- div4: `python3 benches/div4_reset.py --corner C`

| block | figure | ss_cold | ff_hot_lv | ss_pbcs | ff_pwcs | contract | held |
|---|---|---|---|---|---|---|---|
| rx_term | termination, differential (ohm) | 107.3 | 91.7 | 91.7 | 107.3 | 85..115 | yes |
| rx_term | pin C, zero = 0 / 1 (fF) | 271 / 111 | 275 / 115 | 264 / 116 | 285 / 110 | about 200 (stated) | stated |
| rx_term | zero residual at inp/inn, PRBS at the pads (mV) | 0.0008 | 0.0006 | 0.0007 | 0.0005 | <= 2 | yes |
| ctle | h1 at sp/sn, 14 dB channel (mV) | 59.2 | 55.0 | 54.8 | 61.4 | 40..110 | yes |
| ctle | cursor at sp/sn (mV) | 252.2 | 187.6 | 181.7 | 276.1 | | |
| ctle | eye conditioned on the previous bit (mV) | 333.5 | 226.6 | 217.2 | 367.7 | >= 120 at ss (floor 80) | yes |
| ctle | output CM, operating point / at the sampling instants (V) | 0.849 / 0.849 | 0.796 / 0.796 | 0.847 / 0.847 | 0.855 / 0.855 | gives the StrongARM pair >= 0.25 V overdrive | yes (next row) |
| ctle | StrongARM input device: Vth at that CM / overdrive (V) | 0.518 / 0.331 | 0.364 / 0.432 | 0.471 / 0.376 | 0.415 / 0.440 | overdrive >= 0.25 | yes |
| ctle | output CM in the block's design window 0.80..0.90 V | yes | no: 0.796 | yes | yes | design target (ctle.spice) | listed miss (below) |
| ctle | gain DC / 1 GHz / peak (dB, at GHz) | 2.85 / 6.20 / 7.28 at 2.24 | 1.59 / 3.70 / 5.06 at 2.82 | 1.33 / 3.35 / 4.55 at 2.67 | 3.49 / 7.11 / 8.49 at 2.52 | | |
| ctle | DC out / linear at +-250 mV in; compression at 1 GHz, 250 mV peak (dB) | 0.967; -0.95 | 0.957; -0.73 | 0.969; -0.54 | 0.965; -1.02 | linear to +-250 mV | yes |
| ctle | offset at sp/sn, 12 seeds: sigma; mean -3 sigma .. mean +3 sigma (mV) | 1.93; -6.55..5.01 | 1.86; -5.99..5.18 | 1.70; -5.55..4.67 | 2.22; -7.43..5.91 | within +-12 | yes |
| ctle | power (mW) | 1.45 | 2.04 | 1.75 | 2.23 | <= 4 | yes |
| clkbuf | duty (%) | 50.54 | 50.04..50.05 | 50.35..50.36 | 50.15..50.16 | 50 +- 3 | yes |
| clkbuf | ck/ckb crossing skew (ps) | 6.5 | 1.3 | 4.7 | 2.2 | <= 10 | yes |
| clkbuf | 20-80 edge, worst (ps) | 41.5 | 32.4 | 45.2 | 25.7 | <= 60 | yes |
| clkbuf | delay, rise / fall (ps) | 106.1 / 111.5 | 77.8 / 78.2 | 112.0 / 115.5 | 63.2 / 64.7 | measured | |
| div4 | reset failures (three releases, one assertion) | 0 | 0 | 0 | 0 | 0 | yes |
| div4 | ck -> ck250, rise / fall (ps) | 199.9 / 240.2 | 141.5 / 162.1 | 208.2 / 246.4 | 114.1 / 131.4 | | |
| deser4 | DR-1 bit errors / compared | 0 / 264 | 0 / 264 | 0 / 264 | 0 / 264 | 0 / >= 127 | yes |
| deser4 | least flop margin after the dff's setup / hold (ps) | 149 (even ldi hold) | 104 (even ldi hold) | 157 (even ldi hold) | 80 (even ldi hold) | >= 30 | yes |
| deser4 | odd ldi setup margin (ld_e on ckb) (ps) | 178 | 287 | 166 | 334 | >= 30 | yes |
| deser4 | do at ck250 falling, setup arrival (ps) | 216 | 316 | 210 | 354 | less the logic's flop | |

ss_pbcs and ff_pwcs differ from ss and ff only in the passives, so the clock blocks (no resistor
or capacitor of the kit in them) give the ss and ff figures there exactly; they are in the table
from their own runs all the same.

## Listed miss: the CTLE's output CM at ff_hot_lv

At ff, 1.14 V, 105 C with bcs passives the CTLE's output CM is 0.796 V, 4 mV under the 0.80..0.90 V
window that ctle.spice states as its design target. The contract of the architecture's ctle row is
the slicer pair's overdrive, >= 0.25 V: 0.432 V there (the fast devices' threshold is low where
the CM is low), and the least over all seven corners is 0.331 V at ss_cold. The block was not
changed: the cause (vdd and the diode's Vgs move the CM by about 115 mV over the full cross, more
than the window) and the repair (a replica-bias loop) are in the design note "ctle: output CM
leaves 0.80..0.90 V at cross corners outside the project's set"; the slicer pair's tables at
ff_hot_lv must be taken at this CM (DR-7), which is the slicer pair's record.

## The slicer pair's tap at the crossings, on the pair drawn by hand

`SIGNOFF_CORNER=C python3 benches/slicer_tap.py` at each corner, the last step of `make crossed`
(same run, 22:06..22:32 UTC, about 1..1.5 minutes a corner): the tap table of the pair drawn by
hand (build/extracted/specpair_sim.spice made by `make build` from commit 0f2dd44's layout scripts,
md5 f5007ffb...), both trims at 32, driven at the CTLE's output CM through its output resistance at
that corner; thresholds from decision times (benches/slicer_soft.py). `make cold` ran the same
bench at ss_cold at 22:14 UTC and gave the same table. The tap rows bind at the slow corner ss,
where on the same drawing the lane's characterisation at ss read 161.85 mV at code 15 and steps
10.35..11.32 mV (the run record "Phase margin scan"); these are the crossings' figures against the
same limits.

| figure | ss_cold | ff_hot_lv | ss_pbcs | ff_pwcs | limit (where it binds) | held |
|---|---|---|---|---|---|---|
| CTLE output CM / resistance at which the pair is driven | 0.850 V / 471 ohm | 0.796 V / 390 ohm | 0.847 V / 393 ohm | 0.855 V / 466 ohm | | |
| regeneration constant tau (the bench's calibration point) | 72.5 ps | 37.0 ps | 69.2 ps | 28.5 ps | | |
| h1 at tap code 15 (mV) | 182.53 | 185.82 | 152.99 | 255.14 | >= 150 (ss) | yes |
| tap step, largest / smallest (mV) | 12.53 / 11.94 | 13.36 / 12.03 | 10.89 / 9.81 | 17.40 / 16.53 | <= 12 / >= 1 (ss) | no at ss_cold, ff_hot_lv and ff_pwcs (below) |
| abs h1 at code 0 (mV) | 0.274 | 0.289 | 0.270 | 0.261 | <= 3 (ss) | yes |
| pair midpoint's largest move with the code (mV) | 2.33 | 3.33 | 1.99 | 4.79 | | |
| schematic pair (benches/slicer_soft.py's tap table, 10:30 UTC, commit 843145e): h1 at 15; largest / smallest step (mV) | 187.0; 12.93 / 11.96 | 187.9; 13.38 / 11.68 | 154.4; 10.88 / 10.06 | 264.9; 18.51 / 16.59 | | |

h1 (mV), codes 0..15:
- ss_cold: 0.27 12.80 25.15 37.64 49.62 61.75 73.70 85.83 97.80 109.97 121.97 134.22 146.32 158.26 170.48 182.53
- ff_hot_lv: 0.29 13.65 26.30 38.95 51.03 63.25 75.29 87.53 99.62 111.82 124.15 136.62 149.13 161.22 173.80 185.82
- ss_pbcs: 0.27 11.16 21.38 31.61 41.43 51.39 61.26 71.31 81.26 91.42 101.50 111.83 122.08 132.26 142.73 152.99
- ff_pwcs: 0.26 17.66 34.89 52.24 68.92 85.78 102.42 119.32 136.04 153.10 170.00 187.27 204.37 221.30 238.61 255.14

**Listed miss: the tap step over 12 mV at the crossings.** On the pair drawn by hand the largest
step is 12.53 mV at ss_cold (12.93 on the schematic pair), 13.36 mV at ff_hot_lv (13.38) and
17.40 mV at ff_pwcs (18.51); ss_pbcs holds (10.89 mV, 152.99 mV at code 15: 3 mV over the reach
row). The row binds at the slow corner; the fast crossings' steps are larger still (255 mV at
code 15 at ff_pwcs), and ss_cold, a slow corner, misses by 0.53 mV (its first step, code 0 to 1).
The cause is as on the schematic pair: the tap units are switched at full supply and their current moves
with temperature and supply as the input pair's gm does not, so h1(15) is 152.99 mV at ss_pbcs
(slow, hot, the least) and 182.53 mV at ss_cold, a ratio of 1.19 against the 180 / 150 = 1.20 that a
15-step tap holding 150 mV at the least and 12 mV a step at the most allows; the largest step sits
3 % over the mean step at ss_cold, so no common scaling of the units meets both rows at both
slow crossings. Not mended: tap units biased like the trim's (a unit current over the pair's gm) would
track, at the cost of a new tap cell and its shaping (pending list, tap_step_crossed).

The trim's LSB and reach at the crossings were not run again on the drawn pair except at ss_cold,
in the lane's characterisation of `make cold`: threshold at code 0 -58.9 / -59.9 mV (P / M),
reach at code 63 +54.0 / +55.9 mV, bit-0 weight 1.45 / 1.86 mV (the run record "Slow parts at
1.14 V and -20 C"). The schematic pair's figures at the four crossings (10:30 UTC, commit 843145e,
benches/slicer_soft.py's trim points): LSB at bit 0 1.76..2.39 mV, reach from code 32 56.8..75.1
mV the worse slicer (pending list, trim_lsb_and_reach).

## What was not run

The lane at the three crossings other than ss_cold (its record: "Slow parts at 1.14 V and -20 C");
the drawn pair's trim, timing and offset over mismatch at the crossings other than ss_cold. The ctle offset's 12 seeds are
the row's sample count; no wider mismatch run. ss at 1.26 V and ff at 1.14 V with wcs passives,
other crossings the ranges allow, are not project corners and were not run.

## The slicer pair's tap at the crossings, on the third drawing (2026-12-21)

Run: the last command of `make crossed` alone, `SIGNOFF_CORNER=C python3 benches/slicer_tap.py` for
C = ff_hot_lv, ss_pbcs, ff_pwcs in turn, 2026-12-21 07:05:47..07:09:25 UTC (ff_hot_lv 59 s,
ss_pbcs 62 s, ff_pwcs 97 s wall; 219 CPU s in all, one thread), on commit 651a908, the bench as
committed; the ss_cold column is the same bench in `make cold` (07:20:44..07:21:45 UTC, run record "Slow parts
at 1.14 V and -20 C"). It ran on the third drawing of the pair by hand (the design note "Layout:
the third drawing's common offset"): build/extracted/specpair_sim.spice made by `make build` from
that commit's layout scripts at 07:03..07:05 UTC (Magic's netlist md5 f6713fcb..., the merged one
5eb10094...), both trims at 32, driven at the CTLE's output CM through its output resistance at the
corner. The front-end and clock blocks' benches of the target were not run again: none of those
blocks (rx_term, ctle, clkbuf, div4, deser4) has changed since the table above, and the third
drawing changes only the pair.

| figure | ss_cold | ff_hot_lv | ss_pbcs | ff_pwcs | limit (where it binds) | held |
|---|---|---|---|---|---|---|
| CTLE output CM / resistance at which the pair is driven | 0.850 V / 471 ohm | 0.796 V / 390 ohm | 0.847 V / 393 ohm | 0.855 V / 466 ohm | | |
| regeneration constant tau (the bench's calibration point) | 61.9 ps | 33.8 ps | 62.4 ps | 26.0 ps | | |
| h1 at tap code 15 (mV) | 183.09 | 186.11 | 153.34 | 255.65 | >= 150 (ss) | yes |
| tap step, largest / smallest (mV) | 12.56 / 11.94 | 13.51 / 12.03 | 10.99 / 9.82 | 17.47 / 16.62 | <= 12 / >= 1 (ss) | no at ss_cold, ff_hot_lv and ff_pwcs |
| abs h1 at code 0 (mV) | 0.349 | 0.313 | 0.318 | 0.295 | <= 3 (ss) | yes |
| pair midpoint's largest move with the code (mV) | 0.51 | 0.57 | 0.30 | 0.99 | | |
| second drawing (2026-12-20 `make crossed`, above): h1 at 15; largest / smallest step; midpoint's move (mV) | 182.53; 12.53 / 11.94; 2.33 | 185.82; 13.36 / 12.03; 3.33 | 152.99; 10.89 / 9.81; 1.99 | 255.14; 17.40 / 16.53; 4.79 | | |

h1 (mV), codes 0..15:
- ss_cold: 0.35 12.91 25.30 37.82 49.79 61.92 73.87 86.00 97.96 110.14 122.14 134.42 146.54 158.48 170.73 183.09
- ff_hot_lv: 0.31 13.82 26.51 39.19 51.28 63.52 75.57 87.82 99.89 112.32 124.41 136.97 149.25 161.49 174.08 186.11
- ss_pbcs: 0.32 11.31 21.57 31.82 41.64 51.61 61.48 71.53 81.47 91.64 101.72 112.06 122.31 132.50 142.99 153.34
- ff_pwcs: 0.30 17.77 35.02 52.37 69.09 85.98 102.67 119.61 136.39 153.47 170.40 187.66 204.77 221.73 239.03 255.65

**Listed miss, unchanged by the third drawing.** The largest step is 12.56 mV at ss_cold, 13.51
mV at ff_hot_lv and 17.47 mV at ff_pwcs against the row's 12 (ss_pbcs holds, 10.99 mV, with 153.34
mV at code 15); each is within 0.15 mV of the second drawing's, and at every crossing the largest
step is the first (code 0 to 1). The trim and tap devices are the same on both drawings, so the
cause above stands: h1(15) is 153.34 mV at ss_pbcs and 183.09 mV at ss_cold, a ratio of 1.19
against the 1.20 that 150 mV at the least and 12 mV a step at the most allow, and the largest step
at ss_cold sits 3 % over its mean step (12.18 mV). What the third drawing changed: the pair's
midpoint moves 0.30..0.99 mV with the code (1.99..4.79 mV on the second drawing: its common offset
drawn out), and tau at the calibration point is 9..15 % shorter at every crossing. Not mended
(pending list, tap_step_crossed).

The rows bind at ss, and hold there on this tree: the same bench, `SIGNOFF_CORNER=ss python3
benches/slicer_tap.py` (07:31:39..07:32:37 UTC, 58 s, one thread, commit 651a908, the same
extraction) reads 162.22 mV at code 15, steps 10.36..11.40 mV, |h1(0)| 0.31 mV, the midpoint's move
0.48 mV, tau 61.3 ps: the figures of signoff's slicer_tap at ss on the kept drawing that the design
note "Layout: the third drawing's common offset" records (05:50..05:52 UTC).

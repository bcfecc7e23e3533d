# Slow parts at 1.14 V and -20 C (second review, case 1)

The project's corner ss_cold: ss transistor models with wcs resistors and capacitors, 1.14 V,
-20 C (benches/common.py, EXTRA_CORNERS). `make cold` runs the lane there, the slicer tap bench and
the slicer timing. Runs of 2026-12-19 on the circuits of commit a82e70e:

- lane: `python3 benches/lane.py --corner ss_cold` (220 bits; aperture measured at ss_cold);
- tap: `SIGNOFF_CORNER=ss_cold python3 benches/slicer_tap.py` (717 s);
- slicer timing, trim ends and CTLE operating point: from the slicer pair's and the front end's
  documents (runs of the slicer and front-end benches at ss_cold during the same session).

| figure | ss_cold | ss (the CI run) | contract |
|---|---|---|---|
| bit errors / compared | 2 / 196 | 3 / 196 | 0 / >= 127 |
| eye height / width at sp/sn | 272.2 mV / 0.95 UI | 228.5 mV / 0.95 UI | >= 80 mV / 0.35 UI |
| CTLE output CM (operating point) | 0.849 V | 0.834 V | 0.80..0.90 V (StrongARM overdrive) |
| sp/sn CM at the sampling instants | 0.807 V | 0.793 V | within 20 mV of the operating point: missed (47 mV) |
| h1 at sp/sn, tap code | 61.0 mV, 6 | 56.1 mV, 5 | 40..110 mV |
| tap h1 at code 15 | 180.6 mV | 155.5 mV | >= 150 (design 160) |
| tap steps, largest / smallest | 16.6 / 4.6 mV | 18.3 / 0.72 mV | <= 12 / >= 1: largest missed |
| tap at code 0 | 1.8 mV | 0.17 mV | <= 3 |
| DFE loop, clk to dmux at 10 / 20 / 40 mV | 419 / 380 / 346 ps | 399 / 373 / 347 ps | <= 330 at ss: missed |
| trim ends, code 0 / 63 (5 mV scan) | -55..-60 / +65..+70 mV | -60..-65 / +65..+70 mV | >= +-60 (specification +-40): code 0 short |
| retime: settled before / held after its clock | 68 / 650 ps | 44 / 641 ps | >= 30 past the flop's setup and hold |
| energy | 1.51 pJ/bit | 1.55 pJ/bit | |

What the case said holds in part: the overdrive does not collapse (the CTLE's output CM is 0.849 V
at ss_cold, above ss's 0.834 V, and the tap reaches further cold, 180.6 mV), but the trim's reach
at code 0 is 55..60 mV, short of the architecture's +-60 mV though above the specification's
+-40, and the loop time is longest here. The lane errs at ss_cold as at ss (2 odd-half bits),
for the cause in the design note "Lane at ss: odd-half bit errors from the DFE loop's timing".
The slicer offset bench, which would hold the trim range over mismatch at this corner, is not
built yet (pending list).

## The lane on trained codes at ss_cold (2026-12-20, second cut)

Command: `python3 benches/lane.py --corner ss_cold` (what `make cold` runs first), on the code of
commit 1f11b3b (started from the working tree minutes before that commit, whose benches and
circuits it already held; the characterisation reading thresholds from decision times, design note "Characterisation: soft
readings of the slicer"; the front end's operating point no longer singular, design note
"Characterisation: the front end's operating point fell back to a transient op"), about 09:36..10:00
UTC, one ngspice at a time (partly during the clean-clone CI run of that commit).

- Characterisation: complete, 0 keys missing, 328 CPU s (the counted searches of the first version
  stopped here: design note "Slicer: trim scans that did not complete at ss_cold"). Pair timing at
  the CTLE's CM: aperture 44.2 ps.
- The model with the real logic: train_done 1 after 651 word clocks; trims 31 / 31 / 31 / 31, tap 7;
  the model's eye 310.1 mV / 0.936 UI; ber18_log10 -6.88.
- The transistor lane on those codes, 180 bits of PRBS7: **0 bit errors in 156 compared**; eye at
  sp/sn 294.3 mV / 0.956 UI; model_eye_error_pct 5.38; energy 1.684 pJ/bit; loop seen 256.2 ps;
  retime slack 655.5 ps setup, 236.8 ps hold; sp/sn CM 27.8 mV below the tables' (goal 20: the
  pending list's sp_cm_vs_tables); CPU: lane 340 s.

An earlier run on the working tree of commit bb6a636 (09:00..09:15 UTC), whose pair timing still
ran with sp/sn at vdd, gave the same codes and 0 errors in 156 (eye 292.5 mV, model eye error 6.1 %).

The second review's case 1 (the lane at ss_cold with 0 errors) holds on the second cut. It is a
make target's run (`make cold`), recorded here, not a CI row: the locked corners stay tt, ss, ff.

# The lane on trained codes

What ran: the lane bench as signoff runs it (benches/lane.py: the characterisation at the corner,
the model with the real logic on its parameter file, then the whole transistor lane on the codes
the logic trained and at the sampling phase the model found), and circuit fault 2 on a copy with
the model bench. Every figure below is the bench's own printout of that run.

Circuits: as committed in 43d8994 (strongarm, srlatch and specpair equal to that commit; sha256
83ebe5f9.., 8a5c4a18.., f3848bd5..). The model binary: build/verilator/lane_tb/lane_tb as built at
04:13 UTC from the model, logic and bench sources then in the tree, copied aside for the run.

## ss (1.14 V, 105 C, wcs passives): the binding corner

Command: `python3 benches/lane.py --corner ss` (180 bits, the script's default), 2026-12-20,
04:37..05:12 UTC, with the characterisation of benches/characterise.py as it stood at 04:34 (the
trim search with a last step of 0.5 mV and four counted levels; the later changes, a 0.25 mV last
step and eight counted levels, and the tap table's trim for a dead bit, came after this run).

| item | figure |
|---|---|
| training on the model | train_done 1 in 651 word clocks, 0 errors in 4,096 bits of run |
| trained codes | trims ep 31, em 31, op 31, om 31; tap 7 (error-free window 0..15) |
| model | h1 65.1 mV, eye centre 6,611 ps after launch, eye 259.3 mV / 0.94 UI; ber14_log10 -804.6, ber18_log10 -6.04 at RJ 1 ps rms, DJ 20 ps pp (the model's figures) |
| transistor lane | 0 bit errors in 156 compared (180 sent), eye 243.8 mV, 0.956 UI |
| model_eye_error_pct | 6.3 % (row <= 20 met; design target 5 not met) |
| phase error | even 0.014 UI, odd 0.006 UI (goal 0.05) |
| T_loop seen | 357.8 ps, clk at the pin to the later of dmux and dmuxb (budget 330: not met); the pair bench's t_loop 418 / 390 / 366 ps at 10 / 20 / 40 mV |
| retime | setup window 642.1 ps, hold window 334.6 ps; slack after the flop's own 80 ps setup and -6 ps hold: 562.1 / 340.6 ps (goal 30) |
| sp/sn CM | 0.806 V at the instants; the slicer tables' CM 0.827 V (front end 0.834 V less the pair's own 6.1 mV kick): 21.6 mV apart (goal 20: not met); sag from the front end's CM 27.8 mV |
| kickback | 0.17 mV differential at the next instant, 6.1 mV CM drop (one pair, the slicer bench) |
| energy | 1.74 pJ/bit (CTLE and termination 1.60 mW, slicers 0.88, clock buffer 0.77, divider and deserialisers 0.22) |
| aperture, bench clock | 32.2 ps; clock buffer 110.5 / 108.7 ps to ck / ckb; bench clock delay 454.2 ps |
| CPU | characterisation 1,650 s (slicer timing 243, slicer tables 1,328, front end 80), model 5 s, transistor lane 449 s (budget 600) |

Misses at ss: the characterisation's CPU (1,650 s against 200, design note "Characterisation: over
its CPU budget at one corner"), T_loop seen (358 ps against 330), the CM against the tables
(21.6 mV against 20), the model's eye 6.3 % high against the 5 % design target. The model reads
high mainly because its kick term is one pair's (0.17 mV differential, 6.1 mV CM) while the lane
has two pairs on sp/sn: the lane's CM at the instants sags 27.8 mV from the front end's, four and
a half times the table's 6.1 mV.

## tt and ss_cold: not run on trained codes

The lane on trained codes was not run at tt or ss_cold before the hard stop: one lane corner took
35 minutes of wall time at ss (the characterisation alone 27 minutes of CPU), and the two
ngspice slots went to ss and to circuit fault 2. Two development runs of the transistor path at tt
(`--dev-codes`: codes and eye centre given, the model skipped, so the bench exits 3 and these are
not the lane on trained codes) showed it working on the new ports:

| run (tt, 180 bits) | codes | centre | errors | eye | phase error e / o | T_loop seen | CPU lane |
|---|---|---|---|---|---|---|---|
| `--dev-codes 32,32,32,32,5,6640,20`, 03:00 UTC, circuits then | trims 32, tap 5 | 6,640 ps (fe_pulse peak) | 0 / 156 | 265.5 mV, 0.86 UI | 0.070 / 0.068 UI | 210.5 ps | 500 s |
| `--dev-codes 32,31,32,31,7,6586,41.1`, 03:25 UTC, circuits then | the model's on hand-written slicer keys | 6,586 ps (that model run's) | 0 / 156 | 245.8 mV, 0.94 UI | 0.002 / 0.008 UI | 262.3 ps | 584 s |

## Circuit fault 2: a dead trim MSB in the P slicer

Command: in a copy of the tree (build/fault_trim_msb) with tests/cases/faults/trim_msb_dead.patch
applied, `SIGNOFF_CORNER=tt RX2G_LANE_TB=<the copied lane_tb> python3 benches/model.py`, 2026-12-20.
05:05..05:22 UTC, benches/characterise.py as it stands now.

Not shown to the end: the model bench stopped (exit 2) in the slicer's kickback run, before the
model ran, so train_done was not printed. What it measured on the way:
- the dead bit itself: P slicer thr0 -65.74 mV, bit weights 2.25 4.25 8.50 16.75 33.49 0.28 mV, so
  code 63 sits at -0.22 mV; the M slicer intact (bit 5 66.24 mV, code 63 at +64.98 mV);
- the tap table, taken at trim 63 for the faulty P slicer (the code nearest 0 mV) and 32 for M.
Then benches/slicer_char.py kickback, which drives the P slicer at trim code 32 with +-30 mV, saw
the faulty slicer decide 1 for a -30 mV input (its threshold there is about -64 mV) and stopped:
"kickback: decision 5 is not the bit driven". Earlier attempts stopped in the trim scan and in
the tap table for the same reason (design note "Characterisation: the trim scan stopped on the
dead-MSB fault instead of measuring it"); those two are mended in benches/characterise.py, the
kickback run is the slicer bench's (it takes no trim codes).

With code 63 at -0.22 mV and the slicer's noise 0.3 mV plus the CTLE's 0.7 mV rms, a P slicer
parked at 63 decides 1 more often than 0, so the logic's parked check should fail calibration; that
is the argument, not a run. The [[fault]] entry waits for the model bench to reach the model.

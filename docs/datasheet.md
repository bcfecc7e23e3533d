# rx2g datasheet (the slicer pair drawn by hand, third drawing; trained by its own logic)

A 2 Gb/s NRZ receiver lane on IHP SG13G2 1.2 V CMOS: pad to a 16-bit word at 125 MHz. Every block
of the data path is transistors (hand-written SPICE on the kit's devices); the logic (rx_core,
SystemVerilog, through the kit's OpenROAD flow) calibrates the slicers and trains the tap on a
real-number model of the lane whose parameters come from block simulations at the same corner, and
the transistor lane then runs on the codes it found. The speculative slicer pair is drawn by hand
(below, "The drawn slicer pair") and every bench simulates its extraction in both halves; on it
the lane trains and carries data at tt, ss and ff. The tables below are from the clean-clone CI
run of commit 6f51f8d unless they name another run (the tap, the offset rows, the training and the
eye name the clean-clone CI run of commit 51b7b78, whose slicer benches drive the pair at the lane's
common mode and whose eye is read against the trained thresholds); every figure names the run that
made it; the specification's rows and their state are in the README's results table and the
pending list.

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V +-5 % (one supply; the lane's top level splits it by block group for measurement) |
| temperature | -20 to 105 C |
| corners | tt (1.20 V, 27 C); ss (1.14 V, 105 C, passives wcs); ff (1.26 V, -20 C, bcs); the project's crossings: ss_cold (ss, 1.14 V, -20 C), ff_hot_lv (ff, 1.14 V, 105 C, bcs), ss_pbcs (ss transistors, bcs passives), ff_pwcs (ff transistors, wcs passives) |
| data rate | 2 Gb/s NRZ, half-rate clocks 1 GHz (ck, ckb from the bench through clkbuf) |
| channel | about 90 cm of FR-4 backplane trace with two connectors, 14.3 dB at 1 GHz with 200 fF per pin at each end (bench fixture); 18.3 dB version for the stretch row |
| drive | 800 mVppd into a matched 100 ohm, 40 ps edges, board AC coupling 100 nF per side |

## Pins of rx_lane (analogue top level) and rx_core (logic)

| pin | direction | meaning |
|---|---|---|
| padp, padn | in | the lane's pads; padp above padn is a 1 |
| zero | in (from rx_core) | 1: input zeroed (series switches open, inp shorted to inn at vcm), for offset calibration |
| cki, ckbi | in | complementary 1 GHz clocks |
| rstb | in | divider reset, active low |
| tep/tem/top/tom[5:0] | in (from rx_core) | offset trims of the even P, even M, odd P, odd M slicers; offset binary, 32 = none, threshold rises with the code |
| tapt[15:1] | in (from rx_core) | the tap code's thermometer lines (tapt[k] = code >= k), h1 about 11 mV a code |
| de[3:0], do[3:0] | out (to rx_core) | even and odd bits, 250 MHz; oldest first de0 do0 de1 do1 ... de3 do3 |
| ck250 | out (to rx_core) | 250 MHz; rx_core captures de/do on its falling edge |
| vdda, vdds, vddc, vddd, vss | supply | front end; slicer pairs; clock buffer; divider and deserialisers; ground |

rx_core's ports, registers, states, fail causes and time-outs are in the logic's datasheet
("rx_core: the lane's logic"); how calibration reaches one slicer without a device in the DFE loop
is in the contracts page.

## Blocks

| block | circuit | figures (run) |
|---|---|---|
| rx_term | pads (40 fF metal + kit ESD diodes), 2x50 ohm rppd to vcm = 0.736 vdd, transmission-gate series switches, zeroing gates | termination 91.7..107.3 ohm diff over seven corners, zero residual < 1 uV (front-end document; run record "Crossed corners of the front end and clocks") |
| ctle | one NMOS pair 40u/0.26u, 1:8 mirrored tails, 300 ohm / 0.8 pF degeneration, 440 ohm rppd loads, own bias | gain 1.35, zero 0.70 GHz, poles 1.39 / 6.23 GHz (fit at tt, characterisation); h1 54.8..65.1 mV at sp/sn at every corner; StrongARM overdrive >= 0.331 V; offset 3 sigma within +-7.4 mV; 2.0 mW at tt |
| strongarm | NMOS-input StrongARM, equalisers in reset, cross-coupled dummies against kickback, 64 source-switched trim units (6 bits, binary), 15 tap devices a side with lengths shaped against the threshold law, no decoder (93 devices) | trim LSB 2.03 / 1.92 / 2.20 mV and DNL 0.27 / 0.23 / 0.24 LSB at tt / ss / ff, monotonic; reach from code 32 66.7 / 63.0 mV at tt, 63.0 / 59.3 mV at ss; decision memory -0.25 mV at tt and ss; kickback left at the next instant +0.08..+0.17 mV; noise 0.29 mV rms at tt (the slicer pair's datasheet) |
| srlatch | selecting latch: each output driven in one stage from each slicer output, shared select devices driven by the other half's latch outputs, load balanced against the held decision, minimum keeper; at its first sizes (the pair drawn by hand) | DFE loop (clk to the later of dmux and dmuxb) at 20 mV, schematic at the first sizes: 232 / 318 / 170 ps at tt / ss / ff, 314 ps at ss_cold (run record of the pair's timing); drawn: see "The drawn slicer pair" |
| specpair | two StrongARMs (P at +h1, M at -h1 by wiring), the selecting latch, a static retime flop on the pair's own next clk (one local clock inverter) | drawn and extracted: see "The drawn slicer pair"; the schematic with its former flop (two clock inverters): retime flop setup 36..86 ps, hold -4..-6 ps, retime slack >= 549 ps setup, >= 132 ps hold at seven corners, input C 11.3..13.7 fF a pin, aperture 31..46 ps |
| clkbuf | two-stage inverter chain with cross-couplers; in the lane bench its inputs come from the bench's clock fixture (ideal source, 1 kohm, two inverters, 250 um of wire a phase: 50.0..53.2 ps 20-80 at cki at tt) | duty 50.04..50.54 %, skew <= 6.5 ps, 20-80 edges <= 45.2 ps at seven corners (DR-1 bench); in the lane at tt fed by the fixture: duty 50.34 / 50.35 %, edges <= 41.2 ps at the lane's step, ck/ckb odd-edge offset -0.85 ps; it passes a duty error whole (47 / 53 % in, 47.37 / 53.33 % out, the odd half's edge 30 ps off) and halves a cki/ckbi skew (10.3 ps in, 5.5 ps out); 0 errors in 156 in each case (`signoff sim signoff/lane.toml lane --corner tt` and `make clock-duty`, 2026-12-21 12:05..13:12 UTC, commit 1e69f24, run record "Bench clocks through a source: duty error and cki/ckbi skew") |
| div4 | twisted ring of two reset flops | resets to a known phase at seven corners |
| deser4 | four shift flops on the phase opposite to the pair's retime, a load flop (even: ck250 on ck; odd: the even load on ckb), four output flops | 0 errors in 264 with a split PRBS7 at seven corners; least margin 80 ps; de changes 1.21..1.44 ns and do 1.66..1.83 ns after ck250 rises (run record "DR-1 after the retime move") |

## The drawn slicer pair

| item | value |
|---|---|
| drawing | by hand, explicit coordinates, one script a cell: layout/strongarm.py (core), strongarm_trim.py (trim and tap), srlatch.py (latch), rtff.py (retime flop), specpair.py (the pair: P and its mirror M, the latch between their outputs); the kit's PCells (SG13_dev); pins: inputs and loop nets top, codes, d and supplies bottom, clocks left (the slicer pair's document, Layout) |
| area | 2,940 um^2, 44.5 x 66.1 um (signoff's specpair.area_um2) |
| wiring capacitance | 717 fF in all (signoff's specpair.wiring_fF, CI run of commit 6f51f8d); per net (`make wirecap` on the third drawing's extraction, design note "Layout: the third drawing's common offset"): x nodes 20.9..21.1 fF, slicer outputs 5.31 / 5.47 fF (1.11 fF between the two of a slicer), latch nodes up to 2.68 fF, dmux / dmuxb 9.18 / 7.78 fF (1.63 fF between), inp / inn 11.57 / 12.01 fF, clk 22.54 fF; 4 of the architecture's 16 Layout budgets met (DP-3's x1 / x2 coupling balance and |C(x1) - C(x2)| in both slicers; pending list, wiring_budgets) |
| DRC, LVS | zero errors in the kit's deck; matched (signoff) |
| DFE loop, 10 / 20 / 40 mV (pair timing run, both halves as in the lane, tap 7) | ss 429 / 390 / 357 ps (CI run of commit 6f51f8d), ss_cold 446 / 392 / 354 ps (`make cold`, 2026-12-21 07:05..07:24 UTC), no decision wrong or late (goal 330 ps at 20 mV: pending list, loop_goal_ss) |
| thresholds at tap 7, trims 32, ss | P +70.15 / +69.78 mV, M -67.91 / -67.54 mV (even / odd), (P + M)/2 +1.12 mV (`make pair-timing CORNER=ss`, 2026-12-21 07:27..07:29 UTC, run record "Slow parts at 1.14 V and -20 C") |
| pin C, one pair's inp | 24.8 fF at ss (13.5 fF of it devices; CI run of commit 6f51f8d) |
| aperture | 57.7 ps at ss |
| retime flop | its first sizes, one clock inverter (the other phase is ck itself); retime slack in the lane 529 / 316 ps setup / hold at ss (CI run of commit 6f51f8d) |
| untrimmed offset (12 samples, tt, slicer_offset, driven where the pair's instants sit at the lane's common mode, LB-1) | mean +- 3 sigma -21.8..+21.4 mV; after the trim 0.25..2.23 mV; the trim's reach 52.4..58.8 mV (clean-clone CI run of commit 51b7b78) |
| tap on the drawn pair at ss (slicer_tap, driven where the pair's instants sit at the lane's common mode, LB-1) | 147.75 mV at code 15 (the specification's 150: missed, pending list), steps 9.47..10.66 mV, abs h1(0) 0.30 mV (clean-clone CI run of commit 51b7b78); driven at the CTLE's DC output, as before this session, it read 162.22 mV (CI run of commit 6f51f8d) |

Figures: the clean-clone CI run of commit 6f51f8d where a row names it, else the development runs
named (2026-12-21, on the committed third drawing). The first drawing (the row-and-channel
script) and what its wiring did: design note "Layout: what the drawn pair's wiring did to the DFE
loop"; the second and third drawings by hand: design notes "Layout: the slicer pair drawn by hand"
and "Layout: the third drawing's common offset".

## The logic through the OpenROAD flow

| item | value |
|---|---|
| flow | the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) on rx_core by flow/run.sh (`make flow`, and the bench `flow`): slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate; settings in flow/config.mk, constraints in flow/rx_core.sdc |
| cells, area | 3,719 cells (fillers aside), 54,261 um^2 of cells; after the flow's synthesis 3,711 cells (394 flip-flops), 51,257 um^2; against the architecture's 3,000 (pending list, flow_cells; where they go: design note "Flow: where rx_core's cells go") |
| block | 393.0 x 393.0 um (154,400 um^2): the core at 40 % cell area inside the supply ring (TopMetal1, TopMetal2) |
| clock trees | ck250: 5 buffers to 19 sinks (the divider and 18 clock inverters, one for each flop on the falling edge); word clock: 62 buffers to 375 registers in 49 leaf clusters within 100 um, 4 levels, no dummy loads |
| routing | 0 violations at the detailed router's end (716, 81, 70, 0 after its passes); Metal2 held back 80 % in global routing, one access point a pin |
| slack, each corner alone, after extraction | setup +0.260 ns at slow, +0.235 ns at fast; hold +0.238 ns at slow, +0.118 ns at fast |
| slowest path | dodd straight into its flop on ck250's falling edge (the 2:1 stage's w8; design note "Flow: the word's load mux on the slowest input path"): do 1.828 ns after ck250 rises (the deserialisers' worst, run record "DR-1 after the retime change", applied at both corners), against the falling edge at 2.0 ns plus ck250's tree: +0.235 ns at fast (port 0.010 ns, setup 0.076 ns, tree 0.150 ns), +0.289 ns at slow (0.024, 0.199, 0.340 ns); the register read, reg_addr to reg_rdata, +0.260 ns at slow; +0.038 ns before, through the word register's load mux |
| run time | 6.8 minutes and 6.8 CPU-minutes on one thread, 2.3 minutes of them in detailed routing (the run below, beside a model bench); 8.4 minutes and 11.6 CPU-minutes on two threads in the CI run of commit fc5c23f (18.9 minutes and 32.8 CPU-minutes, 13.6 in detailed routing, before the design note "Flow: the detailed router's run time") |

Figures: `signoff sim signoff/lane.toml flow` (NUM_CORES=1), 2026-12-21 04:32..04:39 UTC, on the
RTL and flow settings of the design notes "Flow: the word's load mux on the slowest input path"
and "Flow: where rx_core's cells go" (the paths from flow/sta_corner.tcl's logs of that run),
unless a row names another run; the clean-clone CI run of commit 6f51f8d gave the same cells,
violations and slacks (3,719; 0; setup +0.2351 ns, hold +0.1176 ns). docs/img/flow_routed.png is
drawn by flow/png.py (`make flow-png`) from the GDS of that CI run: Metal2..Metal5 and the supply grid, Metal1 and
the cells' inner layers hidden. Why the slack is timed one corner at a time, and how the word clock
got its tree: the design note "Flow: the word clock got no tree, and its corners mixed".

![rx_core routed by the flow (the clean-clone CI run of commit 6f51f8d; drawn by flow/png.py)](img/flow_routed.png)

## Codes

| code | range | meaning |
|---|---|---|
| trim (each slicer) | 0..63 | threshold = thr(0) + sum of the set bits' weights; about 2 mV a code, code 32 = no trim |
| tap | 0..15 | h1 = (V_P - V_M)/2: 10.66 mV largest and 9.47 mV smallest step, 147.75 mV at code 15 at ss (the specification's 150: missed), abs h1(0) 0.30 mV (slicer_tap at ss on the third drawing, driven where the pair's instants sit at the lane's common mode, in the clean-clone CI run of commit 51b7b78; at the CTLE's DC output it read 162.22 mV, CI run of commit 6f51f8d) |

## Trim and tap tables (the characterisation at each corner)

From the parameter files that the lane bench's characterisation wrote in the clean-clone CI run of
commit 6f51f8d, on the third drawing of the pair (each threshold read from two decisions
straddling it, split by the slicer's regeneration law: benches/slicer_soft.py; the pair driven
where its sampling instants sit at the pair's common mode in the lane, 0.909 / 0.874 / 0.941 V
through the CTLE's output resistance at tt / ss / ff: design note "Characterisation: the slicer
tables sat at a common mode the lane does not present"). Trim: each slicer at code 0 and each
single-bit code, the other at 32, tap 0.

| corner | slicer | thr(0) mV | bit weights w0..w5 mV | code 63 mV |
|---|---|---|---|---|
| tt | P | -58.79 | 1.91 / 3.77 / 7.83 / 15.28 / 30.37 / 58.80 | 59.17 |
| tt | M | -59.28 | 1.91 / 3.75 / 7.81 / 15.23 / 30.28 / 58.64 | 58.34 |
| ss | P | -56.81 | 1.33 / 2.90 / 6.99 / 14.35 / 29.30 / 56.88 | 54.95 |
| ss | M | -58.10 | 1.87 / 3.54 / 7.66 / 15.22 / 30.06 / 57.52 | 57.77 |
| ff | P | -63.04 | 1.99 / 3.96 / 8.32 / 16.30 / 32.34 / 62.91 | 62.79 |
| ff | M | -63.71 | 1.99 / 3.97 / 8.33 / 16.30 / 32.35 / 62.93 | 62.17 |

Each threshold is good to about 0.6..0.8 mV (the largest residual of the soft readings in that
run), so the small bits' weights carry that much error: P's w0 of 1.33 mV at ss against M's 1.87.
The reach from code 32 is 54.9..62.9 mV (the architecture's 60 mV design target missed at tt and
ss: pending list, trim_lsb_and_reach); the specification's trim rows are the offset bench's
(README).

| corner | h1 at tap codes 0..15 (mV), both trims at 32 | steps (mV) |
|---|---|---|
| tt | 0.0 12.7 24.8 36.9 48.6 60.3 71.9 83.4 95.2 107.0 118.6 130.5 142.2 153.8 165.7 176.3 | 10.66..12.71 |
| ss | 0.0 10.7 20.6 30.5 39.9 49.6 59.1 68.6 78.3 88.1 97.9 107.8 117.7 127.5 137.6 147.3 | 9.47..10.69 |
| ff | 0.0 14.7 28.9 43.1 56.6 70.2 83.5 96.7 110.0 123.3 136.4 149.7 162.7 175.6 188.7 201.3 | 12.62..14.70 |

These are the model's tables, read at the lane's common mode; the signoff tap bench now drives the
pair there too (LB-1) and reads 147.75 mV at code 15 at ss (steps 9.47..10.66 mV) in the clean-clone
CI run of commit 51b7b78, under the specification's 150 (pending list); driven at the CTLE's output
CM, as before, it read 162.22 mV (steps 10.36..11.40 mV, CI run of commit 6f51f8d). Slicer noise 0.198 / 0.249
/ 0.179 mV rms (input-referred, 16 decisions; its own standard error about 15 %); tau of the
regeneration 39.6 / 62.1 / 25.4 ps at tt / ss / ff. The 64-code scan with nominal devices at tt:
LSB 2.073 / 2.072 mV (P / M), DNL 0.32 LSB, monotonic; over the 12 mismatch samples at ss the
trim's DNL is 0.35..2.93 LSB and the tap's largest step 11.37..12.20 mV (`make dp6` on the third
drawing, 2026-12-21 07:05..07:24 UTC, run record "DP-6: tap and trim over mismatch"; pending list,
dp6_mismatch).

## Loop and retime timing (the pair of halves)

The characterisation's timing run in the same CI run (benches/slicer_timing.py: both drawn pairs
wired as in the lane, tap 7, trims 32, sp/sn at the CTLE's output CM), on the third drawing:

| corner | DFE loop, clk to the later of dmux / dmuxb, at 10 / 20 / 40 mV | aperture | pin C | retime slack in the lane, setup / hold |
|---|---|---|---|---|
| tt | 300 / 276 / 256 ps | 48.7 ps | 23.3 fF | 657 / 225 ps |
| ss | 429 / 390 / 357 ps | 57.7 ps | 24.8 fF | 529 / 316 ps |
| ff | 219 / 204 / 191 ps | 40.0 ps | 22.5 fF | 744 / 170 ps |

ss_cold (`make cold`, 2026-12-21 07:05..07:24 UTC, run record "Slow parts at 1.14 V and -20 C"):
446 / 392 / 354 ps, no decision wrong or late. The loop seen in
the lane on trained codes: 237 / 328 / 178 ps at tt / ss / ff; the architecture's goal of 330 ps
at 20 mV at ss is missed by the pair's own run (390 ps; pending list, loop_goal_ss).

## Training, by the logic on the model

Offset calibration (one slicer at a time, the other three parked at a trim end), then tap training
with the margined score (the logic's document): the 16 codes at margin 0, then every slicer's trim
moved by +-k LSB alike, k raised by 4 LSB while the passing window touches an end or is wider than
3 codes, the window's centre taken, verified over 1,024 bits at the calibrated trims; the vertical
margin (the largest k at which the chosen code still passes) read in a register (0x10).

| figure (clean-clone CI run of commit 51b7b78 unless a row names another) | tt | ss | ff |
|---|---|---|---|
| word clocks to run (row <= 20,000; design 2,000) | 1,367 | 1,311 | 1,423 |
| of them cal P / cal M / train / verify, against the time-outs 240 / 240 / 1,400 / 100 (1,980 together; development runs of the model bench on the second drawing, 2026-12-21 03:57..04:13 UTC, each run's model.params through lane_tb with +trace; design note "Logic: the sequencer's time-outs over the design target") | 174 / 174 / 971 / 72 | 174 / 174 / 943 / 72 | 174 / 174 / 971 / 72 |
| trims ep / em / op / om | 32 / 32 / 32 / 32 | 32 / 32 / 32 / 32 | 32 / 32 / 32 / 32 |
| the chosen error-free window (at the margin it was taken at, 31 LSB), trained code | 0..11, 6 | 0..13, 7 | 1..9, 5 |
| h1: model / trained code's table | 69.3 / 71.9 mV | 63.9 / 68.6 mV | 75.5 / 70.2 mV |
| vertical margin (model) / half the transistor eye | 56.7 / 118.9 mV (0.48) | 54.9 / 114.2 mV (0.48) | 60.9 / 117.3 mV (0.52) |

The margin stops at the trims' reach (31 LSB from codes 32): it reads the eye only up to there
(pending list, trim_reach_in_training), and at that margin the window is wide; in this run its
centre is the tabled code nearest the model's h1 at every corner (at ss 7 against 6: 68.6 and 59.1
mV against 63.9; in the CI run of commit 6f51f8d, with the model's eye centre read without the
thresholds, it landed one code below the nearest at ss and ff). With h1 forced to 40..100 mV on the model
the trained code is the tabled code nearest h1 within one code in every case (logic bench).

## Eye at the slicer inputs (the architecture's Eye definition)

The eye is read against the thresholds the slicers decide against (LB-2). For each bit compared,
the previous bit selects the slicer that decides: P after a 1, M after a 0. Its threshold is +h1 (P)
or -h1 (M) of the trained tap code, from the corner's tap tables, plus that slicer's residual offset
at its trained trim, from the trim table. The margin of a sample is sample less threshold for a 1
and threshold less sample for a 0. The eye height is twice the least margin over every bit, both
previous bits and both halves, at each half's actual instant. The eye width is the span about the
instants where that margin stays above zero, scanned a UI either side. The sub-eye openings (lowest
1 less highest 0 for each previous bit, with no threshold) are printed beside them. The lane bench
(benches/lane.py) and the model (model/rxm_eye.sv) use the same definition, so the model's error
compares like with like. The model places the sampling phase at the middle of the span where its
eye against the trained thresholds is open, and the lane's bench clocks follow it.

Development run on this definition: `signoff sim signoff/lane.toml lane --corner ss`, 2026-12-21
12:13:29..12:30:40 UTC, commit 460098d, the third drawing of the pair, exit 0.

| figure | ss |
|---|---|
| bit errors / compared | 0 / 156 |
| trained codes: trims ep / em / op / om, tap (its h1) | 32 / 32 / 32 / 32, 7 (68.6 mV; thresholds +68.6 / -69.2 mV with the residual offsets) |
| eye height, against the trained thresholds | 227.8 mV (row >= 80 mV) |
| eye width, the open span about the instants | 0.740 UI, -168..+202 ps (row >= 0.35 UI) |
| sub-eye openings after a 0 / after a 1 (no threshold) | 249.3 / 243.1 mV |
| model eye at its placed centre (6,623 ps after launch), its error against the lane's | 232.6 mV, 0.752 UI; 2.1 % (row <= 20 %) |
| each half's phase error (instant less the middle of its own open span) | 0.016 / 0.044 UI |

Before this definition the same corner printed 228.8 mV and 0.952 UI (the clean-clone CI run of
commit 6f51f8d, tap 6). The width was the sub-eye's, which does not close where a threshold leaves
it. The two eyes come from two runs whose trained taps differ (6 and 7), so the heights are not
one eye read two ways.

## Error-rate estimate (the model)

Statistical: the ISI distribution from the pulse response at the eye centre with the DFE
cancelling h1 at the trained tap, Gaussian noise (slicer and CTLE), RJ 1 ps rms and DJ 20 ps pp in
dual-Dirac form, the random tail carried to the lowest rate printed (the model's document, Error
rate; tests/test_ber.py against the class notes' table). In the clean-clone CI run of commit
6f51f8d: log10 error rate -655.5 / -450.1 / -397.4 over the 14 dB channel and -5.53 / -5.92 / -4.72
over the 18 dB channel at tt / ss / ff (the stretch row asks -12: missed; the cursors after h1 add
up to more than the main cursor there, design note on the 18 dB estimate). Bathtub:
docs/img/bathtub_ss.png.

## Margins past the locked corners (development runs on the third drawing of the pair)

The longer sweeps, make targets with their run records under docs/runs/, on the committed third
drawing (commit 651a908's tree, 2026-12-21); the second drawing's figures are in the same records.

| sweep (make target, run record) | result | against |
|---|---|---|
| sampling phase at ss, the eye against the trained thresholds (`make phase-scan CORNER=ss JOBS=2`, "Phase margin scan", 12:32..13:28 UTC, commit 24267fe, tap 7) | 0 errors in 156 from 150 ps early to 150 ps late of the placed phase (0.60 UI); eye 41.4..238.0 mV there, at least 80 mV from 100 ps early to 150 ps late; 1 error at 200 ps early, where the eye reads closed (-58.4 mV); 2 errors at 200 ps late, where it reads 8.5 mV open, 2 ps inside the placed run's open span (-168..+202 ps): LB-2's check missed at the late edge (design note "Lane: the eye reads open at the late edge where the lane errs"); tallest near +50 ps (238.0 against 227.8 mV); the loop seen 321..482 ps | the specification's 80 mV eye |
| ss_cold lane (`make cold`, "Slow parts at 1.14 V and -20 C", 07:05..07:24 UTC) | trains (1,283 word clocks), 0 errors in 156, eye 270.6 mV / 0.956 UI, model within 7.7 %; the lane's CM 10.5 mV from the tables'; loop 446 / 392 / 354 ps at 10 / 20 / 40 mV (322 ps seen in the lane); tap 183.09 mV at code 15, largest step 12.56 mV; trim reach 49.1..50.3 mV from code 32 | rows met except the tap step at this crossing (12 mV); loop goal 330 ps and the trim's 60 mV target missed |
| tap at the crossings (`make crossed`'s tap bench, "Crossed corners of the front end and clocks", 07:05..07:09 UTC; ss_cold from `make cold`) | largest step 12.56 / 13.51 / 10.99 / 17.47 mV at ss_cold / ff_hot_lv / ss_pbcs / ff_pwcs; h1(15) 153.3 mV at ss_pbcs | the tap rows bind at ss, where they hold; past them: pending list, tap_step_crossed |
| tap with +-40 mV of offset trimmed out at ss (`make dr9`, "DR-9 check", 07:05..07:09 UTC) | 162.99 / 163.34 mV at code 15, steps 10.43..11.69 mV | rows met; DR-9's 10.7..11.5 mV window missed |
| tap and trim over 12 mismatch samples at ss (`make dp6`, "DP-6: tap and trim over mismatch", 07:05..07:24 UTC) | the tap's largest step 11.37..12.20 mV (over 12 in 2 samples, each within its reread); the trim's DNL 0.35..2.93 LSB | design goals 12 mV and 0.5 LSB in every sample: missed (pending list, dp6_mismatch) |

## Energy

Every lane supply, on trained codes, on the third drawing of the pair, in the clean-clone CI run
of commit 6f51f8d: 2.23 pJ/bit at tt (front end 2.11 mW, slicer pairs 1.19, clock buffer 0.92,
divider and deserialisers 0.25), 1.81 at ss, 2.77 at ff; the row binds at tt (<= 8 pJ/bit; design
4.5). The schematic pair gave 2.13 pJ/bit at tt, the first drawing 2.69, the second 2.24.

## Further documents

- Front end (rx_term, ctle): "Front end: rx_term and ctle".
- Slicer pair: "specpair: speculative slicer pair"; its timing: the run record of the pair's
  timing; DR-9's sweep: "DR-9 check".
- Logic: "rx_core: the lane's logic". Model: its own document. Contracts between them: the
  contracts page.
- Design notes (docs/notes): one per design failure met, with cause and fix.

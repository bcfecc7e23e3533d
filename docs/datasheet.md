# rx2g datasheet (second cut: the slicer pair drawn by hand, trained by its own logic)

A 2 Gb/s NRZ receiver lane on IHP SG13G2 1.2 V CMOS: pad to a 16-bit word at 125 MHz. Every block
of the data path is transistors (hand-written SPICE on the kit's devices); the logic (rx_core,
SystemVerilog, through the kit's OpenROAD flow) calibrates the slicers and trains the tap on a
real-number model of the lane whose parameters come from block simulations at the same corner, and
the transistor lane then runs on the codes it found. The speculative slicer pair is drawn by hand
(below, "The drawn slicer pair") and every bench simulates its extraction in both halves; on it
the lane trains and carries data at tt, ss and ff. The tables below are from the clean-clone CI
run of commit fc5c23f unless they name another run; every figure names the run that made it; the
specification's rows and their state are in the README's results table and the pending list.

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
| clkbuf | two-stage inverter chain with cross-couplers | duty 50.04..50.54 %, skew <= 6.5 ps, 20-80 edges <= 45.2 ps at seven corners (DR-1 bench) |
| div4 | twisted ring of two reset flops | resets to a known phase at seven corners |
| deser4 | four shift flops on the phase opposite to the pair's retime, a load flop (even: ck250 on ck; odd: the even load on ckb), four output flops | 0 errors in 264 with a split PRBS7 at seven corners; least margin 80 ps; de changes 1.21..1.44 ns and do 1.66..1.83 ns after ck250 rises (run record "DR-1 after the retime move") |

## The drawn slicer pair

| item | value |
|---|---|
| drawing | by hand, explicit coordinates, one script a cell: layout/strongarm.py (core), strongarm_trim.py (trim and tap), srlatch.py (latch), rtff.py (retime flop), specpair.py (the pair: P and its mirror M, the latch between their outputs); the kit's PCells (SG13_dev); pins: inputs and loop nets top, codes, d and supplies bottom, clocks left (the slicer pair's document, Layout) |
| area | 2,940 um^2, 44.5 x 66.1 um (signoff's specpair.area_um2) |
| wiring capacitance | 724 fF in all (signoff's specpair.wiring_fF); per net (`make wirecap`): x nodes 20.9..21.2 fF, slicer outputs 6.4..6.6 fF (1.9 fF between the two of a slicer), latch nodes 1.9..3.1 fF, dmux / dmuxb 11.8 / 10.7 fF, selq 4.7 fF, inp / inn 11.9 / 11.7 fF (5.0 fF between), clk 22.7 fF (`make wirecap`, 2026-12-21 02:16 UTC, on the extraction CI simulates); every budget of the architecture's Layout section is missed (pending list, wiring_budgets) |
| DRC, LVS | zero errors in the kit's deck; matched (signoff) |
| DFE loop, 10 / 20 / 40 mV (pair timing run, both halves as in the lane, tap 7) | ss 463 / 419 / 382 ps, ss_cold 497 / 416 / 378 ps, no decision wrong or late (goal 330 ps at 20 mV: pending list, loop_goal_ss) |
| thresholds at tap 7, trims 32, ss | P +69.5 mV, M -67.9 mV |
| pin C, one pair's inp | 26.6 fF at ss, 24.6 fF at ss_cold (13.5 fF of it devices) |
| aperture | 57.1 ps at ss |
| retime flop | its first sizes, one clock inverter (the other phase is ck itself): d 267..392 ps after clk in the lane at ss, before the deserialiser's shift 500 ps after it; retime slack 508 / 332 ps setup / hold at ss |
| untrimmed offset (12 samples, tt, slicer_offset) | -9.2..+13.1 mV, mean +- 3 sigma -22.9..+27.1 mV; after the trim 0.25..1.74 mV |
| tap on the drawn pair at ss (slicer_tap, in the lane's configuration, driven at the CTLE's operating point) | 161.86 mV at code 15, steps 10.34..11.32 mV (design note "Characterisation: two instruments read the tap 3 % apart at ss"; at the CTLE's design values, 0.85 V through 500 ohm, 156.3..156.8 mV, steps 10.0..11.0 mV) |

Figures: development runs of 2026-12-20 on the committed drawing (`make pair-timing`, `make wirecap`,
`signoff sim signoff/lane.toml slicer_offset`, `signoff sim signoff/specpair.toml slicer_tap
--corner ss`, the lane bench at ss); the README has the clean-clone CI run's figures. The first
drawing (the row-and-channel script) and what its wiring did: design note "Layout: what the drawn
pair's wiring did to the DFE loop"; the redraw: design note "Layout: the slicer pair drawn by hand".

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
unless a row names another run. docs/img/flow_routed.png is drawn by
flow/png.py (`make flow-png`) from the GDS of the clean-clone CI run of commit fc5c23f, before
these settings (not drawn again): Metal2..Metal5 and the supply grid, Metal1 and
the cells' inner layers hidden. Why the slack is timed one corner at a time, and how the word clock
got its tree: the design note "Flow: the word clock got no tree, and its corners mixed".

![rx_core routed by the flow (the clean-clone CI run of commit fc5c23f; drawn by flow/png.py)](img/flow_routed.png)

## Codes

| code | range | meaning |
|---|---|---|
| trim (each slicer) | 0..63 | threshold = thr(0) + sum of the set bits' weights; about 2 mV a code, code 32 = no trim |
| tap | 0..15 | h1 = (V_P - V_M)/2: 11.32 mV largest and 10.34 mV smallest step, 161.9 mV at code 15 at ss, |h1(0)| 0.27 mV (slicer_tap at ss on the drawn pair in the clean-clone CI runs of commits bff46e4 and 5fb2462; the pair's own configuration reads the same 161.92 mV since it drives the pair at the CTLE's operating point, 156.8 mV before at the CTLE's design values) |

## Trim and tap tables (the characterisation at each corner)

From the parameter files that the lane bench's characterisation wrote in the clean-clone CI run of
commit fc5c23f, on the pair drawn by hand (each threshold read from two decisions straddling it,
split by the slicer's regeneration law: benches/slicer_soft.py; the pair driven at the CTLE's
output CM through its output resistance). Trim: each slicer at code 0 and each single-bit code,
the other at 32, tap 0.

| corner | slicer | thr(0) mV | bit weights w0..w5 mV | code 63 mV |
|---|---|---|---|---|
| tt | P | -69.16 | 2.15 / 4.15 / 8.81 / 16.97 / 34.19 / 66.74 | 63.84 |
| tt | M | -69.60 | 2.14 / 4.14 / 8.75 / 16.91 / 34.09 / 66.62 | 63.05 |
| ss | P | -64.23 | 2.02 / 3.85 / 8.40 / 15.91 / 32.11 / 62.34 | 60.40 |
| ss | M | -64.81 | 2.02 / 3.87 / 8.38 / 15.91 / 32.12 / 62.38 | 59.88 |
| ff | P | -76.20 | 2.37 / 4.67 / 9.67 / 18.93 / 37.62 / 73.29 | 70.35 |
| ff | M | -76.68 | 2.33 / 4.65 / 9.63 / 18.89 / 37.57 / 73.21 | 69.59 |

| corner | h1 at tap codes 0..15 (mV), both trims at 32 |
|---|---|
| tt | 0.0 13.9 27.5 41.2 54.4 67.7 80.9 94.3 107.6 121.1 134.5 148.1 161.7 175.1 188.9 202.2 |
| ss | 0.0 11.3 22.1 32.9 43.3 53.8 64.3 74.7 85.5 96.3 107.0 118.0 128.9 139.8 151.0 161.8 |
| ff | 0.0 16.6 32.9 49.3 65.1 81.0 96.7 112.7 128.2 144.1 159.8 175.7 191.5 207.1 223.0 238.2 |

Slicer noise 0.200 / 0.261 / 0.176 mV rms (input-referred, 16 decisions; its own standard error
about 15 %); tau of the regeneration 37.3 / 61.5 / 23.1 ps at tt / ss / ff. The 64-code scan with nominal devices at tt: LSB 2.08 mV,
DNL 0.31 LSB; over the 12 mismatch samples at ss the trim's DNL is 0.52..2.37 LSB and the tap's
largest step 11.87 mV (run record "DP-6: tap and trim over mismatch").

## Loop and retime timing (the pair of halves)

The characterisation's timing run in the same CI run (benches/slicer_timing.py: both drawn pairs
wired as in the lane, tap 7, trims 32, sp/sn at the CTLE's output CM):

| corner | DFE loop, clk to the later of dmux / dmuxb, at 10 / 20 / 40 mV | aperture | pin C | retime slack in the lane, setup / hold |
|---|---|---|---|---|
| tt | 325 / 296 / 273 ps | 45.1 ps | 23.7 fF | 638 / 236 ps |
| ss | 471 / 424 / 385 ps | 55.1 ps | 25.1 fF | 506 / 332 ps |
| ff | 235 / 217 / 203 ps | 36.1 ps | 23.2 fF | 729 / 175 ps |

ss_cold (`make cold`, 2026-12-20 21:57..22:18 UTC, run record "Slow parts at 1.14 V and -20 C"):
495 / 415 / 379 ps, no decision wrong or late. The loop seen in the lane on trained codes: 254 / 351 / 191 ps at tt / ss / ff; the
architecture's goal of 330 ps at 20 mV at ss is missed (pending list, loop_goal_ss).

## Training, by the logic on the model

Offset calibration (one slicer at a time, the other three parked at a trim end), then tap training
with the margined score (the logic's document): the 16 codes at margin 0, then every slicer's trim
moved by +-k LSB alike, k raised by 4 LSB while the passing window touches an end or is wider than
3 codes, the window's centre taken, verified over 1,024 bits at the calibrated trims; the vertical
margin (the largest k at which the chosen code still passes) read in a register (0x10).

| figure (clean-clone CI run of commit fc5c23f) | tt | ss | ff |
|---|---|---|---|
| word clocks to run (row <= 20,000; design 2,000) | 1,395 | 1,367 | 1,395 |
| of them cal P / cal M / train / verify, against the time-outs 240 / 240 / 1,400 / 100 (1,980 together; development runs of the model bench, 2026-12-21 03:57..04:13 UTC, each run's model.params through lane_tb with +trace; design note "Logic: the sequencer's time-outs over the design target") | 174 / 174 / 971 / 72 | 174 / 174 / 943 / 72 | 174 / 174 / 971 / 72 |
| trims ep / em / op / om | 33 / 33 / 33 / 33 | 32 / 33 / 33 / 33 | 33 / 33 / 33 / 33 |
| window at margin 0 .. trained code | 1..9, 5 | 1..11, 6 | 2..7, 4 |
| h1: model / trained code's table / fitted on the transistor lane | 74.3 / 67.7 / 71.1 mV | 69.0 / 64.3 / 66.6 mV | 79.2 / 65.1 / 74.5 mV |
| vertical margin (model) / half the transistor eye | 62.5 / 118.2 mV (0.53) | 58.5 / 114.3 mV (0.51) | 68.6 / 114.2 mV (0.60) |

The margin stops at the trims' reach (30 LSB from codes 33): it reads the eye only up to there
(pending list, trim_reach_in_training). With h1 forced to 40..100 mV on the model the trained code
is the tabled code nearest h1 within one code in every case (logic bench).

## Error-rate estimate (the model)

Statistical: the ISI distribution from the pulse response at the eye centre with the DFE
cancelling h1 at the trained tap, Gaussian noise (slicer and CTLE), RJ 1 ps rms and DJ 20 ps pp in
dual-Dirac form, the random tail carried to the lowest rate printed (the model's document, Error
rate; tests/test_ber.py against the class notes' table). In the clean-clone CI run of commit
fc5c23f: log10 error rate -541.9 / -531.0 / -293.1 over the 14 dB channel and -5.17 / -5.54 / -4.88
over the 18 dB channel at tt / ss / ff (the stretch row asks -12: missed; the cursors after h1 add
up to more than the main cursor there, design note on the 18 dB estimate). Bathtub:
docs/img/bathtub_ss.png.

## Margins past the locked corners (development runs on the pair drawn by hand)

| sweep (make target, run record) | result | against |
|---|---|---|
| sampling phase at ss (`make phase-scan`, "Phase margin scan", 2026-12-20 22:13..22:58 UTC) | 0 errors in 156 from 150 ps early to 200 ps late of the placed phase (0.70 UI), eye 92.9..262.2 mV there; 8 errors at 200 ps early (eye 30.1 mV, the trained thresholds outside it); the eye is tallest 80 ps after the placed phase (271.7 against 228.6 mV) | the specification's 80 mV eye |
| ss_cold lane (`make cold`, "Slow parts at 1.14 V and -20 C", 21:57..22:18 UTC) | trains, 0 errors in 156, eye 269.4 mV / 0.956 UI, model within 8.3 %; loop 495 / 415 / 379 ps at 10 / 20 / 40 mV; tap 182.5 mV at code 15, largest step 12.53 mV; trim reach 54.0 mV up | rows met except the tap step at this crossing (12 mV); loop goal 330 ps and the trim's 60 mV target missed |
| tap at the crossings (`make crossed`, "Crossed corners of the front end and clocks") | largest step 12.53 / 13.36 / 10.89 / 17.40 mV at ss_cold / ff_hot_lv / ss_pbcs / ff_pwcs; h1(15) 153.0 mV at ss_pbcs | the tap rows bind at ss, where they hold; past them: pending list, tap_step_crossed |
| tap with +-40 mV of offset trimmed out at ss (`make dr9`, "DR-9 check") | 162.66 / 162.94 mV at code 15, steps 10.42..11.58 mV | rows met; DR-9's 10.7..11.5 mV window missed |

## Energy

Every lane supply, on trained codes, on the drawn pair, in the clean-clone CI run of commit
fc5c23f: 2.24 pJ/bit at tt (front end 2.11 mW, slicer pairs 1.20, clock buffer 0.92, divider and
deserialisers 0.25), 1.82 at ss, 2.78 at ff; the row binds at tt (<= 8 pJ/bit; design 4.5). The
schematic pair gave 2.13 pJ/bit at tt, the first drawing 2.69.

## Further documents

- Front end (rx_term, ctle): "Front end: rx_term and ctle".
- Slicer pair: "specpair: speculative slicer pair"; its timing: the run record of the pair's
  timing; DR-9's sweep: "DR-9 check".
- Logic: "rx_core: the lane's logic". Model: its own document. Contracts between them: the
  contracts page.
- Design notes (docs/notes): one per design failure met, with cause and fix.

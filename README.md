# rx2g: a 2 Gb/s NRZ receiver lane on IHP SG13G2

rx2g is a receiver lane sold as IP for a chip-to-chip link over a board trace: it takes a 2 Gb/s
NRZ signal from the pad, through about 90 cm of FR-4 backplane with two connectors (14 dB at
1 GHz), to a 16-bit word at 125 MHz, on IHP SG13G2 1.2 V CMOS (1.14..1.26 V, -20..105 C). It has a
100 ohm termination with input zeroing, one CTLE stage, a half-rate loop-unrolled one-tap DFE of
speculative StrongARM slicer pairs with 6-bit offset trim and a 15-step thermometer tap, transistor
1:4 deserialisers with their divider, and its own logic (rx_core: 2:1 stage, registers, PRBS7
checker, offset calibration, tap training with a margined score, sequencer) that calibrates and
trains the lane on a real-number model of it, whose parameters come from block simulations at the
same corner. The speculative slicer pair is drawn by hand from the kit's parameterised cells
(layout/, one script a cell) and every bench simulates its extraction in both halves; the logic
goes through the kit's stock OpenROAD flow.

```
 driver 800 mVppd, 40 ps edges -> AC coupling -> channel (14 dB at 1 GHz, 200 fF/pin each end)
   padp/padn
 [rx_term]  pad C + ESD, 2x50 ohm to on-chip vcm, zeroing switches          <- zero
   inp/inn
 [ctle]     source-degenerated pair, R loads, RC degeneration, own bias
   sp/sn    <- slicer input node: the eye is measured here
   +--> [specpair even] clk=ck   sel=dmux_o -> d_e   (StrongARM +h1, StrongARM -h1, selecting latch,
   +--> [specpair odd ] clk=ckb  sel=dmux_e -> d_o    retime flop on the pair's own next clk; drawn)
                                                      <- trims (4 x 6 bits), tapt[15:1]
 d_e -> [deser4 even] shift on ckb, load on ck  -> de[3:0] @ 250 MHz
 d_o -> [deser4 odd ] shift on ck,  load on ckb -> do[3:0] @ 250 MHz
 cki/ckbi (bench: 1 GHz through a source and two inverters) -> [clkbuf] -> ck, ckb -> [div4] -> ck250
 de, do, ck250 -> [rx_core] (SystemVerilog, through OpenROAD): 2:1 stage -> word[15:0] @ 125 MHz,
                  registers, PRBS7 checker, offset calibration, tap training, sequencer
                  -> zero, trims, tapt
 [rx_model] (SystemVerilog, Verilator): the analogue lane as equations, on which rx_core trains
```

## Results

Run: a clean clone of commit 51b7b78 (`git clone . /tmp/ci && cd /tmp/ci && time bash .ci/run`,
with an empty HOME and CI=true), 2026-12-21 14:37..15:17 UTC: exit 0, **both configurations SIGNOFF
OPEN**: every row met but the tap's reach, which the slicer benches now read where the pair's
sampling instants sit at the lane's common mode (the review of the lane as built, LB-1) and which
misses there at ss (147.75 mV against 150; it read 162.22 mV at the CTLE's DC output, where the
bench drove before); those rows are on the pending list, and its mend (the tap through an auxiliary
pair) did not land this session. The lane: 26 of 28 rows, faults 3 of 3 caught; the drawn pair:
DRC, LVS, extraction and the layout fault caught, its tap row missed. The project's tests 203
passed and 3 expected failures (listed misses). **39.9 minutes and 175.3 CPU-minutes** on 8 cores
(`time`: 10,387 s user, 132 s system) against the aim of about 30 minutes and 150 CPU-minutes: over
it (pending list, ci_time): the rows took 20.3 minutes (1,220 s), the faults 16.6 (996 s); the
lane-CM runs that every slicer offset sample now makes are about half of the rise from the
clean-clone CI run of commit db11fa2 (29.5 minutes and 117.7 CPU-minutes), and the same benches
taking longer beside them most of the rest (characterisation 449..467 CPU s a corner against
352..377). Signoff's tables of that run (build/signoff/NAME/spec/table.md), copied here; "on the
schematic" in them names the blocks other than the pair, which are not drawn.

The drawn pair (signoff/specpair.toml, kind analog), its third drawing by hand: DRC zero errors in
the kit's deck, LVS matched, area 2,940 um^2 (44.5 x 66.1 um); the layout fault (one via left out)
fails LVS, caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| speculative tap h1 at code 15, input-referred differential, extracted slicer pair | at least 150 | 147.75 | mV | ss | 147.75 | 147.75 | missed |

![the pair drawn by hand](docs/img/specpair_layout.png)

The lane (signoff/lane.toml); faults: the logic's (search inverted), circuit fault 1 (tap device 8
at the minimum length) and circuit fault 2 (the P slicer's trim MSB tied low, in the schematic and
the drawing: training_done 0 at tt, ss and ff), all caught. The last row is the project's own (the
lane's own tap table at ss, LB-1):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s over the 14 dB channel, transistor lane | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared with those sent, after settling, transistor lane | at least 127 | 156 | bits | tt | 156 | 156 | met on the schematic |
| eye height at the slicer inputs, conditioned on the previous bit | at least 80 | 228.33 | mV | ss | 228.33 | 228.33 | met on the schematic |
| the same eye height at every corner (design target) | at least 80 | 228.33 | mV | ss | 228.33 | 237.76 | met on the schematic (stretch) |
| eye width at the slicer inputs, conditioned on the previous bit | at least 0.35 | 0.74 | UI | ss | 0.74 | 0.74 | met on the schematic |
| energy per bit from every lane supply: CTLE, slicers, muxes, deserialisers, divider, clock buffers, bias | at most 8 | 2.2368 | pJ/bit | tt | 2.2368 | 2.2368 | met on the schematic |
| model eye height against the transistor lane's, magnitude of the difference | at most 20 | 6.1345 | % | ff | 1.9186 | 6.1345 | met on the schematic |
| calibration and tap training end in the run state (1) and not in a fail state (0) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| word clocks from reset release to the run state, model | at most 20000 | 1423 | word clocks | ff | 1311 | 1423 | met on the schematic |
| log10 of the estimated error rate over the 18 dB channel, noise and jitter as printed | at most -12 | -4.82 |  | ff | -5.95 | -4.82 | missed on the schematic (stretch) |
| channel loss at 1 GHz, 100 ohm differential, with 200 fF per pin at each end | at least 14, at most 14.6 | 14.3 | dB | tt | 14.3 | 14.3 | met on the schematic |
| loss at 1 GHz of the 18 dB channel used by the stretch row | at least 18, at most 18.6 | 18.3 | dB | tt | 18.3 | 18.3 | met on the schematic |
| channel pulse response from the transient against the inverse FFT of its S21, peak error over the pulse's peak | at most 5 | 0.1276 | % | tt | 0.1276 | 0.1276 | met on the schematic |
| differential termination resistance at the pads | at least 85, at most 115 | 94.47 | ohm | ff | 94.47 | 104.8 | met on the schematic |
| peak differential at the CTLE input with zeroing on and full PRBS at the pads | at most 2 | 0.0007749 | mV | ss | 0.0004832 | 0.0007749 | met on the schematic |
| CTLE output offset at the slicer inputs with its input zeroed, mean +- 3 sigma | at least -12, at most 12 | -6.4375 | mV | tt, 3sigma of 12 samples | -6.4375 | 5.1988 | met on the schematic |
| input-referred slicer offset after the binary-search trim, magnitude, every mismatch sample | at most 12 | 2.23 | mV | tt sample 12 | 0.248 | 2.23 | met on the schematic |
| smaller of the trim's reach up and down from the untrimmed threshold, input-referred | at least 40 | 52.352 | mV | tt sample 2 | 52.352 | 58.769 | met on the schematic |
| untrimmed input-referred offset, mean +- 3 sigma, inside the trim range | at least -40, at most 40 | -21.758 | mV | tt, 3sigma of 12 samples | -21.758 | 21.428 | met on the schematic |
| speculative tap h1 at code 15, input-referred differential | at least 150 | 147.75 | mV | ss | 147.75 | 147.75 | missed on the schematic |
| largest step of h1 between adjacent tap codes | at most 12 | 10.659 | mV | ss | 10.659 | 10.659 | met on the schematic |
| smallest step of h1 between adjacent tap codes | at least 1 | 9.465 | mV | ss | 9.465 | 9.465 | met on the schematic |
| magnitude of h1 at tap code 0 | at most 3 | 0.303 | mV | ss | 0.303 | 0.303 | met on the schematic |
| failed checks of the self-checking logic bench, every case | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run, among them one where calibration can't succeed | at least 5 | 49 |  | tt | 49 | 49 | met |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-router violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 | 0.2351 | ns | tt | 0.2351 | 0.2351 | met |
| worst hold slack, slow and fast Liberty corners, 5 % derate | at least 0 | 0.1176 | ns | tt | 0.1176 | 0.1176 | met |
| h1 at code 15 of the lane's own tap table (its characterisation at the lane's common mode) | at least 150 | 147.58 | mV | ss | 147.58 | 147.58 | missed on the schematic |

The lane bench's other figures in the same run, on the drawn pair in both halves (the logic
calibrated and trained on the model at the corner, then the whole transistor lane ran on the codes
it found; 180 bits of PRBS7 sent, 156 compared after settling; the bench clocks through their source
and upstream stage, LB-3; the eye against the trained thresholds, LB-2):

| figure | tt | ss | ff | goal |
|---|---|---|---|---|
| trained codes: trims ep / em / op / om, tap (window) | 32 / 32 / 32 / 32, 6 (0..11) | 32 / 32 / 32 / 32, 7 (0..13) | 32 / 32 / 32 / 32, 5 (1..9) |  |
| h1: the model's, the trained code's (table) | 69.3, 71.9 mV | 63.9, 68.6 mV | 75.5, 70.2 mV | code nearest h1 |
| h1 at code 15 of the lane's own table | 176.6 mV | 147.6 mV | 201.6 mV | >= 150 at ss (missed) |
| training time on the model (word clocks) | 1,367 | 1,311 | 1,423 | <= 20,000 (design 2,000) |
| bit errors / bits compared, transistor lane | 0 / 156 | 0 / 156 | 0 / 156 | 0 / >= 127 |
| eye at sp/sn against the trained thresholds (mV, UI; open span about the instant, ps) | 237.8, 0.740 (-170..+200) | 228.3, 0.740 (-170..+200) | 234.7, 0.732 (-168..+198) | >= 80, 0.35 at ss (design 120, 0.5) |
| sub-eye openings after a 0 / a 1 (mV) | 259.1 / 252.3 | 250.2 / 244.0 | 253.6 / 246.5 |  |
| on-chip vertical margin (the margined score) | 56.7 mV | 54.9 mV | 60.9 mV | (at the trims' reach: pending) |
| model eye (mV) and its error against the lane's | 245.2, 3.1 % | 232.7, 1.9 % | 249.1, 6.1 % | <= 20 % (design 5 %) |
| energy (pJ/bit), every lane supply | 2.24 | 1.81 | 2.78 | <= 8 at tt (design 4.5) |
| power: front end / slicer pairs / clock buffer / divider and deserialisers (mW) | 2.11 / 1.18 / 0.93 / 0.25 | 1.60 / 1.00 / 0.81 / 0.22 | 2.78 / 1.42 / 1.07 / 0.29 |  |
| the pair's timing run: T_loop at 10 / 20 / 40 mV (ps); pin C (fF) | 300 / 276 / 256; 23.3 | 429 / 390 / 357; 24.8 | 219 / 204 / 191; 22.5 | 330 at 20 mV at ss (goal); 20 fF |
| DFE loop seen in the lane (ps) | 233 | 324 | 174 |  |
| retime slack, setup / hold (ps) | 659 / 225 | 537 / 315 | 746 / 168 | >= 30 |
| phase error, even / odd (UI) | 0.012 / 0.040 | 0.012 / 0.040 | 0.010 / 0.038 | 0.05 |
| CPU s: characterisation / model / transistor lane | 449 / 8 / 563 | 467 / 8 / 482 | 462 / 8 / 600 | 200 / - / 600 |
| log10 error rate, 14 / 18 dB channel (model) | -1066.7 / -5.68 | -1067.0 / -5.95 | -793.6 / -4.82 | -12 (18 dB: stretch) |
| sp/sn CM at the lane's instants against the slicer tables' own (mV) | 5.1 | 5.5 | 3.0 | 20 (goal) |

Past the locked corners and the bench's nominal clocks (development runs of 2026-12-21, run
records under docs/runs/; the datasheet's "Margins past the locked corners"): with its sampling
clocks moved at ss the lane makes no error from 150 ps early to 150 ps late of the placed phase, 1
error at 200 ps early where its eye reads closed and 2 at 200 ps late where it reads 8.5 mV open
(`make phase-scan`, on the eye against the trained thresholds: LB-2's check missed at the late edge,
pending list); with 47 % and 53 % cki duty and with 10 ps of cki/ckbi skew at tt it makes 0 errors
(`make clock-duty`; the odd half's phase error 0.094 UI at 47 %); at ss_cold it trains and carries
data, 0 errors in 156 (`make cold`, before this session's bench changes); the tap's largest step
passes the row's 12 mV at three of the four crossings (`make crossed`); over 12 mismatch samples at
ss the tap's largest step is 11.37..12.20 mV and the trim's DNL 0.35..2.93 LSB (`make dp6`).

Open, and why (the pending list has each item with its figures and attempts): the tap's reach at
the lane's common mode (147.75 mV at ss against 150: the specification's row, read right this
session and missed; its mend is the auxiliary-pair slicer, whose schematic reads 162.5 mV there and
whose drawing did not land: design note "Slicer: trim and tap through an auxiliary pair, kept
aside"), CI's time (39.9 minutes and 175 CPU-minutes), the loop's 330 ps goal at ss (390 ps on the
pair's own run; 324 ps seen in the lane), the wiring budgets and the pin C, the trim's LSB and
reach together, its DNL over mismatch, the model's trim weights against the scan, the
characterisation's CPU (449..467 s a corner against 200), the flow's cell count (3,719 against
3,000), the tap past the locked corners, LB-2's late edge, and the architecture's items not built
yet (the worst-case eye of random data, the CTLE's peaking code, the front end drawn). The stretch
row (18 dB, log10 error rate -5.95..-4.82 against -12) is printed and gates nothing.

![channel loss](docs/img/channel_loss.png)
![eye at ss](docs/img/eye_ss.png)
![eye at tt](docs/img/eye_tt.png)
![eye at ff](docs/img/eye_ff.png)
![training on the model at ss](docs/img/training_ss.png)
![bathtub at ss](docs/img/bathtub_ss.png)
![phase margin scan at ss](docs/img/phase_scan_ss.png)
![the logic routed](docs/img/flow_routed.png)

The eyes (against the trained thresholds), training traces and bathtubs are drawn by
`benches/plot_eye.py` and `benches/plot_model.py` from the lane bench's folders of the clean-clone
CI run of commit 51b7b78 (`make plots CORNER=... RUN=... LABEL=...`), the routed logic by `make
flow-png` from the GDS of the clean-clone CI run of commit 6f51f8d; the phase scan by
`benches/phase_scan.py` (its run record, on the third drawing, 12:32..13:28 UTC); the
channel's loss by `benches/plot_channel.py`; the pair's layout by `make layout-png` from the
committed drawing.

## Commands

Set up and run the main job (characterise the blocks at a corner, let the logic calibrate and
train on the model, then run the whole transistor lane on the codes it found; a progress line per
stage on stderr, the figures on stdout):

    bash .ci/run          # installs what the project uses, builds, tests, runs signoff (as CI does)
    make lane             # the lane at tt; CORNER=ss|ff|ss_cold, BITS=167..300

The tests alone: `make test` (the project's own tests) and `make logic` (the logic bench on the
model and the reset test). Other targets, the longer sweeps among them (`make flow`, `make
pair-timing`, `make wirecap`, `make dp6`, `make dr1`, `make dr5`, `make dr9`, `make crossed`, `make
cold`, `make phase-scan`, `make clock-duty`, `make timing`): `make help`.

The project needs **signoff** (on PATH, `signoff help`), which judges what the project built
against the specification's rows: only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN`
means every failing item is on the pending list, `signoff/pending`, which says what is not met yet
and why. It also needs ngspice 45, Verilator 5, Icarus Verilog, Yosys, KLayout, Magic and Netgen
(the layout, its extraction and LVS), OpenROAD with ORFS at `$FLOW_HOME` (the logic's flow), Python 3 with numpy and matplotlib, and the IHP SG13G2 kit
under `$PDK_ROOT`.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE subcircuits on the kit's devices, with the
  reasons for sizes beside the devices; `rx_lane.spice` wires them (not a signoff cell).
- `rtl/`: rx_core, one block a file (synthesisable SystemVerilog). `model/`: the real-number model
  of the analogue lane, one block a file. `tb/`: the logic bench and the model's top (Verilator),
  the reset test (Icarus).
- `channel/`: the bench channel (RLGC ladder with skin and dielectric loss, ideal delay lines) and
  its generator.
- `benches/`: signoff's command benches (`lane.py`, `model.py` with `characterise.py`,
  `slicer_tap.py`, `slicer_offset.py`, `logic.py`, `flow.py`; `slicer_soft.py` reads the slicer's thresholds
  from decision times for the characterisation and the tap bench) and deck (`ctle_offset.sp`); development
  benches (`slicer_char.py`, `slicer_timing.py`, `mismatch_sweep.py`, `dr1_deser.py`, `tap_sweep.py`, `fe_*.py`), plot
  generators, behavioural stand-ins (bench development only).
- `layout/`: the drawn slicer pair, one short script a cell by explicit coordinates:
  `strongarm.py` (the StrongARM's core), `strongarm_trim.py` (its trim and tap array), `srlatch.py`
  (the selecting latch), `rtff.py` (the retime flop), `specpair.py` (the pair; `make layout`),
  `draw.py` (the primitives they share); the merge of Magic's extraction into the netlist the
  benches simulate (`merge_fingers.py`, `make extract`, with the build-only `magic.toml`); the wire
  C per net against the budgets (`wirecap.py`, `make wirecap`); the picture's generator (`png.py`,
  `make layout-png`).
- `flow/`: rx_core through the kit's stock OpenROAD flow (`run.sh`, `config.mk`, `rx_core.sdc` and
  its hooks; `make flow`), the routed block's picture (`png.py`, `make flow-png`).
- `signoff/`: `lane.limits.toml` and `specpair.limits.toml` (exact copies of the locked files),
  `lane.toml` (cells, benches, faults), `specpair.toml` (the drawn pair: DRC, LVS, extraction, the
  tap row on it, the layout fault), `pending` (what is not met yet, with reasons).
- `docs/`: datasheet, contracts between circuits, logic, model and benches, the logic's and the
  model's documents, the slicer pair's and the front end's, the review table (DR-1..DR-12,
  FC-1..FC-6, DP-1..DP-7), run records (`docs/runs/`), design notes (`docs/notes/`), plots (`docs/img/`).
- `tests/`: the project's own tests (`make test`); inputs it writes in `tests/cases/` (the
  deliberate test bugs in `tests/cases/faults/` and `tests/cases/dr1_*.patch`, the logic bench's
  nominal parameters and their generator).

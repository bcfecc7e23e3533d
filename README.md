# rx2g: a 2 Gb/s NRZ receiver lane on IHP SG13G2

rx2g is a receiver lane sold as IP for a chip-to-chip link over a board trace: it takes a 2 Gb/s
NRZ signal from the pad, through about 90 cm of FR-4 backplane with two connectors (14 dB at
1 GHz), to a 16-bit word at 125 MHz, on IHP SG13G2 1.2 V CMOS (1.14..1.26 V, -20..105 C). It has a
100 ohm termination with input zeroing, one CTLE stage, a half-rate loop-unrolled one-tap DFE of
speculative StrongARM slicer pairs with 6-bit offset trim and a 15-step thermometer tap, transistor
1:4 deserialisers with their divider, and its own logic (rx_core: 2:1 stage, registers, PRBS7
checker, offset calibration, tap training, sequencer) that calibrates and trains the lane on a
real-number model of it, whose parameters come from block simulations at the same corner. The
speculative slicer pair is drawn from the kit's parameterised cells (layout/specpair.py) and every
bench simulates its extraction in both halves of the lane.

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
 cki/ckbi (bench, 1 GHz) -> [clkbuf] -> ck, ckb -> [div4] -> ck250
 de, do, ck250 -> [rx_core] (SystemVerilog): 2:1 stage -> word[15:0] @ 125 MHz, registers,
                  PRBS7 checker, offset calibration, tap training, sequencer -> zero, trims, tapt
 [rx_model] (SystemVerilog, Verilator): the analogue lane as equations, on which rx_core trains
```

## Results

Run: a clean clone of commit 1f11b3b, `bash .ci/run` with an empty HOME, 2026-12-20 09:42..10:11
UTC: verdict SIGNOFF OPEN (every failing item is on the pending list: the logic's OpenROAD flow,
not built yet), faults 3 of 3 caught, the project's tests 32 passed; 29.4 minutes and 92
CPU-minutes on 8 cores (`time`: 5,490 s user, 46 s system), within the aim of about 30 minutes and
150 CPU-minutes (one single-threaded run of the lane at ss_cold shared the machine for its first 18
minutes). "On the schematic": nothing is drawn or extracted yet (the drawn pair is the next
issue). The table is signoff's own (build/signoff/lane/spec/table.md of that run), copied here:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s over the 14 dB channel, transistor lane | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared with those sent, after settling, transistor lane | at least 127 | 156 | bits | tt | 156 | 156 | met on the schematic |
| eye height at the slicer inputs, conditioned on the previous bit | at least 80 | 244.7 | mV | ss | 244.7 | 244.7 | met on the schematic |
| the same eye height at every corner (design target) | at least 80 | 243.03 | mV | ff | 243.03 | 253.39 | met on the schematic (stretch) |
| eye width at the slicer inputs, conditioned on the previous bit | at least 0.35 | 0.956 | UI | ss | 0.956 | 0.956 | met on the schematic |
| energy per bit from every lane supply: CTLE, slicers, muxes, deserialisers, divider, clock buffers, bias | at most 8 | 2.1255 | pJ/bit | tt | 2.1255 | 2.1255 | met on the schematic |
| model eye height against the transistor lane's, magnitude of the difference | at most 20 | 6.3847 | % | tt | 5.8553 | 6.3847 | met on the schematic |
| calibration and tap training end in the run state (1) and not in a fail state (0) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| word clocks from reset release to the run state, model | at most 20000 | 651 | word clocks | tt | 651 | 651 | met on the schematic |
| log10 of the estimated error rate over the 18 dB channel, noise and jitter as printed | at most -12 | -4.66 |  | ff | -6.01 | -4.66 | missed on the schematic (stretch) |
| channel loss at 1 GHz, 100 ohm differential, with 200 fF per pin at each end | at least 14, at most 14.6 | 14.3 | dB | tt | 14.3 | 14.3 | met on the schematic |
| loss at 1 GHz of the 18 dB channel used by the stretch row | at least 18, at most 18.6 | 18.3 | dB | tt | 18.3 | 18.3 | met on the schematic |
| channel pulse response from the transient against the inverse FFT of its S21, peak error over the pulse's peak | at most 5 | 0.1276 | % | tt | 0.1276 | 0.1276 | met on the schematic |
| differential termination resistance at the pads | at least 85, at most 115 | 94.47 | ohm | ff | 94.47 | 104.8 | met on the schematic |
| peak differential at the CTLE input with zeroing on and full PRBS at the pads | at most 2 | 0.0007735 | mV | ss | 0.0004826 | 0.0007735 | met on the schematic |
| CTLE output offset at the slicer inputs with its input zeroed, mean +- 3 sigma | at least -12, at most 12 | -6.4375 | mV | tt, 3sigma of 12 samples | -6.4375 | 5.1988 | met on the schematic |
| input-referred slicer offset after the binary-search trim, magnitude, every mismatch sample | at most 12 | 4.213 | mV | tt sample 11 | 0.248 | 4.213 | met on the schematic |
| smaller of the trim's reach up and down from the untrimmed threshold, input-referred | at least 40 | 56.315 | mV | tt sample 10 | 56.315 | 63.507 | met on the schematic |
| untrimmed input-referred offset, mean +- 3 sigma, inside the trim range | at least -40, at most 40 | 29.393 | mV | tt, 3sigma of 12 samples | -27.658 | 29.393 | met on the schematic |
| speculative tap h1 at code 15, input-referred differential | at least 150 | 164.46 | mV | ss | 164.46 | 164.46 | met on the schematic |
| largest step of h1 between adjacent tap codes | at most 12 | 11.408 | mV | ss | 11.408 | 11.408 | met on the schematic |
| smallest step of h1 between adjacent tap codes | at least 1 | 10.689 | mV | ss | 10.689 | 10.689 | met on the schematic |
| magnitude of h1 at tap code 0 | at most 3 | 0.001 | mV | ss | 0.001 | 0.001 | met on the schematic |
| failed checks of the self-checking logic bench, every case | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run, among them one where calibration can't succeed | at least 5 | 39 |  | tt | 39 | 39 | met |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-router violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |

The lane bench's other figures in the same run: the logic calibrated and trained on the model at
the corner, then the whole transistor lane ran on the codes it found (180 bits of PRBS7 sent, 156
compared after settling):

| figure | tt | ss | ff | goal |
|---|---|---|---|---|
| trained codes: trims ep / em / op / om, tap (error-free window) | 31 / 31 / 31 / 31, 7 (0..14) | 31 / 31 / 31 / 31, 7 (0..15) | 31 / 31 / 31 / 31, 5 (0..11) | |
| training time on the model (word clocks) | 651 | 651 | 651 | <= 20,000 (design 2,000) |
| bit errors / bits compared, transistor lane | 0 / 156 | 0 / 156 | 0 / 156 | 0 / >= 127 |
| eye at sp/sn, conditioned on the previous bit (mV, UI) | 253.4, 0.94 | 244.7, 0.96 | 243.0, 0.92 | >= 80, 0.35 at ss (design 120, 0.5) |
| model eye (mV) and its error against the lane's | 269.6, 6.4 % | 259.0, 5.9 % | 257.5, 5.9 % | <= 20 % (design 5 %) |
| h1 at sp/sn (mV, the model) | 70.4 | 65.1 | 76.2 | 40..110 (DR-11) |
| energy (pJ/bit), every lane supply | 2.13 | 1.71 | 2.66 | <= 8 at tt (design 4.5; issue's goal 2.5) |
| power: front end / slicer pairs / clock buffer / divider and deserialisers (mW) | 2.11 / 1.01 / 0.88 / 0.25 | 1.60 / 0.83 / 0.76 / 0.22 | 2.78 / 1.23 / 1.02 / 0.29 | |
| DFE loop seen in the lane (ps) | 193 | 262 | 146 | <= 330 (FC-1) |
| retime slack, setup / hold, past the flop's own (ps) | 754 / 175 | 658 / 242 | 818 / 132 | >= 30 (DR-8) |
| phase error even / odd half (UI) | 0.018 / 0.012 | 0.012 / 0.006 | 0.016 / 0.008 | <= 0.05 (DR-5) |
| aperture (ps, the pair's timing run) | 37.5 | 44.7 | 31.2 | |
| sp/sn CM at the instants against the slicer tables' (mV) | 27.6 | 19.0 | 30.7 | <= 20 (DR-7, FC-5): missed at tt and ff, pending list |
| CPU s: characterisation / model / transistor lane | 305 / 3 / 345 | 310 / 4 / 344 | 345 / 5 / 376 | 200 / - / 600 (DR-10, FC-6) |

At ss_cold (a make target, not a CI row: `make cold`, run record "Slow parts at 1.14 V and -20 C"):
trims 31 x 4, tap 7; 0 bit errors in 156; eye 294.3 mV / 0.956 UI; model eye error 5.4 %; energy
1.68 pJ/bit (`python3 benches/lane.py --corner ss_cold` on the code of commit 1f11b3b).

Open, and why (also on the pending list): the logic's OpenROAD flow and the drawn pair are the next
issues; the characterisation takes 305..351 CPU s a corner against the architecture's 200 (from
~1,500: the slicer's thresholds are read from decision times now); the trim's LSB and reach miss
the architecture's 2 mV and 60 mV together by a few per cent (the specification's 40 mV holds);
the sp/sn common mode in the lane sags 31..38 mV under both pairs' kickback where the one-pair
kickback run predicts 5..12 mV, so the slicer tables sit 19..31 mV above the lane's CM (goal 20);
the model leaves out the slicer's late input (about 5 % of the next bit); the 18 dB stretch row is
missed (-4.66 at ff, post-cursors beyond h1 larger than the main cursor); over the 14 dB channel
nearly every tap code is error-free, so training centres at the window's middle and flags its edges.

![channel loss](docs/img/channel_loss.png)
![eye at ss](docs/img/eye_ss.png)
![training on the model at ss](docs/img/training_ss.png)
![bathtub at ss](docs/img/bathtub_ss.png)

The eye plots (tt: docs/img/eye_tt.png) are drawn by `benches/plot_eye.py` from the lane bench's
eye data in the run above (commit 1f11b3b); the training trace and the bathtub by `benches/plot_model.py` from the
model with the real logic on that run's parameter file at ss (`make plots CORNER=ss RUN=... LABEL=...`);
the channel's loss by `benches/plot_channel.py`.

## Commands

Set up and run the main job (characterise the blocks at a corner, let the logic calibrate and
train on the model, then run the whole transistor lane on the codes it found; a progress line per
stage on stderr, the figures on stdout):

    bash .ci/run          # installs what the project uses, builds, tests, runs signoff (as CI does)
    make lane             # the lane at tt; CORNER=ss|ff|ss_cold, BITS=167..300

The tests alone: `make test` (the project's own tests) and `make logic` (the logic bench on the
model and the reset test). Other targets, the longer sweeps among them (`make dr1`, `make dr9`,
`make crossed`, `make cold`, `make pair-timing`, `make timing`): `make help`.

The project needs **signoff** (on PATH, `signoff help`), which judges what the project built
against the specification's rows: only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN`
means every failing item is on the pending list, `signoff/pending`, which says what is not met yet
and why. It also needs ngspice 45, Verilator 5, Icarus Verilog, Yosys, KLayout, Magic and Netgen
(the layout, its extraction and LVS), Python 3 with numpy and matplotlib, and the IHP SG13G2 kit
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
  `slicer_tap.py`, `slicer_offset.py`, `logic.py`; `slicer_soft.py` reads the slicer's thresholds
  from decision times for the characterisation and the tap bench) and deck (`ctle_offset.sp`); development
  benches (`slicer_char.py`, `slicer_timing.py`, `dr1_deser.py`, `tap_sweep.py`, `fe_*.py`), plot
  generators, behavioural stand-ins (bench development only).
- `layout/`: the drawn slicer pair's script (`specpair.py`, `make layout`), the merge of Magic's
  extraction into the netlist the benches simulate (`merge_fingers.py`, `make extract`, with the
  build-only `magic.toml`), the layout picture's generator (`png.py`, `make layout-png`).
- `signoff/`: `lane.limits.toml` and `specpair.limits.toml` (exact copies of the locked files),
  `lane.toml` (cells, benches, faults), `specpair.toml` (the drawn pair: DRC, LVS, extraction, the
  tap row on it, the layout fault), `pending` (what is not met yet, with reasons).
- `docs/`: datasheet, contracts between circuits, logic, model and benches, the logic's and the
  model's documents, the slicer pair's and the front end's, the review table (DR-1..DR-12,
  FC-1..FC-6), run records (`docs/runs/`), design notes (`docs/notes/`), plots (`docs/img/`).
- `tests/`: the project's own tests (`make test`); inputs it writes in `tests/cases/` (the
  deliberate test bugs in `tests/cases/faults/` and `tests/cases/dr1_*.patch`, the logic bench's
  nominal parameters and their generator).

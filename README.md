# rx2g: a 2 Gb/s NRZ receiver lane on IHP SG13G2

rx2g is a receiver lane sold as IP for a chip-to-chip link over a board trace: it takes a 2 Gb/s
NRZ signal from the pad, through about 90 cm of FR-4 backplane with two connectors (14 dB at
1 GHz), to a 16-bit word at 125 MHz, on IHP SG13G2 1.2 V CMOS (1.14..1.26 V, -20..105 C). It has a
100 ohm termination with input zeroing, one CTLE stage, a half-rate loop-unrolled one-tap DFE of
speculative StrongARM slicer pairs with 6-bit offset trim and a 15-step thermometer tap, transistor
1:4 deserialisers with their divider, and its own logic (rx_core: 2:1 stage, registers, PRBS7
checker, offset calibration, tap training, sequencer) that calibrates and trains the lane on a
real-number model of it, whose parameters come from block simulations at the same corner.

```
 driver 800 mVppd, 40 ps edges -> AC coupling -> channel (14 dB at 1 GHz, 200 fF/pin each end)
   padp/padn
 [rx_term]  pad C + ESD, 2x50 ohm to on-chip vcm, zeroing switches          <- zero
   inp/inn
 [ctle]     source-degenerated pair, R loads, RC degeneration, own bias
   sp/sn    <- slicer input node: the eye is measured here
   +--> [specpair even] clk=ck   sel=dmux_o -> d_e   (StrongARM +h1, StrongARM -h1, selecting latch,
   +--> [specpair odd ] clk=ckb  sel=dmux_e -> d_o    retime flop on the pair's own next clk)
                                                      <- trims (4 x 6 bits), tapt[15:1]
 d_e -> [deser4 even] shift on ckb, load on ck  -> de[3:0] @ 250 MHz
 d_o -> [deser4 odd ] shift on ck,  load on ckb -> do[3:0] @ 250 MHz
 cki/ckbi (bench, 1 GHz) -> [clkbuf] -> ck, ckb -> [div4] -> ck250
 de, do, ck250 -> [rx_core] (SystemVerilog): 2:1 stage -> word[15:0] @ 125 MHz, registers,
                  PRBS7 checker, offset calibration, tap training, sequencer -> zero, trims, tapt
 [rx_model] (SystemVerilog, Verilator): the analogue lane as equations, on which rx_core trains
```

## Results

Run: a clean clone of commit 7e5549a, `bash .ci/run` with an empty HOME, 2026-12-20: verdict
SIGNOFF OPEN (every failing item is on the pending list: the logic's OpenROAD flow, not built
yet), faults 2 of 2 caught, the project's tests 28 passed; 43.3 minutes and 212 CPU-minutes on 8
cores (over the aim of about 30 minutes and 150 CPU-minutes: the characterisation, pending list).
"On the schematic": nothing is drawn or extracted yet (the drawn pair is the next issue). The
table is signoff's own (build/signoff/lane/spec/table.md of that run), copied here:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s over the 14 dB channel, transistor lane | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared with those sent, after settling, transistor lane | at least 127 | 156 | bits | tt | 156 | 156 | met on the schematic |
| eye height at the slicer inputs, conditioned on the previous bit | at least 80 | 243.76 | mV | ss | 243.76 | 243.76 | met on the schematic |
| the same eye height at every corner (design target) | at least 80 | 242.57 | mV | ff | 242.57 | 251.69 | met on the schematic (stretch) |
| eye width at the slicer inputs, conditioned on the previous bit | at least 0.35 | 0.956 | UI | ss | 0.956 | 0.956 | met on the schematic |
| energy per bit from every lane supply: CTLE, slicers, muxes, deserialisers, divider, clock buffers, bias | at most 8 | 2.1251 | pJ/bit | tt | 2.1251 | 2.1251 | met on the schematic |
| model eye height against the transistor lane's, magnitude of the difference | at most 20 | 7.3464 | % | tt | 5.854 | 7.3464 | met on the schematic |
| calibration and tap training end in the run state (1) and not in a fail state (0) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| word clocks from reset release to the run state, model | at most 20000 | 651 | word clocks | tt | 651 | 651 | met on the schematic |
| log10 of the estimated error rate over the 18 dB channel, noise and jitter as printed | at most -12 | -4.65 |  | ff | -6.01 | -4.65 | missed on the schematic (stretch) |
| channel loss at 1 GHz, 100 ohm differential, with 200 fF per pin at each end | at least 14, at most 14.6 | 14.3 | dB | tt | 14.3 | 14.3 | met on the schematic |
| loss at 1 GHz of the 18 dB channel used by the stretch row | at least 18, at most 18.6 | 18.3 | dB | tt | 18.3 | 18.3 | met on the schematic |
| channel pulse response from the transient against the inverse FFT of its S21, peak error over the pulse's peak | at most 5 | 0.1276 | % | tt | 0.1276 | 0.1276 | met on the schematic |
| differential termination resistance at the pads | at least 85, at most 115 | 94.47 | ohm | ff | 94.47 | 104.8 | met on the schematic |
| peak differential at the CTLE input with zeroing on and full PRBS at the pads | at most 2 | 0.0007734 | mV | ss | 0.0004827 | 0.0007734 | met on the schematic |
| CTLE output offset at the slicer inputs with its input zeroed, mean +- 3 sigma | at least -12, at most 12 | -6.4375 | mV | tt, 3sigma of 12 samples | -6.4375 | 5.1988 | met on the schematic |
| input-referred slicer offset after the binary-search trim, magnitude, every mismatch sample | at most 12 | 4.213 | mV | tt sample 11 | 0.248 | 4.213 | met on the schematic |
| smaller of the trim's reach up and down from the untrimmed threshold, input-referred | at least 40 | 56.315 | mV | tt sample 10 | 56.315 | 63.507 | met on the schematic |
| untrimmed input-referred offset, mean +- 3 sigma, inside the trim range | at least -40, at most 40 | 29.393 | mV | tt, 3sigma of 12 samples | -27.658 | 29.393 | met on the schematic |
| speculative tap h1 at code 15, input-referred differential | at least 150 | 164.48 | mV | ss | 164.48 | 164.48 | met on the schematic |
| largest step of h1 between adjacent tap codes | at most 12 | 11.361 | mV | ss | 11.361 | 11.361 | met on the schematic |
| smallest step of h1 between adjacent tap codes | at least 1 | 10.614 | mV | ss | 10.614 | 10.614 | met on the schematic |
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
| trained codes: trims ep / em / op / om, tap | 31 / 31 / 31 / 31, 7 | 31 / 31 / 31 / 31, 7 | 31 / 31 / 31 / 31, 5 | |
| training time on the model (word clocks) | 651 | 651 | 651 | <= 20,000 (design 2,000) |
| bit errors / bits compared, transistor lane | 0 / 156 | 0 / 156 | 0 / 156 | 0 / >= 127 |
| eye at sp/sn, conditioned on the previous bit (mV, UI) | 251.7, 0.94 | 243.8, 0.96 | 242.6, 0.92 | >= 80, 0.35 at ss (design 120, 0.5) |
| model eye (mV) and its error against the lane's | 270.2, 7.3 % | 259.6, 6.5 % | 256.8, 5.9 % | <= 20 % (design 5 %) |
| h1 at sp/sn (mV, the model) | 70.2 | 65.0 | 76.5 | 40..110 (DR-11) |
| energy (pJ/bit), every lane supply | 2.13 | 1.71 | 2.66 | <= 8 at tt (design 4.5; issue's goal 2.5) |
| power: front end / slicer pairs / clock buffer / divider and deserialisers (mW) | 2.11 / 1.01 / 0.88 / 0.25 | 1.60 / 0.83 / 0.76 / 0.22 | 2.78 / 1.23 / 1.02 / 0.29 | |
| DFE loop seen in the lane (ps) | 192 | 260 | 146 | <= 330 (FC-1) |
| retime slack, setup / hold, past the flop's own (ps) | 754 / 177 | 660 / 244 | 818 / 132 | >= 30 (DR-8) |
| phase error even / odd half (UI) | 0.018 / 0.010 | 0.014 / 0.008 | 0.016 / 0.010 | <= 0.05 (DR-5) |
| sp/sn CM at the instants against the slicer tables' (mV) | 11.2 | 4.1 | 13.3 | <= 20 (DR-7, FC-5) |
| CPU s: characterisation / model / transistor lane | 1,454 / 6 / 471 | 1,489 / 8 / 442 | 1,498 / 7 / 492 | 200 / - / 600 (DR-10, FC-6) |

Open, and why (also on the pending list): the logic's OpenROAD flow and the drawn pair are the next
issues; the characterisation takes about 1,500 CPU s a corner against 200, so CI runs 43 minutes
and 212 CPU-minutes; the trim's LSB and reach miss the architecture's 2 mV and 60 mV together by a
few per cent (the specification's 40 mV holds); the dead-trim-MSB circuit fault is caught at tt and ss but stops the
characterisation at ff; the lane on trained codes cannot run at ss_cold yet (its trim search
stops there); the 18 dB stretch row is missed (-4.65 at ff,
post-cursors beyond h1 larger than the main cursor); over the 14 dB channel every tap code is
error-free, so training centres at the window's middle and flags its edges.

![channel loss](docs/img/channel_loss.png)
![eye at ss](docs/img/eye_ss.png)
![training on the model at ss](docs/img/training_ss.png)
![bathtub at ss](docs/img/bathtub_ss.png)

The eye plots (tt: docs/img/eye_tt.png) are drawn by `benches/plot_eye.py` from the lane bench's
eye data in the run above; the training trace and the bathtub by `benches/plot_model.py` from the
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
and why. It also needs ngspice 45, Verilator 5, Icarus Verilog, Yosys, Python 3 with numpy and
matplotlib, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE subcircuits on the kit's devices, with the
  reasons for sizes beside the devices; `rx_lane.spice` wires them (not a signoff cell).
- `rtl/`: rx_core, one block a file (synthesisable SystemVerilog). `model/`: the real-number model
  of the analogue lane, one block a file. `tb/`: the logic bench and the model's top (Verilator),
  the reset test (Icarus).
- `channel/`: the bench channel (RLGC ladder with skin and dielectric loss, ideal delay lines) and
  its generator.
- `benches/`: signoff's command benches (`lane.py`, `model.py` with `characterise.py`,
  `slicer_tap.py`, `slicer_offset.py`, `logic.py`) and deck (`ctle_offset.sp`); development
  benches (`slicer_char.py`, `slicer_timing.py`, `dr1_deser.py`, `tap_sweep.py`, `fe_*.py`), plot
  generators, behavioural stand-ins (bench development only).
- `signoff/`: `lane.limits.toml` and `specpair.limits.toml` (exact copies of the locked files),
  `lane.toml` (cells, benches, faults), `pending` (what is not met yet, with reasons).
- `docs/`: datasheet, contracts between circuits, logic, model and benches, the logic's and the
  model's documents, the slicer pair's and the front end's, the review table (DR-1..DR-12,
  FC-1..FC-6), run records (`docs/runs/`), design notes (`docs/notes/`), plots (`docs/img/`).
- `tests/`: the project's own tests (`make test`); inputs it writes in `tests/cases/` (the
  deliberate test bugs in `tests/cases/faults/` and `tests/cases/dr1_*.patch`, the logic bench's
  nominal parameters and their generator).

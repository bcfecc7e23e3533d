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

Run: a clean clone of commit 44e6922, `bash .ci/run` with an empty HOME, 2026-12-20 14:17..14:34
UTC: both configurations SIGNOFF OPEN (every failing item is on the pending list), the project's
tests 32 passed; 17.0 minutes and 78.6 CPU-minutes on 8 cores (`time`: 4,671 s user, 44 s system).
The last clean-clone run, of commit 52bc160 (the layout script simplified, its drawing unchanged
shape by shape), 14:49..15:07 UTC, gave the same verdicts, tables and figures below (but the CPU
times: 17.9 minutes and 86.5 CPU-minutes in all, characterisation 481 / 451 CPU s at tt / ff).
The slicer pair is drawn and every bench simulates its extraction in both halves: at tt and ff the
lane trains and carries data on it, at ss it does not yet (below). Signoff's tables of that run
(build/signoff/NAME/spec/table.md), copied here; "on the schematic" in them names the other blocks,
which are not drawn.

The drawn pair (signoff/specpair.toml, kind analog): DRC zero errors in the kit's deck, LVS matched,
extraction 1,566 fF of wiring, area 15,669 um^2 (119.9 x 130.7 um); the layout fault (one via left
out) fails LVS, caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| speculative tap h1 at code 15, input-referred differential, extracted slicer pair | at least 150 |  | mV |  |  |  | not measured |

![the drawn slicer pair](docs/img/specpair_layout.png)

The lane (signoff/lane.toml); faults: the logic's caught; the two circuit faults cannot catch
anything while their rows are not measured at ss (pending):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s over the 14 dB channel, transistor lane | at most 0 |  | bits |  |  |  | not measured |
| bits compared with those sent, after settling, transistor lane | at least 127 |  | bits |  |  |  | not measured |
| eye height at the slicer inputs, conditioned on the previous bit | at least 80 |  | mV |  |  |  | not measured |
| the same eye height at every corner (design target) | at least 80 |  | mV |  |  |  | not measured (stretch) |
| eye width at the slicer inputs, conditioned on the previous bit | at least 0.35 |  | UI |  |  |  | not measured |
| energy per bit from every lane supply: CTLE, slicers, muxes, deserialisers, divider, clock buffers, bias | at most 8 | 2.689 | pJ/bit | tt | 2.689 | 2.689 | met on the schematic |
| model eye height against the transistor lane's, magnitude of the difference | at most 20 |  | % |  |  |  | not measured |
| calibration and tap training end in the run state (1) and not in a fail state (0) | at least 1 |  |  |  |  |  | not measured |
| word clocks from reset release to the run state, model | at most 20000 |  | word clocks |  |  |  | not measured |
| log10 of the estimated error rate over the 18 dB channel, noise and jitter as printed | at most -12 |  |  |  |  |  | not measured (stretch) |
| channel loss at 1 GHz, 100 ohm differential, with 200 fF per pin at each end | at least 14, at most 14.6 |  | dB |  |  |  | not measured |
| loss at 1 GHz of the 18 dB channel used by the stretch row | at least 18, at most 18.6 |  | dB |  |  |  | not measured |
| channel pulse response from the transient against the inverse FFT of its S21, peak error over the pulse's peak | at most 5 |  | % |  |  |  | not measured |
| differential termination resistance at the pads | at least 85, at most 115 |  | ohm |  |  |  | not measured |
| peak differential at the CTLE input with zeroing on and full PRBS at the pads | at most 2 |  | mV |  |  |  | not measured |
| CTLE output offset at the slicer inputs with its input zeroed, mean +- 3 sigma | at least -12, at most 12 | -6.4375 | mV | tt, 3sigma of 12 samples | -6.4375 | 5.1988 | met on the schematic |
| input-referred slicer offset after the binary-search trim, magnitude, every mismatch sample | at most 12 | 3.717 | mV | tt sample 6 | 0.248 | 3.717 | met on the schematic |
| smaller of the trim's reach up and down from the untrimmed threshold, input-referred | at least 40 | 54.804 | mV | tt sample 12 | 54.804 | 61.744 | met on the schematic |
| untrimmed input-referred offset, mean +- 3 sigma, inside the trim range | at least -40, at most 40 | 55.19 | mV | tt, 3sigma of 12 samples | 2.7971 | 55.19 | missed on the schematic |
| speculative tap h1 at code 15, input-referred differential | at least 150 |  | mV |  |  |  | not measured |
| largest step of h1 between adjacent tap codes | at most 12 |  | mV |  |  |  | not measured |
| smallest step of h1 between adjacent tap codes | at least 1 |  | mV |  |  |  | not measured |
| magnitude of h1 at tap code 0 | at most 3 |  | mV |  |  |  | not measured |
| failed checks of the self-checking logic bench, every case | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run, among them one where calibration can't succeed | at least 5 | 39 |  | tt | 39 | 39 | met |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-router violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |

The lane bench's other figures in the same run, on the drawn pair (the logic calibrated and trained
on the model at the corner, then the whole transistor lane ran on the codes it found; 180 bits of
PRBS7 sent, 156 compared after settling):

| figure | tt | ff | goal |
|---|---|---|---|
| trained codes: trims ep / em / op / om, tap (error-free window) | 29 / 18 / 29 / 18, 7 (0..15) | 28 / 19 / 28 / 19, 6 (0..13) | |
| training time on the model (word clocks) | 651 | 651 | <= 20,000 (design 2,000) |
| bit errors / bits compared, transistor lane | 0 / 156 | 0 / 156 | 0 / >= 127 |
| eye at sp/sn, conditioned on the previous bit (mV, UI) | 254.5, 0.944 | 245.2, 0.920 | >= 80, 0.35 at ss (design 120, 0.5) |
| model eye (mV) and its error against the lane's | 263.5, 3.5 % | 254.3, 3.7 % | <= 20 % (design 5 %) |
| energy (pJ/bit), every lane supply | 2.69 | 3.28 | <= 8 at tt (design 4.5) |
| power: front end / slicer pairs / clock buffer / divider and deserialisers (mW) | 2.11 / 1.90 / 1.12 / 0.25 | 2.78 / 2.22 / 1.28 / 0.29 | |
| DFE loop seen in the lane (ps) | 325 | 246 | <= 330 (FC-1) |
| the pair's timing run: T_loop at 10 / 20 / 40 mV (ps); pin C (fF) | 476 / 415 / 372; 31.8 | 341 / 304 / 274; 29.2 | |
| retime slack, setup / hold (ps) | 619 / 279 | 714 / 203 | >= 30 (DR-8) |
| CPU s: characterisation / model / transistor lane | 430 / 5 / 385 | 381 / 3 / 418 | 200 / - / 600 (DR-10, FC-6) |

At ss the characterisation stops: the drawn pair's P slicer does not make its "0" decisions within
the 500 ps of evaluation, and the pair's loop does not close at 20 mV (633 ps at 10 mV, 641 ps at
40 mV, against a 500 ps UI). The drawn pair is about 1.8 times slower than its schematic, all of it
from its wiring (x nodes 43..47 fF, slicer outputs 17..20 fF, latch outputs 26..30 fF): the design
note "Layout: what the drawn pair's wiring did to the DFE loop" has the figures, where the time
goes and three recorded attempts; the next step is a compact drawing of the StrongARM's core and the
latch with mirrored wiring. On the way the latch was made twice and the retime flop three times
their first sizes for the drawn wiring, and the characterisation's readings were widened for the
slower, offset pair (design note "Characterisation: the soft readings on the drawn pair").

Before the pair was drawn, the clean-clone CI run of commit 1f11b3b judged the lane on the schematic
pair: every gating row met at tt, ss and ff but the flow's (0 errors in 156; eye 244.7 mV / 0.956 UI at
ss; 2.13 pJ/bit at tt; tap 164.46 mV at code 15 at ss, steps 10.69..11.41 mV; model eye error
5.9..6.4 %), faults 3 of 3 caught. Its plots at ss stay below, marked with that run.

Open, and why (the pending list has each item): the rows at ss, the tap rows (they bind at ss) and
two faults on the drawn pair, as above; the untrimmed offset's spread (2.80..55.19 mV against +-40:
the drawn pair's own offset, trimmed out by calibration to 3.72 mV at most); the logic's OpenROAD
flow (the next issue); the characterisation's CPU (430 s a corner against 200); and the
architecture goals listed there (trim LSB and reach, sp/sn CM against the tables, the slicer's late
input, the wide training window, the 18 dB stretch row).

![channel loss](docs/img/channel_loss.png)
![eye at tt, the drawn pair](docs/img/eye_tt.png)
![training on the model at tt, the drawn pair](docs/img/training_tt.png)
![bathtub at tt, the drawn pair](docs/img/bathtub_tt.png)
![eye at ss, the schematic pair](docs/img/eye_ss.png)

The plots at tt are drawn by `benches/plot_eye.py` and `benches/plot_model.py` from the lane bench's
folder of the CI run of commit 44e6922 (`make plots CORNER=tt RUN=... LABEL=...`); those at ss
(eye_ss, training_ss, bathtub_ss) from the CI run of commit 1f11b3b, on the schematic pair; the
channel's loss by `benches/plot_channel.py`; the layout by `make layout-png`.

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

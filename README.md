# rx2g: a 2 Gb/s NRZ receiver lane on IHP SG13G2

rx2g is a receiver lane sold as IP for a chip-to-chip link over a board trace: it takes a 2 Gb/s
NRZ signal from the pad, through about 90 cm of FR-4 backplane with two connectors (14 dB at
1 GHz), to 4+4 bits at 250 MHz, on IHP SG13G2 1.2 V CMOS (1.14..1.26 V, -20..105 C). It has a
100 ohm termination with input zeroing, one CTLE stage, a half-rate loop-unrolled one-tap DFE of
speculative StrongARM slicer pairs with 6-bit offset trim and a 4-bit tap, and transistor 1:4
deserialisers with their divider. The logic (2:1 stage, registers, PRBS7 checker, offset
calibration, tap training, sequencer) and the real-number model on which it trains are later work.

```
 driver 800 mVppd, 40 ps edges -> AC coupling -> channel (14 dB at 1 GHz, 200 fF/pin each end)
   padp/padn
 [rx_term]  pad C + ESD, 2x50 ohm to on-chip vcm, zeroing switches
   inp/inn
 [ctle]     source-degenerated pair, R loads, RC degeneration, own bias
   sp/sn    <- slicer input node: the eye is measured here
   +--> [specpair even] clk=ck   sel=dmux_o -> d_e   (StrongARM +h1, StrongARM -h1, NAND SR latch
   +--> [specpair odd ] clk=ckb  sel=dmux_e -> d_o    that selects P or M, retime flop; trim in each slicer)
 d_e -> [deser4 even] shift on ck,  load on ckb -> de[3:0] @ 250 MHz
 d_o -> [deser4 odd ] shift on ckb, load on ck  -> do[3:0] @ 250 MHz
 cki/ckbi (bench, 1 GHz) -> [clkbuf] -> ck, ckb -> [div4] -> ck250
```

## Results

Run: a clean clone of commit f9584dc, `bash .ci/run` with an empty HOME, 2026-12-20: verdict
SIGNOFF OPEN (every failing item is on the pending list), the project's tests 12 passed, 23.6
minutes on 8 cores (an earlier clean-clone run of a82e70e, same circuits and benches, gave the same
figures in 20.6 minutes; the eye plots are drawn from that earlier run). "On the schematic": nothing is drawn or extracted yet. The table is signoff's
own (build/signoff/lane/spec/table.md of that run), copied here:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s over the 14 dB channel, transistor lane | at most 0 | 3 | bits | ss | 0 | 3 | missed on the schematic |
| bits compared with those sent, after settling, transistor lane | at least 127 | 196 | bits | tt | 196 | 196 | met on the schematic |
| eye height at the slicer inputs, conditioned on the previous bit | at least 80 | 228.54 | mV | ss | 228.54 | 228.54 | met on the schematic |
| the same eye height at every corner (design target) | at least 80 | 217.73 | mV | ff | 217.73 | 228.54 | met on the schematic (stretch) |
| eye width at the slicer inputs, conditioned on the previous bit | at least 0.35 | 0.952 | UI | ss | 0.952 | 0.952 | met on the schematic |
| energy per bit from every lane supply: CTLE, slicers, muxes, deserialisers, divider, clock buffers, bias | at most 8 | 1.9253 | pJ/bit | tt | 1.9253 | 1.9253 | met on the schematic |
| model eye height against the transistor lane's, magnitude of the difference | at most 20 |  | % |  |  |  | not measured |
| calibration and tap training end in the run state (1) and not in a fail state (0) | at least 1 |  |  |  |  |  | not measured |
| word clocks from reset release to the run state, model | at most 20000 |  | word clocks |  |  |  | not measured |
| log10 of the estimated error rate over the 18 dB channel, noise and jitter as printed | at most -12 |  |  |  |  |  | not measured (stretch) |
| channel loss at 1 GHz, 100 ohm differential, with 200 fF per pin at each end | at least 14, at most 14.6 | 14.3 | dB | tt | 14.3 | 14.3 | met on the schematic |
| loss at 1 GHz of the 18 dB channel used by the stretch row | at least 18, at most 18.6 | 18.3 | dB | tt | 18.3 | 18.3 | met on the schematic |
| channel pulse response from the transient against the inverse FFT of its S21, peak error over the pulse's peak | at most 5 | 0.1276 | % | tt | 0.1276 | 0.1276 | met on the schematic |
| differential termination resistance at the pads | at least 85, at most 115 | 94.47 | ohm | ff | 94.47 | 104.8 | met on the schematic |
| peak differential at the CTLE input with zeroing on and full PRBS at the pads | at most 2 | 0.0007729 | mV | ss | 0.0004824 | 0.0007729 | met on the schematic |
| CTLE output offset at the slicer inputs with its input zeroed, mean +- 3 sigma | at least -12, at most 12 | -6.4375 | mV | tt, 3sigma of 12 samples | -6.4375 | 5.1988 | met on the schematic |
| input-referred slicer offset after the binary-search trim, magnitude, every mismatch sample | at most 12 |  | mV |  |  |  | not measured |
| smaller of the trim's reach up and down from the untrimmed threshold, input-referred | at least 40 |  | mV |  |  |  | not measured |
| untrimmed input-referred offset, mean +- 3 sigma, inside the trim range | at least -40, at most 40 |  | mV |  |  |  | not measured |
| speculative tap h1 at code 15, input-referred differential | at least 150 | 155.49 | mV | ss | 155.49 | 155.49 | met on the schematic |
| largest step of h1 between adjacent tap codes | at most 12 | 18.326 | mV | ss | 18.326 | 18.326 | missed on the schematic |
| smallest step of h1 between adjacent tap codes | at least 1 | 0.715 | mV | ss | 0.715 | 0.715 | missed on the schematic |
| magnitude of h1 at tap code 0 | at most 3 | 0.165 | mV | ss | 0.165 | 0.165 | met on the schematic |
| failed checks of the self-checking logic bench, every case | at most 0 |  |  |  |  |  | not measured |
| cases run, among them one where calibration can't succeed | at least 5 |  |  |  |  |  | not measured |
| outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| detailed-router violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |

The lane bench's other figures in the same run (transistor lane, 220 bits of PRBS7 sent, 196
compared after settling; codes set by the bench: trims 32, tap from the fitted h1):

| figure | tt | ss | ff | goal |
|---|---|---|---|---|
| bit errors / bits compared | 0 / 196 | 3 / 196 | 0 / 196 | 0 / >= 127 |
| eye height at sp/sn, conditioned on the previous bit (mV) | 227.9 | 228.5 | 217.7 | >= 80 (design 120) |
| eye width (UI) | 0.94 | 0.95 | 0.92 | >= 0.35 (design 0.5) |
| energy (pJ/bit), every lane supply | 1.93 | 1.55 | 2.41 | <= 8 at tt (design 4.5) |
| power: front end / slicer pairs / clock buffer / divider and deserialisers (mW) | 2.11 / 0.66 / 0.83 / 0.25 | 1.60 / 0.56 / 0.72 / 0.22 | 2.78 / 0.79 / 0.96 / 0.28 | |
| h1 at sp/sn (mV) and tap code | 59.6, 6 | 56.1, 5 | 63.1, 6 | 40..110 (DR-11) |
| phase error even / odd half (UI) | 0.026 / 0.020 | 0.024 / 0.020 | 0.030 / 0.018 | <= 0.05 (DR-5) |
| slicer aperture, measured at the corner (ps) | 26.7 | 31.6 | 24.4 | |
| retime: dmux settled before / held after the retime clock at the flop (ps) | 297 / 612 | 44 / 641 | 345 / 587 | >= 30 past the flop's own setup and hold (DR-8) |
| sp/sn common mode at the sampling instants (V); distance from the front end's operating point (mV) | 0.800; 57 | 0.793; 44 | 0.806; 63 | <= 20 mV (DR-7): not met, see below |

Open in this first cut (also on the pending list where it is a row): three odd-half bit errors at
ss (the DFE loop is too slow at ss, design note "Lane at ss: odd-half bit errors from the DFE loop's timing"); the tap's
step rows at ss (largest 18.3 mV, smallest 0.72 mV); the slicer offset bench; the model, the
logic and the layout. Not rows but goals missed: the sp/sn common mode sags 44..63 mV below the
CTLE's operating point at the sampling instants (the slicers' kickback), against DR-7's 20 mV;
the DFE loop time at ss is 347..399 ps in the slicer characterisation against 330; a lane corner
takes about 20 minutes against DR-10's 15.

![channel loss](docs/img/channel_loss.png)
![eye at ss](docs/img/eye_ss.png)

The eye plots (tt: docs/img/eye_tt.png) are drawn by `benches/plot_eye.py` from the eye data of
the lane bench in the run above; the channel's loss by `benches/plot_channel.py`.

## State of this first cut

Every block of the data path is first-cut transistors on the kit's devices (no behavioural
element: the lane bench refuses a deck that holds one), simulated as schematics; nothing is drawn
yet. The codes the lane runs with are set by the lane bench in this issue, not by the logic: all
trims at 32, the tap code from h1 of the pulse response at sp/sn fitted at the corner (h1 / 11 mV,
the tap's design step), and the sampling phase from the same fit (the bench clocks delayed so that
the midpoint of the two halves' sampling instants, clock crossing at the pair's pin plus the
slicer's aperture measured at the corner, sits on the eye centre). The model and the logic take
these over in the next issue. What is not met yet, and why, is in `signoff/pending`.

## Commands

Set up and run the main job (the whole transistor lane at the typical corner, a progress line per
stage, then its figures):

    bash .ci/run          # installs what the project uses, builds, tests, runs signoff (as CI does)
    make lane             # the lane at tt; CORNER=ss|ff|ss_cold, BITS=167..300

The tests alone: `make test`. Other targets: `make help`.

The project needs **signoff** (on PATH, `signoff help`), which judges what the project built
against the specification's rows: only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN`
means every failing item is on the pending list, `signoff/pending`, which says what is not met yet
and why. It also needs ngspice 45, Python 3 with numpy, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE subcircuits on the kit's devices, with the
  reasons for sizes beside the devices; `rx_lane.spice` wires them (not a signoff cell).
- `channel/`: the bench channel (RLGC ladder with skin and dielectric loss, ideal delay lines) and
  its generator.
- `benches/`: the command benches that signoff runs (`lane.py`, `model.py`), the stimulus, the DR-1
  deserialiser bench, slicer and CTLE benches, behavioural stand-ins (bench development only).
- `signoff/`: `lane.limits.toml` (an exact copy of the locked specification rows), `lane.toml`
  (cells, benches, simulation settings), `pending` (what is not met yet, with reasons).
- `docs/`: datasheet, review table (DR-1..DR-12 and the second review's cases), design notes
  (`docs/notes/`, one per design failure, with cause and fix), plots (`docs/img/`).
- `tests/`: the project's own tests (`make test`); inputs it writes in `tests/cases/`.

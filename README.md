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
   +--> [specpair even] clk=ck   sel=dmux_o -> d_e   (StrongARM +h1, StrongARM -h1, SR latches,
   +--> [specpair odd ] clk=ckb  sel=dmux_e -> d_o    2:1 mux, retime flop; trim in each slicer)
 d_e -> [deser4 even] shift on ck,  load on ckb -> de[3:0] @ 250 MHz
 d_o -> [deser4 odd ] shift on ckb, load on ck  -> do[3:0] @ 250 MHz
 cki/ckbi (bench, 1 GHz) -> [clkbuf] -> ck, ckb -> [div4] -> ck250
```

## Results

RESULTS_TABLE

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

# rx2g datasheet (first cut, schematic level)

A 2 Gb/s NRZ receiver lane on IHP SG13G2 1.2 V CMOS: pad to 4+4 bits at 250 MHz. This sheet is
the first cut of every block of the data path as transistors; nothing is drawn yet, and the logic
and model that set the codes are later work (the codes below are set by the lane bench). Every
figure names the run that made it. The specification's rows and their state are in the README's
results table and in the pending list.

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V +-5 % (one supply; the lane's top level splits it by block group for measurement) |
| temperature | -20 to 105 C |
| corners simulated | tt (1.20 V, 27 C); ss (1.14 V, 105 C, resistors and capacitors wcs); ff (1.26 V, -20 C, bcs); and the project's own ss_cold (ss, 1.14 V, -20 C) |
| data rate | 2 Gb/s NRZ, half-rate clocks 1 GHz (ck, ckb from the bench through clkbuf) |
| channel | about 90 cm of FR-4 backplane trace with two connectors, 14.3 dB at 1 GHz with 200 fF per pin at each end (bench fixture) |
| drive | 800 mVppd into a matched 100 ohm, 40 ps edges, board AC coupling 100 nF per side |

## Pins of rx_lane (top level)

| pin | direction | meaning |
|---|---|---|
| padp, padn | in | the lane's pads; padp above padn is a 1 |
| zero | in | 1: input zeroed (series switches open, inp shorted to inn at vcm), for offset calibration |
| cki, ckbi | in | complementary 1 GHz clocks |
| rstb | in | divider reset, active low |
| fsel_en, fsel | in | 1 forces both pairs' select to fsel (calibration sees one slicer of each pair) |
| tep/tem/top/tom[5:0] | in | offset trim codes of the even P, even M, odd P, odd M slicers; offset binary, 32 = none |
| tap[3:0] | in | speculative tap code, h1 = code x ~11 mV |
| de[3:0], do[3:0] | out | even and odd bits, 250 MHz; oldest first de0 do0 de1 do1 ... de3 do3 |
| ck250 | out | 250 MHz clock; the logic captures de/do on its falling edge |
| vdda, vdds, vddc, vddd, vss | supply | front end; slicer pairs; clock buffer; divider and deserialisers; ground |

## Blocks

| block | circuit | figures |
|---|---|---|
| rx_term | pads (40 fF metal + kit ESD diodes), 2x50 ohm rppd to vcm = 0.736 vdd, transmission-gate series switches, zeroing gates | termination 94.5..107.3 ohm diff, zero residual < 1 uV: front-end document, Figures by corner |
| ctle | one NMOS pair 40u/0.26u, 1:8 mirrored tails, 300 ohm / 0.8 pF degeneration, 440 ohm rppd loads, own bias | 5.5 dB at 1 GHz, peak 6.8 dB at 2.5 GHz (tt), h1 55..66 mV at sp/sn, output CM 0.83..0.87 V, 2.0 mW at tt, offset 3 sigma within +-7 mV: front-end document |
| specpair | two StrongARMs (6-bit trim by binary current units, 15-unit thermometer tap steered by tsgn), one NAND SR latch that takes the selected slicer (the DFE's 2:1 mux folded into the latch; mux2 forms the select from sel or fsel), static retime flop on clkb delayed by two inverters | the slicer pair's notes in docs/notes |
| clkbuf | two-stage inverter chain with cross-couplers | delay 64..112 ps, duty 50.2..50.6 %, skew <= 6.5 ps, 20-80 edges <= 45 ps (DR-1 bench, all four corners) |
| div4 | twisted ring of two reset flops | ck to ck250 113..254 ps; reset to a known phase at every corner |
| deser4 | four shift flops on ck, a load flop retiming ck250 on ckl, four output flops | 0 errors over 264 bits with a split PRBS7 at tt, ss, ff, ss_cold (DR-1 bench) |

## Lane results

The whole transistor lane's figures at tt, ss and ff, with the run that made them, are in the
README, Results. In short (clean-clone run of .ci/run at commit a82e70e): 0 bit errors in 196 at tt
and ff, 3 at ss (pending); eye at sp/sn 218..229 mV and 0.92..0.95 UI; 1.93 pJ/bit at tt.

## Further documents

- Front end (rx_term, ctle): its own document, "Front end: rx_term and ctle", with every figure by
  corner.
- Slicer pair (strongarm, srlatch, mux2, specpair): "specpair: speculative slicer pair".
- Channel fixture: the channel's README.
- Design notes (docs/notes): one per design failure met, with cause and fix.

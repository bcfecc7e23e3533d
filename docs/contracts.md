# Contracts between the circuits, the logic, the model and the benches

The architecture fixes the blocks and their budgets; this page fixes the details that several
files of this project must agree on: port lists after the repairs of the first-cut review
(FC-1, FC-6), how calibration reaches one slicer, and the model's parameter file. A change here
changes every file that it names, together.

## Ports (SPICE order, buses MSB first)

- `strongarm inp inn clk trim5..trim0 ta15..ta1 tb15..tb1 outp outn vdd vss`
  - `ta<k>`: tap device k on the inn side: raises the threshold (the P slicer: +h1).
  - `tb<k>`: tap device k on the inp side: lowers the threshold (the M slicer: -h1).
  - The pair wires one side to the thermometer code and ties the other side's gates to vss, so
    both sides load the integration nodes alike (FC-6: no decoder in the slicer).
  - inp above inn by more than the threshold: outn falls (a 1).
- `specpair inp inn clk clkb selq selqb tapt15..tapt1 trimp5..trimp0 trimm5..trimm0 d dmux dmuxb vdd vss`
  - `selq selqb`: the other half's `dmux dmuxb`, straight to the select devices of the selecting
    latch (FC-1: no gate in the loop). dmux = selq ? P : M.
  - `d`: dmux retimed by a flip-flop on this pair's own next rising clk edge (one clk period after
    the sample), valid for a clk period from that edge plus the flop's clock-to-q.
- `rx_lane padp padn zero cki ckbi rstb tep5..tep0 tem5..tem0 top5..top0 tom5..tom0 tapt15..tapt1
  de3..de0 do3..do0 ck250 vdda vdds vddc vddd vss`
- `rx_core` (SystemVerilog): `ck250 rst_n de[3:0] dodd[3:0] reg_addr[4:0] reg_wdata[15:0] reg_we
  reg_rdata[15:0] word[15:0] word_clk zero tapt[15:1] trim_ep[5:0] trim_em[5:0] trim_op[5:0]
  trim_om[5:0] cal_done train_done fail`. The odd half's bus is `dodd` because `do` is a
  SystemVerilog keyword; it is the architecture's do[3:0].
- `rx_model` (the real-number model of the analogue lane, SystemVerilog in Verilator): inputs
  `zero tapt[15:1] trim_ep trim_em trim_op trim_om`, outputs `ck250 de[3:0] dodd[3:0]`: the
  same pins as the transistor lane presents to rx_core.

## Calibration reaches one slicer without a device in the loop

The pair has no forcing mux (FC-1). With the input zeroed, the logic parks slicers at the ends of
their trim: at code 0 a slicer's threshold is about 64 mV below its own offset, so it decides 1;
at code 63 about 62 mV above, so it decides 0 (offsets up to the specification's 40 mV plus the
CTLE's 12 mV). Which slicer made a bit is known from the previous bit (dmux = previous ? P : M),
so the logic counts each slicer's own decisions. One slicer is searched at a time, the other three
parked at the same end, so that the searched slicer decides every other bit (with two searched at
once, one trial code deciding 0 starves the other of decisions: design note "Logic: both P slicers searched at
once starve one of them"):
- cal P: ep, then op; the other three slicers parked at code 0 (a P decision follows every 1,
  a parked M slicer's 1 follows every 0).
- cal M: em, then om; the other three parked at code 63.
- A parked slicer whose own decisions are not the parked value fails calibration with that
  slicer named (it is beyond the trim's reach).
The transistor slicer offset bench runs the same decision sequence on one pair with its select
held, so it counts the selected slicer's decisions.

## Timing of the retimed decisions

Even pair: samples on ck, retimes on the next ck; d_e changes at ck + tcq. Odd pair: samples on
ckb, retimes on the next ckb; d_o changes at ckb + tcq. The deserialisers shift on the opposite
phase (even on ckb, odd on ck) and load mid-way between shift edges; the bit order of DR-1 is the
contract's: w8 = {do3,de3,...,do0,de0}, bit 0 oldest; rx_core captures on ck250 falling.

## The model's parameter file

Plain text written by the characterisation at one corner, read by `rx_model` at time 0
(`+params=FILE`). One item a line, `key value [value ...]`, `#` starts a comment, SI units (V, s,
Hz). A missing key is an error of the model (it stops with a message, never a default).

| key | values | meaning |
|---|---|---|
| corner, vdd, temp | name, V, C | where the figures were taken |
| ui | s | 5e-10 |
| dt | s | sample step of every response table below |
| chan14_pulse, chan18_pulse | n, v0..v(n-1) | differential response at inp-inn (rx_term with the CTLE as its load, zero = 0) to one symbol s = +1 of the driver (EMF +0.8 V differential against -0.8 V), from the bit's launch at the driver: v(t) = sum_k s_k p(t - k ui) |
| fe_pulse | n, v0.. | the same at sp-sn through the transistor CTLE: the check of the model's own chain |
| zero_residual | V | peak differential at inp-inn with zero = 1 under full PRBS |
| ctle_gain, ctle_fz, ctle_fp1, ctle_fp2 | -, Hz | H(s) = gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) at sp-sn from inp-inn |
| ctle_vlin | V | output compression: vout = vlin tanh(vlin_in / vlin), differential |
| ctle_offset | V | output offset at sp-sn (0 on a schematic corner) |
| ctle_noise | V rms | output noise at sp-sn, integrated |
| vcm | V | sp/sn common mode at the sampling instants |
| kick_diff | V | differential kickback left at sp-sn at the next sampling instant, positive towards the decision just made |
| kick_cm | V | common-mode drop at sp/sn at the sampling instants |
| slicer_P_thr0, slicer_M_thr0 | V | threshold at trim code 0, tap code 0, input-referred, differential |
| slicer_P_trim_w, slicer_M_trim_w | w0..w5, V | threshold(code) = thr0 + sum over set bits b of w_b |
| slicer_P_tap, slicer_M_tap | t0..t15, V | threshold shift at tap code k against tap code 0, trims at 32 (P positive, M negative) |
| slicer_noise | V rms | input-referred, from the seeded transient-noise run |
| slicer_aperture | s | clk crossing at the pin to the effective sampling instant |
| slicer_tres20, slicer_tau | s, s | clk to dmux at 20 mV overdrive; regeneration constant: t(v) = tres20 + tau ln(20 mV / v) |
| ck_delay, ckb_delay | s | cki rise to ck rise, ckbi rise to ckb rise, at the pair pins under the lane's load |

Both halves' P slicers take the P table and both M slicers the M table (one specpair subcircuit);
the logic bench's cases change one slicer's figures by plusargs.

# Bench channel (fixture, not IP)

`channel.spice` holds `channel14 txp txn rxp rxn` (about 90 cm of narrow FR-4 differential
backplane trace with two connectors, 14 dB at 1 GHz) and `channel18` (the same trace with a
longer backplane, 18 dB, for the stretch row). It is written by `gen_channel.py`
(`python3 channel/gen_channel.py`, numpy only); edit the script, not the netlist.

## Ports and what is inside

- `txp txn`: the TX pins. The bench puts the driver's EMF behind 50 ohm per side on them
  (`benches/stimulus.py`, 800 mVppd into a matched 100 ohm, 40 ps edges).
- Inside, per side: the TX pin's 200 fF (pad and ESD), the board AC coupling (100 nF), the trace
  and two connectors.
- `rxp rxn`: the RX pins. The receiver's 200 fF per pin and its 100 ohm are the lane's `rx_term`;
  for the channel's own figures the model bench puts an ideal 200 fF and 50 ohm per pin there.
- AC coupling started at its bias: `.ic v(tx)=0` holds the TX pin at the driver's mean (0 V) in
  the operating point, so each 100 nF starts charged to the receiver's pad common mode and no
  10 us settling follows. A bench must not drive a TX pin from an ideal source directly.

## Topology

Each side is an uncoupled 50 ohm line: the odd mode of the pair, with the pair's coupling left
out. From the TX pin: 200 fF, 100 nF, TX line card (10 cm), connector, backplane (70 cm; 95.2 cm
in `channel18`), connector, RX line card (10 cm).

Each segment is ladder cells that hold its loss, then an ideal lossless T line (`rel=10`) that
holds its delay (6.67 ps/mm, permittivity about 4.0: 6.0 ns for `channel14`, 7.7 ns for
`channel18`). The cells carry no line L or C:

- series arm: the trace's DC resistance, half its skin impedance as five parallel R-L pairs,
  and the dual of half its dielectric admittance as three more R-L pairs;
- shunt arm: half the dielectric admittance as three series R-C branches to ground, and the dual
  of half the skin impedance as five more series R-C branches.

A dual has R' = Z0^2/R and C' = L/Z0^2 (or L' = Z0^2 C), so shunt = series / Z0^2 except for the
DC resistance. Each cell is then 50 ohm at every frequency without any line delay of its own,
and passes exp(-(Rdc/2 + Zskin/2 + Z0^2 Ydiel/2)/Z0): a low-loss line's own propagation,
with skin in R and dielectric in G, each loss split equally between its own arm and its dual.
Cells are symmetric T sections; a segment of n cells is Z/2, Y, Z, ..., Y, Z/2. With no line L
and C in the cells there is no lumped cut-off, so about one cell per 10 cm is enough
(1.59 dB a cell at 1 GHz). Per side: 9 cells and 3 T lines in `channel14`, 12 cells in `channel18`.

A first version kept 1 ns of the delay in L-C sections with the loss branches on them; that
ladder's R/wL was near 1 and it needed a loss scale of 1.3 to 1.5 and a wrong pulse shape (see
the note "channel: a ladder with the delay taken out loses its impedance").

Return loss of a side with 50 ohm and 200 fF at each end (numpy, the written values): 33.8 dB
at 1 GHz, at least 16.1 dB up to 5 GHz (connectors and pad C).

## Values and why (per metre of trace, per side)

| item | value | why |
|---|---|---|
| line impedance | 50 ohm | 100 ohm differential, odd mode |
| delay | 6.67 ps/mm | FR-4 stripline, permittivity about 4.0 |
| DC resistance | 13 ohm/m | about 3 mil x 0.7 mil (half-ounce) copper plus the return planes |
| skin resistance | 124.4 ohm/m at 1 GHz, x sqrt(f) | solved by the script for 14.3 dB; about 1.8x smooth copper for this width: roughness |
| skin fit | 5 R-L pairs, corners 13.9 MHz, 95 MHz, 653 MHz, 4.48 GHz, 30.7 GHz | least squares of (1+j) sqrt(f) over 50 MHz..6 GHz: real part within 2.9 %, imaginary within 4.6 % |
| loss tangent | 0.020 | FR-4 |
| dielectric fit | 3 R-C branches, corners 100 MHz, 794 MHz, 6.31 GHz | least squares of G ~ f over 100 MHz..6 GHz: within 2.6 % |
| connector | 0.3 nH, 0.35 pF, 0.3 nH | pin and via; a little capacitive (41 ohm, 15 ps) |
| pad C (TX, inside) | 200 fF per pin | the specification's pad and ESD C |
| AC coupling | 100 nF per side | board capacitors; 16 kHz corner with 100 ohm |

Over 90 cm at 1 GHz the loss is about 9.7 dB skin, 1.0 dB DC resistance and 3.3 dB dielectric
(the rest is connectors and pad C): three quarters in the conductor, as a narrow trace has it.

## Check against exact lines

`gen_channel.py` also builds the same trace from exact distributed lines (line L and C, the
same skin law, a causal constant-loss-tangent dielectric, the same connectors and pad C) and
compares (numpy, printed when the script runs):

| | ladder | exact lines |
|---|---|---|
| loss at 0.1 / 0.25 / 0.5 GHz | 4.42 / 6.57 / 9.50 dB | 4.28 / 6.69 / 9.65 dB |
| loss at 1 GHz | 14.30 dB | 14.30 dB (skin 130.8 ohm/m) |
| loss at 2 / 4 / 8 GHz | 21.16 / 34.51 / 55.69 dB | 21.87 / 34.49 / 56.90 dB |
| 1 UI pulse, cursors -1..+5 over the peak | 0.040 1 0.397 0.177 0.102 0.072 0.056 | 0.039 1 0.397 0.191 0.115 0.078 0.057 |

## Measured (ngspice)

By `SIGNOFF_CORNER=<corner> python3 benches/model.py` (the fixture has no kit devices, so the
figures are the same at every corner; tt, ss, ff and ss_cold were run):

| figure | value | row |
|---|---|---|
| channel_loss_db | 14.30 | 14.0..14.6 |
| channel18_loss_db | 18.30 | 18.0..18.6 |
| pulse_fft_error_pct | 0.13 | <= 5 |

The pulse check: one 500 ps UI pulse of 800 mV differential EMF with 40 ps edges, transient
with 1 ps steps, against the inverse FFT of S21 from an ac sweep of the same fixture (12.5 MHz
steps to 40 GHz) times the pulse's spectrum. Peak 151.3 mV at the RX pins at 7.63 ns, 6.6 ns after the
pulse's start.

Plot: `docs/img/channel_loss.png`, made by `python3 benches/plot_channel.py` (ngspice ac sweep).

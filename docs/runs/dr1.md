# DR-1 after the retime change

The first-cut review's FC-1 moved each pair's retime to its own next clock edge (the contracts
page, "Timing of the retimed decisions"): d_e changes tcq after ck, d_o tcq after ckb. The
deserialisers now shift on the opposite phase (even on ckb, odd on ck) and load mid-way between
shift edges: the even load flop retimes ck250 on ck (ld_e), the odd one retimes ld_e on ckb
(ld_o, 500 ps later), so the words keep the contract's order (DR-1: newest even bit 2k, newest
odd bit 2k+1; w8 = {do3,de3,...,do0,de0}, bit 0 oldest, captured on ck250 falling). Why the odd
load follows ld_e and not ck250: the design note "deser4: the odd half's load from ck250 comes
one bit pair early".

Runs of 2026-12-20 on the circuits after commit 54347ad with this change (deser4 with the
load-clock pins ldi and ld; rx_lane wired to it): `python3 benches/dr1_deser.py --corner C`
(`make dr1 CORNER=C`). Each run: a clock-only pre-run (clkbuf delay into its load, the retime
stand-ins' clock-to-q), the PRBS run (clkbuf, div4, both deser4, ideal d_e / d_o from a split
PRBS7, 264 bits compared after settling), and the dff's own setup / hold at the corner
(benches/dff_timing.py's deck). Arrival = data change to the clock edge that takes it; margin =
arrival less the dff's own setup or hold; the bench fails under 30 ps of margin.

| figure | tt | ss | ff | ss_cold | contract |
|---|---|---|---|---|---|
| bit errors / compared | 0 / 264 | 0 / 264 | 0 / 264 | 0 / 264 | 0 / >= 127 |
| margins under 30 ps | 0 | 0 | 0 | 0 | 0 |
| retime clock-to-q used for d_e / d_o (ps, the stand-in dff's worst) | 190.1 | 272.3 | 136.0 | 265.3 | |
| clkbuf delay, rise / fall (ps) | 82.0 / 85.8 | 112.0 / 115.5 | 63.2 / 64.7 | 106.1 / 111.5 | measured |
| clkbuf duty (%) | 50.37..50.38 | 50.35..50.36 | 50.15..50.16 | 50.54 | 50 +- 3 |
| clkbuf ck/ckb crossing skew (ps) | 4.7 | 4.7 | 2.2 | 6.5 | <= 10 |
| clkbuf 20-80 edge, worst (ps) | 33.7 | 45.2 | 25.7 | 41.5 | <= 60 |
| div4 ck -> ck250, rise / fall (ps) | 150.8 / 177.4 | 211.4 / 250.0 | 110.9 / 128.0 | 202.8 / 243.7 | |
| dff setup / hold / clock-to-q (ps) | 12 / 39 / 186 | 18 / 54 / 262 | 6 / 30 / 136 | 18 / 54 / 255 | |
| shift clock -> s0, even / odd (ps) | 158.8 / 159.3 | 226.1 / 227.1 | 114.9 / 114.6 | 221.9 / 222.7 | |
| ckl -> ld, even / odd (ps) | 215.7 / 167.8 | 304.6 / 238.3 | 156.5 / 122.4 | 294.1 / 232.3 | |
| ld -> q, even / odd, worst (ps) | 240.5 / 212.0 | 345.6 / 301.9 | 170.6 / 152.0 | 345.4 / 296.8 | |
| ckl -> q, even / odd, worst (ps) | 456.2 / 379.7 | 650.1 / 540.2 | 327.0 / 274.4 | 639.7 / 529.1 | |
| de after ck250 rises, min..max (ps) | 1299..1305 | 1428..1439 | 1213..1216 | 1426..1437 | for the logic's constraints |
| do after ck250 rises, min..max (ps) | 1722..1728 | 1818..1828 | 1660..1663 | 1815..1825 | for the logic's constraints |
| d at the shift register, setup / hold margin, even (ps) | 297 / 651 | 208 / 719 | 357 / 606 | 216 / 713 | >= 30 |
| d at the shift register, setup / hold margin, odd (ps) | 299 / 650 | 210 / 717 | 359 / 605 | 218 / 710 | >= 30 |
| ldi at the load flop, setup / hold margin, even: ck250 on ck (ps) | 810 / 111 | 731 / 157 | 866 / 80 | 738 / 149 | >= 30 |
| ldi at the load flop, setup / hold margin, odd: ld_e on ckb (ps) | 267 / 677 | 166 / 751 | 334 / 627 | 178 / 741 | >= 30 |
| register at the output flops, setup / hold margin, even (ps) | 546 / 391 | 562 / 347 | 536 / 417 | 555 / 356 | >= 30 |
| register at the output flops, setup / hold margin, odd (ps) | 496 / 440 | 492 / 416 | 501 / 454 | 491 / 420 | >= 30 |
| de at ck250 falling, setup / hold arrival (ps) | 721 / 3272 | 600 / 3390 | 801 / 3196 | 604 / 3386 | less the logic's flop |
| do at ck250 falling, setup / hold arrival (ps) | 299 / 3696 | 210 / 3780 | 354 / 3643 | 216 / 3775 | less the logic's flop |
| power: clkbuf / div4 / even / odd deser4 (uW) | 838 / 49 / 109 / 104 | 736 / 43 / 96 / 92 | 953 / 55 / 124 / 118 | 728 / 43 / 96 / 92 | |
| energy, clkbuf + div4 + deserialisers (pJ/bit) | 0.550 | 0.484 | 0.625 | 0.480 | |

For the logic's timing constraints (the later flow's SDC): de and do change once per ck250
period, at ck250's rise + 1.21..1.44 ns (de) and + 1.66..1.83 ns (do) over the four corners, and
hold until 4 ns later; rx_core takes them on ck250 falling (2 ns after the rise), so do arrives
210 ps before the capture edge at ss, less the logic's own setup and its clock insertion delay.
The deserialiser's internal clock-to-q: shift flop 115..227 ps, ld -> q 152..346 ps.

The retime's clock-to-q only moves d against the shift edge: d_e changes at ck + tcq and the even
register shifts on ckb, half a period later, so the setup arrival is 500 ps - tcq (226 ps at ss
with the stand-in's 272 ps). The specpair's own retime flop is 15..22 ps slower than the
stand-in: toggling into 10 fF and a dff pin (a scratch deck of its subcircuit from the slicer
pair's file, same date) it gave 204..207 ps at tt, 286..293 ps at ss, 151 ps at ff and
279..287 ps at ss_cold. A run with a retime of 400 ps at ss, `python3 benches/dr1_deser.py
--corner ss --retime-ps 400`, gave 0 errors in 264 and 0 margins under 30 ps, the least being
the shift register's d setup margin, 82 ps (even) and 84 ps (odd): the window takes the real
flop's 293 ps at ss with more than 100 ps of clock-to-q to spare.

## The bench catches a wrong load clock

Deliberate test bugs, each a patch applied to a copy under build/ (`make dr1-faults CORNER=C`):

| copy | tt | ss |
|---|---|---|
| the two load clocks swapped (even deser4 loads on ckb, odd on ck: each on its own shift phase), tests/cases/dr1_swap_load_clocks.patch | exit 1: 16 bit errors in 264; odd register-to-output setup margin -3.1 ps | exit 1: 16 bit errors in 264; the same margin -6.1 ps |
| the odd load flop retimes ck250 instead of ld_e (DR-1's failing case), tests/cases/dr1_odd_loads_from_ck250.patch | exit 1: 66 bit errors in 264 | exit 1: 66 bit errors in 264 |

With the load clocks swapped each register loads on the edge that shifts it, a race between the
shift and the load that the words show only in part (16 errors); the margin check catches it
as well (the worst load's setup margin is below zero).

## What was not run

The deserialisers with the transistor specpair's own retime flop (the lane bench's, another
part's); the crossed corners are in the run record "Crossed corners of the front end and clocks".

# specpair: speculative slicer pair (first cut, schematic)

One half of the half-rate, loop-unrolled one-tap DFE (the architecture, Blocks: strongarm,
srlatch/mux2, specpair). Files: circuits/strongarm.spice, circuits/srlatch.spice,
circuits/mux2.spice, circuits/specpair.spice. Benches: benches/slicer_char.py (thresholds by
bisection, timing, CTLE operating point), benches/slicer_tap.py (the tap rows).

## Ports

- specpair: inp inn clk clkb sel fsel_en fsel trimp5..trimp0 trimm5..trimm0 tap3..tap0 d dmux vdd vss
- strongarm: inp inn clk trim5..trim0 tap3..tap0 tsgn outp outn vdd vss
- srlatch (selecting NAND SR latch): sbp rbp sbm rbm sel selb q qb vdd vss
- mux2: a b s y vdd vss (y = s ? a : b)

## How it works

- Two StrongARMs (NMOS input, reset while clk is low) share sp/sn and clk. Threshold = trim +
  tsgn x h1: P has tsgn = 1 (+h1), M has tsgn = 0 (-h1). Both are currents drawn from one
  integration node during evaluation, no summer.
- Trim: 64 mirror-biased units (0.15u/0.3u, bias rhigh 0.5u x 7u into a one-unit diode) on their
  own clocked footer, steered in binary groups by the code: x2 carries code units, x1 64 - code.
  Constant total current and constant load on each x node at every code.
- Tap: 15 thermometer devices per side (0.15u/0.25u) on a clocked footer, gates = decoded code
  AND side. The decoder is static CMOS (22 gates + 30 NOR2) inside each StrongARM.
- The latch takes the selected slicer's outputs (the DFE 2:1 selection folded into the NAND SR
  latch): dmux = sel ? P : M, held until this half fires again. fsel_en = 1 forces sel = fsel.
- d: static master-slave flop on clkb delayed by two inverters (56 ps tt, 70 ps ss).

## Measured (first cut, bench drive: CTLE output CM and resistance at the corner)

CTLE operating point used (slicer_char.operating_point on circuits/ctle.spice): tt 0.853 V /
429 ohm, ss 0.834 V / 477 ohm, ff 0.866 V / 385 ohm, ss_cold 0.849 V / 471 ohm per side.

Timing (slicer_char.timing, P slicer, trims 32, tap 0; clk to dmux, worst of rise and fall;
input C of inp; aperture = clk crossing at the pin to the sampling instant at sp/sn):

| corner | T_loop 10 mV | 20 mV | 40 mV | C_in | aperture | CPU |
|---|---|---|---|---|---|---|
| tt | 284 ps | 268 ps | 253 ps | 17.9 fF | 26.7 ps | 123 s |
| ss | 399 ps | 373 ps | 347 ps | 17.3 fF | 31.6 ps | 118 s |
| ff | 210 ps | 200 ps | 190 ps | 19.9 fF | 24.4 ps | 122 s |
| ss_cold | 419 ps | 380 ps | 346 ps | 17.7 fF | 31.2 ps | 126 s |

Command: `python3 -c "import sys; sys.path.insert(0,'benches'); import slicer_char as sc, common;
print(sc.timing(common.corner('ss')))"` from the repository (circuits/ netlist, CTLE operating
point from circuits/ctle.spice); the overdrive is taken from 0 V, the slicer's own offset at code
32 (about -5 mV by the trim scans) is not removed.

T_loop at ss misses the 330 ps budget (DR-8) by ~43 ps at 20 mV: see open issues.

Trim range (input stepped by 5 mV per cycle, decision read per cycle; trims P at 0 or 63):

| corner | code 0 | code 63 |
|---|---|---|
| tt | -60..-65 mV | +65..+80 mV |
| ff | -65..-80 mV | +75..+90 mV |
| ss | -60..-65 mV | +65..+70 mV |
| ss_cold | -55..-60 mV | +65..+70 mV |

Function (16 bits, +-40 mV, tt and ss): dmux and d carry the bits sent, d one half period
after dmux. Supply power of one specpair at tt from vdd: 0.293 mW (244 uA, clocks from ideal
sources, so clock input power is not in it); two pairs 0.59 mW against the 1.4 mW budget.

Tap at ss, trims 32 (`SIGNOFF_CORNER=ss python3 benches/slicer_tap.py`, 966 CPU s, CTLE
operating point 0.834 V / 477 ohm): tap_max_mv = 155.5, tap_step_max_mv = 18.3,
tap_step_min_mv = 0.72, tap_zero_abs_mv = 0.17, tap_offset_max_mv = 7.0.
h1(0..15) = -0.16 11.26 24.61 39.95 46.51 59.18 77.50 86.12 96.17 102.42 119.07 120.53 136.68
137.39 152.55 155.49 mV. The reach passes the 150 mV row (not the 160 mV target); the step rows
fail (max 18.3 > 12, min 0.72 < 1), see open issue 2. An earlier run with device 1 at
0.15u/0.25u (the same bisection, tap.py dev deck) gave 166.9 mV at code 15 and a first step of 20 mV.

## Open issues (first cut)

1. T_loop at ss is 373 ps at 20 mV (budget 330). The kit's FO4 inverter is 90 ps at ss; the
   StrongARM takes ~250-300 ps at 20 mV. The retime on the delayed clkb keeps d correct at ss,
   but the DFE loop margin at ss is ~100 ps, not 170.
2. Threshold repeatability: near the threshold the decision flips back and forth over a 5..15 mV
   span when the input steps by 5 mV a cycle (trim scans above), and the bisection results scatter
   by a few mV: the tap step figures (10.7..11.5 mV targets) cannot be resolved yet. The cause is
   not found (candidates: a slow node that remembers the previous decision; metastable decisions
   not resolved before reset at ss).
3. Tap weights: device 1 is 0.15u/0.50u, devices 2..15 0.15u/0.25u; no per-device correction of
   the threshold law yet (it needs open issue 2 solved first).
4. Trim code 0 at ss_cold reaches -55..-60 mV, at the edge of the 60 mV contract.
5. The bisection benches cost ~1 s of CPU per clock cycle (141 devices a StrongARM, PSP): the tap
   table (334 cycles) takes ~14 minutes at ss, the timing transient ~100 s; both over the DR-10
   budget.

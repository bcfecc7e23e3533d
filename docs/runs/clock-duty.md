# Bench clocks through a source: duty error and cki/ckbi skew (LB-3)

The design review's LB-3 found the lane bench's clocks ideal: PULSE sources straight on cki / ckbi,
0 ohm, exact 50 % duty, no skew, 30 ps edges. From commit 1e69f24 the lane deck (benches/lane.py,
lane_deck and clock_source_lines) drives cki and ckbi through the bench's clock fixture
(benches/fixtures/clocksrc.spice, a bench fixture, not IP), one copy a phase:

    ideal PULSE (30 ps edges) -> 1 kohm -> inverter 1u/2u -> inverter 4u/8u -> 250 um wire
    (pi: 25 fF, 75 ohm, 25 fF) -> cki (ckbi)

on a bench supply of its own (vclk; not in the lane's energy). The ideal sources sit only at the
fixture's inputs (ckis, ckbis). Duty (cki's high fraction; ckbi is its complement) and ckbi's skew
are the fixture's parameters, nominal 50 % and 0 ps: duty moves ckis's fall and ckbis's rise (the
odd half's sampling edge), the skew both of ckbis's edges (tests/test_clocks.py holds the deck to
this). The characterisation's clock-only pre-run of the lane deck reads the clock delays from the
fixture's sources (ckis / ckbis rise to ck / ckb rise at the pairs' pins), so the placement, the
DR-5 check (`make dr5`) and the phase scan see the same clocks as the lane. The lane prints each
clock's duty, the slowest 20-80 edge and the odd half's edge offset (ckbi's / ckb's rise from half
a period after cki's / ck's) at the clkbuf's input and output.

All runs below: on commit 1e69f24, at tt, one thread, on the pair drawn by hand (third drawing;
build/extracted/specpair_sim.spice made by `make extract` from that commit's layout scripts,
md5 5eb10094..., Magic's extraction md5 f6713fcb..., the same as the clean-clone CI runs'), the
other blocks from circuits/; the model binary from `make build` (12:02..12:05 UTC). The machine
was shared with other helpers' runs (load average 5..9 on 8 cores), which bears on the CPU seconds.

## The fixture alone

`python3 benches/dev/clocksrc_edges.py` (development script: the fixture and the clkbuf alone,
110 fF on ck and ckb, 1 ps step), 2026-12-21 13:15 UTC, exit 0, on commit 1e69f24 with the script
not yet committed:

| corner | cki 20-80 rise / fall (ps) | ck 20-80 rise (ps) | source to cki / to ck (ps) | cki duty (%) |
|---|---|---|---|---|
| tt | 53.2 / 50.0 | 32.6 | 107.5 / 214.0 | 50.40 |
| ss | 72.1 / 69.1 | 44.4 | 144.3 / 292.3 | 50.37 |
| ff | 40.1 / 38.4 | 24.3 | 84.1 / 162.6 | 50.14 |
| ss_cold | 65.8 / 63.1 | 40.4 | 139.0 / 282.1 | 50.50 |

At tt the edges at cki sit in the middle of the 40..60 ps aimed at (an on-chip distribution's);
they slow with the corner as a distribution of the same devices would (72 ps at ss), while the
clkbuf's output stays under its 60 ps limit (44.4 ps at ss). The lane reads the edges at its own
step (at most 20 ps), which makes them read about 6..9 ps slower than here (below).

## Check: the nominal lane with the fixture

`signoff sim signoff/lane.toml lane --corner tt`, 2026-12-21 12:05:04..12:21:05 UTC, exit 0. Rows
met at tt: 0 errors in 156 bits compared, eye 236.834 mV, 0.936 UI, 2.23609 pJ/bit, model match
7.53 %. Trained as in the clean-clone CI run of commit db11fa2 (trims 32 / 32 / 32 / 32, tap 6,
eye centre 6,582 ps after launch, aperture 48.7 ps). The clock delay from the fixture's source to
the pins reads 217.0 / 216.0 ps (ck / ckb; the clkbuf alone from an ideal PULSE gave 82.5 /
81.6 ps in a clock-only run of the lane deck before the fixture), bench clock delay 301.8 ps.

| figure | with the fixture | CI run of db11fa2 (ideal clocks) | goal |
|---|---|---|---|
| bit errors / compared | 0 / 156 | 0 / 156 | 0 |
| phase error even / odd (UI) | 0.028 / 0.034 | 0.030 / 0.038 | <= 0.05 |
| eye height (mV), width (UI) | 236.834, 0.936 | 236.8, 0.932 | |
| DFE loop seen (ps) | 237.1 | 237 | |
| retime slack setup / hold (ps) | 656.9 / 224.6 | 657 / 225 | >= 30 |
| clkbuf power (mW), energy (pJ/bit) | 0.926, 2.236 | 0.92, 2.23 | |
| clkbuf input: duty cki / ckbi (%), slowest 20-80 edge (ps), odd edge (ps) | 50.33 / 50.33, 59.0, -0.003 | (ideal: 50, 18, 0) | |
| clkbuf output: duty ck / ckb (%), slowest 20-80 edge (ps), odd edge (ps) | 50.34 / 50.35, 41.2, -0.85 | not printed | 50 +- 3, <= 60 |
| CPU s: characterisation / model / transistor lane | 392 / 7 / 555 | 352 / 8 / 407 | 200 / - / 600 |

## The lane's CPU with and without the fixture

The check's transistor lane took 555 CPU s against 407 s in the CI run of commit db11fa2. To tell
the fixture from the machine's load, the lane bench ran twice in turn on the same codes, bench
development mode (`python3 benches/lane.py --corner tt --dev-codes 32,32,32,32,6,6582,48.7286`: the
characterisation without the slicer, no model; exit 3 by design, the codes being given), in run
folders under /tmp: first benches/ of commit 22f34c8 (ideal clocks), 13:13:35..13:25:04 UTC, then
those of commit f15be0c (the fixture), 13:25:04..13:36:15 UTC, under the same load (load average
8.4..8.9). Transistor lane CPU: 616.1 s with ideal clocks, 610.6 s with the fixture; 0 errors in
each; eye 236.796 / 236.834 mV, phase error 0.030 / 0.038 against 0.028 / 0.034 UI (even / odd).
The fixture costs no CPU that shows; the 407..703 s spread of this page's runs is the machine's
load. The clock-only pre-run alone took 26.0 CPU s with ideal clocks and 28.3 s with the fixture
(`characterise.clock_only` at tt from a short script in /tmp, 13:12:34..13:13:29 UTC, the benches of
commits 22f34c8 and 1e69f24).

## make clock-duty

`make clock-duty` (`python3 benches/clock_duty.py --corner tt --jobs 1`), 2026-12-21
12:21:47..13:11:36 UTC (2,988 s wall, 2,936 CPU s), exit 0: cases_with_errors 0, cases_failed 0.
Trained once on nominal clocks (the same codes and placement as the check above: trims 32, tap 6,
bench clock delay 301.8 ps); the duty and skew then applied at the fixture's sources, unknown to
the placement.

| case | bit errors / compared | phase error even / odd (UI) | eye (mV, UI) | clkbuf input: duty cki / ckbi (%), odd edge (ps) | clkbuf output: duty ck / ckb (%), odd edge (ps), edge (ps) | retime slack setup / hold (ps) | lane CPU s |
|---|---|---|---|---|---|---|---|
| nominal | 0 / 156 | 0.028 / 0.034 | 236.8, 0.936 | 50.33 / 50.33, -0.0 | 50.34 / 50.35, -0.85, 41.2 | 656.9 / 224.6 | 602 |
| duty47 (cki 47 %) | 0 / 156 | 0.028 / **0.094** | 215.6, 0.880 | 47.33 / 53.33, -30.0 | 47.37 / 53.34, -30.8, 41.3 | 653.8 / 227.2 | 547 |
| duty53 (cki 53 %) | 0 / 156 | 0.030 / 0.026 | 243.8, 0.892 | 53.33 / 47.33, +30.0 | 53.33 / 47.34, +29.2, 41.0 | 659.9 / 225.1 | 619 |
| skew10 (ckbi 10 ps late) | 0 / 156 | 0.024 / 0.018 | 243.6, 0.940 | 50.31 / 50.33, +10.3 | 50.36 / 50.33, +5.5, 43.4 | 657.9 / 224.0 | 703 |

**Holds.** The architecture's row for the bench clocks (0 errors at tt with 47 / 53 % duty and
with 10 ps of cki/ckbi skew): 0 errors in 156 in each case (a run with no error bounds the error
rate only to about 1 in 156). The nominal run repeats the check above to the digit.

**What the clocks do.** The clkbuf passes the duty error whole: a 3 % duty error at its input
moves the odd half's edge 30 ps (0.06 UI) at the pins, and its duty at the output is within
0.04 % of the input's. Its cross-couplers halve a skew between cki and ckbi (10.3 ps at the input,
5.5 ps at the output).

**Phase error.** The odd half's phase error at 47 % duty is 0.094 UI, past the 0.05 UI goal that
the architecture sets for the placed phase: the nominal odd half already sits 0.034 UI early (the
bench prints magnitudes; the side follows from the two duty cases), and the 30 ps the duty error
takes off its edge adds 0.06 UI; at 53 % the same 0.06 UI moves it to
0.026 UI on the other side. The eye at the odd half's instants falls from 236.8 to 215.6 mV and
stays far above the row's 80 mV. No goal is set for the phase error under a duty error, and the
placement here does not see the duty error (by design of this check); a placement that sees it
(the clock-only pre-run at the same duty) would split the 30 ps between the halves. Not run.

**Not run.** The lane with the fixture at ss and ff (the lead's CI run will), `make dr5` and the
phase scan with the fixture (their code path is the lane's with the bench clock delay moved, as
before), the duty cases at ss.

# Review table

Each fault found in the design review of the plan (DR-1..DR-12), with the test or run that shows
its fix in this project, or the later work that will. "Pending" rows are also on the pending list
(signoff/pending) where they are rows or faults of the specification.

| DR | fault | test or run that shows the fix | state |
|---|---|---|---|
| DR-1 | deserialiser load order swaps every bit pair | `make dr1` (benches/dr1_deser.py): clock buffer, divider and both deserialisers with a split PRBS7, bits read on ck250's falling edge and reassembled in the contract's order, at tt (in `make test`), ss, ff, ss_cold; the lane bench's bit_errors at every corner | held: 0 errors in 264 at all four corners; the lane's bit order is right at tt and ff (0 errors); a copy of the deck with the two load clocks swapped gave 65 errors in 264 (a one-off script on a copy, kept out of the repository and out of CI) |
| DR-2 | offset calibration never tries code 0 | logic cases at +-60 mV on each slicer (fail with the slicer named) and +-48 mV (succeed) | later work: the logic is not built yet |
| DR-3 | split window accepted, no verify; model fault moves no row | logic case with the model's tap MSB dead ends in "window split"; circuit fault 2 (dead trim MSB) fails training_done | later work: logic and model not built yet |
| DR-4 | PRBS7 checker passes a stuck stream | logic cases with de/do forced to 0 and 1 end in a training failure; the 3..11-ones rule is checked over the whole PRBS7 sequence in tests/test_benches.py | rule checked; logic cases later |
| DR-5 | sampling phase rests on numbers nothing measures | the lane bench: clock-only pre-run at the pair pins, aperture from the slicer characterisation at the corner, each half's phase error printed; `make dr5` adds 50 ps to the bench clocks | held: phase errors 0.018..0.030 UI at tt, ss, ff (goal 0.05); with 50 ps added, 0.076 / 0.072 UI (run record "DR-5 check") |
| DR-6 | near-zero figures fail the unit check; tap_zero zero by construction | near-zero figures printed as magnitudes and listed in their bench's as_printed (signoff/lane.toml); h1(c) = (V_P(c) - V_M(c))/2 with both trims at 32 in the slicer tap bench | held for the benches built: in the CI run zero_residual_mv (0.0005..0.0008) and tap_zero_abs_mv (0.165) passed as printed, no unit failure at any corner; the planted slip on tap_zero comes with the circuit fault (pending) |
| DR-7 | slicer tables at a common mode the lane never presents | the lane prints the sp/sn common mode at the sampling instants and its distance from the front end's operating point (sp_cm_dev_mv, goal <= 20 mV); slicer benches drive the pair at the CTLE's operating point through its output resistance | open: the common mode at the instants sags 44..63 mV (the slicers' kickback through the CTLE's ~430 ohm), so the slicer benches, which model the source resistance but not the lane's other pair, see a different CM; next: characterise with both pairs' kickback or buffer sp/sn |
| DR-8 | DFE loop budget leaves no room for the retime | the lane prints the worst time dmux settles before and holds after each pair's retime clock at its flop; the slicer characterisation prints clk-to-dmux at 10, 20 and 40 mV | open: loop 347..399 ps at ss (budget 330), settle before the retime 44 ps at ss; 3 odd-half errors at ss (design note "Lane at ss: odd-half bit errors") |
| DR-9 | tap target on both tap rows; threshold law and trim bend it | slicer_tap at ss; the sweep with +-40 mV of pair offset trimmed out | open: reach 155.5 mV at ss (design 160), steps 0.72..18.3 mV (rows tap_step and tap_monotonic pending); the sweep is later work |
| DR-10 | characterisation repeated nine times overruns CI | `make timing` times each bench at one corner and fails past 15 minutes for a lane corner | open: `make timing CORNER=tt` fails as it should: a lane corner takes 1,220 s against 15 minutes (run record "Bench times at one corner"); the whole CI run took 20.6 minutes on 8 cores |
| DR-11 | CTLE peaking as a floor cancels h1 | the lane prints h1 at sp/sn (h1_mv) at every corner, goal 40..110 mV; logic cases with h1 = 0 and h1 < 0 are later work | held for the circuit: h1 56.1..63.1 mV at tt, ss, ff and 61.0 at ss_cold (tap codes 5..6); logic cases later |
| DR-12 | trim range budgeted without the CTLE's offset | ctle_offset (12 seeds) and a trim of >= +-60 mV; a logic case with slicer +40 mV plus CTLE +3 sigma is later work | ctle_offset as built; logic case later |

## Second review of the plan (cases found by reading; simulated here where a part exists)

| case | what it says | shortest simulation run | state |
|---|---|---|---|
| 1 | slow transistors at 1.14 V and -20 C are never run, where slicer overdrive is least: trim and tap shifts shrink with overdrive | the project's own corner ss_cold (ss models, 1.14 V, -20 C) in benches/common.py; `make cold` runs the lane there, and the slicer characterisation (trim and tap tables, resolve time) takes the same corner; the CTLE's output common mode is held to 0.80..0.90 V there too (0.849 V) | still open (pending list): lane 2 errors in 196, trim at code 0 -55..-60 mV; run record "Slow parts at 1.14 V and -20 C" |

# Review table

Each fault found in the design review of the plan (DR-1..DR-12), with the test or run that shows
its fix in this project, or the later work that will. "Pending" rows are also on the pending list
(signoff/pending) where they are rows or faults of the specification.

| DR | fault | test or run that shows the fix | state |
|---|---|---|---|
| DR-1 | deserialiser load order swaps every bit pair | `make dr1` (benches/dr1_deser.py): divider and both deserialisers with a split PRBS7, bits reassembled in the contract's order, at tt (in `make test`), ss and ff; the lane bench's bit_errors at every corner | see the results table in the README |
| DR-2 | offset calibration never tries code 0 | logic cases at +-60 mV on each slicer (fail with the slicer named) and +-48 mV (succeed) | later work: the logic is not built yet |
| DR-3 | split window accepted, no verify; model fault moves no row | logic case with the model's tap MSB dead ends in "window split"; circuit fault 2 (dead trim MSB) fails training_done | later work: logic and model not built yet |
| DR-4 | PRBS7 checker passes a stuck stream | logic cases with de/do forced to 0 and 1 end in a training failure; the 3..11-ones rule is checked over the whole PRBS7 sequence in tests/test_benches.py | rule checked; logic cases later |
| DR-5 | sampling phase rests on numbers nothing measures | the lane bench: clock-only pre-run at the pair pins, aperture from the slicer characterisation at the corner, each half's phase error printed; `make dr5` adds 50 ps to the bench clocks and shows the phase error move past its goal | see the README |
| DR-6 | near-zero figures fail the unit check; tap_zero zero by construction | near-zero figures printed as magnitudes and listed in their bench's as_printed (signoff/lane.toml); h1(c) = (V_P(c) - V_M(c))/2 with both trims at 32 in the slicer tap bench | in place for the benches built; the planted slip on tap_zero is later work |
| DR-7 | slicer tables at a common mode the lane never presents | the lane prints the sp/sn common mode at the sampling instants and its distance from the front end's operating point (sp_cm_dev_mv, goal <= 20 mV); slicer benches drive the pair at the CTLE's output CM | see the README |
| DR-8 | DFE loop budget leaves no room for the retime | the lane prints the retime flop's worst setup and hold windows (retime_setup_window_ps, retime_hold_window_ps, goal >= 30 ps past the flop's own setup and hold); the slicer characterisation prints resolve times at 10, 20 and 40 mV | see the README |
| DR-9 | tap target on both tap rows; threshold law and trim bend it | slicer_tap at ss; the sweep with +-40 mV of pair offset trimmed out | first cut in this issue; sweep later |
| DR-10 | characterisation repeated nine times overruns CI | `make timing` times each bench at one corner and fails past 15 minutes for a lane corner | see the README |
| DR-11 | CTLE peaking as a floor cancels h1 | the lane prints h1 at sp/sn (h1_mv) at every corner, goal 40..110 mV; logic cases with h1 = 0 and h1 < 0 are later work | see the README |
| DR-12 | trim range budgeted without the CTLE's offset | ctle_offset (12 seeds) and a trim of >= +-60 mV; a logic case with slicer +40 mV plus CTLE +3 sigma is later work | ctle_offset as built; logic case later |

## Second review of the plan (cases found by reading; simulated here where a part exists)

| case | what it says | shortest simulation run | state |
|---|---|---|---|
| 1 | slow transistors at 1.14 V and -20 C are never run, where slicer overdrive is least: trim and tap shifts shrink with overdrive | the project's own corner ss_cold (ss models, 1.14 V, -20 C) in benches/common.py; `make cold` runs the lane there, and the slicer characterisation (trim and tap tables, resolve time) takes the same corner; the CTLE's output common mode is held to 0.80..0.90 V there too (0.849 V) | see the results in docs/runs/cold.md |

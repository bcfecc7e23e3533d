# Logic: the sequencer's time-outs over the design target

**Seen.** The time-outs out of reset (TO_CALP, TO_CALM, TO_TRAIN, TO_VERIFY: 400, 400, 1,400,
200 word clocks) added to 2,400: a lane that fails late in every state would stop 2,400 word
clocks after reset at most, against the architecture's design target of 2,000 for training (the
specification's 20,000 held). The training time-out had risen from 700 to 1,400 with the margined
score; the others were set at about twice a phase, not from a measured phase.

**Cause.** Each time-out was sized on its own, with a round factor over its phase, instead of
sharing the 2,000 by what each phase takes. How long each takes, in word clocks (a phase of n word
clocks fires its time-out only when n exceeds it):

| phase | counted from the state machine | model, tt / ss / ff | logic bench, longest over its 49 cases |
|---|---|---|---|
| cal P | 2 x 87 = 174 (6 trials of 14 words a slicer), 202 with the extra trial at code 0 for both | 174 / 174 / 174 | 174 |
| cal M | the same | 174 / 174 / 174 | 188 |
| train | about 1,260 at most (every narrowing step, code dropped and margin trial; the logic's datasheet); 1,111 the longest over a grid of lanes (below) | 971 / 943 / 971 | 957 |
| verify | 6 + 64 words and 2 of hand-over: 72 | 72 / 72 / 72 | 72 |

From reset release to run 1,395 / 1,367 / 1,395 word clocks at tt / ss / ff (3 idle, then the
four phases).

**Fix.** The time-outs share 2,000 by the phases: TO_CALP 240, TO_CALM 240, TO_TRAIN 1,400,
TO_VERIFY 100, 1,980 together. Over the longest phase seen anywhere (model at three corners and
the logic bench) that is 37 % (cal P, 174), 27 % (cal M, 188), 44 % (train, 971 at tt and ff) and
38 % (verify, 72); over the counted worst cases 19 % (cal, 202), 11 % (train, about 1,260) and
38 % (verify). No search was shortened: the architecture's trial (>= 128 bits after a settle of
6 words) and the sweep of 16 codes were left as they are, since the phases fit. The registers
still take any 16-bit value.

**Runs.**
- Phases on the model: `signoff sim signoff/lane.toml model --corner C -j 1 --out
  build/work/h6/model_C` at tt and ss (2026-12-21 03:57..04:04 UTC, with the 2:1 stage of the
  design note "Flow: the word's load mux on the slowest input path" and the former time-outs)
  and at ff (04:05..04:13 UTC, with the time-outs above: training_done 1, 1,395 word clocks);
  then build/verilator/lane_tb/lane_tb with the time-outs above on each run's model.params with
  +trace, the state of each word clock counted (04:09..04:14 UTC): training_done 1 at every
  corner, the same word clocks, 0 errors in 4,096 bits of run.
- Phases in the logic bench: the bench now counts each phase that ends in the next state or in
  a failure of its own and prints the longest and the time-outs out of reset (`phase_*_wc`,
  `timeout_*_wc`, `timeout_sum_wc`, `timeout_margin_pct`, judged by no row). `python3
  benches/logic.py`, 04:09 UTC: 49 cases, 0 failures, 1 listed miss (the same as before);
  phases 174 / 188 / 957 / 72, time-outs 240 / 240 / 1,400 / 100, sum 1,980, least margin 27 %
  (a first count gave cal P 179: it ran on through the START that case restart_after_fail writes
  within cal P, which restarts the state and its count; the bench now counts as the time-out
  does, from that START; 04:57 UTC);
  `signoff sim signoff/lane.toml logic`, 04:49 UTC and again at 04:58 UTC, rows logic_bench,
  logic_cases and logic_reset met. The logic fault (tests/cases/faults/logic_search_inverted.patch)
  still applies (`git apply --check`) and, applied to a copy under build/work/h6/fault and rebuilt
  there, fails the bench: 49 cases, 29 failures (04:30..04:33 UTC).
- The model with the final RTL: `signoff sim signoff/lane.toml model --corner tt -j 1 --out
  build/work/h6/model_tt_final`, 04:32..04:39 UTC: training_done 1, 1,395 word clocks.
- The training over a grid of lanes: tb/train_span_tb.sv (rx_tap_train alone, a code passing at
  margin k when |code - h1| + k LSB <= eye/2, in tap codes, with up to 0.3 codes more lost on the
  -k side; reach 4..31, LSB 0.15..0.22 codes, h1 0..15 codes, half-eye 0.5..20 codes; 73,440
  lanes), 04:14..04:15 UTC: the longest training to its end is 1,110 word clocks after its start
  (1,111 in the sequencer's train state), at reach 31 with a half-eye of 8.5 codes about code 7.5
  (narrowing to k 31, the margin search to 31).

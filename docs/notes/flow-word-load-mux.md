# Flow: the word's load mux on the slowest input path

**Seen.** The flow's setup slack was +0.038 ns at the slow corner, on dodd to the 2:1 stage's word
register (`python3 benches/flow.py` at commit d818880, NUM_CORES=2, 2026-12-21 03:37..03:44 UTC,
380 s wall: setup +0.0381 ns, hold +0.1188 ns, 0 route violations, 3,963 cells). The path, from
flow/sta_corner.tcl's log at slow: dodd[2] 1.828 ns after ck250 rises (its input delay), the port
0.017 ns, its buffer 0.110 ns, a mux2 0.173 ns, into word_c[13], whose setup is 0.187 ns against
ck250's falling edge at 2.0 ns plus 0.353 ns of ck250's tree; dodd[1] to word_c[11] the same.

**Cause.** rx_deser2 took every w8 on ck250's fall and loaded the word register, on the same edge,
every other period (`if (half) word_c <= {w8, w8_q}`): the load enable is a mux before each of the
16 word flops, and the newest half came through it straight from the ports. The deserialisers'
odd half arrives 1.828 ns after ck250 rises at the latest, so only the port, its buffer and one
flop's setup fit before the fall; the mux took 0.17 ns of it.

**Fix.** Each half goes from its port into a flop with no gate between (w8 on ck250's fall), and
the one before it is kept (w8_q); the word is paired where it is taken, by the word clock's
register (rx_core's word <= {w8, w8_q}), not by a load enable in the 2:1 stage. The word clock
rises 2 ns after the fall that took the later half, as before, so the word holds the same bits at
the same edge: no latency is added (forming the word from registered halves in the 2:1 stage
would have cost a ck250 period). The crossing from the halves to the word register was already
timed at 2 ns either side (the timer sees the halves' flops on every fall); it now changes every
fall instead of every other one. The 16 word_c flops, their muxes and the half flop are gone; 8
flops are added.

**Runs.**
- `python3 benches/logic.py`, 03:44 UTC (before) and after the change: the same 49 case lines
  word for word (0 failures, 1 listed miss), 8.2 s; the reset test 0 unknown outputs.
- `make logic-synth`: 2,846 cells (2,882 before).
- The flow (`python3 benches/flow.py`, NUM_CORES=2, 03:47..03:56 UTC, 568 s wall, 926 CPU s, two
  model benches starting beside it at its end): 0 route violations; setup +0.1197 ns (slow; fast
  +0.1912), hold +0.1142 ns (fast; slow +0.2754); 3,859 cells, 57,408 um^2. The dodd paths now
  end at w8 with +0.192..+0.196 ns; the worst setup path is the register read, reg_addr[1] to
  reg_rdata[1] (+0.120 ns at slow: the port's 2 ns for the read, the logic's datasheet), so that
  is the block's setup slack now. The halves to the word register, timed at each corner alone
  on that run's routed design (openroad, report_checks from u_deser2.w8* to word*): setup
  +2.649 / hold +0.984 ns at slow, +2.290 / +1.561 ns at fast.
- With the cell settings of the design note "Flow: where rx_core's cells go" (no port buffers
  among them) the input path is the port straight into w8: +0.289 ns at slow and +0.235 ns at
  fast, where the deserialisers' worst arrival meets the fast corner's shorter tree (flow run,
  04:19..04:26 UTC); the flow bench as signoff runs it is named in the datasheet's flow table.
- The lane's training on the model with this 2:1 stage: `signoff sim signoff/lane.toml model
  --corner tt -j 1 --out build/work/h6/model_tt`, 03:57..04:04 UTC: training_done 1, 1,395 word
  clocks from reset to run (as before: the word holds the same bits), tap 5, margin 30 LSB; at ss
  1,367 and ff 1,395 (design note "Logic: the sequencer's time-outs over the design target").

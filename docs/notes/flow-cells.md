# Flow: where rx_core's cells go

**Seen.** rx_core came out of the flow with 3,963 cells (fillers aside) against the architecture's
design target of 3,000; 3,778 after the flow's synthesis, while `make logic-synth` (Yosys with the
kit's cells) counts 2,882 (`python3 benches/flow.py` at commit d818880, 2026-12-21 03:37..03:44
UTC, the run of the design note "Flow: the word's load mux on the slowest input path").

**Cause.** The flow names what it inserts, so the routed design's instances (6_final.def) count
by origin:

| origin | cells |
|---|---|
| synthesis's gates and flip-flops (403), after the flow removed synthesis's 452 buffers; with the 18 clock inverters the flow clones for the flops on ck250's fall | 3,353 |
| the repair of fanout, slew and load after placement (`place*`); 59 of them (counted in the next run below, build/work/h6/bufsrc.tcl) the word-clock domain's reset, 375 flops against the Liberty's fanout limit of 8 | 335 |
| the clock trees: ck250 5 buffers, the word clock 96 (70 clusters of up to 8 within 50 um) | 101 |
| the tree builder's dummy loads (`clkload*`), which only balance its branches | 53 |
| the ports' buffers (31 inputs, 51 outputs) | 82 |
| the timing repair (`rebuffer*`) and the word clock's root buffer | 39 |

No hold buffer, 2 tie cells; the kit has no tap cells. The flow's synthesis is the larger part of
the gap to Yosys's own count: it maps with ABC's speed script (&if -g and &synch2 rounds, then
buffering and sizing) and a Kogge-Stone carry tree for every adder and comparator, where `make
logic-synth` uses Yosys's default ABC script: about 3,260 cells of logic and flops once the
buffers are removed, against 2,845.

**Attempts** (a "flow run" is `python3 benches/flow.py`, flow/run.sh and both corners' timing;
the machine shared with other workers' runs):

| attempt | run (UTC) | cells | setup ns | hold ns | route violations | kept |
|---|---|---|---|---|---|---|
| as committed | flow run, 03:37..03:44, 2 threads | 3,963 | +0.038 | +0.119 | 0 | - |
| the 2:1 stage without its load mux (design note "Flow: the word's load mux on the slowest input path") | flow run, 03:47..03:56, 2 threads | 3,859 | +0.120 | +0.114 | 0 | yes |
| ABC's area script (ABC_AREA) and no dummy loads | flow run, 04:09..04:18, 1 thread | 3,792 | -0.178 | +0.117 | 0 | no: setup missed |
| a ripple carry chain for $lcu in place of the Kogge-Stone map | the flow's synthesis alone, 04:28 | 3,960 after synthesis (493 buffers), against 3,711 (447) | - | - | - | no |
| ABC's clock period 2,000 or 8,000 ps (ABC_CLOCK_PERIOD_IN_PS) | the flow's synthesis alone, 04:29 | 3,711 either way | - | - | - | no effect |
| no port buffers (DONT_BUFFER_PORTS), no dummy loads, word-clock clusters within 100 um | flow run, 04:19..04:26, 2 threads | 3,719 | +0.235 | +0.118 | 0 | yes |
| with those, a netlist of Yosys's own default mapping handed to the flow (SYNTH_NETLIST_FILES; read_slang, synth -flatten, dfflibmap and abc with the typical Liberty and the platform's dont-use cells, then the flow's own setundef, splitnets, hilomap and insbuf steps) | the flow from build/work/h6/ownsyn/rx_core.v, 04:53..04:55, 2 threads | 2,896 in, 3,219 after the tree and its repair | -0.442 after the repair (reg_addr to reg_rdata) | 16 endpoints not repaired | global routing ended congested (GRT-0116) | no |

- The area script cut synthesis's buffers (235 against 447) but mapped with 456 inverters against
  151, so after the buffers are removed its logic is larger (3,346 against 3,258 with synthesis's
  names) and slower: the register read, reg_addr[1] to reg_rdata[0], missed by 0.178 ns at slow.
- The ripple chains came out larger: ABC's speed script rebuilds a long chain for delay.
- Yosys's own mapping (the one `make logic-synth` counts) is smaller but slower on the register
  read, which the repair could not bring back (setup -0.442 ns after the tree; the hold repair
  left 16 endpoints); its smaller area gave a smaller core at the same 40 % (108,761 um^2 against
  127,062 um^2 in the kept run), where the global router ended congested. Not carried further.
- The kept settings (flow/config.mk): no port buffers (-82; the constraints give each input its
  driver and each output its load, and the repair still buffers a port's net where its fanout,
  slew or load needs it: 58 port nets carry one of its buffers in that run), no dummy loads (-53),
  the word clock's leaves clustered within 100 um (62 buffers to 49 clusters, against 96 to 70).
  With no port buffer on the inputs the slowest input path is the port straight into its flop:
  dodd[2] to w8[5], +0.235 ns at fast (the deserialisers' worst arrival, 1.828 ns, applied at
  both corners, against the fast corner's shorter tree) and +0.289 ns at slow; the register read
  +0.260 ns at slow.

The flow bench with those settings, as signoff runs it: see the datasheet's flow table and the
run named there.

**What is left.** 3,719 cells against 3,000: synthesis's logic and flops (about 3,280 against
Yosys's 2,845), the fanout repair (325; the reset alone 59), the clock trees (67 buffers and 18
clock inverters) and the timing repair (44). Below 3,000 would take a synthesis the flow does not
make by its own scripts and a register read that meets its 2 ns with an area-minded mapping (a
netlist of our own handed to the flow missed it by 0.44 ns, above), or fewer registers and
compares in the RTL; neither was made.

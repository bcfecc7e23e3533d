# Flow: the word clock got no tree, and its corners mixed

**Seen.** The first run of the kit's OpenROAD flow on rx_core (flow/run.sh, with the word clock
generated on the output pin of rx_deser2's divider register) built a tree for ck250 only: the
tree builder found the word clock's net and skipped it ("Net ... already has clock buffer
output108. Skipping...", CTS-0105), because the flow had put the word_clk port's buffer on that
net. The word-clock registers were then reached through the data repair's buffers: 2.5 to
7.8 ns of clock latency, 358 slew violations and -6.19 ns of worst setup slack after routing. A
buffer of our own after the divider (flow/post_floorplan.tcl, sg13g2_buf_8), with the generated
clock moved to its output, was skipped the same way (CTS-0105 against that buffer).

**Cause.** The tree builder takes any net that a buffer drives or loads and that the flow itself
inserted (source type TIMING) for a tree already built. `signoff help closing` has the builder
crash on a generated clock on a divider's own output instead, and advises a gate after the
register.

**Fix.** flow/post_floorplan.tcl inserts the buffer wclk_root after the divider for every
word-clock register (the divider's output keeps its feedback inverter and the word_clk port),
renames it, and marks it as the netlist's own (setSourceType NETLIST); flow/rx_core.sdc generates
the word clock on wclk_root/X once it exists. The builder then makes a 96-buffer tree for the
word clock (375 registers, 4 to 5 levels): they see the word clock 1.44..1.73 ns after ck250's pin
at the slow corner and 0.62..0.75 ns at the fast one, the divider included (`signoff sim
signoff/lane.toml flow`, 2026-12-20 18:54..19:13 UTC).

**Also seen: the corners mix on the word clock.** The flow's session loads the slow and fast
Liberty at once. There the word clock's latency at one corner carries the other corner's divider
(clock-to-q 0.48 ns at slow against 0.18 at fast): in the run above, the flow's final report gave
-0.52 ns of setup slack at the slow corner and -0.25 ns of hold slack at the fast one on reg_addr
to reg_rdata, where each corner alone, on the same layout, gives +0.06 ns and +0.40 ns. The flow
bench therefore takes its slack figures from flow/sta_corner.tcl, one corner in each session,
with the constraints read afresh (as signoff times a block), and prints the flow's own figures
beside them, unjudged. The flow still repairs against the mixed view, so it adds some hold
buffers that one corner at a time does not need.

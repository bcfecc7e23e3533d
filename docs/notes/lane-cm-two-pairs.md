# Lane at ss: the sp/sn common mode 21.6 mV from the slicer tables' (goal 20)

**Seen.** The lane on trained codes at ss (docs/runs/lane-trained.md) put sp/sn at 0.806 V common
mode at the sampling instants. The slicer tables were taken at the front end's 0.834 V less the
6.1 mV that the slicer bench's one pair leaves at its instants (kick_cm): 0.827 V, 21.6 mV higher
(FC-5, DR-7: goal 20 mV). The model's eye read 6.3 % above the lane's (design target 5 %).

**Cause.** Both pairs hang on sp/sn in the lane and each draws its kick charge through the CTLE's
477 ohm output resistance; the two halves' kicks add at every instant (27.8 mV of sag from the
front end's CM), while the slicer bench and the model's kick term carry one pair (6.1 mV CM,
0.17 mV differential). A lower CM lowers the pair's overdrive, so thresholds and tap steps at the
lane's CM are not exactly the tables'.

**Fix (not made here).** Drive the slicer benches at the CM the lane shows at the instants: the
slicer bench with both pairs on its sp/sn (as benches/slicer_timing.py wires them), so that its
kick_cm is the two pairs' and the tables sit at the lane's CM; the model's kick term then follows.
The lane bench already prints sp_cm_vs_table_mv against the characterisation's own figures.

**Run.** `python3 benches/lane.py --corner ss`, 2026-12-20, 04:37..05:12 UTC.

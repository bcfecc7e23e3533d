# Characterisation: the third cut costs more CPU, not less

**Failure.** `benches/characterise.py --corner tt` on the schematic pair of commit b4d603c (cells in
$SIGNOFF_NETLIST, 2026-12-21 13:37..13:47 UTC, exit 0, no key missing) took 569 CPU s: the pair's
timing run 203 s, the slicer tables 262 s, the rest 104 s; the second cut took 352..377 s a corner
in the clean-clone CI run of commit db11fa2, and the budget is 200 s.

**Cause.** A clock cycle of one pair costs more: the reach run at ss took 96 cycles in 124 s
(1.3 s a cycle) where the second cut's took 0.85 s (design note "Slicer characterisation over its
CPU budget"). The pair has 308 device instances against 238, most of them the DACs' static units
and switches, each evaluated at every Newton iteration although they do not move; the rppd loads
and sense resistors are r3_cmc models with their own nodes.

**Fix.** Not made. Candidates, each to be measured: fewer instances in the DAC (the tap's switch
pairs are 30 of its 87), the common-mode loop's OTA and sense network (13 instances) held for
fewer iterations, or fewer cycles in the two runs that cost most.

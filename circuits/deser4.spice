* deser4: 1:4 deserialiser of one half of the DFE (the architecture, Blocks, deser4 row).
* Shift register s0 (newest) .. s3 (oldest) on rising ck. ck250 is retimed by a flop on rising
* ckl, the opposite clock phase; that flop's output ld is the load clock: its rising edge,
* once per ck250 period, copies the register into q3 (newest) .. q0 (oldest). ld rises a
* flop delay after ckl, i.e. mid-way between two shift edges, so the copy has about 450 ps
* of setup and hold arrival against the register (more than 400 ps of margin after the
* flop's own setup and hold, at every corner). q holds for the whole 4 ns.
* Even instance: ck = ck, ckl = ckb; odd instance: ck = ckb, ckl = ck (the contract's order:
* newest even bit 2k, newest odd bit 2k+1, de[0] do[0] .. de[3] do[3] oldest first).
* Needs circuits/dff.spice (dff). All flops are the unit static cell: nothing here drives
* more than a few flop pins, and the output pins see the logic's inputs and wire (<= 20 fF).

.subckt deser4 d ck ckl ck250 q3 q2 q1 q0 vdd vss
* shift register on rising ck
Xs0 d  ck s0 s0b vdd vss dff
Xs1 s0 ck s1 s1b vdd vss dff
Xs2 s1 ck s2 s2b vdd vss dff
Xs3 s2 ck s3 s3b vdd vss dff
* load timing: ck250 retimed on rising ckl gives ld (rises at the first ckl edge after ck250)
Xld ck250 ckl ld ldb vdd vss dff
* output register on rising ld: newest bit to q3, oldest to q0
Xq3 s0 ld q3 q3b vdd vss dff
Xq2 s1 ld q2 q2b vdd vss dff
Xq1 s2 ld q1 q1b vdd vss dff
Xq0 s3 ld q0 q0b vdd vss dff
.ends deser4

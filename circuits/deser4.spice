* deser4: 1:4 deserialiser of one half of the DFE (the architecture, Blocks, deser4 row).
* Shift register s0 (newest) .. s3 (oldest) on rising ck. The load clock ld is ldi retimed by a
* flop on rising ckl, the opposite phase to the shift: ld rises a flop delay after ckl, mid-way
* between two shift edges, and its rising edge, once per ck250 period, copies the register into
* q3 (newest) .. q0 (oldest). q holds for the whole 4 ns.
* Timing of the retimed decisions (the project's contracts page): the even pair's d changes at
* ck + tcq, the odd pair's at ckb + tcq, so
*   even instance: ck = ckb (shift), ckl = ck, ldi = ck250: ld_e rises on the first ck edge after
*     ck250 rises, a whole ck period after the edge that launched ck250 (no half-period path
*     from the divider at any corner);
*   odd instance: ck = ck (shift), ckl = ckb, ldi = the even instance's ld: ld_o rises on the
*     ckb edge 500 ps after ld_e (half a period less the flop's clock-to-q of setup arrival).
* The even register then holds bits 2k-6..2k and the odd one 2k-5..2k+1 when they load, the
* contract's order (DR-1: newest even bit 2k, newest odd bit 2k+1). Loading the odd half from
* ck250 itself (ldi = ck250 on ckb) would load it one ck period early, one bit pair older: the
* DR-1 failing case.
* Needs circuits/dff.spice (dff). All flops are the unit static cell: nothing here drives more
* than five flop pins and 10 fF of wire, and the output pins see the logic's inputs and wire
* (<= 20 fF).

.subckt deser4 d ck ckl ldi q3 q2 q1 q0 ld vdd vss
* shift register on rising ck
Xs0 d  ck s0 s0b vdd vss dff
Xs1 s0 ck s1 s1b vdd vss dff
Xs2 s1 ck s2 s2b vdd vss dff
Xs3 s2 ck s3 s3b vdd vss dff
* load clock: ldi retimed on rising ckl (the even ld also clocks the odd instance's load flop)
Xld ldi ckl ld ldb vdd vss dff
* output register on rising ld: newest bit to q3, oldest to q0
Xq3 s0 ld q3 q3b vdd vss dff
Xq2 s1 ld q2 q2b vdd vss dff
Xq1 s2 ld q1 q1b vdd vss dff
Xq0 s3 ld q0 q0b vdd vss dff
.ends deser4

* div4: divide the 1 GHz ck by 4 to ck250 (250 MHz, 50 % duty), reset to a known phase.
* A two-flop twisted ring (Johnson counter) of dffr: a <- not b, b <- a. Its four states
* 00 -> 10 -> 11 -> 01 are all legal, so it cannot lock up, and b has exactly 50 % duty.
* rstb low (CMOS level) clears both flops: ck250 low; after release the second rising ck
* edge sets ck250, and ck250 always changes on a rising ck edge.
* Needs circuits/dff.spice (dffr). Lengths Lmin 0.13u.

.subckt div4 ck rstb ck250 vdd vss
* the ring: flop a takes not-b (b's own qb output, no extra gate in the loop); b's q is
* ck250 itself: dffr's output inverter drives the ck250 net (both deser4 load flops, the
* logic's clock input, 30 fF of wire), with no buffer adding delay (a two-inverter buffer made
* ck -> ck250 about 310 ps at tt, eating the even deser4's half-period setup at ss)
Xa bb ck rstb a     ab vdd vss dffr
Xb a  ck rstb ck250 bb vdd vss dffr
.ends div4

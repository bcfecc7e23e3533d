* div4: divide the 1 GHz ck by 4 to ck250 (250 MHz, 50 % duty), reset to a known phase.
* A two-flop twisted ring (Johnson counter) of dffr: a <- not b, b <- a. Its four states
* 00 -> 10 -> 11 -> 01 are all legal, so it cannot lock up, and b has exactly 50 % duty.
* rstb low (CMOS level) clears both flops: ck250 low; after release the second rising ck
* edge sets ck250, and ck250 always changes on a rising ck edge.
* Needs circuits/dff.spice (dffr). Lengths Lmin 0.13u.

.subckt div4 ck rstb ck250 vdd vss
* the ring: flop a takes not-b (b's own qb output, no extra gate in the loop)
Xa bb ck rstb a  ab vdd vss dffr
Xb a  ck rstb b  bb vdd vss dffr
* output buffer: two inverters, 1 then 3.3 units (fan-out about 3), so that b's flop only
* sees a unit gate and ck250 drives both deser4 load flops, the logic's clock input and 30 fF
* of wire with edges well under 100 ps
XMo1n b1    b  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMo1p b1    b  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMo2n ck250 b1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMo2p ck250 b1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
.ends div4

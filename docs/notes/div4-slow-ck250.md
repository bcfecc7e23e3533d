# div4: ck250 too late for the even deserialiser's load

**Failure.** In the first DR-1 run at tt (benches/dr1_deser.py --corner tt) the bits were
right, but ck -> ck250 was 309 ps (rising) and 316 ps (falling). The even deser4 retimes
ck250 on the next ckb edge, half a ck period after the ck edge that launched it, so only
184 ps of setup arrival were left at tt; scaled to ss (about 1.4x slower) that is near zero,
and a late ck250 moves the even load a whole ck period: every word pair-swapped, the DR-1
failing case.

**Cause.** div4 used the plain dff (its slave opens two local inverter delays after ck rises,
about 160 ps clock-to-q) followed by a two-inverter buffer (0.3/0.6 then 1/2 um) into the
ck250 net's 40..45 fF, another 110..150 ps.

**Fix.** A divider flop of its own (dffr): ck itself is one latch phase and one local inverter
makes ckn, so the slave opens as ck rises; its output inverter (1.2/2.4 um) drives ck250 with
no buffer. ck -> ck250 (div4 alone, 45 fF, 50 ps clock edges): 151/178 ps rise/fall at tt,
208/247 ps at ss (the even retime's setup arrival at ss is then about 250 ps). The price, a
hold time of one inverter delay, is harmless in the ring, where every d is another flop's q.

**Since the retime change (FC-1).** ck250 now goes only to the even deser4's load flop on ck, a
whole ck period after the edge that launched it (setup arrival 749 ps at ss); the odd load
retimes the even load clock, not ck250 (the design note on the odd half's load order). The fast
divider flop stays: its delay still sets the even load flop's hold arrival (211 ps at ss, 110 ps
at ff, against the dff's 54 / 30 ps hold).

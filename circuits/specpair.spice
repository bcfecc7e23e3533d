* specpair: one half of the loop-unrolled DFE (the architecture, Blocks: specpair).
* Two StrongARM slicers sample sp/sn on the rising edge of clk: P with its threshold at +h1
* (tsgn tied high), M at -h1 (tsgn tied low); each has its own 6-bit offset trim and both share
* the 4-bit tap code. The latch takes the decision of the selected slicer: dmux = sel ? P : M,
* where sel is the other half's dmux (the previous bit): that is the DFE loop. fsel_en = 1 forces
* the select to fsel so that calibration sees one slicer. dmux is held until this half fires
* again; a flip-flop retimes it to d on the rising edge of clkb delayed inside by two inverters
* (56 ps at tt, 70 ps at ss; gates like the loop's, DR-8's replica-delayed clkb), so the flop takes
* dmux ~0.6 ns after the sampling edge, well after the loop's 0.37..0.40 ns at ss, and d is valid a
* full clk period.
* Polarity: inp above inn by more than the selected slicer's threshold gives dmux = 1.
* Needs strongarm, srlatch and mux2 (their own files).
.subckt specpair inp inn clk clkb sel fsel_en fsel trimp5 trimp4 trimp3 trimp2 trimp1 trimp0
+ trimm5 trimm4 trimm3 trimm2 trimm1 trimm0 tap3 tap2 tap1 tap0 d dmux vdd vss
* the two speculative slicers on the same inputs and clock
XSP inp inn clk trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 tap3 tap2 tap1 tap0 vdd sap san vdd vss strongarm
XSM inp inn clk trimm5 trimm4 trimm3 trimm2 trimm1 trimm0 tap3 tap2 tap1 tap0 vss sam smn vdd vss strongarm
* select: the other half's decision, or fsel when forced. It settles ~500 ps before this half's
* slicers resolve, so it is not in the loop's critical path.
XMS fsel sel fsel_en seli vdd vss mux2
XISL seli selib vdd vss specpair_inv
* the selecting latch: dmux = seli ? P : M, held for a clk period
XL san sap smn sam seli selib dmux dmuxb vdd vss srlatch
* retime clock: clkb through two inverters
XID1 clkb ckd1 vdd vss specpair_inv
XID2 ckd1 ckd vdd vss specpair_inv
XFF dmux ckd d vdd vss specpair_rtff
.ends specpair

* specpair_inv: minimum inverter (0.6u/0.3u)
.subckt specpair_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends specpair_inv

* specpair_rtff: static master-slave flip-flop, rising edge of ck, q = d. Transmission gates
* with local clock inverters; every storage node has a keeper, so q holds for any clock stop.
.subckt specpair_rtff dd ck q vdd vss
* local clock phases: ckn = not ck, ckp = ck (one small inverter load on ck)
XPC1 ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNC1 ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u
XPC2 ckp ckn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNC2 ckp ckn vss vss sg13_lv_nmos w=0.3u l=0.13u
* input inverter: keeps the transmission gate's charge sharing off dmux (the DFE loop node)
XPI n1 dd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI n1 dd vss vss sg13_lv_nmos w=0.3u l=0.13u
* master: transparent while ck is low; weak gated keeper (0.3u/0.15u) while ck is high
XN1 n1 ckn m vss sg13_lv_nmos w=0.3u l=0.13u
XP1 n1 ckp m vdd sg13_lv_pmos w=0.3u l=0.13u
XPM mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNM mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XPMF mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNMF mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u
XN2 mf ckp m vss sg13_lv_nmos w=0.15u l=0.13u
XP2 mf ckn m vdd sg13_lv_pmos w=0.15u l=0.13u
* slave: transparent while ck is high; keeper while ck is low
XN3 mb ckp s vss sg13_lv_nmos w=0.3u l=0.13u
XP3 mb ckn s vdd sg13_lv_pmos w=0.3u l=0.13u
XPS sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNS sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
XPSF sf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNSF sf sb vss vss sg13_lv_nmos w=0.15u l=0.13u
XN4 sf ckn s vss sg13_lv_nmos w=0.15u l=0.13u
XP4 sf ckp s vdd sg13_lv_pmos w=0.15u l=0.13u
* output inverter: drives d into ~10 fF of wire and the deserialiser's first flop
XPO q sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNO q sb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends specpair_rtff

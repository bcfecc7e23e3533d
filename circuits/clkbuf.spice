* clkbuf: the lane's 1 GHz clock buffer. cki/ckbi (complementary, rail to rail) -> ck/ckb.
* Two equal two-inverter chains (ck in phase with cki, ckb with ckbi), weak cross-coupled
* inverters at the middle nodes and at the outputs so that ck and ckb cross together
* (crossing skew) and the two rails keep their duty close to the input's 50 %.
* Load per output: one specpair clk pin (two StrongARM clock inputs: 8u tail and four 0.8u
* reset pmos each, about 55 fF of switched charge measured at tt), the other specpair's clkb
* pin (its retime flop, 2 fF measured, 15 fF budgeted), the deserialisers' and divider's flop
* clock pins (1.8 fF a dff, 4..5 fF a dffr; 5 to 7 of them) and 30 fF of wire: 110..120 fF.
* The output stage is sized for <= 60 ps (20-80) edges into that at ss and ss_cold.
* All lengths Lmin 0.13u. pmos/nmos width ratio 2 gives about equal rise and fall (the kit's
* lv pmos carries about half the nmos current per width), so duty holds across corners.

.subckt clkbuf cki ckbi ck ckb vdd vss
* first stage: 1/4 of the output stage (fan-out 4 taper; its input is the bench's source)
XM1n ckm  cki  vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1p ckm  cki  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XM2n ckbm ckbi vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2p ckbm ckbi vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* middle cross-couple: 1/5 of the first stage, enough to pull the two crossings together,
* weak enough not to slow the edges
XM3n ckm  ckbm vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XM3p ckm  ckbm vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XM4n ckbm ckm  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XM4p ckbm ckm  vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
* output stage: 16u/32u (fingers of 4u) drives the ~110 fF with 20-80 edges of about 45 ps
* at ss (10u/20u gave 57 ps there into the real slicer pins; 4u/8u gave 55 ps at tt into 75 fF)
XM5n ck   ckm  vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XM5p ck   ckm  vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XM6n ckb  ckbm vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XM6p ckb  ckbm vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* output cross-couple: 1/8 of the output stage, trims the residual ck/ckb skew from unequal loads
XM7n ck   ckb  vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7p ck   ckb  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM8n ckb  ck   vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM8p ckb  ck   vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends clkbuf

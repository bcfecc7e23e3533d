* clkbuf: the lane's 1 GHz clock buffer. cki/ckbi (complementary, rail to rail) -> ck/ckb.
* Two equal two-inverter chains (ck in phase with cki, ckb with ckbi), weak cross-coupled
* inverters at the middle nodes and at the outputs so that ck and ckb cross together
* (crossing skew) and the two rails keep their duty close to the input's 50 %.
* Load per output (architecture, clkbuf row): two slicer clock pins (15 fF each), the
* deserialisers' and divider's flop clock pins (about 1.5 fF each, up to 6), 30 fF of wire:
* about 70..80 fF. The output stage is sized for <= 60 ps (20-80) edges into that at ss_cold.
* All lengths Lmin 0.13u. pmos/nmos width ratio 2 gives about equal rise and fall (the kit's
* lv pmos carries about half the nmos current per width), so duty holds across corners.

.subckt clkbuf cki ckbi ck ckb vdd vss
* first stage: 1/4 of the output stage (fan-out 4 taper; its input is the bench's source)
XM1n ckm  cki  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XM1p ckm  cki  vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=4
XM2n ckbm ckbi vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XM2p ckbm ckbi vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=4
* middle cross-couple: 1/5 of the first stage, enough to pull the two crossings together,
* weak enough not to slow the edges
XM3n ckm  ckbm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3p ckm  ckbm vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XM4n ckbm ckm  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4p ckbm ckm  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* output stage: 10u/20u drives about 80 fF with 20-80 edges of about 32 ps at tt (4u/8u gave
* 55 ps at tt: too slow for ss_cold); fingers of 2.5u
XM5n ck   ckm  vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XM5p ck   ckm  vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
XM6n ckb  ckbm vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XM6p ckb  ckbm vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
* output cross-couple: 1/8 of the output stage, trims the residual ck/ckb skew from unequal loads
XM7n ck   ckb  vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM7p ck   ckb  vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XM8n ckb  ck   vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM8p ckb  ck   vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
.ends clkbuf

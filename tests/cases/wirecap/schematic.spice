* Test schematic of tests/test_wirecap.py: the roles of the drawn pair's nets in miniature (two
* StrongARMs, a selecting latch); devices only so that each cell has its internal nets.
.subckt strongarm inp inn clk outp outn vdd vss
XMT tail clk vss vss sg13_lv_nmos w=1u l=0.13u
XMIP x1 inp tail vss sg13_lv_nmos w=1u l=0.13u
XMIN x2 inn tail vss sg13_lv_nmos w=1u l=0.13u
XMNP outn outp x1 vss sg13_lv_nmos w=1u l=0.13u
XMNN outp outn x2 vss sg13_lv_nmos w=1u l=0.13u
XMFA xa clk vss vss sg13_lv_nmos w=1u l=0.13u
XH1 x1 vss xa vss sg13_lv_nmos w=0.15u l=0.3u
XH2 x2 vss xa vss sg13_lv_nmos w=0.15u l=0.3u
.ends strongarm
.subckt srlatch sbp rbp sbm rbm sel selb q qb vdd vss
XI1 sp sbp vss vss sg13_lv_nmos w=1u l=0.13u
XI2 rp rbp vss vss sg13_lv_nmos w=1u l=0.13u
XM1 q sp na vss sg13_lv_nmos w=1u l=0.13u
XM2 na sel vss vss sg13_lv_nmos w=1u l=0.13u
XM3 qb rp na vss sg13_lv_nmos w=1u l=0.13u
XM4 q sbm qb vss sg13_lv_nmos w=1u l=0.13u
.ends srlatch
.subckt specpair inp inn clk sel selb dmux dmuxb vdd vss
XSP inp inn clk sap san vdd vss strongarm
XSM inp inn clk sam smn vdd vss strongarm
XL san sap smn sam sel selb dmux dmuxb vdd vss srlatch
.ends specpair

* mux2: CMOS 2:1 multiplexer, y = s ? a : b. An AOI22 and an output inverter: static, no
* transmission gate, so its output is driven in every state. In the specpair it forms the
* select (the other half's decision, or fsel when fsel_en = 1); that path has ~500 ps of slack.
.subckt mux2 a b s y vdd vss
* local select inverter, minimum sizes (two gate loads)
XMPI sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNI sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
* AOI22 yb = not(a&s or b&sb): two-high stacks, PMOS 1.2u and NMOS 0.6u for equal rise and fall
XMPA n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMPS n1 s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMPB yb b n1 vdd sg13_lv_pmos w=1.2u l=0.13u
XMPT yb sb n1 vdd sg13_lv_pmos w=1.2u l=0.13u
XMNA yb a na vss sg13_lv_nmos w=0.6u l=0.13u
XMNS na s vss vss sg13_lv_nmos w=0.6u l=0.13u
XMNB yb b nb vss sg13_lv_nmos w=0.6u l=0.13u
XMNT nb sb vss vss sg13_lv_nmos w=0.6u l=0.13u
* output inverter: drives the latch's select devices (~10 fF) and the select inverter
XMPO y yb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNO y yb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends mux2

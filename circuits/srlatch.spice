* srlatch: NAND set-reset latch with its set and reset inputs selected from the two speculative
* slicers (the DFE's 2:1 selection folded into the latch, so that the decision reaches q in one
* gate for a 1 and two gates for a 0; a separate NAND latch and static mux took ~200 ps more at ss,
* the design note on the slicer's loop time).
*   q  = not(qb and Sb),  Sb = (selb or sbp) and (sel or sbm)   : the selected slicer's outn
*   qb = not(q  and Rb),  Rb = (selb or rbp) and (sel or rbm)   : the selected slicer's outp
* Both StrongARMs' outputs are high in reset, so Sb = Rb = 1 and the latch holds its decision for a
* full clk period whatever sel does then: q changes only when a slicer of this half fires.
* Each StrongARM output drives one PMOS and one NMOS of the same size and place in every NAND, and
* its NMOS sits below the select/state devices with its source at a node held low in reset: the
* load a slicer sees does not depend on the held state (a state-dependent load gave a 15 mV
* hysteresis, the design note on the slicer's hysteresis).
* Ports: sbp rbp (P slicer outn outp), sbm rbm (M slicer outn outp), sel selb, q qb, vdd vss.
.subckt srlatch sbp rbp sbm rbm sel selb q qb vdd vss
* q side. Set path: PMOS pairs of 2u in series (select, slicer) pull q up in ~60 ps at ss into
* ~20 fF (dmux wire, retime flop, the other half's select); 1u keeper-side PMOS on qb.
XMP1 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2 pa selb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP3 q sbp pa vdd sg13_lv_pmos w=2u l=0.13u
XMP4 pb sel vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP5 q sbm pb vdd sg13_lv_pmos w=2u l=0.13u
* pull-down: qb on top, then (selb or sbp), then (sel or sbm): a three-high stack of 1.5u
XMN1 q qb na vss sg13_lv_nmos w=1.5u l=0.13u
XMN2 na selb nb vss sg13_lv_nmos w=1.5u l=0.13u
XMN3 na sbp nb vss sg13_lv_nmos w=1.5u l=0.13u
XMN4 nb sel vss vss sg13_lv_nmos w=1.5u l=0.13u
XMN5 nb sbm vss vss sg13_lv_nmos w=1.5u l=0.13u
* qb side: the mirror image with the slicers' outp
XMP6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP7 pc selb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP8 qb rbp pc vdd sg13_lv_pmos w=2u l=0.13u
XMP9 pd sel vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP10 qb rbm pd vdd sg13_lv_pmos w=2u l=0.13u
XMN6 qb q nc vss sg13_lv_nmos w=1.5u l=0.13u
XMN7 nc selb nd vss sg13_lv_nmos w=1.5u l=0.13u
XMN8 nc rbp nd vss sg13_lv_nmos w=1.5u l=0.13u
XMN9 nd sel vss vss sg13_lv_nmos w=1.5u l=0.13u
XMN10 nd rbm vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends srlatch

* strongarm: NMOS-input StrongARM slicer with an auxiliary input pair for its offset trim and tap
* (the architecture, Blocks: strongarm). Resets (outputs and integration nodes precharged to vdd)
* while clk is low, evaluates while clk is high. inp above inn by more than the threshold: outn
* falls (a 1); otherwise outp falls.
*
* Threshold: an auxiliary NMOS pair on the integration nodes, its gates on two static nodes vr and
* vl that the slicer's DAC (circuits/slicer_dac.spice) drives from outside the core: the device on
* x2 (gate vr) draws current where inn's does, the one on x1 (gate vl) where inp's does, so
* vr above vl raises the threshold. The aux pair is a scaled replica of the input pair (same L,
* its gates at about the input's common mode, its clocked footer scaled with the tail switch), so
* the threshold per volt of vr - vl is the width ratio, 1/2, at every corner: the DAC gives the
* scale in volts, not the pair's gm (LB-4: switched current units on x loaded the loop, did not
* match and did not track temperature). x1 and x2 carry the aux drains alone of the trim and tap.
*
* Ports: inp inn clk vr vl outp outn vdd vss
.subckt strongarm inp inn clk vr vl outp outn vdd vss
* --- core ---
* tail switch: 8u so the tail falls within ~20 ps of clk and the pair, not the switch, sets the current
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=6
* input pair: 6u/0.13u, sized for speed (clk to dmux 373 ps at 20 mV at ss, the datasheet); pair
* offset about 6 mV 1-sigma by the kit's mismatch parameters (3.9 mV*um per device, dl 2 nm)
XMIP x1 inp tail vss sg13_lv_nmos w=6u l=0.13u ng=4
XMIN x2 inn tail vss sg13_lv_nmos w=6u l=0.13u ng=4
* kickback neutralisation (FC-5): each input also sees the other side's x node through a dummy of
* half the input device's width with source and drain on that x node (two overlap edges of 3u =
* the input device's one drain edge of 6u), so the x nodes' differential swing reaches inp and inn
* alike and only their common swing remains at the inputs
XKD1 x2 inp x2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XKD2 x1 inn x1 vss sg13_lv_nmos w=3u l=0.13u ng=2
* cross-coupled NMOS (sources on x) and PMOS: 2u/1.5u. The outputs drive the selecting latch
* directly; the latch balances its input load against the decision it holds (FC-3). Two inverters
* a side between them did the same here (0.00 mV of memory) but cost ~80 ps of DFE loop at ss
* (394 ps at 20 mV in the pair's timing run against 315 without; the design note on the memory)
XMNP outn outp x1 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMNN outp outn x2 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMPP outn outp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
XMPN outp outn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* reset: outputs (0.75u) and x nodes (2u) back to vdd within the 500 ps of reset at ss: with
* 0.8u on the x nodes, then loaded by the trim units and tap devices, they were ~70 mV short at ss
* and the shortfall depended on the last decision (1.24 mV of memory at tap code 8, FC-3)
* (0.75u: the cross-coupled PMOS's finger, so that each shares its output diffusion in the drawing)
XMR1 outn clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMR2 outp clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMR3 x1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMR4 x2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* equalisers in reset: the x nodes and the outputs end each reset equal whatever the last decision
* was (FC-3: without them x1 - x2 at the next sample differed by 2.6 mV between a decision after
* a 1 and after a 0, the loser's x node still short of vdd; the threshold moved by > 0.75 mV)
XME1 x1 clk x2 vdd sg13_lv_pmos w=1.5u l=0.13u
XME2 outp clk outn vdd sg13_lv_pmos w=0.5u l=0.13u
*
* --- auxiliary pair: trim and tap ---
* 3.3u/0.13u (ng=2), 0.55 of the input device: the threshold per volt of vr - vl is about that
* ratio times the two pairs' ratio of overdrives, ~0.5 at the lane's common mode. Its drains are
* the only trim or tap load on x (two drain strips of 1.65u a side, against ~12u of unit and tap
* drains before). vr - vl reaches about +-0.45 V (trim +-64 mV and the tap's 165 mV), inside the
* +-2 Vov over which a pair on a common source stays near linear; what compression is left, the
* tap's unit lengths undo (slicer_dac). 3.0u read the trim's LSB 1.78 mV at ss at the lane's
* common mode; the width, not the DACs' current, sets the scale (the design note on the one-pair
* bench's common mode)
XMAR x2 vr ya vss sg13_lv_nmos w=3.3u l=0.13u ng=2
XMAL x1 vl ya vss sg13_lv_nmos w=3.3u l=0.13u ng=2
* its own clocked footer, half the tail switch (4u, ng=3 against 8u, ng=6), so ya follows the
* tail node and the two pairs see the same overdrive
XMFA ya clk vss vss sg13_lv_nmos w=4u l=0.13u ng=3
.ends strongarm

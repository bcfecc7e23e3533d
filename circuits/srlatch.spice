* srlatch: the selecting latch of the speculative pair (the architecture, Blocks: specpair). It
* takes the decision of the selected slicer, dmux = sel ? P : M, and holds it until its slicers fire
* again. Each of q and qb is driven in one stage from each slicer output: a PMOS branch pulls up
* straight from the falling output (outn for q, outp for qb), and an NMOS branch pulls down from a
* local inverter on the other output. So q and qb both move one stage after the slicer's output,
* at the same time; a NAND set-reset latch moved the second of them only after the first, a gate
* later (clk to the later of q and qb 571 ps at ss at 20 mV against 335 ps with this structure,
* single-pair deck: design note "Specpair: the selecting latch's second output came a gate late").
* sel/selb are the other half's q/qb, straight on the select devices at the rail side of each
* branch (no gate between, FC-1).
*   q  up:   (selb low and sbp low) or (sel low and sbm low)      sbp, sbm: the slicers' outn
*   q  down: (sel high and rp high) or (selb high and rm high)    rp, rm: inverted outp
*   qb up:   (selb low and rbp low) or (sel low and rbm low)      rbp, rbm: the slicers' outp
*   qb down: (sel high and sp high) or (selb high and sm high)    sp, sm: inverted outn
* In reset both slicers' outputs are high, every branch is off and a small keeper holds q/qb: the
* latch keeps its decision for the whole reset whatever sel does then.
* Ports: sbp rbp (P slicer outn outp), sbm rbm (M slicer outn outp), sel selb, q qb, vdd vss.
* Every device is at the size the schematic first had: the first drawing of the pair put 5..8 fF of
* wire on each inner node and ~30 fF on q/qb and was drawn with the latch at twice these sizes
* (design note "Layout: what the drawn pair's wiring did to the DFE loop"); the pair drawn by hand
* keeps the latch's nodes near 2 fF and q/qb near 5 fF, for which these sizes were chosen.
.subckt srlatch sbp rbp sbm rbm sel selb q qb vdd vss
* local inverters: 0.8u/0.6u, each drives one 2u NMOS and its wire; the slicer output sees one
* inverter, one 5u PMOS and one balancing capacitor (below), the same on every output. NMOS-heavy
* for a switching point below vdd/2, so the common-mode dip of both slicer outputs early in a
* decision does not fire them.
XIP1 sp sbp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XIN1 sp sbp vss vss sg13_lv_nmos w=0.6u l=0.13u
XIP2 rp rbp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XIN2 rp rbp vss vss sg13_lv_nmos w=0.6u l=0.13u
XIP3 sm sbm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XIN3 sm sbm vss vss sg13_lv_nmos w=0.6u l=0.13u
XIP4 rm rbm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XIN4 rm rbm vss vss sg13_lv_nmos w=0.6u l=0.13u
* Select devices, one per select line and branch kind, at the rail and shared by the q and qb
* branches of that slicer (only one of the two conducts in a decision): each select line drives one
* 4u PMOS and one 2u NMOS, half the load of a device per branch, and that load is the other half's
* q/qb, inside the loop. T_loop at 20 mV at ss on the pair's timing bench, same StrongARM, at the
* first sizes (4u/2u): a device per branch 393 ps, shared 379 ps (design note: the selecting
* latch's second gate).
XMP1 pa selb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMP3 pb sel vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN2 na sel vss vss sg13_lv_nmos w=2u l=0.13u
XMN4 nb selb vss vss sg13_lv_nmos w=2u l=0.13u
* pull-ups: slicer PMOS 2.5u at q/qb (the slicer output's load with one local inverter); the pair
* pulls ~60 fF (q, its ~30 fF of drawn wire, the other half's two select devices, the retime flop).
* The size studies below were on the schematic at the first sizes:
* Sizes at ss, 20 mV (select PMOS / slicer PMOS / NMOS): with a device per branch 3u/1.5u/2u 339 ps,
* 4u/2.5u/2u 315 ps, 5u/3u/2.5u 313 ps (StrongARM without output buffers); shared 3u/2.5u/1.5u
* 382 ps, 4u/2.5u/2u 379 ps, 4u/3.5u/1.5u 395 ps (StrongARM with its FC-3 output buffers)
XMP2 q sbp pa vdd sg13_lv_pmos w=2.5u l=0.13u
XMP4 q sbm pb vdd sg13_lv_pmos w=2.5u l=0.13u
XMP6 qb rbp pa vdd sg13_lv_pmos w=2.5u l=0.13u
XMP8 qb rbm pb vdd sg13_lv_pmos w=2.5u l=0.13u
* pull-downs: 2u NMOS from the local inverters, over the shared select NMOS
XMN1 q rp na vss sg13_lv_nmos w=2u l=0.13u
XMN3 q rm nb vss sg13_lv_nmos w=2u l=0.13u
XMN5 qb sp na vss sg13_lv_nmos w=2u l=0.13u
XMN7 qb sm nb vss sg13_lv_nmos w=2u l=0.13u
* load balance (FC-3): each slicer output turns on a pull-up PMOS whose drain is q or qb, the
* decision held, and the PMOS shows its full channel when its drain sits at vdd: outn carried ~0.6 fF
* more after a 1, and the slicer's threshold moved +1.74 mV at tt and ss between a decision after a
* 1 and after a 0 (the design note on the slicer's memory). A PMOS capacitor of about that channel
* from each output to the other latch output (source and drain on qb for outn, on q for outp) puts
* the same load on both outputs whichever decision is held: -0.25 mV at tt and ss with 1.2u; 2.5u
* overcompensated (-1.49 mV at tt), measured by the StrongARM work on a copy of this latch at the
* first sizes; 1.25u, half the pull-up, so that each shares a pull-up finger's q/qb diffusion.
XCB1 qb sbp qb vdd sg13_lv_pmos w=1.25u l=0.13u
XCB2 qb sbm qb vdd sg13_lv_pmos w=1.25u l=0.13u
XCB3 q rbp q vdd sg13_lv_pmos w=1.25u l=0.13u
XCB4 q rbm q vdd sg13_lv_pmos w=1.25u l=0.13u
* keeper: minimum cross-coupled inverters; they hold q/qb through reset (no branch on) and the
* branches overpower them by ~20x
XKP1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKN1 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
XKP2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKN2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends srlatch

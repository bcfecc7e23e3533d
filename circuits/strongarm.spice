* strongarm: NMOS-input StrongARM slicer with 6-bit offset trim and the speculative tap built in
* (the architecture, Blocks: strongarm). Resets (outputs and integration nodes precharged to vdd)
* while clk is low, evaluates while clk is high. inp above inn by more than the threshold: outn
* falls (a 1); otherwise outp falls.
*
* Threshold = offset trim + the tap of the wired side, both made the same way: extra current drawn from one
* integration node (x1 under inp, x2 under inn) during evaluation. More current on x2 raises the
* threshold (inp must be higher to win).
*  - trim: 64 mirror-biased current units on their own clocked footer ys, steered in binary-weighted
*    groups by the code bits: x2 carries code units, x1 carries 64 - code, so the shift is
*    proportional to code - 32 (offset binary, code 32 = none) and the total current and the load on
*    each x node do not depend on the code (the design note on the slicer's trim).
*  - tap: 15 thermometer devices per side on a clocked footer xa, gated straight by the code's
*    thermometer lines (the logic decodes the 4-bit tap code, FC-6): the ta side sits on x2 (under
*    inn) and raises the threshold (+h1, the P slicer), the tb side sits on x1 and lowers it (-h1, the
*    M slicer). The pair wires one side to the code and ties the other side's gates low, so both x
*    nodes carry the same devices and the same capacitance (a side chosen by a source switch left a
*    floating node on x that moved (P+M)/2 by 50 mV at code 15).
*
* Ports (buses MSB first): inp inn clk trim5..trim0 ta15..ta1 tb15..tb1 outp outn vdd vss
.subckt strongarm inp inn clk trim5 trim4 trim3 trim2 trim1 trim0
+ ta15 ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1
+ outp outn vdd vss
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
* 0.8u on the x nodes, heavier now (trim units, tap devices, dummies), they were still ~70 mV short
* at ss and the shortfall depended on the last decision (1.24 mV of memory at tap code 8, FC-3)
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
* --- offset trim ---
* unit bias, made to track the input pair (the LSB is a unit current over the pair's gm): a long
* replica of the input device (0.15u/0.6u, gate on vdd) into a PMOS diode, mirrored 1.2u:0.73u
* into the units' diode (6 units), plus rhigh (0.5u x 33u, about a quarter of the LSB at tt) into
* the same diode. rhigh alone made the LSB 16 % larger at ss than at tt, a replica at the input
* common mode 20 % smaller at ss_cold; the sum spans 0.87..1.08 of tt over the corners (the design
* note on the trim). The 4u x 4u MOS capacitor holds vb against the units' kicks.
XRR1 pr vdd vss vss sg13_lv_nmos w=0.15u l=0.6u
XPD pr pr vdd vdd sg13_lv_pmos w=1.2u l=0.3u
XPM vb pr vdd vdd sg13_lv_pmos w=0.73u l=0.3u
XRB vdd vb vss rhigh w=0.5u l=33u
XMB vb vb vss vss sg13_lv_nmos w=0.15u l=0.3u m=6
XMBC vss vb vss vss sg13_lv_nmos w=4u l=4u
* clocked footer of the units: 6u, so ys falls in ~10 ps and the units start with the pair
XMFY ys clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* units: mirror copies of the diode (0.15u/0.3u, gate on vb) with their drains straight on x1 and
* x2, switched at the source: bit b is 2^b units on x2 whose sources reach ys through their own
* switches (0.15u/0.13u each, gate trim_b) and 2^b units on x1 (switches on the complement). Every
* unit is the same device behind the same switch (m = 2^b), so the bit weights are binary (FC-2);
* nothing sits between a unit and its x node (a drain-side steering switch turned on only as x
* fell: 16 mV of reach at tt, not binary), and no gate moves when the code changes (gates switched
* between vb and 0 drew their charge from vb: 73 mV of dip on vb, 8 ns to recover; the design note
* on the trim). 64 units conduct at every code: x2 carries code units, x1 64 - code (one more
* unit always on x1 puts the balance at code 32).
Xib0 trim0 trimb0 vdd vss sa_inv
XU2_0 x2 vb s2_0 vss sg13_lv_nmos w=0.15u l=0.3u m=1
XS2_0 s2_0 trim0 ys vss sg13_lv_nmos w=0.15u l=0.13u m=1
XU1_0 x1 vb s1_0 vss sg13_lv_nmos w=0.15u l=0.3u m=1
XS1_0 s1_0 trimb0 ys vss sg13_lv_nmos w=0.15u l=0.13u m=1
Xib1 trim1 trimb1 vdd vss sa_inv
XU2_1 x2 vb s2_1 vss sg13_lv_nmos w=0.15u l=0.3u m=2
XS2_1 s2_1 trim1 ys vss sg13_lv_nmos w=0.15u l=0.13u m=2
XU1_1 x1 vb s1_1 vss sg13_lv_nmos w=0.15u l=0.3u m=2
XS1_1 s1_1 trimb1 ys vss sg13_lv_nmos w=0.15u l=0.13u m=2
Xib2 trim2 trimb2 vdd vss sa_inv
XU2_2 x2 vb s2_2 vss sg13_lv_nmos w=0.15u l=0.3u m=4
XS2_2 s2_2 trim2 ys vss sg13_lv_nmos w=0.15u l=0.13u m=4
XU1_2 x1 vb s1_2 vss sg13_lv_nmos w=0.15u l=0.3u m=4
XS1_2 s1_2 trimb2 ys vss sg13_lv_nmos w=0.15u l=0.13u m=4
Xib3 trim3 trimb3 vdd vss sa_inv
XU2_3 x2 vb s2_3 vss sg13_lv_nmos w=0.15u l=0.3u m=8
XS2_3 s2_3 trim3 ys vss sg13_lv_nmos w=0.15u l=0.13u m=8
XU1_3 x1 vb s1_3 vss sg13_lv_nmos w=0.15u l=0.3u m=8
XS1_3 s1_3 trimb3 ys vss sg13_lv_nmos w=0.15u l=0.13u m=8
Xib4 trim4 trimb4 vdd vss sa_inv
XU2_4 x2 vb s2_4 vss sg13_lv_nmos w=0.15u l=0.3u m=16
XS2_4 s2_4 trim4 ys vss sg13_lv_nmos w=0.15u l=0.13u m=16
XU1_4 x1 vb s1_4 vss sg13_lv_nmos w=0.15u l=0.3u m=16
XS1_4 s1_4 trimb4 ys vss sg13_lv_nmos w=0.15u l=0.13u m=16
Xib5 trim5 trimb5 vdd vss sa_inv
XU2_5 x2 vb s2_5 vss sg13_lv_nmos w=0.15u l=0.3u m=32
XS2_5 s2_5 trim5 ys vss sg13_lv_nmos w=0.15u l=0.13u m=32
XU1_5 x1 vb s1_5 vss sg13_lv_nmos w=0.15u l=0.3u m=32
XS1_5 s1_5 trimb5 ys vss sg13_lv_nmos w=0.15u l=0.13u m=32
* the extra unit on x1 (its switch always on) and its twin on x2 (switch always off)
XUF1 x1 vb sf1 vss sg13_lv_nmos w=0.15u l=0.3u
XSF1 sf1 vdd ys vss sg13_lv_nmos w=0.15u l=0.13u
XUF2 x2 vb sf2 vss sg13_lv_nmos w=0.15u l=0.3u
XSF2 sf2 vss ys vss sg13_lv_nmos w=0.15u l=0.13u
*
* --- speculative tap ---
* clocked footer of the tap devices: 4u carries ~0.4 mA at code 15 with a small drop
XMFA xa clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4
* tap device k on each side, gate = thermometer line k of its side, all 0.15u wide; the lengths are
* shaped against the threshold law (FC-4, DR-9): with equal 0.25u devices the steps at ss fell from
* 15.8 mV (code 2) to 9.4 mV (code 15) as the pair's differential current compresses, so later
* devices are shorter. Lengths from two corrections of measured tap tables at ss (step ~ L^-0.71):
* 10.6..11.5 mV a step and 164.8 mV at code 15 at ss (the pair's datasheet)
XMH2_1 x2 ta1 xa vss sg13_lv_nmos w=0.15u l=0.45u
XMH1_1 x1 tb1 xa vss sg13_lv_nmos w=0.15u l=0.45u
XMH2_2 x2 ta2 xa vss sg13_lv_nmos w=0.15u l=0.41u
XMH1_2 x1 tb2 xa vss sg13_lv_nmos w=0.15u l=0.41u
XMH2_3 x2 ta3 xa vss sg13_lv_nmos w=0.15u l=0.39u
XMH1_3 x1 tb3 xa vss sg13_lv_nmos w=0.15u l=0.39u
XMH2_4 x2 ta4 xa vss sg13_lv_nmos w=0.15u l=0.39u
XMH1_4 x1 tb4 xa vss sg13_lv_nmos w=0.15u l=0.39u
XMH2_5 x2 ta5 xa vss sg13_lv_nmos w=0.15u l=0.37u
XMH1_5 x1 tb5 xa vss sg13_lv_nmos w=0.15u l=0.37u
XMH2_6 x2 ta6 xa vss sg13_lv_nmos w=0.15u l=0.36u
XMH1_6 x1 tb6 xa vss sg13_lv_nmos w=0.15u l=0.36u
XMH2_7 x2 ta7 xa vss sg13_lv_nmos w=0.15u l=0.34u
XMH1_7 x1 tb7 xa vss sg13_lv_nmos w=0.15u l=0.34u
XMH2_8 x2 ta8 xa vss sg13_lv_nmos w=0.15u l=0.33u
XMH1_8 x1 tb8 xa vss sg13_lv_nmos w=0.15u l=0.33u
XMH2_9 x2 ta9 xa vss sg13_lv_nmos w=0.15u l=0.31u
XMH1_9 x1 tb9 xa vss sg13_lv_nmos w=0.15u l=0.31u
XMH2_10 x2 ta10 xa vss sg13_lv_nmos w=0.15u l=0.30u
XMH1_10 x1 tb10 xa vss sg13_lv_nmos w=0.15u l=0.30u
XMH2_11 x2 ta11 xa vss sg13_lv_nmos w=0.15u l=0.28u
XMH1_11 x1 tb11 xa vss sg13_lv_nmos w=0.15u l=0.28u
XMH2_12 x2 ta12 xa vss sg13_lv_nmos w=0.15u l=0.27u
XMH1_12 x1 tb12 xa vss sg13_lv_nmos w=0.15u l=0.27u
XMH2_13 x2 ta13 xa vss sg13_lv_nmos w=0.15u l=0.26u
XMH1_13 x1 tb13 xa vss sg13_lv_nmos w=0.15u l=0.26u
XMH2_14 x2 ta14 xa vss sg13_lv_nmos w=0.15u l=0.24u
XMH1_14 x1 tb14 xa vss sg13_lv_nmos w=0.15u l=0.24u
XMH2_15 x2 ta15 xa vss sg13_lv_nmos w=0.15u l=0.24u
XMH1_15 x1 tb15 xa vss sg13_lv_nmos w=0.15u l=0.24u
.ends strongarm

* --- the trim bits' local inverters (minimum sizes: they switch only when a code is written) ---
.subckt sa_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_inv

* specpair: one half of the loop-unrolled DFE (the architecture, Blocks: specpair).
* Two StrongARM slicers sample inp/inn on the rising edge of clk: P with its threshold at +h1, M at
* -h1. Each threshold is set through the slicer's auxiliary pair by its own static DAC (trim and
* tap summed, circuits/slicer_dac.spice); the two DACs share one unit bias and common-mode loop.
* Both take the tap code: P's DAC has its tap side wired to raise the threshold, M's to lower it,
* so the two are one circuit differing only in wiring, and h1(0) = 0.
* The selecting latch takes the decision of the selected slicer: dmux = selq ? P : M, where
* selq/selqb are the other half's dmux/dmuxb (the previous bit), straight on the select devices:
* no gate in the DFE loop (the first-cut review, FC-1). Calibration reaches one slicer outside the
* loop by parking the other slicer's trim at an end of its range (the project's contracts page).
* dmux holds until this half fires again; a flip-flop retimes it to d on this pair's own next
* rising clk, where the decision has settled for a whole period less the loop time.
* Polarity: inp above inn by more than the selected slicer's threshold gives dmux = 1.
* Needs strongarm, slicer_dac and srlatch (their own files).
.subckt specpair inp inn clk clkb selq selqb
+ tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimm5 trimm4 trimm3 trimm2 trimm1 trimm0
+ d dmux dmuxb vdd vss
* the two speculative slicers on the same inputs and clock, each on its DAC's vr/vl
XSP inp inn clk vrp vlp sap san vdd vss strongarm
XSM inp inn clk vrm vlm sam smn vdd vss strongarm
* the tap code's complements, shared by the two DACs: each taptb line runs from its inverter at the
* foot up the middle column and across both DACs, 31..48 fF of wire on the fourth drawing; minimum
* inverters (0.15 / 0.3 um) gave it edges of about 1 ns at ss, longer than the slicer's reset, so a
* code step had not reached the DACs when the next decisions were read (sa_tapinv below)
Xti15 tapt15 taptb15 vdd vss sa_tapinv
Xti14 tapt14 taptb14 vdd vss sa_tapinv
Xti13 tapt13 taptb13 vdd vss sa_tapinv
Xti12 tapt12 taptb12 vdd vss sa_tapinv
Xti11 tapt11 taptb11 vdd vss sa_tapinv
Xti10 tapt10 taptb10 vdd vss sa_tapinv
Xti9 tapt9 taptb9 vdd vss sa_tapinv
Xti8 tapt8 taptb8 vdd vss sa_tapinv
Xti7 tapt7 taptb7 vdd vss sa_tapinv
Xti6 tapt6 taptb6 vdd vss sa_tapinv
Xti5 tapt5 taptb5 vdd vss sa_tapinv
Xti4 tapt4 taptb4 vdd vss sa_tapinv
Xti3 tapt3 taptb3 vdd vss sa_tapinv
Xti2 tapt2 taptb2 vdd vss sa_tapinv
Xti1 tapt1 taptb1 vdd vss sa_tapinv
* the unit bias and the common-mode loop, shared by both DACs
XBI nb ncm vcs inp inn vdd vss slicer_bias
* P's DAC: the tap's units go to vl when set (the threshold rises), the fixed unit on vl
XDP trimp5 trimp4 trimp3 trimp2 trimp1 trimp0
+ tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ taptb15 taptb14 taptb13 taptb12 taptb11 taptb10 taptb9 taptb8 taptb7 taptb6 taptb5 taptb4 taptb3 taptb2 taptb1
+ nb ncm vcs vrp vlp vlp vrp vdd vss slicer_dac
* M's DAC: the same cell with the tap's sides swapped (to vr when set: the threshold falls)
XDM trimm5 trimm4 trimm3 trimm2 trimm1 trimm0
+ tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ taptb15 taptb14 taptb13 taptb12 taptb11 taptb10 taptb9 taptb8 taptb7 taptb6 taptb5 taptb4 taptb3 taptb2 taptb1
+ nb ncm vcs vrm vlm vrm vlm vdd vss slicer_dac
* the selecting latch: dmux = selq ? P : M, held for a clk period
XL san sap smn sam selq selqb dmux dmuxb vdd vss srlatch
* retime on this pair's own next rising clk: dmux has settled for a period less the loop time, and
* holds for one clk-to-dmux after the edge. The flop's own setup 36..86 ps and hold -6..-4 ps (ff..ss_cold),
* slack >= 468 ps setup and >= 190 ps hold at every corner (the run record of the slicer timing)
XFF dmux clk d vdd vss specpair_rtff
.ends specpair

* sa_tapinv: a tap code line's inverter, sized for the line it drives (about 50 fF: 31..48 fF of
* wire and two 0.3 um switch gates). Four times the minimum inverter: about 0.2 ns to mid-supply at
* ss (C V / 2 I with ~0.1 mA from the 0.6 um NMOS), within the slicer's 0.5 ns reset; its input
* adds about 2.5 fF to a tapt line, which the logic's flop drives. PMOS twice the NMOS (hole
* mobility), as in the minimum inverter.
.subckt sa_tapinv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends sa_tapinv

* specpair_rtff: static master-slave flip-flop, rising edge of ck, q = d. Transmission gates
* with local clock inverters; every storage node has a keeper, so q holds for any clock stop.
* At its first sizes again: the first drawing of the pair put 5..19 fF of wire on its inner nodes,
* its clock phases lagged and it was drawn three times larger (design note "Layout: what the drawn
* pair's wiring did to the DFE loop"); drawn by hand its nodes carry a few fF.
.subckt specpair_rtff dd ck q vdd vss
* local clock phase: ckn = not ck; the other phase is ck itself (as the divider's dffr does), so q
* follows clk after one inverter less: drawn with a second inverter (ckp) the flop at these sizes
* moved d 440..480 ps after clk at ss, at the deserialiser's shift 500 ps after it (35 bit errors
* in 144, the lane at ss; design note "Layout: the retime flop too slow at ss"). Both latches are
* open together for one inverter delay after clk rises: harmless here, as dmux moves only when this
* pair decides again, 250..450 ps after clk (the hold slack the pair's timing run prints).
XPC1 ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNC1 ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u
* input inverter: keeps the transmission gate's charge sharing off dmux (the DFE loop node)
XPI n1 dd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI n1 dd vss vss sg13_lv_nmos w=0.3u l=0.13u
* master: transparent while ck is low; weak gated keeper (0.3u/0.15u) while ck is high
XN1 n1 ckn m vss sg13_lv_nmos w=0.3u l=0.13u
XP1 n1 ck m vdd sg13_lv_pmos w=0.3u l=0.13u
XPM mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNM mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XPMF mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNMF mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u
XN2 mf ck m vss sg13_lv_nmos w=0.15u l=0.13u
XP2 mf ckn m vdd sg13_lv_pmos w=0.15u l=0.13u
* slave: transparent while ck is high; keeper while ck is low
XN3 mb ck s vss sg13_lv_nmos w=0.3u l=0.13u
XP3 mb ckn s vdd sg13_lv_pmos w=0.3u l=0.13u
XPS sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNS sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
XPSF sf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNSF sf sb vss vss sg13_lv_nmos w=0.15u l=0.13u
XN4 sf ckn s vss sg13_lv_nmos w=0.15u l=0.13u
XP4 sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u
* output inverter: drives d into ~10 fF of wire and the deserialiser's first flop
XPO q sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNO q sb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends specpair_rtff

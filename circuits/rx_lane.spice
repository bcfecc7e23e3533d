* rx_lane: the receiver lane's top level, pad to 4+4 bits at 250 MHz.
* Not a signoff cell: benches .include it after the leaf cells. It only wires blocks.
* Every net that crosses blocks carries an explicit wire-load capacitor; each value is the
* estimated route length times about 0.2 fF/um (Metal2-3). The slicer pair is drawn and simulated
* as extracted, its own wiring inside it; none of these stood for that wiring (each runs between
* blocks), so all stay until the lane itself is drawn.
* Supplies are split by block group so that the lane bench can report energy per group:
*   vdda: rx_term bias and CTLE; vdds: both speculative pairs; vddc: clock buffer;
*   vddd: divider and both deserialisers.
*
* Port order: pads, zeroing, bench clocks, reset, slicer trims (even P, even M, odd P, odd M;
* MSB first), the tap code's thermometer lines from the logic (tapt15..tapt1), outputs, supplies.
.subckt rx_lane padp padn zero cki ckbi rstb
+ tep5 tep4 tep3 tep2 tep1 tep0 tem5 tem4 tem3 tem2 tem1 tem0
+ top5 top4 top3 top2 top1 top0 tom5 tom4 tom3 tom2 tom1 tom0
+ tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ de3 de2 de1 de0 do3 do2 do1 do0 ck250
+ vdda vdds vddc vddd vss

* --- analogue front end ---
xterm padp padn inp inn zero vdda vss rx_term
cw_inp inp vss 10f   $ rx_term to CTLE gates, ~50 um
cw_inn inn vss 10f
xctle inp inn sp sn vdda vss ctle
cw_sp sp vss 20f     $ CTLE to both slicer pairs, ~100 um
cw_sn sn vss 20f

* --- clocks ---
xclk cki ckbi ck ckb vddc vss clkbuf
cw_ck ck vss 30f     $ clock spine to both pairs, both deserialisers and the divider, ~150 um
cw_ckb ckb vss 30f
xdiv ck rstb ck250 vddd vss div4
cw_ck250 ck250 vss 20f  $ divider to both deserialisers and the logic, ~100 um

* --- half-rate loop-unrolled DFE: even half samples on ck, odd half on ckb ---
xpe sp sn ck ckb dmux_o dmuxb_o tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ tep5 tep4 tep3 tep2 tep1 tep0 tem5 tem4 tem3 tem2 tem1 tem0 d_e dmux_e dmuxb_e vdds vss specpair
xpo sp sn ckb ck dmux_e dmuxb_e tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ top5 top4 top3 top2 top1 top0 tom5 tom4 tom3 tom2 tom1 tom0 d_o dmux_o dmuxb_o vdds vss specpair
cw_dmux_e dmux_e vss 2f   $ even pair's latch outputs to the odd pair's select devices (the DFE loop): the two
cw_dmuxb_e dmuxb_e vss 2f $ pairs drawn by hand (about 44 x 64 um) face each other across their top edges,
cw_dmux_o dmux_o vss 2f   $ where both bring out their loop pins, ~10 um of wire a net with margin
cw_dmuxb_o dmuxb_o vss 2f
cw_d_e d_e vss 10f        $ retimed decision to its deserialiser, ~50 um
cw_d_o d_o vss 10f

* --- 1:4 deserialisers (DR-1, the contracts page's retime timing): d_e changes after ck, so the
* even one shifts on ckb and loads on ck (ld_e: ck250 retimed on ck); d_o changes after ckb, so
* the odd one shifts on ck and loads on ckb, 500 ps after the even (ld_o: ld_e retimed on ckb) ---
xdse d_e ckb ck ck250 de3 de2 de1 de0 ld_e vddd vss deser4
xdso d_o ck ckb ld_e do3 do2 do1 do0 ld_o vddd vss deser4
cw_ld_e ld_e vss 10f  $ even deserialiser's load clock to the odd one's load flop, ~50 um
cw_de3 de3 vss 10f   $ deserialiser outputs to the logic's capture flops, ~50 um
cw_de2 de2 vss 10f
cw_de1 de1 vss 10f
cw_de0 de0 vss 10f
cw_do3 do3 vss 10f
cw_do2 do2 vss 10f
cw_do1 do1 vss 10f
cw_do0 do0 vss 10f

* --- control nets from the logic (static during data), ~100 um each ---
cw_zero zero vss 20f
cw_tapt15 tapt15 vss 20f
cw_tapt14 tapt14 vss 20f
cw_tapt13 tapt13 vss 20f
cw_tapt12 tapt12 vss 20f
cw_tapt11 tapt11 vss 20f
cw_tapt10 tapt10 vss 20f
cw_tapt9 tapt9 vss 20f
cw_tapt8 tapt8 vss 20f
cw_tapt7 tapt7 vss 20f
cw_tapt6 tapt6 vss 20f
cw_tapt5 tapt5 vss 20f
cw_tapt4 tapt4 vss 20f
cw_tapt3 tapt3 vss 20f
cw_tapt2 tapt2 vss 20f
cw_tapt1 tapt1 vss 20f
.ends rx_lane

* strongarm: NMOS-input StrongARM slicer with 6-bit offset trim and the speculative tap built in
* (the architecture, Blocks: strongarm). Resets (outputs and integration nodes precharged to vdd)
* while clk is low, evaluates while clk is high. inp above inn by more than the threshold: outn
* falls (a 1); otherwise outp falls.
*
* Threshold = offset trim + tsgn-signed tap, both made the same way: extra current drawn from one
* integration node (x1 under inp, x2 under inn) during evaluation. More current on x2 raises the
* threshold (inp must be higher to win).
*  - trim: binary-weighted current units on x2 (code bits switch their drains) against a fixed
*    32-unit set on x1, so the shift is proportional to code - 32 (offset binary, code 32 = none).
*    Units are biased by a local mirror (rhigh + diode), kept in saturation, on their own clocked
*    footer ys: no current in reset, and no node discharged in reset is dumped onto x (that made the
*    trim a charge-dump trim of the wrong size; the design note on the slicer's trim).
*  - tap: 15 thermometer devices per side on a clocked footer xa, gated by the decoded code and
*    tsgn (side 2 when tsgn = 1: threshold +h1; side 1 when tsgn = 0: -h1). Each device has its own
*    size, chosen so that every step is ~11 mV at ss although the pair's threshold law compresses
*    (later steps need more current). The unused side's devices are off by their gates: with the
*    side chosen by a source switch, its floating node loaded x and moved (P+M)/2 by 50 mV at code 15.
*
* Ports (buses MSB first): inp inn clk trim5..trim0 tap3..tap0 tsgn outp outn vdd vss
.subckt strongarm inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 tap3 tap2 tap1 tap0 tsgn outp outn
+ vdd vss
* --- core ---
* tail switch: 8u so the tail falls within ~20 ps of clk and the pair, not the switch, sets the current
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=6
* input pair: 6u/0.13u gives gm for ~20 mV to be resolved in ~300 ps at ss (DR-8) and a 1-sigma
* pair offset of about 6 mV (kit mismatch: 3.9 mV*um per device, dl 2 nm); 4u was slower at ss
XMIP x1 inp tail vss sg13_lv_nmos w=6u l=0.13u ng=4
XMIN x2 inn tail vss sg13_lv_nmos w=6u l=0.13u ng=4
* cross-coupled NMOS (sources on x) and PMOS: 2u/1.5u; wider pairs loaded the outputs and were slower
XMNP outn outp x1 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMNN outp outn x2 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMPP outn outp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
XMPN outp outn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* reset: outputs and x nodes back to vdd within ~250 ps of clk falling at ss; 0.8u, larger only
* loads the regenerating nodes
XMR1 outn clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMR2 outp clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMR3 x1 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMR4 x2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
*
* --- offset trim ---
* unit bias: rhigh 0.5u x 52u (~141 kohm) into a diode of two units, ~5 uA; the
* unit current sets the LSB (~2 mV); the 4u x 4u MOS capacitor holds vb against the footer's kicks
XRB vdd vb vss rhigh w=0.5u l=52u
XMB vb vb vss vss sg13_lv_nmos w=0.15u l=0.3u m=2
XMBC vss vb vss vss sg13_lv_nmos w=4u l=4u
* clocked footer of the units: 3u, so ys falls in ~10 ps and the units start with the pair
XMFY ys clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* units 0.15u/0.3u (area for matching, ~2.5 uA each); bit b = 2^b units behind a drain switch
* of 2^b x 0.15u (a constant drop per unit). Off bits leave only the switch's drain on x2.
XMSW0 x2 trim0 d2_0 vss sg13_lv_nmos w=0.15u l=0.13u
XMTR0 d2_0 vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=1
XMSW1 x2 trim1 d2_1 vss sg13_lv_nmos w=0.3u l=0.13u
XMTR1 d2_1 vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=2
XMSW2 x2 trim2 d2_2 vss sg13_lv_nmos w=0.6u l=0.13u
XMTR2 d2_2 vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=4
XMSW3 x2 trim3 d2_3 vss sg13_lv_nmos w=1.2u l=0.13u
XMTR3 d2_3 vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=8
XMSW4 x2 trim4 d2_4 vss sg13_lv_nmos w=2.4u l=0.13u
XMTR4 d2_4 vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=16
XMSW5 x2 trim5 d2_5 vss sg13_lv_nmos w=4.8u l=0.13u
XMTR5 d2_5 vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=32
* x1: the fixed 32 units (switch always on) and 31 dummy units (switch off), so both x nodes see
* the same switches and units at code 32
XMSF x1 vdd d1f vss sg13_lv_nmos w=4.8u l=0.13u
XMTF d1f vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=32
XMSD x1 vss d1d vss sg13_lv_nmos w=4.65u l=0.13u
XMTD d1d vb ys vss sg13_lv_nmos w=0.15u l=0.3u m=31
*
* --- speculative tap ---
* thermometer decode, static (minimum gates): tb_k = not(code >= k). With h_q = (tap[3:2] >= q)
* and u_r = (tap[1:0] >= r): code >= 4q+r is h_(q+1) or (h_q and u_r)
Xi5 tsgn tsgnb vdd vss sa_inv
Xu1 tap1 tap0 ub1 vdd vss sa_nor2
Xu3 tap1 tap0 ub3 vdd vss sa_nand2
Xu1i ub1 u1 vdd vss sa_inv
Xu3i ub3 u3 vdd vss sa_inv
Xh1 tap3 tap2 hb1 vdd vss sa_nor2
Xh2 tap3 hb2 vdd vss sa_inv
Xh3 tap3 tap2 hb3 vdd vss sa_nand2
Xh1i hb1 h1 vdd vss sa_inv
Xh3i hb3 h3 vdd vss sa_inv
Xt1 h1 u1 tb1 vdd vss sa_nor2
Xt2 h1 tap1 tb2 vdd vss sa_nor2
Xt3 h1 u3 tb3 vdd vss sa_nor2
Xt5 h1 u1 tap3 tb5 vdd vss sa_aoi21
Xt6 h1 tap1 tap3 tb6 vdd vss sa_aoi21
Xt7 h1 u3 tap3 tb7 vdd vss sa_aoi21
Xt9 tap3 u1 h3 tb9 vdd vss sa_aoi21
Xt10 tap3 tap1 h3 tb10 vdd vss sa_aoi21
Xt11 tap3 u3 h3 tb11 vdd vss sa_aoi21
Xt13 h3 u1 tb13 vdd vss sa_nand2
Xt14 h3 tap1 tb14 vdd vss sa_nand2
Xt15 h3 u3 tb15 vdd vss sa_nand2
* clocked footer of the tap devices: 4u carries ~0.4 mA at code 15 with a small drop
XMFA xa clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4
* tap device k on each side, gate = (code >= k) and the side; W/L chosen per device so that each
* step is ~11 mV at ss (the pair's threshold law compresses at high codes: later devices are wider)
Xg2_1 tb1 tsgnb g2_1 vdd vss sa_nor2
Xg1_1 tb1 tsgn g1_1 vdd vss sa_nor2
XMH2_1 x2 g2_1 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_1 x1 g1_1 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_2 tb2 tsgnb g2_2 vdd vss sa_nor2
Xg1_2 tb2 tsgn g1_2 vdd vss sa_nor2
XMH2_2 x2 g2_2 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_2 x1 g1_2 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_3 tb3 tsgnb g2_3 vdd vss sa_nor2
Xg1_3 tb3 tsgn g1_3 vdd vss sa_nor2
XMH2_3 x2 g2_3 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_3 x1 g1_3 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_4 hb1 tsgnb g2_4 vdd vss sa_nor2
Xg1_4 hb1 tsgn g1_4 vdd vss sa_nor2
XMH2_4 x2 g2_4 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_4 x1 g1_4 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_5 tb5 tsgnb g2_5 vdd vss sa_nor2
Xg1_5 tb5 tsgn g1_5 vdd vss sa_nor2
XMH2_5 x2 g2_5 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_5 x1 g1_5 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_6 tb6 tsgnb g2_6 vdd vss sa_nor2
Xg1_6 tb6 tsgn g1_6 vdd vss sa_nor2
XMH2_6 x2 g2_6 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_6 x1 g1_6 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_7 tb7 tsgnb g2_7 vdd vss sa_nor2
Xg1_7 tb7 tsgn g1_7 vdd vss sa_nor2
XMH2_7 x2 g2_7 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_7 x1 g1_7 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_8 hb2 tsgnb g2_8 vdd vss sa_nor2
Xg1_8 hb2 tsgn g1_8 vdd vss sa_nor2
XMH2_8 x2 g2_8 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_8 x1 g1_8 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_9 tb9 tsgnb g2_9 vdd vss sa_nor2
Xg1_9 tb9 tsgn g1_9 vdd vss sa_nor2
XMH2_9 x2 g2_9 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_9 x1 g1_9 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_10 tb10 tsgnb g2_10 vdd vss sa_nor2
Xg1_10 tb10 tsgn g1_10 vdd vss sa_nor2
XMH2_10 x2 g2_10 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_10 x1 g1_10 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_11 tb11 tsgnb g2_11 vdd vss sa_nor2
Xg1_11 tb11 tsgn g1_11 vdd vss sa_nor2
XMH2_11 x2 g2_11 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_11 x1 g1_11 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_12 hb3 tsgnb g2_12 vdd vss sa_nor2
Xg1_12 hb3 tsgn g1_12 vdd vss sa_nor2
XMH2_12 x2 g2_12 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_12 x1 g1_12 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_13 tb13 tsgnb g2_13 vdd vss sa_nor2
Xg1_13 tb13 tsgn g1_13 vdd vss sa_nor2
XMH2_13 x2 g2_13 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_13 x1 g1_13 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_14 tb14 tsgnb g2_14 vdd vss sa_nor2
Xg1_14 tb14 tsgn g1_14 vdd vss sa_nor2
XMH2_14 x2 g2_14 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_14 x1 g1_14 xa vss sg13_lv_nmos w=0.15u l=0.70u
Xg2_15 tb15 tsgnb g2_15 vdd vss sa_nor2
Xg1_15 tb15 tsgn g1_15 vdd vss sa_nor2
XMH2_15 x2 g2_15 xa vss sg13_lv_nmos w=0.15u l=0.70u
XMH1_15 x1 g1_15 xa vss sg13_lv_nmos w=0.15u l=0.70u
.ends strongarm

* --- static gates of the decoder (minimum sizes: they only switch when a code is written) ---
.subckt sa_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_inv
.subckt sa_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNA y a n1 vss sg13_lv_nmos w=0.15u l=0.13u
XMNB n1 b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_nand2
.subckt sa_nor2 a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB y b n1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMNA y a vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNB y b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_nor2
* y = not((a and b) or c)
.subckt sa_aoi21 a b c y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPB n1 b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMPC y c n1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMNA y a n2 vss sg13_lv_nmos w=0.15u l=0.13u
XMNB n2 b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNC y c vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_aoi21

* slicer_dac: the static DAC that sets one StrongARM's threshold through its auxiliary pair
* (the architecture, Blocks: strongarm and specpair), and slicer_bias, the unit bias and the
* common-mode loop the pair's two DACs share. Both live in the drawn pair, outside the slicers' cores.
*
* A resistor-loaded current-steering DAC: every unit is an NMOS current source on the shared gate
* nb whose drain a switch pair steers to vr or to vl; vr and vl are rppd loads from vdd. A unit moved
* from vr to vl makes vr - vl rise by 2 R I, and the slicer's threshold by R I (the aux pair's 1/2).
* The total current, and so the common mode of vr and vl, does not depend on any code; common-mode
* units on ncm, set by the pair's common-mode loop (slicer_bias), hold that common mode at the
* input's, where the aux pair replicates the input pair at every corner. The units'
* current is I = V / R' with R' an rppd like the loads (slicer_bias), so the scale is V R / R':
* the resistors' corner and temperature cancel, and V is made to hold over PVT (slicer_bias).
*  - trim: 6-bit offset binary on trim5..trim0: bit b steers 2^b units to vl when set, to vr when
*    clear, and one extra unit always sits on vr, so vl carries code units and vr 64 - code:
*    vr - vl = 2 R I (code - 32), the threshold rises with the code and code 32 is none (FC-2).
*    The bits are units of one size behind their own switch pair (m = 2^b), so they add.
*  - tap: 15 steps, each two half units of the step's weight. Half A goes to vl on ta_k (its
*    complement tab_k sends it to vr), half B to vr on tb_k (tbb_k to vl). The pair wires the
*    thermometer code to ta in the P slicer (tb held low: every B half sits on vl) and to tb in the
*    M slicer (ta held low: every A half on vr): at code 0 each side carries one half of every step,
*    so h1(0) = 0 by construction, and code k moves k A halves (P) or B halves (M) across.
*  - decoupling on vr and vl holds them against the aux pair's kicks while the loads' RC (~0.1 ns) lets a code
*    settle within a cycle (the benches step codes while the slicer resets).
* No gate here moves when the slicer fires; the only clocked devices are the slicer's own.
*
* Ports: trim5..trim0 ta15..ta1 tab15..tab1 tb15..tb1 tbb15..tbb1 nb ncm vcs vr vl vdd vss
.subckt slicer_dac trim5 trim4 trim3 trim2 trim1 trim0
+ ta15 ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1
+ tab15 tab14 tab13 tab12 tab11 tab10 tab9 tab8 tab7 tab6 tab5 tab4 tab3 tab2 tab1
+ tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1
+ tbb15 tbb14 tbb13 tbb12 tbb11 tbb10 tbb9 tbb8 tbb7 tbb6 tbb5 tbb4 tbb3 tbb2 tbb1
+ nb ncm vcs vr vl vdd vss
* loads: rppd, one width, matched pair (R sets the scale with slicer_bias's Rb); their drop, set
* by the common-mode units, puts vr and vl at the input's common mode, where the aux pair is the
* input pair's replica (threshold per volt of vr - vl 0.56 at ss against 0.67 at ff with the
* loads' drop fixed: the design note on the aux pair's common mode)
XRR vdd vr vss rppd w=0.5u l=6.5u
XRL vdd vl vss rppd w=0.5u l=6.5u
* common-mode units: always on, one each side, on the gate ncm of the pair's common-mode loop
* (slicer_bias), which sets them so that vr and vl sit at the input's common mode
XUCR vr ncm vss vss sg13_lv_nmos w=0.3u l=1.5u m=18
XUCL vl ncm vss vss sg13_lv_nmos w=0.3u l=1.5u m=18
* common-mode sense: vr and vl into vcs, the loop's sense node shared by both DACs (rppd like the
* loads, so the differential scale stays a ratio of rppd: R || Rs)
XRSR vr vcs vss rppd w=0.5u l=40u
XRSL vl vcs vss rppd w=0.5u l=40u
* decoupling: MOS capacitors (gate on the node, channel on vss, inverted at ~0.8 V)
XCDR vss vr vss vss sg13_lv_nmos w=1u l=1.5u
XCDL vss vl vss vss sg13_lv_nmos w=1u l=1.5u
*
* --- trim ---
* unit: 0.3u x 6u at ~0.5 uA, overdrive ~0.25 V: long and in strong inversion, so units match
* (sigma dI/I about 2 % by the kit's mismatch parameters; DNL at the MSB ~ sqrt(63) of it)
* switches: 0.3u/0.13u, gates at full supply (static); the units' drains stay in saturation
Xib0 trim0 trimb0 vdd vss sa_inv
XUT0 ut0 nb vss vss sg13_lv_nmos w=0.3u l=6u m=1
XSL0 ut0 trim0 vl vss sg13_lv_nmos w=0.3u l=0.13u
XSR0 ut0 trimb0 vr vss sg13_lv_nmos w=0.3u l=0.13u
Xib1 trim1 trimb1 vdd vss sa_inv
XUT1 ut1 nb vss vss sg13_lv_nmos w=0.3u l=6u m=2
XSL1 ut1 trim1 vl vss sg13_lv_nmos w=0.3u l=0.13u
XSR1 ut1 trimb1 vr vss sg13_lv_nmos w=0.3u l=0.13u
Xib2 trim2 trimb2 vdd vss sa_inv
XUT2 ut2 nb vss vss sg13_lv_nmos w=0.3u l=6u m=4
XSL2 ut2 trim2 vl vss sg13_lv_nmos w=0.3u l=0.13u
XSR2 ut2 trimb2 vr vss sg13_lv_nmos w=0.3u l=0.13u
Xib3 trim3 trimb3 vdd vss sa_inv
XUT3 ut3 nb vss vss sg13_lv_nmos w=0.3u l=6u m=8
XSL3 ut3 trim3 vl vss sg13_lv_nmos w=0.6u l=0.13u
XSR3 ut3 trimb3 vr vss sg13_lv_nmos w=0.6u l=0.13u
Xib4 trim4 trimb4 vdd vss sa_inv
XUT4 ut4 nb vss vss sg13_lv_nmos w=0.3u l=6u m=16
XSL4 ut4 trim4 vl vss sg13_lv_nmos w=1.2u l=0.13u
XSR4 ut4 trimb4 vr vss sg13_lv_nmos w=1.2u l=0.13u
Xib5 trim5 trimb5 vdd vss sa_inv
XUT5 ut5 nb vss vss sg13_lv_nmos w=0.3u l=6u m=32
XSL5 ut5 trim5 vl vss sg13_lv_nmos w=2.4u l=0.13u
XSR5 ut5 trimb5 vr vss sg13_lv_nmos w=2.4u l=0.13u
* the extra unit: always on vr (its switch on vdd); its twin switch to vl always off
XUTX utx nb vss vss sg13_lv_nmos w=0.3u l=6u
XSXR utx vdd vr vss sg13_lv_nmos w=0.3u l=0.13u
XSXL utx vss vl vss sg13_lv_nmos w=0.3u l=0.13u
*
* --- tap ---
* half units: the trim unit's length, widths shaped against the threshold law (equal to start);
* step weight 2 R I_half about 22 mV, 11 mV at the threshold
XTA1 tan1 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL1 tan1 ta1 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR1 tan1 tab1 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB1 tbn1 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR1 tbn1 tb1 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL1 tbn1 tbb1 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA2 tan2 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL2 tan2 ta2 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR2 tan2 tab2 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB2 tbn2 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR2 tbn2 tb2 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL2 tbn2 tbb2 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA3 tan3 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL3 tan3 ta3 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR3 tan3 tab3 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB3 tbn3 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR3 tbn3 tb3 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL3 tbn3 tbb3 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA4 tan4 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL4 tan4 ta4 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR4 tan4 tab4 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB4 tbn4 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR4 tbn4 tb4 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL4 tbn4 tbb4 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA5 tan5 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL5 tan5 ta5 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR5 tan5 tab5 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB5 tbn5 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR5 tbn5 tb5 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL5 tbn5 tbb5 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA6 tan6 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL6 tan6 ta6 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR6 tan6 tab6 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB6 tbn6 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR6 tbn6 tb6 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL6 tbn6 tbb6 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA7 tan7 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL7 tan7 ta7 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR7 tan7 tab7 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB7 tbn7 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR7 tbn7 tb7 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL7 tbn7 tbb7 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA8 tan8 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL8 tan8 ta8 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR8 tan8 tab8 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB8 tbn8 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR8 tbn8 tb8 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL8 tbn8 tbb8 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA9 tan9 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL9 tan9 ta9 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR9 tan9 tab9 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB9 tbn9 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR9 tbn9 tb9 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL9 tbn9 tbb9 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA10 tan10 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL10 tan10 ta10 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR10 tan10 tab10 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB10 tbn10 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR10 tbn10 tb10 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL10 tbn10 tbb10 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA11 tan11 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL11 tan11 ta11 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR11 tan11 tab11 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB11 tbn11 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR11 tbn11 tb11 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL11 tbn11 tbb11 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA12 tan12 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL12 tan12 ta12 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR12 tan12 tab12 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB12 tbn12 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR12 tbn12 tb12 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL12 tbn12 tbb12 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA13 tan13 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL13 tan13 ta13 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR13 tan13 tab13 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB13 tbn13 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR13 tbn13 tb13 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL13 tbn13 tbb13 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA14 tan14 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL14 tan14 ta14 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR14 tan14 tab14 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB14 tbn14 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR14 tbn14 tb14 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL14 tbn14 tbb14 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTA15 tan15 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTAL15 tan15 ta15 vl vss sg13_lv_nmos w=0.3u l=0.13u
XTAR15 tan15 tab15 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTB15 tbn15 nb vss vss sg13_lv_nmos w=0.3u l=3.27u m=3
XTBR15 tbn15 tb15 vr vss sg13_lv_nmos w=0.3u l=0.13u
XTBL15 tbn15 tbb15 vl vss sg13_lv_nmos w=0.3u l=0.13u
.ends slicer_dac

* slicer_bias: the units' gate nb for both DACs of the pair. A Vgs-over-R reference: XB1's
* gate-source voltage stands across XRB, so the loop's current is Vgs1 / Rb; XP3 copies it into the
* master diode XMB, whose gate nb the DACs' units share. Rb is an rppd like the DACs' loads, so the
* DAC's scale R I is Vgs1 R / Rb: the resistors' corner and temperature cancel, and XB1, a wide
* device at a density near its zero-temperature-coefficient point, holds Vgs1 within a few % over
* the corners (0.40..0.45 V) where vdd moves by 10.5 %.
.subckt slicer_bias nb ncm vcs inp inn vdd vss
* Vgs/R loop: XB1's Vgs across XRB; XB2 carries XRB's current, XP1/XP2 return it to XB1
XB1 nd1 ng1 vss vss sg13_lv_nmos w=2u l=1u
XRB ng1 vss vss rppd w=0.5u l=60u
XB2 pc nd1 ng1 vss sg13_lv_nmos w=4u l=0.5u
XP1 pc pc vdd vdd sg13_lv_pmos w=4u l=1u
XP2 nd1 pc vdd vdd sg13_lv_pmos w=4u l=1u
* start-up: a leak into nd1 that turns XB2 on from the all-off state (rhigh, a few % of XP2's current)
XST vdd nd1 vss rhigh w=0.5u l=60u
* output: a quarter of the loop's current into the master diode
XP3 nb pc vdd vdd sg13_lv_pmos w=1u l=1u
* master diode: the units' device (0.3u x 6u); m sets the unit current from the loop's copy
XMB nb nb vss vss sg13_lv_nmos w=0.3u l=6u m=7
* nb decoupling: holds the units' gate against the switches' edges
XCB vss nb vss vss sg13_lv_nmos w=4u l=4u
*
* common-mode loop: holds the DACs' common mode (vcs, the mean of vr and vl of both DACs) at the
* input's (vic: inp and inn through rhigh, no DC load on the inputs; its capacitor filters the
* slicers' kicks). A five-device OTA drives ncm, the gates of the DACs' common-mode units: vcs
* above vic raises ncm, and the units pull vr and vl down. ncm's capacitor sets the loop's one slow
* pole (codes do not move the common mode: a code only moves units between vr and vl)
XRI1 inp vic vss rhigh w=0.5u l=40u
XRI2 inn vic vss rhigh w=0.5u l=40u
XCI vss vic vss vss sg13_lv_nmos w=2u l=2u
XCT ct nb vss vss sg13_lv_nmos w=0.3u l=6u m=8
XCA1 ncm vic ct vss sg13_lv_nmos w=2u l=0.5u
XCA2 cmd vcs ct vss sg13_lv_nmos w=2u l=0.5u
XCP2 cmd cmd vdd vdd sg13_lv_pmos w=1u l=1u
XCP1 ncm cmd vdd vdd sg13_lv_pmos w=1u l=1u
XCC vss ncm vss vss sg13_lv_nmos w=4u l=4u
.ends slicer_bias

* --- the code bits' local inverters (minimum sizes: they switch only when a code is written) ---
.subckt sa_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_inv

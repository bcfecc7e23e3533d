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
*  - tap: 15 units, each steered to tu when its thermometer line ta_k is set and to td when clear
*    (tab_k, its complement), and one fixed unit of the 15 units' sum on tu. The pair wires tu to
*    vl and td to vr in the P slicer (the tap raises its threshold) and the reverse in the M slicer:
*    at code 0 each side carries the 15 units' sum, so h1(0) = 0 by construction, and code k moves
*    k units from td to tu, 2 I_k each on vr - vl.
*  - decoupling on vr and vl holds them against the aux pair's kicks while the loads' RC (~0.1 ns) lets a code
*    settle within a cycle (the benches step codes while the slicer resets).
* No gate here moves when the slicer fires; the only clocked devices are the slicer's own.
*
* Ports: trim5..trim0 ta15..ta1 tab15..tab1 nb ncm vcs vr vl tu td vdd vss
.subckt slicer_dac trim5 trim4 trim3 trim2 trim1 trim0
+ ta15 ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1
+ tab15 tab14 tab13 tab12 tab11 tab10 tab9 tab8 tab7 tab6 tab5 tab4 tab3 tab2 tab1
+ nb ncm vcs vr vl tu td vdd vss
* loads: rppd, one width, matched pair, ~4 kohm (R sets the scale with slicer_bias's Rb); their
* drop, set by the common-mode units, puts vr and vl at the input's common mode, where the aux
* pair is the input pair's replica (threshold per volt of vr - vl 0.56 at ss against 0.67 at ff
* with the loads' drop fixed: the design note on the aux pair's common mode)
XRR vdd vr vss rppd w=0.5u l=7.7u
XRL vdd vl vss rppd w=0.5u l=7.7u
* common-mode units: always on, one each side, on the gate ncm of the pair's common-mode loop
* (slicer_bias), which sets them so that vr and vl sit at the input's common mode; 8 um long so
* that the OTA's output range covers every corner (1.5 um sank too much at ff_hot_lv even with
* ncm at its floor: the design note on the aux pair's common mode)
XUCR vr ncm vss vss sg13_lv_nmos w=0.3u l=8u m=18
XUCL vl ncm vss vss sg13_lv_nmos w=0.3u l=8u m=18
* common-mode sense: vr and vl into vcs, the loop's sense node shared by both DACs (rppd like the
* loads, so the differential scale stays a ratio of rppd: R || Rs)
XRSR vr vcs vss rppd w=0.5u l=40u
XRSL vl vcs vss rppd w=0.5u l=40u
* decoupling: MOS capacitors (gate on the node, channel on vss, inverted at ~0.8 V), ~13 fF: with
* the loads ~0.1 ns, so a code settles within the reset (4u x 4u, 0.45 ns, did not: the design note
* on the DAC's settling)
XCDR vss vr vss vss sg13_lv_nmos w=1u l=1.5u
XCDL vss vl vss vss sg13_lv_nmos w=1u l=1.5u
*
* --- trim ---
* unit: 0.3u x 5.4u at ~0.5 uA, overdrive ~0.25 V: long and in strong inversion, so units match
* (sigma dI/I about 2 % by the kit's mismatch parameters; DNL at the MSB ~ sqrt(63) of it); the
* master diode's device is 6u long, so a unit carries 6/5.4 of the master's share (LSB ~2 mV at ss
* at the lane's common mode)
* switches: gates at full supply (static); each bit's pair as wide as its current needs, so the
* units' drains stay in saturation (one 0.3u switch took bit 5's 32 units into triode: DNL -0.59
* LSB at the MSB; the design note on the switch drop)
Xib0 trim0 trimb0 vdd vss sa_inv
XUT0 ut0 nb vss vss sg13_lv_nmos w=0.3u l=5.4u m=1
XSL0 ut0 trim0 vl vss sg13_lv_nmos w=0.3u l=0.13u
XSR0 ut0 trimb0 vr vss sg13_lv_nmos w=0.3u l=0.13u
Xib1 trim1 trimb1 vdd vss sa_inv
XUT1 ut1 nb vss vss sg13_lv_nmos w=0.3u l=5.4u m=2
XSL1 ut1 trim1 vl vss sg13_lv_nmos w=0.3u l=0.13u
XSR1 ut1 trimb1 vr vss sg13_lv_nmos w=0.3u l=0.13u
Xib2 trim2 trimb2 vdd vss sa_inv
XUT2 ut2 nb vss vss sg13_lv_nmos w=0.3u l=5.4u m=4
XSL2 ut2 trim2 vl vss sg13_lv_nmos w=0.3u l=0.13u
XSR2 ut2 trimb2 vr vss sg13_lv_nmos w=0.3u l=0.13u
Xib3 trim3 trimb3 vdd vss sa_inv
XUT3 ut3 nb vss vss sg13_lv_nmos w=0.3u l=5.4u m=8
XSL3 ut3 trim3 vl vss sg13_lv_nmos w=0.6u l=0.13u
XSR3 ut3 trimb3 vr vss sg13_lv_nmos w=0.6u l=0.13u
Xib4 trim4 trimb4 vdd vss sa_inv
XUT4 ut4 nb vss vss sg13_lv_nmos w=0.3u l=5.4u m=16
XSL4 ut4 trim4 vl vss sg13_lv_nmos w=1.2u l=0.13u
XSR4 ut4 trimb4 vr vss sg13_lv_nmos w=1.2u l=0.13u
Xib5 trim5 trimb5 vdd vss sa_inv
XUT5 ut5 nb vss vss sg13_lv_nmos w=0.3u l=5.4u m=32
XSL5 ut5 trim5 vl vss sg13_lv_nmos w=2.4u l=0.13u
XSR5 ut5 trimb5 vr vss sg13_lv_nmos w=2.4u l=0.13u
* the extra unit: always on vr (its switch on vdd); its twin switch to vl always off
XUTX utx nb vss vss sg13_lv_nmos w=0.3u l=5.4u
XSXR utx vdd vr vss sg13_lv_nmos w=0.3u l=0.13u
XSXL utx vss vl vss sg13_lv_nmos w=0.3u l=0.13u
*
* --- tap ---
* units: the trim unit's width (one size of device), m=3, lengths shaped against the threshold law:
* at one length the steps at ss fell from 10.9 to 10.2 mV over the codes (the pair's differential
* current compresses as h1 grows); each length was scaled by its measured step over 10.95 mV (the
* tap table at ss at the lane's common mode, development runs 12:51..13:12 UTC; units 1 and 2 then
* apart by their readings: the first step read 0.5 mV above the second at ss and tt alike). Step
* weight 2 R I_k. The fixed unit's length makes its m=45 the units' sum.
XT1 tn1 nb vss vss sg13_lv_nmos w=0.3u l=2.53u m=3
XTU1 tn1 ta1 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD1 tn1 tab1 td vss sg13_lv_nmos w=0.3u l=0.13u
XT2 tn2 nb vss vss sg13_lv_nmos w=0.3u l=2.41u m=3
XTU2 tn2 ta2 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD2 tn2 tab2 td vss sg13_lv_nmos w=0.3u l=0.13u
XT3 tn3 nb vss vss sg13_lv_nmos w=0.3u l=2.52u m=3
XTU3 tn3 ta3 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD3 tn3 tab3 td vss sg13_lv_nmos w=0.3u l=0.13u
XT4 tn4 nb vss vss sg13_lv_nmos w=0.3u l=2.47u m=3
XTU4 tn4 ta4 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD4 tn4 tab4 td vss sg13_lv_nmos w=0.3u l=0.13u
XT5 tn5 nb vss vss sg13_lv_nmos w=0.3u l=2.43u m=3
XTU5 tn5 ta5 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD5 tn5 tab5 td vss sg13_lv_nmos w=0.3u l=0.13u
XT6 tn6 nb vss vss sg13_lv_nmos w=0.3u l=2.38u m=3
XTU6 tn6 ta6 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD6 tn6 tab6 td vss sg13_lv_nmos w=0.3u l=0.13u
XT7 tn7 nb vss vss sg13_lv_nmos w=0.3u l=2.32u m=3
XTU7 tn7 ta7 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD7 tn7 tab7 td vss sg13_lv_nmos w=0.3u l=0.13u
XT8 tn8 nb vss vss sg13_lv_nmos w=0.3u l=2.26u m=3
XTU8 tn8 ta8 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD8 tn8 tab8 td vss sg13_lv_nmos w=0.3u l=0.13u
XT9 tn9 nb vss vss sg13_lv_nmos w=0.3u l=2.19u m=3
XTU9 tn9 ta9 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD9 tn9 tab9 td vss sg13_lv_nmos w=0.3u l=0.13u
XT10 tn10 nb vss vss sg13_lv_nmos w=0.3u l=2.11u m=3
XTU10 tn10 ta10 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD10 tn10 tab10 td vss sg13_lv_nmos w=0.3u l=0.13u
XT11 tn11 nb vss vss sg13_lv_nmos w=0.3u l=2.02u m=3
XTU11 tn11 ta11 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD11 tn11 tab11 td vss sg13_lv_nmos w=0.3u l=0.13u
XT12 tn12 nb vss vss sg13_lv_nmos w=0.3u l=1.93u m=3
XTU12 tn12 ta12 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD12 tn12 tab12 td vss sg13_lv_nmos w=0.3u l=0.13u
XT13 tn13 nb vss vss sg13_lv_nmos w=0.3u l=1.85u m=3
XTU13 tn13 ta13 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD13 tn13 tab13 td vss sg13_lv_nmos w=0.3u l=0.13u
XT14 tn14 nb vss vss sg13_lv_nmos w=0.3u l=1.75u m=3
XTU14 tn14 ta14 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD14 tn14 tab14 td vss sg13_lv_nmos w=0.3u l=0.13u
XT15 tn15 nb vss vss sg13_lv_nmos w=0.3u l=1.78u m=3
XTU15 tn15 ta15 tu vss sg13_lv_nmos w=0.3u l=0.13u
XTD15 tn15 tab15 td vss sg13_lv_nmos w=0.3u l=0.13u
* the fixed unit: the 15 units' sum (m = 45 of the unit's device) always on tu
XTF tu nb vss vss sg13_lv_nmos w=0.3u l=2.163u m=45
.ends slicer_dac

* slicer_bias: the units' gate nb for both DACs of the pair. A Vgs-over-R reference: XB1's
* gate-source voltage stands across XRB, so the loop's current is Vgs1 / Rb; XP3 copies it into the
* master diode XMB, whose gate nb the DACs' units share. Rb is an rppd like the DACs' loads, so the
* DAC's scale R I is Vgs1 R / Rb: the resistors' corner and temperature cancel, and XB1 (2u/1u at
* ~14 uA, where its Vgs moves least with temperature among the widths tried: 2u, 2.5u, 3u) holds
* Vgs1 at 0.40..0.45 V over the corners where vdd moves by 10.5 %. The DAC's scale spans about
* +-5 % over the seven corners (the design note on the DAC's scale over the corners).
.subckt slicer_bias nb ncm vcs inp inn vdd vss
* Vgs/R loop: XB1's Vgs across XRB; XB2 carries XRB's current, XP1/XP2 return it to XB1
XB1 nd1 ng1 vss vss sg13_lv_nmos w=2u l=1u
XRB ng1 vss vss rppd w=0.5u l=60u
XB2 pc nd1 ng1 vss sg13_lv_nmos w=4u l=0.5u
XP1 pc pc vdd vdd sg13_lv_pmos w=8u l=2u
XP2 nd1 pc vdd vdd sg13_lv_pmos w=8u l=2u
* start-up: a leak into nd1 that turns XB2 on from the all-off state (rhigh 240u: ~0.5 uA, against the
* loop's 14 uA; at 60u its rhigh current moved the scale 5 % between the resistors' corners)
XST vdd nd1 vss rhigh w=0.5u l=240u
* output: a quarter of the loop's current into the master diode; the mirror 2 um long, as its two
* sides sit at drain voltages 0.1..0.2 V apart
XP3 nb pc vdd vdd sg13_lv_pmos w=2u l=2u
* master diode: the unit's width, 6u long, m=7: a trim unit (5.4u) carries ~0.5 uA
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
* (vic's capacitor small: the inputs see vic's charge through the rhigh for a single-ended step)
XCI vss vic vss vss sg13_lv_nmos w=0.5u l=0.5u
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

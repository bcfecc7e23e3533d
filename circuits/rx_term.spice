* rx_term: pads, ESD, 100 ohm poly termination to an on-chip vcm, input-zeroing switches.
* Ports (the architecture, Blocks): padp padn inp inn zero vdd vss.
*   zero = 0: the pads pass to inp/inn through transmission gates (the CTLE's gates are the load).
*   zero = 1: the series gates open, inp and inn are shorted together and to vcm; the pads stay
*             terminated, so the channel sees the same 100 ohm in both modes.
* vcm = 0.736 vdd from an rppd divider (both arms of one material and width, so the ratio holds at
*   every corner), decoupled by cap_cmim: the CTLE's input common mode, 0.84 / 0.88 / 0.93 V at
*   ss / tt / ff, high enough that the CTLE's tails stay saturated at ss.
* Pin capacitance: 110..116 fF with zero = 1 (pad metal, ESD, termination, switches) and 270..275 fF
*   in operation, with the CTLE's gates (~105 fF) and the 10 fF wire behind the series switch; behind
*   the line's 25 ohm (50 ohm source || 50 ohm termination) that is a 23 GHz pole.
.subckt rx_term padp padn inp inn zero vdd vss

* --- pads: metal C + kit ESD (the two diodes are ~52 fF at 0.88 V) ---
cpadp padp vss 40f   $ pad metal (80 um pad on TopMetal2, ~30 fF + fringe), the kit's bondpad model is empty
cpadn padn vss 40f   $ pad metal (80 um pad on TopMetal2, ~30 fF + fringe), the kit's bondpad model is empty
XDpu vdd padp vss diodevdd_2kv  $ kit ESD, 2 kV HBM, pad to vdd
XDpd vdd padp vss diodevss_2kv  $ kit ESD, 2 kV HBM, pad to vss
XDnu vdd padn vss diodevdd_2kv
XDnd vdd padn vss diodevss_2kv

* --- termination: 2 x 50 ohm rppd. w=4u keeps the head resistance (35 ohm um / w per end, no
*     corner spread) a third of the total, so only the body's 234..286 ohm/sq moves it:
*     R = rsh*0.5/4.006 + 17.5 = 46.7 / 50.0 / 53.2 ohm (bcs/typ/wcs); 94.5..107.3 ohm diff measured
*     over ff..ss_cold. No DC current flows (the board couples AC) ---
XRtp padp vcm vss rppd w=4u l=0.5u
XRtn padn vcm vss rppd w=4u l=0.5u

* --- vcm: rppd divider, 12 kohm total (100 uA, 0.12 mW at tt); same w=1u in both arms so the
*     head resistance ratio matches. Source 2.3 kohm with 2.7 pF: 26 MHz, far below the data, and
*     the centre tap carries no differential current ---
XRva vdd vcm vss rppd w=1u l=12.0u    $ 3.17 kohm
XRvb vcm vss vss rppd w=1u l=34.0u    $ 8.84 kohm
XCv vcm vss cap_cmim w=42u l=42u      $ 2.7 pF decoupling

* --- zero buffer: zb = not zero, small inverter (a static control; drives ~40 fF of gates) ---
XMzp zb zero vdd vdd sg13_lv_pmos w=2u l=0.13u
XMzn zb zero vss vss sg13_lv_nmos w=1u l=0.13u

* --- series transmission gates, on when zero = 0. At vcm 0.84 V (ss) an NMOS alone has little
*     overdrive, so both devices are wide: 12u/24u give 150 / 220 ohm (tt / ss; 6u/3u gave 615 / 876,
*     a 1.6 GHz pole with the CTLE's gates at ss); with the CTLE gate (~105 fF) and wire the pole is
*     now near 7 GHz. Off, their source-drain coupling is well under 1 fF ---
XMsnp padp zb inp vss sg13_lv_nmos w=12u l=0.13u ng=4
XMspp padp zero inp vdd sg13_lv_pmos w=24u l=0.13u ng=8
XMsnn padn zb inn vss sg13_lv_nmos w=12u l=0.13u ng=4
XMspn padn zero inn vdd sg13_lv_pmos w=24u l=0.13u ng=8

* --- zeroing gates, on when zero = 1: inp to inn (sets the differential residual) and each to vcm.
*     1u/2u (~1 kohm) is ample: the residual measured with full PRBS at the pads is below 1 uV ---
XMxn inp zero inn vss sg13_lv_nmos w=1u l=0.13u
XMxp inp zb inn vdd sg13_lv_pmos w=2u l=0.13u
XMcpn inp zero vcm vss sg13_lv_nmos w=1u l=0.13u
XMcpp inp zb vcm vdd sg13_lv_pmos w=2u l=0.13u
XMcnn inn zero vcm vss sg13_lv_nmos w=1u l=0.13u
XMcnp inn zb vcm vdd sg13_lv_pmos w=2u l=0.13u
.ends rx_term

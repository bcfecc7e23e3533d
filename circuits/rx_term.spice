* rx_term: pads, ESD, 100 ohm poly termination to an on-chip vcm, input-zeroing switches.
* Ports (the architecture, Blocks): padp padn inp inn zero vdd vss.
*   zero = 0: pads pass to inp/inn through transmission gates (the CTLE's gates are the only load).
*   zero = 1: the series gates open, inp and inn are shorted together and to vcm; the pads stay
*             terminated, so the channel sees the same 100 ohm in both modes.
* vcm = 0.72 vdd from an rppd divider (ratio held across corners, both arms of one material),
*   decoupled by cap_cmim; it is the CTLE's input common mode (0.86 V at tt).
.subckt rx_term padp padn inp inn zero vdd vss

* --- pads: metal C + kit ESD; about 200 fF per pin with the diodes (~52 fF), the termination,
*     the series switch and the CTLE gate behind it ---
cpadp padp vss 100f  $ pad metal, the kit's bondpad model is empty
cpadn padn vss 100f  $ pad metal, the kit's bondpad model is empty
XDpu vdd padp vss diodevdd_2kv  $ kit ESD, 2 kV HBM, to vdd
XDpd vdd padp vss diodevss_2kv  $ kit ESD, 2 kV HBM, to vss
XDnu vdd padn vss diodevdd_2kv
XDnd vdd padn vss diodevss_2kv

* --- termination: 2 x 50 ohm rppd. w=4u keeps the head resistance (35 ohm um / w per end,
*     fixed) a third of the total, so only the body's 234..286 ohm/sq spread moves it:
*     R = rsh*0.5/4.006 + 17.5 = 46.7 / 50.0 / 53.2 ohm (bcs/typ/wcs), 93..106 ohm diff ---
XRtp padp vcm vss rppd w=4u l=0.5u
XRtn padn vcm vss rppd w=4u l=0.5u

* --- vcm: rppd divider, 0.72 of vdd, 12 kohm total (100 uA, 0.12 mW); same w so the head
*     resistance ratio matches the body ratio. 3.4 kohm source, 2.7 pF: 17 MHz corner,
*     far below the data's spectrum, and the centre tap carries no differential current ---
XRva vdd vcm vss rppd w=1u l=12.0u    $ 3.17 kohm
XRvb vcm vss vss rppd w=1u l=34.0u    $ 8.84 kohm
XCv vcm vss cap_cmim w=42u l=42u      $ 2.7 pF decoupling

* --- zero buffer: zb = not zero, minimum-size inverter (static control) ---
XMzp zb zero vdd vdd sg13_lv_pmos w=1u l=0.13u
XMzn zb zero vss vss sg13_lv_nmos w=0.5u l=0.13u

* --- series transmission gates, on when zero = 0. At vcm ~0.86 V an NMOS alone has
*     Vgs-Vth ~0.2 V at ss, so the PMOS carries most: W=6u/3u gives ~150 ohm, which with
*     the CTLE gate (~60 fF) is a 17 GHz pole; off, ~2 fF couples the pad to inp ---
XMsnp padp zb inp vss sg13_lv_nmos w=3u l=0.13u
XMspp padp zero inp vdd sg13_lv_pmos w=6u l=0.13u
XMsnn padn zb inn vss sg13_lv_nmos w=3u l=0.13u
XMspn padn zero inn vdd sg13_lv_pmos w=6u l=0.13u

* --- zeroing, on when zero = 1: inp to inn (the differential residual) and each to vcm;
*     1u/2u gates: ~1 kohm each is ample against ~2 fF of off-switch coupling ---
XMxn inp zero inn vss sg13_lv_nmos w=1u l=0.13u
XMxp inp zb inn vdd sg13_lv_pmos w=2u l=0.13u
XMcpn inp zero vcm vss sg13_lv_nmos w=1u l=0.13u
XMcpp inp zb vcm vdd sg13_lv_pmos w=2u l=0.13u
XMcnn inn zero vcm vss sg13_lv_nmos w=1u l=0.13u
XMcnp inn zb vcm vdd sg13_lv_pmos w=2u l=0.13u
.ends rx_term

* ctle: one source-degenerated differential stage with rppd loads and RC degeneration.
* Ports (the architecture, Blocks): inp inn sp sn vdd vss.
* inp above inn drives sp above sn (M1 on inp pulls sn down).
* Bias: Iref = (vdd - Vgs(Mb)) / Rb into the diode Mb, mirrored 1:8 into each tail.
*   Output CM = vdd - 8 RL/Rb (vdd - Vgs): RL and Rb are both rppd, so their ratio holds at
*   every resistor corner, and the drop grows with vdd (slope 8 RL/Rb ~0.5), which keeps the CM
*   inside 0.80..0.90 V from 1.14 to 1.26 V.
.subckt ctle inp inn sp sn vdd vss

* --- loads: 440 ohm rppd, w=2u (head 35 ohm fixed); drop 0.75 mA x 440 = 0.33 V at tt ---
XRL1 vdd sn vss rppd w=2u l=3.12u
XRL2 vdd sp vss rppd w=2u l=3.12u

* --- input pair: w=30u l=0.2u, gm ~6 mS at 0.75 mA; L above minimum for offset
*     (Vth sigma 3.9 mV/sqrt(6 um^2) = 1.6 mV per device) ---
XM1 sn inp s1 vss sg13_lv_nmos w=30u l=0.2u ng=10
XM2 sp inn s2 vss sg13_lv_nmos w=30u l=0.2u ng=10

* --- degeneration: Rs = 500 ohm (gm Rs/2 ~1.5: DC gain ~gm RL / 2.5), Cs = 0.8 pF:
*     zero at 1/(2 pi Rs Cs) ~400 MHz, pole (1 + gm Rs/2) higher, near 1 GHz ---
XRs s1 s2 vss rppd w=2u l=2.045u
XCs s1 s2 cap_cmim w=23u l=23u

* --- tails: 1:8 mirror of Mb, w=48u l=1u. Tail mismatch passes to the output as
*     dI/I x 0.33 V, so the area is large (sigma Vth 0.56 mV per device) ---
XM3 s1 nb vss vss sg13_lv_nmos w=96u l=1u ng=16
XM4 s2 nb vss vss sg13_lv_nmos w=96u l=1u ng=16

* --- bias reference: Rb = 7.4 kohm rppd from vdd into the diode Mb (w=6u l=1u), ~94 uA ---
XRb vdd nb vss rppd w=1u l=28.4u
XMb nb nb vss vss sg13_lv_nmos w=12u l=1u ng=2
XCb nb vss cap_cmim w=10u l=10u   $ 150 fF: quiets the tail gates against supply and kickback
.ends ctle

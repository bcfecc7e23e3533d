* ctle: one source-degenerated differential stage, rppd loads, RC degeneration, own bias.
* Ports (the architecture, Blocks): inp inn sp sn vdd vss.
* inp above inn drives sp above sn (M1 on inp pulls sn down).
* Peaking is set with the DFE (DR-11): through the 14 dB channel h1 at sp/sn stays at 55..66 mV
* at every corner, inside the 40..110 mV of the ctle row, and the later cursors are cut.
* Bias: Iref = (vdd - Vgs(Mb)) / Rb into the diode Mb, mirrored 1:8 into each tail. The output CM
*   is vdd - 8 (RL/Rb) (vdd - Vgs): RL and Rb are both rppd, so the ratio holds at every resistor
*   corner, and the drop grows with vdd (slope about 0.5), which keeps the CM at 0.83..0.87 V from
*   1.14 to 1.26 V, inside the 0.80..0.90 V that the NMOS-input slicers want.
.subckt ctle inp inn sp sn vdd vss

* --- loads: 440 ohm rppd (397 / 483 at bcs / wcs); 0.78 mA x 440 = 0.34 V drop at tt.
*     w=5u l=8.34u (42 um^2): the kit's area-scaled rsh mismatch moves the output by dR/R x 0.34 V,
*     so the loads are wide; 42 um^2 keeps that near 1 mV sigma. ~4 fF each to substrate ---
XRL1 vdd sn vss rppd w=5u l=8.34u
XRL2 vdd sp vss rppd w=5u l=8.34u

* --- input pair: w=40u l=0.26u, 10 fingers; gm 7.2 mS at 0.78 mA (tt). L above minimum for offset
*     (Vth sigma 3.9 mV/sqrt(10.4 um^2) = 1.2 mV per device) and for tail headroom (lower Vth).
*     Gate C about 105 fF per pin, behind rx_term's series switch ---
XM1 sn inp s1 vss sg13_lv_nmos w=40u l=0.26u ng=10
XM2 sp inn s2 vss sg13_lv_nmos w=40u l=0.26u ng=10

* --- degeneration: Rs = 300 ohm rppd between the sources (gm Rs/2 about 1.1: DC gain +2.6 dB),
*     Cs = 0.80 pF cap_cmim (23 x 23 um): zero at 1/(2 pi Rs Cs) = 0.66 GHz; with the load pole this
*     gives +5.5 dB at 1 GHz and a peak of +6.8 dB at 2.5 GHz (tt). More degeneration cancelled h1 ---
XRs s1 s2 vss rppd w=2u l=2.045u
XCs s1 s2 cap_cmim w=23u l=23u

* --- tails: 1:8 mirrors of Mb, w=96u l=1u, 16 fingers. Vdsat 0.22 V (tt) / 0.25 V (ss) under a
*     Vds of 0.33 / 0.29 V; tail mismatch reaches the output as about 0.5 dI/I x 0.34 V, so the area
*     is large (Vth sigma 0.4 mV per device) ---
XM3 s1 nb vss vss sg13_lv_nmos w=96u l=1u ng=16
XM4 s2 nb vss vss sg13_lv_nmos w=96u l=1u ng=16

* --- bias reference: Rb = 7.4 kohm rppd from vdd into the diode Mb (w=12u l=1u, 1/8 of a tail),
*     about 95 uA at tt; Cb 150 fF holds the tail gates against supply and kickback ---
XRb vdd nb vss rppd w=1u l=28.4u
XMb nb nb vss vss sg13_lv_nmos w=12u l=1u ng=2
XCb nb vss cap_cmim w=10u l=10u
.ends ctle

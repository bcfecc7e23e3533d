# ctle: tail sources at the edge of saturation at ss

**Failure.** With tails of w=48u l=1u and vcm = 0.72 vdd, the op at ss (1.14 V, 105 C) gave the tail
Vds 0.237 V against its Vdsat 0.251 V (`python3 benches/fe_pulse.py ss`, op lines of M3): the tail was
in triode, so its current, and with it the output CM and the gain, would follow the input CM and vdd.

**Cause.** Vs = vcm - Vgs(M1): at ss the input pair's Vgs is largest and vcm (a fixed fraction of
vdd) smallest, and a 48u/1u tail needs 0.25 V at 0.6 mA.

**Fix.** Tail width doubled to 96u (Vdsat 0.216 V at tt, 0.251 V at ss, and half the mismatch),
vcm raised to 0.736 vdd (0.884 V at tt), and the input pair lengthened to 0.26 um (lower Vth in this
kit's lv NMOS, so more Vs). Tail Vds is now 0.334 / 0.293 / 0.385 / 0.258 V at tt / ss / ff / ss_cold
against Vdsat 0.216 / 0.251 / 0.201 / 0.176 V.

# ctle: first cut peaked too much and cancelled h1

**Failure.** The first cut (Rs = 500 ohm, Cs = 0.8 pF, gm Rs/2 about 1.7) gave 6.7 dB of peak over
DC and, through a 14 dB stand-in channel, h1 at sp/sn of 33.5 mV at tt, 36 mV at ss and 37 mV at ff
(`python3 benches/fe_pulse.py CORNER --chan ...`, PRBS7 fit): below the ctle row's 40..110 mV at every
corner, the DR-11 failure (the error-free tap window clips at code 0).

**Cause.** The peaking had been sized as a floor, to open the eye without the DFE; with the DFE's tap
taking h1, the CTLE only has to leave h1 inside the tap range and shrink h2 and later cursors.

**Fix.** Rs lowered to 300 ohm (gm Rs/2 about 1.1), Cs kept: DC gain rises from -0.1 to +2.6 dB, the
gain at 1 GHz stays near +5.4 dB, and on the project's channel14 h1 is 61..66 mV at tt, ss, ff and
ss_cold (tap codes about 5..6), with the post-DFE eye estimate at ss still 198 mV.

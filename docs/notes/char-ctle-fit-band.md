# Characterisation: the CTLE's two-pole fit over too wide a band

**Seen.** The first characterisation at tt fitted the CTLE's ac response (inp-inn to sp-sn, the
front end loaded as in the lane) with gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) over 1 MHz..8 GHz:
the largest error was 12.9 % of the peak |H|, and 4.7 % below 2 GHz.

**Cause.** The transistor CTLE has more than two poles (the loads' and the pair's parasitics above
5 GHz); a fit that must also follow the roll-off above 4 GHz pulls the zero and the first pole
away from where the signal through the 14 dB channel lies (its energy is below about 2 GHz).

**Fix.** The fit runs over 1 MHz..3 GHz (benches/characterise.py, FIT_F_MAX): 2.0 % largest error
there at tt, 0.7 % below 2 GHz. The fit's own check is printed by the model bench:
chan14_pulse through the fitted CTLE against the transistor front end's fe_pulse, 2.1 % of the
pulse's peak at tt, of which about 2 % is the CTLE's compression (vlin 0.95 V at a 0.24 V cursor),
which the model applies separately.

**Run.** `python3 benches/characterise.py --corner tt`, 2026-12-20, schematic tt.

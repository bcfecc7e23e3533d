# Slicer: differential kickback at sp/sn (FC-5)

**Seen.** The design review (FC-5) read the first cut's eyes on the slicers' own kickback: ones
dipping and zeros rising at the sampling instant, the common mode sagging 44..63 mV. Measured
with `kickback` of benches/slicer_char.py (P slicer, codes 32, tap 0, tt, input alternating
+-30 mV through the CTLE's output resistance, 429 ohm, and 20 fF of wire a side; instants = clk
crossing + the aperture): without neutralisation the pair lost 19.3 % of its input at its own
sampling instant, left +3.6 mV towards its decision at the other half's instant half a period
later, and the common mode at an instant dropped 44 mV.

**Cause.** At clk the x nodes fall from vdd to ~0 within ~100 ps. Each input device's
gate-drain capacitance couples its own x node onto its gate: the side with the larger input
falls first and pulls its own input down, so the differential input shrinks while the slicer
samples it (the ones dip, the zeros rise) and the rest of the swing is left on sp/sn.

**Fix.** A dummy on each input, on the other side's x node: an NMOS of half the input device's
width (3u, ng 2) with source and drain both on that x node, gate on the input (two overlap
edges of 3u against the input device's one drain edge of 6u). Each input then sees both x nodes
alike and only their common swing. At tt: 2.4 % lost at the own instant, -0.12 mV at the other
half's instant; the common-mode drop grows to 55 mV (the dummies couple the common swing too),
which the model carries as kick_cm.

**Run.** `python3 benches/slicer_char.py --kick tt`, 2026-12-20 (before: the same function on the
netlist with the two dummies removed, a development deck). The figures at each corner are in the
pair's datasheet.

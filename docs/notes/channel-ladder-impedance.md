# Channel: a ladder with the delay taken out loses its impedance

**Seen.** The first channel kept 1 ns of the trace's 6 ns in 32 L-C sections (31 ps each) carrying
the skin pairs and dielectric branches, with the rest in an ideal T line. With a sixth of the line
L and C but all of the trace's R, the ladder's R/wL was about 1 at 1 GHz (15 times the trace's):
its impedance was about 64 ohm at -10 degrees instead of 50 ohm. To reach 14.3 dB at 1 GHz the
loss laws had to be scaled by 1.28 to 1.5, the loss at 4 GHz came out up to 3 dB above an exact
distributed line of the same laws, and compensating the pairs' internal inductance in the
section L drove that L negative for scales above 2.5 (checked in numpy on the written values,
`python3 channel/gen_channel.py` of that version).

**Cause.** Loss R/(2 Z0) + G Z0/2 and the line's impedance hold only while R << wL and G << wC.
Taking the delay out of an L-C ladder takes out the L and C that make that true.

**Fix.** Cells with no line L or C whose shunt arm is the series arm's dual (R' = Z0^2/R,
C' = L/Z0^2; the DC resistance aside): each cell is 50 ohm at every frequency, so the delay goes
wholly into the T lines, the loss needs no scale (skin 124 ohm/m against 131 for exact lines,
same dielectric), and the pulse's cursors agree with exact lines within 0.015 of the peak.
Nine cells a side replace 32 sections. The channel's README (Topology) describes it.

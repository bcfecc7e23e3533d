# Front end: rx_term and ctle (first cut, schematic)

Two cells of the data path, pad to slicer input: `rx_term` (circuits/rx_term.spice) and `ctle`
(circuits/ctle.spice). Transistor first cut on SG13G2 lv devices, not drawn. Every figure below was
simulated here in ngspice with the kit's corner models and names its command; the channel is the
project's channel14 (14.3 dB at 1 GHz), the drive 800 mVppd into a matched 100 ohm (EMF 1.6 Vppd
behind 50 ohm per side), 40 ps edges. Loads as in the lane: 10 fF of wire at inp/inn, 40 fF at each
of sp/sn (both speculative pairs' gates and 20 fF of wire; to be confirmed by the slicer pair).

## Ports

| cell | ports (order) | notes |
|---|---|---|
| rx_term | padp padn inp inn zero vdd vss | zero is a CMOS level: 1 opens the series gates and shorts inp to inn at vcm |
| ctle | inp inn sp sn vdd vss | inp above inn gives sp above sn |

## Circuits

**rx_term.** Per pad: 40 fF of pad metal (ideal C: the kit's bondpad model is empty),
diodevdd_2kv and diodevss_2kv, 50 ohm of rppd (w=4u l=0.5u: the fixed head resistance is a third of
it, so only the body's sheet spread moves it) to vcm. vcm = 0.736 vdd from a 12 kohm rppd divider
with 2.7 pF of cap_cmim. Series transmission gates 12u/24u (150 ohm at tt, 216 at ss) to inp/inn;
zeroing gates 1u/2u from inp to inn and from each to vcm; an inverter makes zb.

**ctle.** NMOS pair 40u/0.26u (10 fingers) with 96u/1u tails (1:8 mirrors of a 12u/1u diode fed
by 7.4 kohm of rppd from vdd), 300 ohm rppd and 0.80 pF cap_cmim between the sources, 440 ohm rppd
loads (w=5u, 42 um^2 each, for matching). The output CM is vdd - 8 (RL/Rb)(vdd - Vgs): one
material sets RL/Rb, and the drop follows vdd with a slope near 0.5. Sizes and their reasons are
in the files, beside each device.

## Figures by corner

Commands: `python3 benches/fe_pulse.py CORNER --chan channel/channel.spice:channel14 --bits 400`
(operating point, AC, noise, PRBS7 through the channel with a least-squares pulse fit at the
cursor-maximising phase, the eye conditioned on the previous bit over 253 bits after settling);
`python3 benches/fe_checks.py CORNER` (termination, pin C, output resistance, DC and 1 GHz
compression, zero residual with 127 bits of PRBS7 at the pads through channel14); the offset rows
from 12 mismatch seeds with the res, cap and MOS mismatch sections that signoff uses (the deck
benches/ctle_offset.sp, checked under `signoff sim` on a scratch configuration at tt, ss and ff:
same values).

| figure | tt | ss | ff | ss_cold | contract |
|---|---|---|---|---|---|
| vcm at inp/inn (V) | 0.884 | 0.840 | 0.927 | 0.840 | for the CTLE |
| CM at sp/sn, operating point (V) | 0.853 | 0.834 | 0.866 | 0.849 | 0.80..0.90 |
| CM at sp/sn at the sampling instants, PRBS (V) | 0.853 | 0.834 | 0.866 | 0.849 | |
| StrongARM input device (6u/0.13u) at that CM: Vth / overdrive (V) | 0.453 / 0.400 | 0.471 / 0.363 | 0.415 / 0.451 | 0.518 / 0.331 | overdrive >= 0.25 |
| output resistance at sp (ohm, 1 MHz) | 429 | 477 | 385 | 471 | for the slicer benches (DR-7) |
| CTLE power (mW) | 1.98 | 1.50 | 2.63 | 1.45 | <= 4, target 2 at tt |
| rx_term power, vcm divider (mW) | 0.12 | 0.10 | 0.15 | 0.10 | |
| CTLE gain, DC (dB) | 2.62 | 1.76 | 3.10 | 2.85 | |
| CTLE gain, 1 GHz (dB) | 5.47 | 4.71 | 5.57 | 6.20 | |
| CTLE peak (dB at GHz) | 6.84 at 2.52 | 5.47 at 2.12 | 7.59 at 3.17 | 7.28 at 2.24 | |
| pulse h-1 (mV) | 4.9 | 5.5 | 4.5 | 5.7 | |
| pulse cursor (mV) | 231.2 | 216.3 | 232.3 | 252.2 | |
| pulse h1 (mV) | 60.6 | 55.0 | 65.9 | 59.2 | 40..110 |
| pulse h2 (mV) | 28.2 | 24.4 | 30.8 | 27.2 | |
| pulse h3 (mV) | 17.6 | 15.6 | 18.6 | 17.6 | |
| eye conditioned on the previous bit (mV) | 291.8 | 280.2 | 283.8 | 333.5 | >= 120 at ss (floor 80) |
| 2 (cursor - sum of other |h| to h12, except h1) (mV) | 241.9 | 233.0 | 233.0 | 281.2 | worst-case estimate |
| termination, differential (ohm) | 99.8 | 104.8 | 94.5 | 107.3 | 85..115 |
| pin C, zero = 0 / zero = 1 (fF) | 274 / 113 | 270 / 116 | 275 / 110 | 271 / 111 | about 200 |
| DC out / linear at +-250 mV diff in | 0.972 | 0.969 | 0.970 | 0.967 | linear to +-250 mV |
| compression at 1 GHz, 80 / 250 mV peak diff in (dB) | -0.06 / -0.68 | -0.07 / -0.73 | -0.05 / -0.64 | -0.08 / -0.95 | |
| zero residual at inp/inn, PRBS at the pads (mV) | 0.0006 | 0.0008 | 0.0005 | 0.0008 | <= 2 |
| CTLE offset at sp/sn, 12 seeds: sigma (mV) | 1.94 | 1.77 | 2.11 | 1.93 | |
| CTLE offset, mean - 3 sigma .. mean + 3 sigma (mV) | -6.44..5.20 | -5.80..4.81 | -7.02..5.65 | -6.55..5.01 | within +-12 |
| noise at inp-inn, 1 GHz (nV/sqrt(Hz)) | 4.63 | 5.83 | 3.91 | 4.61 | stated |
| noise at sp-sn, 1 GHz (nV/sqrt(Hz)) | 8.69 | 10.04 | 7.42 | 9.42 | |
| noise at sp-sn, rms over 1 MHz..20 GHz (mV) | 0.71 | 0.75 | 0.67 | 0.69 | |
| CTLE alone, input-referred, 10 MHz / 1 GHz (nV/sqrt(Hz)) | 5.10 / 3.29 | 6.17 / 4.00 | 4.44 / 2.97 | 4.83 / 2.96 | stated |
| CTLE alone, output rms over 1 MHz..20 GHz (mV) | 0.557 | 0.598 | 0.523 | 0.527 | |

The front end's noise figures (fe_pulse) have the 50 ohm source and the termination resistors in;
the CTLE's own (`python3 benches/fe_noise.py CORNER`) drive it from ideal sources at a noiseless copy
of vcm. Input-referred densities are the output density over the CTLE's differential gain. The pads alone (before
the CTLE) show cursor 150.8 mV and h1 60.0 mV at tt: the stage lifts the cursor by 1.5x and leaves h1
for the DFE's tap (codes about 5..6 at 11 mV a step).

Pin C: the channel's 14 dB includes 200 fF of pad and ESD per pin; pad metal and ESD here are about
92 fF, and with the switches about 110 fF (zero = 1). In operation the CTLE's gates (~105 fF) and the
wire add to that behind the series gate: 270..275 fF, which behind the line's 25 ohm is a pole near
23 GHz (the pads-to-inp transfer at 1 GHz is -5.99 dB at tt, the 6 dB of the source-termination divider).

Load on sp/sn: at ss, 25 fF and 60 fF per node in place of 40 fF
(`python3 benches/fe_pulse.py ss --chan channel/channel.spice:channel14 --bits 400 --no-ac --cload 25f`,
and 60f) give cursor 217.2 / 214.9 mV, h1 54.5 / 55.9 mV and conditioned eye 282.3 / 276.7 mV: the
slicer pair's final input C moves nothing that matters.

18 dB channel (the stretch row's, channel18), same stage, `python3 benches/fe_pulse.py CORNER --chan
channel/channel.spice:channel18 --bits 400 --no-ac`: at tt cursor 172.9, h-1 9.1, h1 67.5, h2 33.7,
h3 21.1 mV and an eye conditioned on the previous bit of 141.7 mV; at ss 161.9, 9.1, 62.3, 29.9,
18.9 mV and 139.4 mV.

Overdrive: `fe_pulse` prints the threshold of the StrongARM's input device (6u/0.13u, 4 fingers)
biased at the CTLE's output CM (source at vss, the tail switch on; drain at vdd/2) and CM less it,
the pair's overdrive that the architecture's ctle row asks to be >= 0.25 V: 0.331 V at ss_cold is
the least over the locked, ss_cold and crossed corners (runs of 2026-12-20, `python3
benches/fe_pulse.py CORNER`; the ss_cold figure from the run with the channel).

Output CM over the full cross of process (each with its resistor corner), 1.14 / 1.26 V and -20 / 105 C
(operating points only, scratch script): 0.796..0.913 V. At the project's corners it is inside
0.80..0.90 V with 34 mV to spare; the cross corners ff/1.14 V/105 C and ss/1.26 V are not, an open
item with its cause in the design notes (ctle, output CM at cross corners). The first of them is
the project's corner ff_hot_lv: 0.796 V there, 4 mV under the window, with 0.432 V of overdrive.

## Crossed corners

rx_term and ctle at ss_cold, ff_hot_lv (ff, 1.14 V, 105 C, bcs passives), ss_pbcs (ss, 1.14 V,
105 C, bcs passives) and ff_pwcs (ff, 1.26 V, -20 C, wcs passives): the run record "Crossed
corners of the front end and clocks". Termination 91.7..107.3 ohm, zero residual under 1 uV,
h1 54.8..61.4 mV, overdrive 0.331..0.440 V, offset mean +-3 sigma within -7.43..5.91 mV, CTLE
power 1.45..2.23 mW: all inside their contracts. The passives at bcs against ss or hot ff
transistors give the least peaking (4.55 dB at ss_pbcs) and the smallest conditioned eye
(217.2 mV), still above the 120 mV goal at ss. The output CM misses the block's own
0.80..0.90 V window at ff_hot_lv only (0.796 V), a listed miss there. The offset at these
corners comes from `python3 benches/fe_offset.py CORNER`, the ctle_offset deck over 12 seeds
with the project's mismatch header (the same figures as `signoff sim` where signoff reaches
the corner).

![CTLE gain and pulse response at sp-sn](img/ctle_response.png)

`python3 benches/fe_plot.py` draws it from the fe_pulse runs.

## What was not run

The transistor lane (slicers, deserialisers) is the lane bench's; the figures above take the slicer
pairs as 40 fF per node. Corners other than tt, ss, ff, ss_cold and the three crossed corners
above, and mismatch at other than the 12 seeds per corner, were not run. The offset statistic rests on 12 samples.

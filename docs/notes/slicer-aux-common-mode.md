# Slicer: the aux pair's gain moved 19 % between ss and ff with the DAC's common mode

**Failure.** With vr and vl loaded by rppd from vdd and the common mode left to the loads' drop
(common-mode units on the units' bias), the trim's end-to-end threshold over the DAC's vr - vl
was 0.563 at ss and 0.670 at ff (the slicer's trim reach by benches/slicer_char.py's trim_reach on
the schematic pair, codes 0 / 32 / 63, against vr - vl of the same codes in a DC run; 2026-12-21
~12:20 UTC): the slicer's LSB would have moved 19 % from ss to ff on top of the DAC's own scale.

**Cause.** The DAC's common mode was vdd less a PVT-flat drop: 0.826 V at ss and 0.917 V at ff,
while the input's common mode at the sampling instants stays near 0.79..0.82 V. The aux pair's
differential current per volt follows its overdrive, the input pair's follows its own, so the
threshold per volt of vr - vl is their ratio of overdrives, and it followed vdd.

**Fix.** A common-mode loop in slicer_bias: vr and vl of both DACs sensed through rppd into vcs,
the input's common mode through rhigh into vic (no DC load on the inputs), a five-device OTA whose
output ncm sets the DACs' common-mode units. The DAC's common mode then sits at the input's mean
(within 0 .. 19 mV over the seven corners in the DC run) and the ratio reads 0.587 / 0.604 at
ss / tt (the same trim_reach, ~12:38 UTC). The common-mode units first had 1.5 um length and at
the OTA's lowest output still sank too much at ff_hot_lv (common mode 0.739 V against 0.796 V):
lengthened to 8 um so the loop's range covers every corner.

# Slicer: the untrimmed offset's spread over mismatch grew past the row

**Failure.** `signoff sim signoff/lane.toml slicer_offset --corner ss --schematic` on commit
b4d603c (2026-12-21 13:33..14:02 UTC, exit 1): the row offset_spread (untrimmed offset, mean +-
3 sigma of 12 samples, within +-40 mV) is missed, -36.5..+46.4 mV (sigma 13.8 mV; each slicer's
own sigma 11.2 / 10.4 mV). The rows offset_after_trim (0.74..2.23 mV, at most 12) and trim_range
(61.27..61.74 mV, at least 40) are met. The second cut gave -21.0..+20.5 mV at tt in the CI run of
commit 6f51f8d.

**Cause.** Not yet separated; the sources added by this cut, by the kit's mismatch parameters:
the aux pair (3.3u x 0.13u, about 6 mV of threshold a device, 4 mV at the input through the aux
pair's gain), the DAC's currents at code 32 (the one-instance MSB, fixed tap unit and common-mode
units each move by their 4 nm width error, 1.3 % at 0.3 um; the loads' mismatch; about 2 mV at the
input together), and the cross-coupled pair's mismatch referred to the input through less
integration gain, the aux pair's current now discharging the x nodes faster. That sum (about 9 mV
a slicer) falls short of the 10.4..11.2 mV read, so one of them is larger than estimated.

**Fix.** Not made in this cut. First the split: the offset bench's samples with the mismatch of
one group of devices at a time (mm_ok=0 on the rest), then the mend of the largest (wider DAC
units as separate instances, the aux pair's footer, or the input pair's area).

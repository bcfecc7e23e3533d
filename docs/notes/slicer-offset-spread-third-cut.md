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

**At tt, the row's corner in CI** (2026-12-21, after the merge of `cmfast`: the offset bench drives
the pair at the lane's common mode). `signoff sim signoff/lane.toml slicer_offset --corner tt -j 2
--schematic` on commit 0cfa9b6 (15:22..15:44 UTC, exit 1): offset_spread missed at tt as well,
-37.3..+46.4 mV (mean +4.5, sigma 14.0 mV over the 12 samples); offset_after_trim 0.25..2.23 mV and
trim_range 60.75..61.74 mV met. Each slicer alone: P mean +0.7, sigma 11.2 mV (-32.9..+34.3 at 3
sigma), M mean +4.1, sigma 10.4 mV (-27.2..+35.3): either slicer's own spread is inside +-40; the
row's figure is each sample's larger threshold of the two with its sign, a wider spread than
either (two thresholds of about 11 mV sigma each, the larger taken), and that misses. The readings
sit on the bisection's 0.496 mV grid (for example 5.700 mV in three samples); far finer than the row.

**Split, smallest runs** (`python3 benches/dev/offset_split.py CELLS ss SEED GROUP OUT`, the
schematic cells of that run, one thread each, 15:40..16:00 UTC, each exit 0): the same bench at ss
with the kit's mismatch on one group of devices only (mm_ok=0 on every other device). A device with
mm_ok=0 draws no random number (a three-device deck at tt, 15:41 UTC: the next device took the
switched-off one's draw), so these are fresh draws of each group, not parts of the signoff samples.
Untrimmed offset (P / M, mV):

| mismatch on | seed 1 | seed 2 | seed 3 |
| --- | --- | --- | --- |
| none (the corner's nominal devices) | +1.11 / +0.25 | | |
| core (the StrongARM's 15 devices) | +2.73 / +0.25 | +3.72 / +8.67 | -7.19 / +0.25 |
| aux pair and its footer (3 devices) | -0.25 / +0.25 | +2.73 / +2.22 | -4.21 / +3.72 |
| DAC and bias (93 devices, resistors too) | +2.23 / +0.25 | -0.74 / +0.25 | -1.74 / +0.25 |
| rest (latch, flop, tap code's inverters, CTLE; 63 device lines) | +0.25 / +0.25 | +0.25 / +0.25 | +1.74 / +0.25 |

What it tells, within what three draws can tell (six slicer readings a group): the core's
readings are the largest (rms 5.0 mV, up to 8.7), the aux pair's rms 2.7 mV, the DAC's and bias's
rms 1.2 mV; the systematic part at nominal devices is small (+1.1 / +0.25 mV). Together (5.8 mV
rms) they fall well short of the 10..11 mV sigma a slicer shows with every device mismatched, so
either the groups do not add or the devices outside them (the selecting latch on the slicer
outputs, the retime flop, the tap code's inverters) carry a large part; the "rest" row says they
do not (at most 1.7 mV). So the split does not close: the one-group runs sum to about half the
full spread. M read +0.25 mV (the bisection's first grid point) in ten of the thirteen runs, every
DAC and rest run among them, which hints that these runs do not mismatch M's devices as the signoff
samples do (the kit's draws with mm_ok switched off elsewhere were not traced per instance), so the
split above is not yet a finding about the circuit. Next: check the draws per instance in one run
(ngspice's showmod / the devices' delvto), then a dozen draws a group; at about 3 minutes of one
thread a run.

**Fix.** Still not made. Two directions, neither tried: the row reads the larger of two slicers'
thresholds, so each slicer's sigma has to come down to about 9 mV for the row's 3 sigma (the second
cut's row read -21.0..+20.5 mV at tt, CI run of commit 6f51f8d, with the same core devices, so
the third cut refers more of the core's mismatch to the input: the aux pair's current on x1 / x2,
as the first finding above supposed); the core's devices (the input pair 6u x 0.13u, the cross-coupled NMOS
2u x 0.13u) are the first candidates by the kit's Pelgrom terms (3.9 mV um for the NMOS threshold:
about 4.4 mV a device of the input pair, 7.6 mV a cross-coupled NMOS) if the split above holds up
over more draws.

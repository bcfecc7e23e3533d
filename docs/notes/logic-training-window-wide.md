# Logic: training centred a clipped window whatever h1 was

**Seen.** Over the 14 dB channel the conditional eye at sp/sn is 245..266 mV, so every tap code is
error-free at tt and ss: the sweep's window is 0..15, flagged at both ends, and training chose code
7 whatever h1 was (57..65 mV, codes 5..6; pending list, training_window_wide). A longer or shorter
channel would not move the code either.

**Cause.** A code's pass or fail at the calibrated trims only says whether its h1 lies within eye/2
of the eye's middle. When eye/2 exceeds the tap's range on both sides the window is cut by the ends
of the range, and its centre is the range's centre.

**Fix.** A margined score (rx_tap_train; the logic's datasheet, "Tap training: the margined
score"): after the sweep, every slicer's trim is moved alike by +k and -k LSB from its calibrated
code, and a code passes only if both pass. The window shrinks to h1 +- (eye/2 - k LSB) from both
sides; k rises by 4 LSB (the last step to the reach, the least room of the four trims) until the
window is off both ends and at most 3 codes wide, then its centre is taken and the largest k at
which that code still passes is the lane's vertical margin (register MARGIN). The registers keep
the calibrated trims; verify and run use them.

**What is left.** The lower edge leaves code 0 only when the margin exceeds eye/2 - h1. With a
257 mV eye (the logic bench's lane at 1.9 times its drive) and the trims near mid-range (reach 31
LSB, 62 mV) the window stays 0..10 but its centre is the right code; with the drawn pair's
untrimmed M threshold of +31.5 mV the M trims land at 15, the reach is 15 LSB and the window is
0..13: code 7 against 5, a listed miss of the logic bench (h1_track_60mv_wide_eye_pair_offsets).
On the transistor lane the eye is as wide, so the item stays open until the lane runs show the
codes (a wider trim, or each slicer moved within its own room, would reach further).

**Run.** `make logic`, 2026-12-20: 49 cases, 0 failures, that 1 listed miss; h1 forced to 40, 55,
70, 85, 100 mV gave codes 3, 5, 6, 7, 9 (nearest 4, 5, 6, 8, 9), the codes nearest the middle of
the two conditional eyes (the datasheet's Figures).

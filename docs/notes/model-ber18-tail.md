# Model: the 18 dB channel's error rate is set by its long post-cursor tail

**Seen.** At tt (front end from the characterisation's tt run; slicer keys from the logic bench's
nominal file, the slicer characterisation not yet written), the model trained on the 18 dB channel
(+channel=18: run after 651 word clocks, tap 6, window 1..11, 0 errors in 4,096 bits of run) and
its PRBS7 conditional eye is open, 130.7 mV and 0.728 UI. Yet the statistical estimate gives
ber18_log10 = -5.33 (-5.86 with the 14 dB training's tap 7), far from the stretch row's -12. The
14 dB channel gives -494 at the same settings. The first complete characterisation (ss) gives the same picture:
ber18_log10 = -6.04 (tap 6) against ber14_log10 = -804.6, noise 0.795 mV rms.

**Cause.** Not noise (1.12 mV rms) nor jitter: the cursors at sp-sn at the 18 dB eye centre are
h0 174.2 mV, h1 73.8 mV (cancelled by the tap), and the rest sum to 198.9 mV (rms 53.5 mV):
h2 36.5, h3 22.8, h4 16.9, h5 13.5, h6 11.2 mV and a slow tail, all of one sign. With independent
bits, runs longer than PRBS7's seven bits pile that tail up beyond h0, so the eye of random data
is closed at about 1e-5.5; PRBS7 never shows it. A numpy check of the same distribution at the
same instant (no jitter, no compression, tap 66 mV) gave 3.5e-6 (1e-5.45), as the model.
At 14 dB the rest sums to 166.4 mV under h0 = 231.1 mV: open.

**Fix.** Not in the model: the tail after h1 has to shrink in the front end (more low-frequency
equalisation, e.g. a lower CTLE zero, so that h2.. fall faster) or a second tap (the
specification's later work) has to take h2. Reported to the lead; the model states the estimate
with its assumptions as it is.

**Run.** build/verilator/lane_tb/lane_tb +params=(tt front end + nominal slicer keys) +channel=18,
and the same with +channel=14; 2026-12-20.

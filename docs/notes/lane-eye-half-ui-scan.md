# Lane: the conditional eye scanned only half a UI either side

**Seen.** With the bench clocks moved by 0.25 UI at tt the lane printed phase errors of
0.11..0.15 UI and widths of 0.70..0.74 UI, where a scan of the same waveform over +-1 UI gives
0.22..0.27 UI and 0.93..0.94 UI (the review of the drawn pair, DP-7); DR-5's 50 ps check read
0.070 UI for a 0.1 UI shift.

**Cause.** benches/lane.py and the model's eye (model/rxm_eye.sv) stepped the offset over +-UI/2
about each half's instant, so an eye whose centre sat off the instant was cut where the scan ended.

**Fix.** Both scan +-1 UI; the width stays the span around the instant where the height stays
above zero. tests/test_eye.py: a synthetic eye 1.15 UI wide, its centre 0.25 UI either side of the
instant, gives its width and +-0.25 UI (the old scan 0.824 UI and +-0.088). `make dr5` again:
0.118 / 0.112 UI with 50 ps added (run record "DR-5 check").

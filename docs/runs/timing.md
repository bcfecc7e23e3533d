# Bench times at one corner (DR-10)

Run: `make timing CORNER=tt` (benches/time_benches.py), 2026-12-19, on the circuits of commit
a82e70e, with the machine otherwise idle (8 cores; each bench is one ngspice process at a time).
The target failed, as it should: a lane corner took more than its 15-minute budget.

| bench | wall s | CPU s | result |
|---|---|---|---|
| model | 21 | 20 | ran |
| lane | 1220 | 1223 | ran; over the 15-minute budget of a lane corner |
| ctle_offset | 2 | 6 | ran (12 mismatch samples; signoff sim exit 0). That run's script misread a sampled deck's output, which has no figures line, as a failure; its rule now also takes signoff's exit 0 |
| slicer_tap | 712 | 715 | ran (at tt; its rows bind at ss, where the CI run took about 16 minutes beside the lanes) |

Where the lane's time goes (read from the file times of the CI run's tt lane folder, with the
machine loaded): the front-end fit and the clock-only run about 1 minute, the slicer aperture
about 2 minutes, the 220-bit transient the rest, about 17 minutes (about 1,700 PSP transistors, four StrongARMs of about 270 each). The levers, for the
next issue: fewer devices in the StrongARM's tap decoder and units, and the slicer tables taken
once per corner by the model's characterisation instead of inside the tap bench and the lane.

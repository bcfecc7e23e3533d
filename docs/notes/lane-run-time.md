# Lane run: the transient's step limit cost three times the CPU

**Seen.** The first whole-lane deck (1,681 PSP transistors, four StrongARMs of 269 each) ran
at about 12 s of CPU a nanosecond: 200 bits would have taken 20 minutes a corner, against
the architecture's budget of a lane corner in a few minutes (DR-10). Timing the clock-only
deck over 2 ns: 384 time points with the step limited to 5 ps, 165 with 20 ps; the operating
point alone took about 20 s.

**Cause.** ngspice took every step the limit allowed: with `tran 2p T 0 5p` the time-step
control never had to act, so most points fell where nothing moved. PSP costs tens of
microseconds a device evaluation, so each point of the lane cost about 50 ms. (Without a limit,
ngspice caps the step at the print step, 2 ps, which was worse: 1,032 points.)

**Fix.** `tran 10p T 0 20p` in the lane bench (benches/lane.py, TSTEP and TMAX): the time-step
control places points at the edges, and linear interpolation between points serves the eye.
The clock-only run is 5 ns. The lane sends 220 bits by default (at least 127 compared after
settling, 300 at most). The StrongARM's device count is the larger lever: asked of its design.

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

# Lane deck: the operating point failed at ss_cold

**Seen.** At ss_cold the clock-only run stopped at its operating point ("timestep too small",
trouble at an ESD diode of rx_term) after gmin and source stepping failed; tt, ss and ff
converged. More gmin or source steps (itl1=1000, 50 steps) and gmin=1e-11 did not help.

**Cause.** Nodes held only by off devices and cold diodes leave the matrix nearly singular
during gmin stepping.

**Fix.** `rshunt=1e12` in the lane bench's options: 1 pA a volt from every node to ground, far
below any current in the lane; the operating point then converges in one try.

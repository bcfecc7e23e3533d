# Speculative pair timing: DFE loop, aperture, input C, retime window

Bench: benches/slicer_timing.py (the pair's timing; the architecture, Critical timing; FC-1,
DR-8). Both halves wired as the lane wires them: the even pair on clk, the odd pair on clkb, each
pair's select the other pair's dmux/dmuxb with 10 fF of wire on each, sp/sn driven at the CTLE's
output common mode through its output resistance (slicer_char.operating_point on
circuits/ctle.spice at the corner) with 20 fF of wire, ideal 1 GHz clocks with 40 ps edges, tap
code 7, every trim at 32. One transient a corner: the four slicers' thresholds by bisection, then
the bit patterns 1100 and 1001 at 10, 20, 40 and 200 mV from the selected slicer's measured
threshold (every half's dmux changes every cycle, its select moving 130..220 ps before it samples,
the unselected slicer agreeing in one pattern and not in the other), then the aperture and the
input C; a second short deck sweeps a data edge across the retime flop's clock edge.

- T_loop: clk crossing at the pin to the later of the dmux and dmuxb crossings (the other half
  needs both on its select devices), worst over both halves, rise and fall, P and M selected.
- fastest clk to dmux: the earliest dmux crossing at 200 mV (the retime's hold rests on it).
- aperture: clk crossing at the pin to the crossing of the bisected +-20 mV step at sp/sn.
- C_in: one pair's inp, charge over a clk cycle (mid-reset to mid-reset) with and without a
  50 mV ramp on sp: the average over the cycle.
- setup: latest data edge before clk with clk-to-q within 10 % of its early-data value; hold:
  earliest data edge after clk that leaves the old value with clk-to-q within 10 %; data edge
  50 ps; worst of rising and falling data.
- retime slack: setup: 1000 ps - slowest clk-to-dmux (any overdrive) - setup; hold: fastest
  clk-to-dmux - hold (the retime edge is the pair's own next sampling edge).

## Run of 2026-12-20 (second cut: selecting latch with one stage to each output)

Commands: `python3 benches/slicer_timing.py tt` and the same with ss, ff, ss_cold, ff_hot_lv,
ss_pbcs, ff_pwcs (two at a time, one ngspice each), 03:20..03:37 UTC. Netlist (each run's deck,
build/work/slicer_timing/CORNER/pair.sp, holds it): circuits/srlatch.spice of this change,
circuits/specpair.spice of commit def1699, and circuits/strongarm.spice with the StrongARM work's
two-inverter output buffers (FC-3): tt, ss, ff and ss_cold ran on its working copy of 03:18, which
differs from commit 92a19bf only in the trim bias (XPM 0.86u, XRB l=28u); ff_hot_lv, ss_pbcs and
ff_pwcs on commit 92a19bf. Times in ps unless named; CTLE operating point per side.

| corner | T_loop 10 mV | 20 mV | 40 mV | 200 mV | fastest clk to dmux | aperture | C_in fF | setup | hold | clk to q | setup slack | hold slack | CTLE cm / R | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 303 | 286 | 273 | 253 | 243 | 35.0 | 14.3 | 56 | -6 | 199 | 641 | 249 | 0.853 V / 429 | 230 |
| ss | 420 | **394** | 371 | 335 | 326 | 42.1 | 18.3 | 80 | -6 | 283 | 500 | 332 | 0.834 V / 477 | 228 |
| ff | 221 | 213 | 204 | 191 | 186 | 31.5 | 12.5 | 36 | -4 | 145 | 743 | 190 | 0.866 V / 385 | 220 |
| ss_cold | 446 | **398** | 369 | 341 | 325 | 43.5 | 16.2 | 86 | -4 | 278 | 468 | 329 | 0.850 V / 471 | 202 |
| ff_hot_lv | 269 | 260 | 251 | 234 | 226 | 32.9 | 13.8 | 44 | -4 | 180 | 687 | 230 | 0.796 V / 390 | 218 |
| ss_pbcs | 419 | **392** | 370 | 333 | 325 | 38.6 | 18.9 | 80 | -6 | 283 | 501 | 331 | 0.847 V / 393 | 221 |
| ff_pwcs | 221 | 213 | 206 | 191 | 187 | 35.2 | 13.6 | 36 | -4 | 145 | 743 | 191 | 0.855 V / 466 | 223 |

No wrong decision at any overdrive or corner. Thresholds at tap 7 (even P / M): tt +117 / -116 mV,
ss +93 / -93, ff +140 / -138, ss_cold +101 / -100, ff_hot_lv +114 / -113, ss_pbcs +89 / -89,
ff_pwcs +145 / -144 mV.

**Holds:** retime slack >= 30 ps at every corner (setup slack >= 468 ps, hold slack >= 190 ps);
no loop error at 10 mV anywhere. **Not met:** T_loop <= 330 ps at 20 mV at ss (394), ss_cold
(398) and ss_pbcs (392).

Where the time goes at ss, 20 mV: the two latch outputs cross within 0..10 ps of each other
(the PMOS branch 381..394 ps, the NMOS branch 380..387 ps), so the latch is balanced; the
StrongARM's new output buffers (two inverters, FC-3) added ~80 ps to the loop (the run below).

## Earlier run of 2026-12-20, StrongARM without output buffers

The same bench and latch at 03:13..03:17 UTC, circuits/strongarm.spice of commit def1699:
T_loop at 20 mV 230 ps at tt (10 / 40 / 200 mV: 248 / 213 / 188), 315 ps at ss_cold (10 / 40 /
200 mV: 366 / 281 / 245), and at ss 315 ps (a run of the loop part alone, the latch's size
comparison of the design note on its second gate). Retime slack at ss_cold 548 / 240 ps. With that
slicer the loop met 330 ps at ss and ss_cold; the NAND latch before it gave 571 ps at ss (the
design note). The slicer's FC-3 buffers are the reason the figures above are ~80 ps higher.

## Not run

The lane at ss and ss_cold with this pair (the lane bench is another helper's); the bench at a
tap code other than 7.

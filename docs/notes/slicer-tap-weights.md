# Slicer: uneven tap steps (FC-4, DR-9)

**Seen.** First cut: steps of 0.72..18.3 mV at ss (the design review, FC-4), most of it the
decisions' memory (the design note on the slicer's memory). Second cut, with 14 equal tap devices
(0.15u/0.25u, device 1 0.15u/0.50u), tap table at ss (trims 32, counted-decision searches of
benches/slicer_char.py): steps 12.0, 15.8, 15.3, 15.2, 14.2, 13.9, 13.6, 13.4, 12.6, 12.1, 10.6,
10.9, 9.5, 9.6, 9.4 mV, 188 mV at code 15 (a run still carrying the memory of the unbuffered
latch, 21 of 32 staircases ragged).

**Cause.** The threshold law: a tap device's current is matched by the input pair's differential
current, which grows less than linearly with the input as the pair leaves its linear range
(~100..190 mV of input at codes 8..15), so equal currents give steps that shrink with the code
(DR-9 expected growth of 1.1..1.4x for a law of the other sign; here the steps fall 1.7x).

**Fix.** Each device's length shaped to its step, all widths 0.15u, both sides alike:
1. L_k = 0.25u x (fitted step / 11.1 mV), device 1 0.54u: steps 9.7, then 12.0..12.6 mV,
   181.6 mV at code 15 (no ragged staircase);
2. L_k x (step_k / 11.1)^1.41 (step ~ L^-0.71 from the first correction): 10.49..11.49 mV,
   164.4 mV; device 3 then 0.41u -> 0.39u.
Lengths now 0.45, 0.41, 0.39, 0.39, 0.37, 0.36, 0.34, 0.33, 0.31, 0.30, 0.28, 0.27, 0.26, 0.24,
0.24 um for devices 1..15.

**Run.** `signoff sim signoff/lane.toml slicer_tap --corner ss`, 2026-12-20 04:10 UTC (with the
output buffers of that time): tap_max_mv 164.81, tap_step_max_mv 11.485, tap_step_min_mv 10.614,
tap_zero_abs_mv 0.001, tap_offset_max_mv 0.498; 05:20 UTC, without them (the circuit and bench
as they stand): 164.48, 11.361, 10.614, 0.001, 0.748. Rows tap_reach, tap_step, tap_monotonic and
tap_zero met in both. The corrections were development
runs of the same tap table (`slicer_char.tap_table` at ss), not kept.

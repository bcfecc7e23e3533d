# DR-5 check: the bench clocks moved 50 ps off the placed phase

Run: `make dr5` (`python3 benches/lane.py --corner tt --cki-skew-ps 50`), 2026-12-19, on the
circuits of commit "Lane: retime windows at each pair's retime clock, ..." (the tt lane of the same
circuits without the skew is the README's run). The bench places the clocks as usual (aperture
measured at tt: 26.7 ps; clock buffer 79.1 / 78.2 ps) and then adds 50 ps.

| figure | placed (README's tt run) | placed + 50 ps | goal |
|---|---|---|---|
| phase_error_even_ui | see README | 0.076 | <= 0.05 |
| phase_error_odd_ui | see README | 0.072 | <= 0.05 |
| bit_errors | 0 | 0 | 0 |
| eye_height_mv (at the actual instants) | see README | 250.6 | |
| eye_width_ui | see README | 0.848 | |

The 50 ps moves each half's phase error past its goal of 0.05 UI, so a sampling phase that rests
on a wrong clock delay or aperture shows in the printed figures (the design review, DR-5).

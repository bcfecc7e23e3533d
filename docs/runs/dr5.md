# DR-5 check: the bench clocks moved 50 ps off the placed phase

Run: `make dr5` (`python3 benches/lane.py --corner tt --cki-skew-ps 50`), 2026-12-20 17:11..17:31
UTC, one thread, on commit afe5daa with the bench changes of the review of the drawn slicer pair
(DP-5 and DP-7) not yet committed: benches/lane.py scanning the conditional eye a full UI either
side of the instants, benches/model.py and benches/characterise.py measuring the zeroing run
first, and model/rxm_ber.sv with the jitter sum in closed form. It ran on the drawn pair of that
time: build/extracted/specpair_sim.spice of 16:33 UTC (md5 01349d68...), the extraction of the
layout script of commit afe5daa (the row-and-channel drawing that the review found 1.8 times
slower than its schematic). The model binary (tb/lane_tb) was built from commit afe5daa's model,
rtl and tb with that rxm_ber. The bench places the clocks as usual (aperture measured at tt:
61.3 ps; clock buffer 90.3 / 89.1 ps at the pins; bench clock delay 441.0 ps) and then adds 50 ps
(0.1 UI), so each half samples about 0.1 UI after its eye's centre.

| figure | placed + 50 ps | goal |
|---|---|---|
| phase_error_even_ui | 0.118 | <= 0.05 |
| phase_error_odd_ui | 0.112 | <= 0.05 |
| bit_errors / bits_compared | 0 / 156 | 0 |
| eye_height_mv (at the actual instants) | 278.38 | |
| eye_width_ui | 0.940 | |
| trained codes | trims 29 / 18 / 29 / 18, tap 7 | |
| CPU s: characterisation, model, transistor lane | 683, 8, 461 (1,149 in all; 19.3 minutes wall) | |

The 50 ps moves each half's phase error past its goal of 0.05 UI by about the 0.1 UI added, so a
sampling phase that rests on a wrong clock delay or aperture shows in the printed figures (the
design review, DR-5).

The same waveform (the run's eye traces, build/ only) read with the old scan of half a UI either
side of the instants gives 0.070 / 0.070 UI and a width of 0.856 UI: the scan stopped 0.5 UI after
the instants, inside an eye whose far edge lay beyond, so the open span's middle, and with it the
phase error, came out about half of the true one, and the width short (the review of the drawn
pair, DP-7). The earlier record of this check (2026-12-19, schematic pair: 0.076 / 0.072 UI,
0.848 UI) was read with that scan. tests/test_eye.py holds the scan to a synthetic eye whose
centre lies 0.25 UI either side of the instants: its width (1.15 UI) and +-0.25 UI, where the old
scan gives 0.824 UI and +-0.088 UI.

Not run here: the lane at tt without the 50 ps on this drawing (the placed phase errors; the
review table's 0.018..0.030 UI at tt, ss, ff were read with the half-UI scan, on the schematic
pair).

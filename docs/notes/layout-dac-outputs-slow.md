# Layout: the DAC's outputs too slow for a code step

**Seen.** On the fourth drawing as first committed DRC clean and LVS matched (commit 6087eda), the
signoff tap bench at ss on the extraction (`signoff sim signoff/lane.toml slicer_tap --corner ss`,
2026-12-21 13:23..13:28 UTC, exit 1) could not read the tap table: "16 point(s) not read within 8
passes"; M's threshold at code 0 read +7.1, -17.8, -68.5, -60.5, -34.9 and -2.2 mV in successive
passes, and P's codes 2..5 between -5.8 and +9.3 mV where about 34..75 mV were expected. The bench
steps the codes while the slicer resets and reads at the next edges; a DAC whose outputs have not
settled gives each reading the previous code's threshold in part.

**Cause.** The drawing's wiring on vr and vl, which the slicer branch sized for a time constant of
about 0.1 ns with 1u x 1.5u decoupling capacitors on ~3.4 kohm (design note "Slicer DAC: a code
that had not settled when the bench's search began"). In the DAC cell's extraction vl and vr
carried 63.7 / 59.8 fF of wire, 42 fF of it between them, and tu / td (wired to vl / vr at the top
level) 58.9 / 50.9 fF, 29 fF between them: vl's and vr's Metal3 columns ran side by side 0.45 um
apart down the whole DAC (about 100 um), tu's and td's likewise over the tap rows, and every tap
row's and every common-mode row's Metal2 line ran across the row to those columns. A coupling
between the two outputs counts twice for a code step (they move apart), so the differential time
constant came to about 0.7 ns. A second finding on the way: the common-mode loop's output ncm and
its sense input vcs ran side by side up the middle column (19 fF); they now have the supply lines
between them (0.07 fF), which did not by itself mend the readings (13:31..13:34 UTC, the same
pattern).

**Fix.** vl's column moved to the DAC's outer side (-8.3 um), vr's kept on the inner side (6.75
um), a short column of vl beside the common-mode units so that only vr's rows cross the array, the
loads', sense resistors' and capacitors' links to the nearer column, and tu's and td's columns over
the tap units next to their switches, 2.5 um apart. The DAC cell's extraction then gives vl / vr
23.2 / 28.5 fF, 4.7 fF between them, tu / td 15.5 / 22.9 fF, 6.1 fF between them; in the pair
(commit 5a712dc) vl / vr 39.7 / 53.5 fF (P) and 44.6 / 45.7 fF (M), 13.2 / 11.8 fF between them
(was 111 / 113 fF, 72 fF between). DRC clean and LVS matched (13:36 UTC). The tap bench's result on
this drawing is in the pair's document (section "Layout: the fourth drawing").

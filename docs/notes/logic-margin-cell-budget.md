# Logic: the margined score over the cell budget

**Seen.** `make logic-synth` on the first cut of the margined score: 3,240 cells (444 flip-flops)
against the architecture's design target of 3,000 (2,521 before).

**Cause.** The training's new state (the margin, the window before each step, the margin search,
its own copies of the window and margin registers) and the trims' offset adders with the reach's
minimum of four. Calibration's four 10-bit counters of the parked slicers were already the largest
part of rx_core (about 340 cells).

**Fix.** The training keeps one window (the registers read it), rebuilds only lo on an undone step
and reads the margin from the search's own register; the sequencer adds a gated offset to every
trim instead of a separate training path. Calibration counts only the other half's two parked
slicers: the searched slicer's half-mate decides nothing while they are sound, and is counted when
the other half is searched, so every case names the same slicer, detail and state as before.

**Run.** `make logic-synth`, 2026-12-20: 2,882 cells (403 flip-flops), 44,320 um^2; `make logic`:
49 cases, 0 failures, 1 listed miss.

# Layout: the tap code's lines and the tap bench's dwell

**Seen.** On the fourth drawing the signoff tap bench at ss could not read the tap table on the
extraction (14 of 32 points not read within 8 passes, 14:00..14:05 UTC; the pair's document,
section "Layout: the fourth drawing"). Each taptb line runs from its inverter at the foot up the
middle column and across both DACs: 32..48 fF of wire a line in the extraction (tapt 32..50 fF),
driven by the minimum inverter sa_inv (NMOS 0.15 um), edges of about 1 ns at ss.

**First fix (circuit and drawing).** The tap code's inverters are now their own cell, sa_tapinv,
NMOS 0.6 / PMOS 1.2 um (four times the minimum), in circuits/specpair.spice with its reason beside
it; layout/slicer_dac.py's inverter takes the widths, layout/specpair.py reads them from the
schematic and draws the two rows of inverters 1.2 um taller each. DRC clean and LVS matched, 308
devices (`signoff run signoff/specpair.toml --only drc,lvs`, commit 7bf1ded's drawing, 2026-12-21
15:22..15:23 UTC); `make extract` 15:23 UTC (719 fingers into 300 devices, 3,090 capacitors).

**Still not read.** `signoff sim signoff/lane.toml slicer_tap --corner ss` on that extraction
(15:23..15:32 UTC, exit 1, the bench driving at the lane's common mode after the merge of `cmfast`):
"10 point(s) not read within 8 passes", all of them P's inner codes (3..12); M's codes and P's
codes 0, 1, 2, 13..15 read.

**Cause: the bench's dwell after a neighbour step, against the drawn DAC's settling.** The bench
(benches/slicer_soft.py, neighbour()) moves a code one step 0.45 period (450 ps) before the first
of its two reads and gives it no settling cycle; the settling cycle (1.45 periods before the first
read) is kept for larger steps. Two development runs on the same extraction at ss tell the two
apart:
- `python3 benches/dev/dac_settle.py ss 0.9101 477 11.7` (the tap bench's own deck over P at trims
  32, codes 0..7, 15, 0; 15:32..15:33 UTC): taptb's 10..90 % edge is now 0.36..0.38 ns; at the
  first read after a one-code step 13.6..14.1 mV of the step's 21.7..23.3 mV of vr - vl is still to
  come (about 7 mV of threshold against the bench's +-6 mV read window), at the second read (1.45
  ns) the step is within 0.4 mV of vr - vl of its end value. After the 15 -> 0 step (1.45 ns before
  its first read) 4 mV of vr - vl remained at the first read (about 2 mV of threshold). vr - vl also
  moves by a few mV within each cycle with the slicer's decisions (the auxiliary pair's gates kicked
  through their drains); not separated from the settling here.
- `SIGNOFF_CORNER=ss python3 benches/dev/tap_dwell.py` (the signoff tap bench with a settling cycle
  after every code step, nothing else changed; 15:33..15:39 UTC, exit 0): the whole table read in 5
  passes (153 cycles): h1(15) 179.06 mV, steps 11.03..11.77 mV, |h1(0)| 5.31 mV, largest
  |V_P + V_M|/2 2.23 mV; instants 0.81 mV under the lane's CM.

So the DAC does settle within a period of a code step; the bench's 450 ps does not reach it on the
drawing (it did on the schematic pair, within 0.01 mV). In the lane the tap code is written by the
training and held, so this is the bench's timing, not the lane's.

**Not fixed here.** Either the tap bench (and the characterisation's tap tables, which share
slicer_soft) gives a neighbour step a settling cycle (the dev run above: about 28 more cycles a
pass; the characterisation's CPU is already over its budget), or the DAC's outputs are made faster
(vr / vl 40..49 fF of wire on ~4 kohm loads; a lower load with more unit current, which moves the
trim's and tap's scale). And two rows read on the dev run miss on the drawing: tap_zero, |h1(0)|
5.31 mV against 3 (the schematic pair 1.12 mV at the lane's CM), and DR-9's window, steps
11.03..11.77 mV against 10.7..11.5 (the rows' 12 mV and 150 mV are met). The drawn P and M differ in
vr / vl wire (vrp 49.5, vlp 39.8, vrm 41.6, vlm 44.7 fF), which the decisions' kicks on vr / vl
would turn into a difference of P's and M's thresholds; that is the likely cause of h1(0), not
checked.

# Trim: DNL and bit weights of the old drawing (DP-6 dry run)

**Seen.** On the review's row-and-channel drawing of the pair (layout/specpair.py of commit
52bc160), run record "DP-6: tap and trim over mismatch", 2026-12-20:
- at tt over the 12 mismatch samples, the trim's DNL on its six bit transitions is 1.10..2.90 LSB
  (goal < 0.5 in every sample); the largest steps are the upper transitions (15 -> 16 and 31 -> 32,
  up to 3.9 LSB) and the M slicer's 1 -> 2 step is below zero in 6 samples; the largest tap step is
  12.32..13.27 mV (goal <= 12);
- at tt with nominal devices the 64-code scan has DNL 1.47 (P) and 0.93 LSB (M), and the per-bit
  weights the characterisation reads from single-bit codes miss the scan by up to 1.87 LSB (goal
  0.25);
- at ss nothing is read: the pair's decisions are not made within the evaluation near its
  thresholds (drawn_pair_speed on the pending list).

**Cause** (in part shown). The scan's steps of one kind drift with the bits above them (P's bit-0
steps 0.41..0.93 LSB rising with the code, M's bit-1 steps 0.28..1.93 LSB): the bits do not add,
though in the circuit each bit's units are devices of their own and all units alike. On this drawing the 64+1 units and their switches sit in separate
rows joined bit by bit over five rows of x wiring (43..47 fF; DP-2), with mismatch on 0.15 x 0.3 um
units of about 18 % of their current each (DP-6's estimate). Not separated: how much of the drift
is a bias of the soft readings that moves with the code; the counted search, the second
instrument, could not read this drawing (it stopped at code 0). Half of the 1.87 LSB between model
and scan is the two runs reading the same codes up to 1.2 mV apart.

**Fix** (the new drawing, DP-2 and DP-6): each trim unit and its switch on one shared diffusion, two
units to a shared x contact, in a few short rows under the input pair, x1 and x2 units in the same
rows (DP-3); the units sized for matching (area up at the same W/L) or moved off x onto an
auxiliary pair with a static DAC, as DP-2 allows. Test: `make dp6` at ss on the new drawing (steps
<= 12 mV and DNL < 0.5 LSB in every sample; the model's weights within 0.25 LSB of the scan), its
figures recorded in the run record with the drawing they ran on.

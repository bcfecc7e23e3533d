# Slicer: trim and tap through an auxiliary pair, kept aside

**What was tried.** The review of the lane as built (LB-4) traced seven open goals to the trim and
tap hanging on the regenerating nodes x1/x2. On 2026-12-21 (11:58..14:08 UTC) the StrongARM got an
auxiliary NMOS pair on x1/x2 with its own clocked footer, its gates (vr, vl) driven by a static
resistor-loaded current-steering DAC per slicer that sums the slicer's 6-bit trim and the pair's
15-step tap, with a unit bias and a common-mode loop shared by the pair (a new block file for the
DACs), and the pair was drawn a fourth time by hand around it. The work is kept in the project's
history without its tree: the merge commit whose message starts "Keep aside the auxiliary-pair
slicer" has it as its second parent (`git log --oneline -1 --format=%H HEAD^2` from that commit);
its own design notes and the pair's document there hold each run. A second such merge
("Keep aside the auxiliary-pair slicer's next step") carries the later work of 15:20..16:01 UTC.
Take the files with `git checkout <that merge's second parent> -- <paths>`: a `git merge` of either
is a no-op, since main already counts them merged.

**What held** (its schematic pair, development runs of 13:12..14:02 UTC, one ngspice thread each):
the DFE loop at 10 / 20 / 40 mV 327 / 287 / 256 ps at ss and 348 / 291 / 252 ps at ss_cold (goal
330 at 20 mV), no decision wrong or late; pin C 17.1 fF at ss; h1 at code 15 read at the lane's
common mode 162.54 mV at ss with steps 10.64..10.85 mV, 172.19 mV (10.99..11.67) at tt, 168.91 mV
(10.82..11.69) at ff; trim LSB 1.94 mV at ss with 59.8..62.3 mV of reach from code 32; decisions
repeat within 0.50 mV (FC-3); nominal 64-code trim DNL 0.055 LSB; untrimmed mean offset +2.5 mV over
12 samples. Its fourth drawing: DRC clean and LVS matched, x nodes 6.6..6.8 fF of wire (21 on the
third drawing), loop 414.9 / 365.8 / 326.4 ps at 10 / 20 / 40 mV at ss (`make pair-timing`,
13:52..13:58 UTC; 390.3 at 20 mV on the third drawing), (P + M)/2 at tap 7 +3.1 mV; the layout
fault (a via left out) fails LVS on a copy.

**Why it did not land.** (1) The tap rows could not be read on its extraction: the signoff tap
bench steps codes while the slicer resets and reads at the next edges, and the drawn tap code lines
(31..48 fF each, from minimum inverters, edges about 1 ns at ss) and the DAC outputs' wire had not
settled (14 of 32 points not read, 14:00..14:05 UTC); with those capacitances taken out of a copy
the bench reads. (2) offset_spread, a row of the specification, misses at ss on its schematic:
untrimmed offset -36.5..+46.4 mV at 3 sigma against +-40 (not yet separated into its causes; tt,
where the row's samples run in CI, not run). (3) Its characterisation took 569 CPU s at tt against
352..377 today and a budget of 200: CI would pass its CPU aim. (4) Trim DNL over mismatch 0.10..1.04
LSB (13 of 24 slicers at or above 0.5, all at the MSB: the kit draws one width error an instance
whatever its m, so the MSB's 32 units move together). (5) The block grew to 8,751 um^2 (the DACs)
against about 2,000. (6) Both circuit faults are drawn (circuit fault 1 since that branch's commit
ea1a014, checked on a copy at 16:00 UTC: DRC clean, LVS matched with the slip in both).

**The next step, kept aside too** (15:20..16:01 UTC): the tap code's inverters sized for their
lines (0.6 / 1.2 um; taptb switches in 0.36..0.38 ns at ss) in the circuit and the drawing (DRC
clean, LVS matched, 8,884 um^2). The signoff tap bench still leaves 10 points unread on the
extraction at ss (15:23..15:32 UTC): it reads 450 ps after a one-code step, when about 7 mV of the
step's threshold is still to come. With one settling cycle after each code step (a development
copy of the bench, 15:33..15:39 UTC) the whole table reads on the extraction at the lane's common
mode: h1(15) 179.06 mV, steps 11.03..11.77 mV (the rows met; DR-9's 11.5 not), |h1(0)| 5.31 mV
against tap_zero's 3 (the schematic gives 1.12; P's and M's vr / vl wire differ: likely, not
checked). offset_spread misses at tt on the schematic too (-37.3..+46.4 mV at 3 sigma, 15:22..15:44
UTC; each slicer alone inside +-40: the row takes the larger threshold of the pair); a split by
device group at ss did not add up to the whole and names no cause yet.

**Next.** The benches' wait after a code step (the logic's own settling already waits; the
characterisation's CPU must not grow with it), tap_zero on the drawing, offset_spread's cause, the
MSB's units split into instances, the characterisation's CPU, the DACs' area. Until then the
third drawing stays in the lane and the tap rows read at the lane's common mode stay pending.

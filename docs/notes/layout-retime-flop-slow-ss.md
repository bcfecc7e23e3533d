# Layout: the retime flop too slow at ss

**Seen.** The pair drawn by hand, with the retime flop back at its first sizes, made 35 bit errors
in 144 in the lane at ss (`signoff sim signoff/lane.toml lane --corner ss`, 2026-12-20, run folder
build/work/lead/lane_ss) with its eye open (238.8 mV, 0.95 UI) and its decisions right: dmux_e
and dmux_o held the sent bits, d_e followed dmux_e, but d_e and d_o moved 438..482 ps after their
pair's clock edge, where the deserialiser on the opposite phase shifts 500 ps after it. The bench
found the best alignment at a latency of -4 bits (8 in every good run). At tt the same drawing made
no error.

**Cause.** From clk to q the flop went through two local clock inverters (ckn, then ckp), the
slave's transmission gate, the slave's inverter and the output inverter: five stages at ss with
about 5 fF of drawn wire on each clock phase. The pair's timing run had printed a clock-to-q of
283 ps at ss, but for its schematic flop (the run reads the flop's window from the schematic, as
the pair is flat in the extraction), so the drawn flop's delay went unseen until the lane.

**Fix.** The second clock inverter is gone: the flop's other phase is ck itself, as in the
divider's dffr, so the slave opens one inverter after clk. Both latches are then open together for
that one inverter delay, which is harmless here because dmux moves only when this pair decides
again, 250..450 ps after the edge (the hold slack of the pair's timing run). Drawn in
`layout/rtff.py` (the ck spine fed on Metal5 from the pin), DRC clean and LVS matched. In the lane at ss d then moved 267..392 ps after clk and
the lane made no error in 156 (development run, 18:19 UTC), as at every corner of the clean-clone
CI run of commit bff46e4 (retime slack >= 506 ps setup, >= 176 ps hold).

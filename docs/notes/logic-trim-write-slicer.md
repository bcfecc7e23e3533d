# Logic: the trim result written into the next slicer's register

**Seen.** Logic bench (stand-in lane, under build/): with +48 mV on ep the search trimmed it
correctly (code 8 in a trace of the search) but the registers read back ep 32 and op 8; every
offset case on ep, em, op showed its code in the register of the slicer searched next.

**Cause.** The sequencer raised the write strobe and moved the search to the next slicer on the
same word clock edge; the register block took the write one edge later, with the new slicer's
index beside the old slicer's code.

**Fix.** The sequencer registers the index of the slicer just searched (wr_slicer) with the write
strobe, so the register block writes the code into the slicer it belongs to.

**Run.** Logic bench on the stand-in: the offset cases read back each slicer's own code; on the
lane model (`python3 benches/logic.py`, 2026-12-20) likewise, every offset case.

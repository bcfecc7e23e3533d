* Test extraction of tests/test_wirecap.py, hierarchical: one StrongARM cell placed twice. Known
* answer (fF): xsp.x1 = xsm.x1 = 12.0 (10 to vss, 1 to xa, 0.5 to clk, 0.5 to outn), x2 the mirror
* (12.0); clk 2 x (0.5 + 0.5) + 10 = 12.0; each output 0.5 from x plus 2 at the top = 2.5. x1 couples
* to outn as x2 to outp: mirror images, so every budget is met but the x nodes' (12.0 against 5
* fF, the trim and tap off x): 13 of 15.
.subckt sa_cell inp inn clk outp outn vdd vss
C0 x1 vss 10f
C1 x2 vss 10f
C2 x1 xa 1f
C3 x2 xa 1f
C4 x1 clk 0.5f
C5 x2 clk 0.5f
C6 x1 outn 0.5f
C7 x2 outp 0.5f
C8 tail vss 1f
.ends sa_cell
.subckt specpair inp inn clk sel selb dmux dmuxb vdd vss
XSP inp inn clk sap san vdd vss sa_cell
XSM inp inn clk sam smn vdd vss sa_cell
C0 sap vss 2f
C1 san vss 2f
C2 sam vss 2f
C3 smn vss 2f
C4 xl_sp vss 1f
C5 xl_rp vss 1f
C6 xl_na vss 1f
C7 dmux vss 3f
C8 dmuxb vss 3f
C9 inp vss 2f
C10 inn vss 2f
C11 clk vss 10f
.ends specpair

* Test extraction of tests/test_wirecap.py, flat, with a known answer (fF):
*   xsp_x1 13.5, xsp_x2 13.25 (over 5; differ 0.25: over 0.2); x1 / x2 to clk 0.5 / 0.3 (over 0.1), to xsp_xa 1.0 / 1.05
*   XSM.x1 17.0, XSM.x2 17.1 (over 5); to XSM.xa 1.0 / 1.0
*   sap 3.4, san 3.6, 0.4 between (met); sam 5.6 (over 5), smn 4.6, 0.6 between (over 0.5)
*   latch inner nets: xl_sp 1.5, xl_rp 1.0, xl_na 2.5 (over 2)
*   dmux 4.5, dmuxb 5.0, 0.5 between (met); inp 3.0, inn 3.0 (met); clk 18.8 (met)
*   budgets met: 8 of 15 (x nodes' budget 5 fF: the trim and tap off x)
.subckt specpair inp inn clk sel selb dmux dmuxb vdd vss
X0 xsp_x1 inp xsp_tail vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X1 XSM.x2 inn XSM.tail vss sg13_lv_nmos w=1u l=0.13u
+ ad=0.1p as=0.1p
Rfloat0 net_1 0 1e15
C0 xsp_x1 vss 10f
C1 xsp_x2 vss 9.9f
C2 xsp_x1 xsp_xa 1.0f
C3 xsp_x2 xsp_xa 1.05e-15
C4 xsp_x1 clk 0.5f
C5 xsp_x2 clk 0.3f
C6 xsp_x1 xsp_x2 2f
C7 xsp_tail vss 1.5f
C8 XSM.x1 vss 16f
C9 XSM.x2 vss 0.0161p
C10 XSM.x1 XSM.xa 1f
C11 XSM.x2 XSM.xa 1f
C12 XSM.tail vss 1f
C13 sap vss 3f
C14 san vss 3.2f
C15 sap san 0.4f
C16 sam vss 5f
C17 smn vss 4f
C18 sam smn 0.6f
C19 xl_sp vss 1.5f
C20 xl_rp vss 1.0f
C21 xl_na vss 2.5f
C22 dmux vss 4f
C23 dmuxb vss 4.5f
C24 dmux dmuxb 0.5f
C25 inp vss 3f
C26 inn vss 3f
C27 clk vss 18f $ the clock's own wire
.ends specpair

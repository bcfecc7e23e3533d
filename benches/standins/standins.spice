* Behavioural stand-ins for the lane's leaf cells, for developing the lane bench only.
* Same names and ports as the transistor blocks in circuits/. The lane bench refuses to give
* figures for a deck that holds any of them (it checks every subcircuit for behavioural or
* ideal elements), so these never stand in a signed-off run.

.model sb_sw sw vt=0.6 vh=0 ron=200 roff=1e9

* edge-triggered sample-and-hold flip-flop: tracks while ck is low, holds from its rising edge
.subckt sb_ff d ck q vdd vss
bckn ckn vss v = v(vdd,vss) - v(ck,vss)
ed din vss d vss 1
s1 din m ckn vss sb_sw
cm m vss 5f
em mb vss m vss 1
s2 mb s ck vss sb_sw
cs s vss 5f
eq q vss s vss 1
.ends sb_ff

.subckt rx_term padp padn inp inn zero vdd vss
cpadp padp vss 200f
cpadn padn vss 200f
vcm vcm vss 0.70
rtp padp vcm 50
rtn padn vcm 50
bzb zb vss v = v(vdd,vss) - v(zero,vss)
sp padp inp zb vss sb_sw
sn padn inn zb vss sb_sw
szp inp vcm zero vss sb_sw
szn inn vcm zero vss sb_sw
.ends rx_term

.subckt ctle inp inn sp sn vdd vss
bvd vd vss v = v(inp,inn)
chp vd hp 1p
rhp hp vss 400
bx x vss v = 1.1*(v(vd,vss) + 1.2*v(hp,vss))
rpole x y 1k
cpole y vss 0.12p
bsp sp vss v = 0.85 + v(y,vss)/2
bsn sn vss v = 0.85 - v(y,vss)/2
.ends ctle

.subckt clkbuf cki ckbi ck ckb vdd vss
e1 a vss cki vss 1
r1 a b 1k
c1 b vss 30f
e2 ck vss b vss 1
e3 ab vss ckbi vss 1
r3 ab bb 1k
c3 bb vss 30f
e4 ckb vss bb vss 1
.ends clkbuf

.subckt div4 ck rstb ck250 vdd vss
bd1 d1 vss v = v(rstb,vss) > 0.6 ? (v(q2,vss) > 0.6 ? 0 : v(vdd,vss)) : 0
bd2 d2 vss v = v(rstb,vss) > 0.6 ? v(q1,vss) : 0
x1 d1 ck q1 vdd vss sb_ff
x2 d2 ck q2 vdd vss sb_ff
e1 ck250 vss q1 vss 1
.ends div4

.subckt deser4 d ck ckl ldi q3 q2 q1 q0 ld vdd vss
xs0 d ck s0 vdd vss sb_ff
xs1 s0 ck s1 vdd vss sb_ff
xs2 s1 ck s2 vdd vss sb_ff
xs3 s2 ck s3 vdd vss sb_ff
xld ldi ckl ld vdd vss sb_ff
xq3 s0 ld q3 vdd vss sb_ff
xq2 s1 ld q2 vdd vss sb_ff
xq1 s2 ld q1 vdd vss sb_ff
xq0 s3 ld q0 vdd vss sb_ff
.ends deser4

* speculative pair: thresholds +h1 (P) and -h1 (M) from the thermometer tap code (11 mV a step),
* trim 2 mV a step; dmux = selq ? P : M, retimed on the next rising clk
.subckt specpair inp inn clk clkb selq selqb tapt15 tapt14 tapt13 tapt12 tapt11 tapt10 tapt9 tapt8 tapt7 tapt6 tapt5 tapt4 tapt3 tapt2 tapt1
+ trimp5 trimp4 trimp3 trimp2 trimp1 trimp0 trimm5 trimm4 trimm3 trimm2 trimm1 trimm0 d dmux dmuxb vdd vss
btap h1 vss v = 0.011*((v(tapt1,vss)>0.6) + (v(tapt2,vss)>0.6) + (v(tapt3,vss)>0.6) + (v(tapt4,vss)>0.6) + (v(tapt5,vss)>0.6) + (v(tapt6,vss)>0.6) + (v(tapt7,vss)>0.6) + (v(tapt8,vss)>0.6) + (v(tapt9,vss)>0.6) + (v(tapt10,vss)>0.6) + (v(tapt11,vss)>0.6) + (v(tapt12,vss)>0.6) + (v(tapt13,vss)>0.6) + (v(tapt14,vss)>0.6) + (v(tapt15,vss)>0.6))
btp tp vss v = 0.002*((v(trimp5,vss)>0.6)*32 + (v(trimp4,vss)>0.6)*16 + (v(trimp3,vss)>0.6)*8 + (v(trimp2,vss)>0.6)*4 + (v(trimp1,vss)>0.6)*2 + (v(trimp0,vss)>0.6) - 32)
btm tm vss v = 0.002*((v(trimm5,vss)>0.6)*32 + (v(trimm4,vss)>0.6)*16 + (v(trimm3,vss)>0.6)*8 + (v(trimm2,vss)>0.6)*4 + (v(trimm1,vss)>0.6)*2 + (v(trimm0,vss)>0.6) - 32)
bcp cp vss v = v(inp,inn) - v(h1,vss) - v(tp,vss) > 0 ? v(vdd,vss) : 0
bcm cm vss v = v(inp,inn) + v(h1,vss) - v(tm,vss) > 0 ? v(vdd,vss) : 0
xp cp clk p vdd vss sb_ff
xm cm clk m vdd vss sb_ff
bmx mx vss v = v(selq,vss) > 0.6 ? v(p,vss) : v(m,vss)
rdl mx dmux 10k
cdl dmux vss 10f
bdb dmuxb vss v = v(vdd,vss) - v(dmux,vss)
xrt dmux clk d vdd vss sb_ff
.ends specpair

* dff, dffr: positive-edge static master-slave flip-flops (transmission-gate latches with
* clocked-inverter keepers), the storage cell of div4 and deser4.
*
* Why static: the deserialiser's output register is clocked once per 4 ns and must hold q for
* the whole ck250 period at ss/105 C, where a dynamic (TSPC) node would leak; a static cell
* also lets div4 and the load clock stop without losing state.
* Why local clock inverters: the pin ck sees one small inverter (1.8 fF of switched charge
* at tt), so the clock buffer's nets carry little flop load, and the latches get clean
* ckn/ckp whatever drives ck.
* Master transparent while ck is low, slave while ck is high: q takes d at the rising edge.
* Lengths are all Lmin 0.13u (speed; no analog device here). Widths: nmos 0.3u and pmos 0.6u
* are the logic unit (pmos twice for about equal edges); keepers at the kit's minimum width
* since they never fight a write (they are clocked off while their latch is written).

.subckt dff d ck q qb vdd vss
* local clock: ckn = not ck, ckp = ck delayed; unit sizes keep the ck pin load small
XMc1n ckn ck  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc1p ckn ck  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc2n ckp ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc2p ckp ckn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* master input gate, on while ck low: unit nmos, 0.45u pmos to pass a 1 about as fast as a 0
XMt1n d ckn m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ckp m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* master inverter m -> mb: unit size, it drives the slave gate and its own keeper
XMi1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi1p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* master keeper mb -> m, on while ck high: minimum width, clocked off during the write
XMk1n m  ckp k1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk1a k1n mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk1p m  ckn k1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMk1b k1p mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave gate mb -> s, on while ck high: same as the master's
XMt2n mb ckp s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt2p mb ckn s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* slave inverter s -> q: 1.5 units, it drives the pin q (next flop or wire, <= 20 fF) and qb
XMi2n q s vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XMi2p q s vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
* slave keeper q -> s, on while ck low: minimum width
XMk2n s  ckn k2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk2a k2n q  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk2p s  ckp k2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMk2b k2p q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* complementary output: unit inverter (qb is used by div4's feedback only)
XMi3n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi3p qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dff

* dffr: the divider's flip-flop, with an asynchronous active-low reset (rstb low: q = 0,
* qb = 1) for div4's known phase, and sized to drive ck250 (about 45 fF) straight from q.
* The master inverter becomes NAND(m, rstb) (mb = 1) and the slave keeper a clocked
* NAND(q, rstb) (s = 1), so q = 0 holds in either clock phase.
* Faster clocking than dff: ck itself is one latch phase and one local inverter gives ckn, so
* the slave opens as ck rises, not two inverter delays later (dff's ck -> q is about 160 ps at
* tt, too slow for ck250, which the even deser4 retimes half a ck period later). The price is a
* hold time of about one inverter delay (both nmos gates on for it), harmless in div4, where
* every d comes from another flop's q (>= 80 ps), and a ck pin load of 4..5 fF (two flops).
.subckt dffr d ck rstb q qb vdd vss
* local clock ckn: 1.5 units, it drives four gates of each phase
XMc1n ckn ck  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XMc1p ckn ck  vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
* master gate, on while ck low (nmos ckn, pmos ck): unit size
XMt1n d ckn m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck  m vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
* master NAND(m, rstb) -> mb: drives the wide slave gate and s; series nmos 0.9u, pmos 1.2u
* (s rises through the slave gate against the slave keeper until ckn falls: the wider pmos
* brings ck -> ck250 falling from 190 to 178 ps at tt)
XMi1n mb m    i1x vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMi1r i1x rstb vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMi1p mb m    vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMi1q mb rstb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
* master keeper mb -> m, on while ck high: minimum width
XMk1n m  ck  k1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk1a k1n mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk1p m  ckn k1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMk1b k1p mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave gate, on while ck high (nmos ck, pmos ckn): 2 units and a 1.2u pmos, it charges the
* output inverter's 3.6u of gate
XMt2n mb ck  s vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMt2p mb ckn s vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* output inverter s -> q: 4 units (1.2u/2.4u), drives ck250's 45 fF with edges of about 50 ps
XMi2n q s vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMi2p q s vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
* slave keeper as clocked NAND(q, rstb) -> s, on while ck low (nmos ckn, pmos ck): rstb's
* pmos pulls s high at once (reset works with the clock stopped in either phase); 0.3u so
* that reset overrides the slave gate
XMk2n s  ckn k2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMk2a k2n q  k2r vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk2r k2r rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk2p s  ck  k2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMk2b k2p q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMk2q s  rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* complementary output: unit inverter (the ring's feedback)
XMi3n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi3p qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dffr

#!/usr/bin/env python3
"""Speculative pair timing: the DFE loop, the aperture, the input C and the retime window.

Both halves are wired as the lane wires them (the lane's top level): the even pair samples on clk,
the odd pair on clkb, each pair's select is the other pair's dmux/dmuxb with the lane's 10 fF of
wire on each, and sp/sn are driven at the CTLE's output common mode through its output
resistance with the lane's 20 fF of wire (DR-7). The tap code is TAP (inside the codes the lane
trains to) and every trim is at 32. One transient a corner holds, in order:

1. thresholds: each of the four slicers (even P, odd P, even M, odd M) by a bisection over its
   half's decisions, while the other half is forced to the level that selects it (+-F); the even P
   and even M searches start at their guesses and reach +-96 mV, the odd ones start where their
   even twin landed (odd P at even P, odd M at even M: the two pairs are one netlist) and reach
   +-5.6 mV, to the same 0.375 mV step; P and M each get their own search, since a slicer with a dead
   trim bit sits tens of mV from the other (design note "Characterisation: the pair's timing run lost
   a slicer far from its neighbour"); an odd search that ends at the edge of its reach (the pairs
   apart by mismatch) runs the transient again with every search from its own guess over +-96 mV;
2. the loop: bit patterns 1100 and 1001 at each overdrive from the selected slicer's measured
   threshold, so that every half's dmux changes every cycle, selected by the other half's real
   latch output moving just before it samples, with the unselected slicer agreeing (one pattern)
   and disagreeing (the other); clk crossing at the pin to dmux and to dmuxb crossing, worst;
3. the aperture of the even P slicer: a +-20 mV step about its threshold whose instant is
   bisected (its instant at the source, from 32 ps after the clk crossing, reach -31.75..95.75 ps)
   until the decision flips; aperture = the step's crossing at sp/sn minus the clk crossing;
4. the input C of one pair's inp: charge over a cycle (mid-reset to mid-reset) with and without a
   50 mV ramp on sp, the average over the clk cycle;
5. the sp/sn common mode at the loop's sampling instants (clk crossing plus the aperture): what both
   pairs' kick leaves there, as in the lane; the slicer tables are taken at it (DR-7).

The retime flop (specpair_rtff) gets its own short deck: a data edge swept across its clock edge,
setup where clk-to-q grows by 10 %, hold where the old value is no longer kept. Retime slack:
setup: one clk period - slowest clk-to-dmux - setup; hold: fastest clk-to-dmux - hold (the
retime edge is the pair's own next sampling edge, so dmux next moves one clk-to-dmux after it).

Stand-in sources (E, B, V) live in this bench only; every figure comes from the simulation run at
that corner. CLI: python3 benches/slicer_timing.py [corner ...]
"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

T = 1e-9                 # clk period (1 GHz, half rate); one slot = T/2
T0 = 0.5e-9              # first rising clk crossing (even samples at T0 + k T, odd at + T/2)
TR = 40e-12              # clock edge, 0-100 %
TSLOT = 40e-12           # input level change between slots, 0-100 %, centred between samples
C_WIRE = 20e-15          # the lane's wire on sp/sn, per side (the lane's top level)
C_DMUX = 2e-15           # the lane's wire on each of dmux/dmuxb: the two pairs face each other across their top edges (rx_lane)
C_D = 10e-15             # the lane's wire on d (to the deserialiser)
TAP = 7                  # tap code of the timing runs (the lane trains codes 4..10)
H1_GUESS = 10.5          # mV a tap step: the bisections start at +-TAP * H1_GUESS
F = 0.25                 # V: forced level of a half that selects the other half's slicer
STEP0 = 48.0             # mV: the first search's first bisection step (reach +-96 mV about the guess)
NSTEP = 8                # steps 48 .. 0.375 mV
COPY_STEP0 = 3.0         # mV: first step of a search that starts where its even twin landed (reach +-5.6 mV;
                         # the four thresholds lay within 2.3 mV of +-each other at commit 0f2dd44, tt, ss, ff)
COPY_NSTEP = 4           # steps 3 .. 0.375 mV
COPY_TAU = 10e-12        # the copy's time constant: 20 of them in its window
# (search node, half, sign, source node or None): the source's landing times sign is the start
SEARCHES = (("ieP", 0, +1, None), ("ioP", 1, +1, "ieP"), ("ieM", 0, -1, None), ("ioM", 1, -1, "ieM"))
# Each search from its own guess over the whole reach: the transient again with these when a search that
# started from another slicer's landing ends at the edge of its reach (slicers far apart: a dead trim bit,
# mismatch), at the cost of a second transient
WIDE_SEARCHES = tuple((n, half, sgn, None) for n, half, sgn, _ in SEARCHES)
WARMUP = 4               # cycles before the first search (trim bias and footers reach their cycle)
OVERDRIVES = (10.0, 20.0, 40.0, 200.0)  # mV from the selected threshold; 200 mV: the fastest
REPEAT = 1               # cycles of each pattern at each overdrive (2 gave the same worst loop times within
                         # 0.5 ps and the same fastest clk-to-dmux within 0.5 ps, tt and ss: design note
                         # "Characterisation: over its CPU budget at one corner")
PATTERNS = ((1, 1, 0, 0), (1, 0, 0, 1))  # bits in slot order e, o, e, o
AP_STEP = 20.0           # mV: the aperture step, threshold -+ AP_STEP
AP_START = 32.0          # ps after the clk crossing: where the time bisection of the step's instant starts (it ended
                         # at 8, 16 and 24 ps at ff, tt and ss: the source's RC puts the crossing at sp/sn ~30 ps later)
AP_STEPS = [32.0 / 2 ** k for k in range(8)]  # ps: time bisection 32 .. 0.25 ps (reach -31.75..95.75 ps)
CIN_RAMP = 50.0          # mV on sp over one cycle, for the input C
UPD0, UPD1 = 0.70e-9, 0.93e-9  # after a half's sampling edge: its bisection step (dmux is held)
RAMP = 1e-12             # edges of the bisection's rate pulses (10 ps edges and a saw without its 0.1 ps
                         # returns saved 6 % of the CPU a cycle and moved the pin C by -2.7 fF, tt: kept)
TMAX = 20e-12            # largest time step of the pair's transient (10 ps moved figures by ~2 ps)
RT_TCQ_PUSH = 0.10       # setup: where clk-to-q has grown by this fraction
RT_SWEEP = np.arange(-160e-12, 100.1e-12, 4e-12)  # data edge minus clk edge, retime deck (4 ps: setup and
                                                   # hold to 4 ps; 2 ps cost twice the cycles)
RT_EDGE = 50e-12         # the data edge of the retime deck, 0-100 % (dmux from the latch)
RT_COARSE = 4            # the retime sweep first at every 4th offset (16 ps), then the 4 ps between the edges
                         # found (the whole 4 ps sweep cost 21 CPU s at tt)


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def operating_point(c, netlist):
    """(vcm, rsrc) of the CTLE at this corner: the slicer characterisation's (DR-7)."""
    import slicer_char  # the pair's characterisation: the CTLE operating point
    return slicer_char.operating_point(c, netlist)


def pwl(name, node, pts):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.7e} {v:.7g}" for t, v in pts) + ")"


def steps_pwl(values, t_change, ramp):
    """PWL points of a piecewise-constant signal: values[i] from t_change[i] (ramp centred there)."""
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            pts += [(t_change[i] - ramp / 2, values[i - 1]), (t_change[i] + ramp / 2, values[i])]
    return pts


def pulse_pts(ta, tb, area):
    """PWL points of a pulse from ta to tb with RAMP edges, of height area / (tb - ta)."""
    v = area / (tb - ta)
    return [(ta, 0.0), (ta + RAMP, v), (tb - RAMP, v), (tb, 0.0)]


def tslot(s):
    """Sampling instant (clk crossing at the pin) of slot s: even slots on clk, odd on clkb."""
    return T0 + s * T / 2


class Plan:
    """The slots of the transient: each slot's level = base + the sum of coef * v(node)."""

    def __init__(self):
        self.slots = []         # dicts: base (V), coef {node: factor}, bit (expected or None), tag

    def add(self, base=0.0, coef=None, bit=None, tag=None):
        self.slots.append(dict(base=base, coef=coef or {}, bit=bit, tag=tag))
        return len(self.slots) - 1

    def pad_to_even(self, **kw):
        if len(self.slots) % 2:
            self.add(**kw)


def build(c, netlist, vcm, rsrc, parts=("thr", "loop", "ap", "cin"), searches=SEARCHES):
    """The pair deck and what the reader needs to know (slot plan, segment windows)."""
    vdd = c["vdd"]
    p = Plan()
    upd = {}                     # integrator -> [(slot, step mV)]
    for _ in range(WARMUP):
        p.add(base=F, bit=1); p.add(base=F, bit=1)
    if "thr" not in parts:
        raise common.BenchError("the thresholds are needed by every later part")
    wanted = searches if ("loop" in parts) else searches[:1]
    first_slot = {}              # integrator -> its first search slot
    for node, half, sgn, src in wanted:
        upd[node] = []
        force = F if sgn > 0 else -F      # the other half decides 1 (selects P) or 0 (selects M)
        bit = 1 if sgn > 0 else 0
        # the other half's slot just before this half's first search slot must force the select
        if len(p.slots) % 2 == half:      # the last slot is the other half's: it forces
            p.slots[-1].update(base=force, bit=bit, coef={}, tag=None)
        else:
            p.add(base=force, bit=bit)
        steps = [STEP0 / 2 ** k for k in range(NSTEP)] if src is None else \
            [COPY_STEP0 / 2 ** k for k in range(COPY_NSTEP)]
        for d in steps:
            s = p.add(coef={node: 1.0}, tag=node)
            first_slot.setdefault(node, s)
            upd[node].append((s, d))
            p.add(base=force, bit=bit)
    loop_slots = []
    if "loop" in parts:
        p.pad_to_even(base=F, bit=1)
        p.add(base=F, bit=1); p.add(base=F, bit=1)          # known previous bits
        for od in OVERDRIVES:
            for pat in PATTERNS:
                for _ in range(REPEAT):
                    for b in pat:
                        s = len(p.slots)
                        half = s % 2
                        prev = p.slots[-1]["bit"]
                        node = ("ie" if half == 0 else "io") + ("P" if prev else "M")
                        p.add(base=(od if b else -od) * 1e-3, coef={node: 1.0}, bit=b, tag=("loop", od))
                        loop_slots.append(s)
    cm_slots = cm_plan(p) if "cm" in parts else []
    ap_first = None
    if "ap" in parts:
        p.pad_to_even(base=F, bit=1)
        p.add(base=F, bit=1); p.add(base=F, bit=1)
        ap_first = len(p.slots)
        for j in range(1 + len(AP_STEPS)):
            p.add(coef={"ieP": 1.0, "apstep": AP_STEP * 1e-3}, tag="ap")
            p.add(base=F, bit=1)
    cin = None
    if "cin" in parts:
        p.pad_to_even(base=F, bit=1)
        first = len(p.slots) // 2
        for _ in range(4):
            p.add(base=F, bit=1); p.add(base=F, bit=1)
        cin = (first + 1, first + 2)      # flat cycle, ramp cycle (by even cycle index)
    p.pad_to_even(base=F, bit=1)
    p.add(base=F, bit=1); p.add(base=F, bit=1)       # the last decisions are read before this edge
    nslot = len(p.slots)

    lines = [f"* specpair pair-of-halves timing, corner {c['name']}, tap {TAP}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}",
             f"Vclk clk 0 PULSE(0 {vdd} {T0 - TR / 2:.5e} {TR} {TR} {T / 2 - TR:.5e} {T})",
             f"Vclkb clkb 0 PULSE(0 {vdd} {T0 + T / 2 - TR / 2:.5e} {TR} {TR} {T / 2 - TR:.5e} {T})"]
    # slot levels: base PWL + coefficient PWLs
    tchg = [0.0] + [tslot(s) - T / 4 for s in range(1, nslot)]
    lines.append(pwl("base", "lvbase", steps_pwl([s["base"] for s in p.slots], tchg, TSLOT)))
    nodes = sorted({n for s in p.slots for n in s["coef"]})
    terms = ["v(lvbase)"]
    for n in nodes:
        lines.append(pwl(f"k{n}", f"k{n}", steps_pwl([s["coef"].get(n, 0.0) for s in p.slots], tchg, TSLOT)))
        if n == "apstep":
            terms.append(f"v(k{n})*tanh((v(saw)-v(itau))/0.004)")
        else:
            terms.append(f"v(k{n})*v({n})")
    vd = " + ".join(terms)
    # threshold integrators: the first preset to its guess, each later one copied from its source in the
    # reset before its first search slot (after the source's last step), then one bisection step after
    # each decision
    sign = {n: sg for n, _, sg, _ in searches}
    source = {n: src for n, _, _, src in searches}
    for n, steps in upd.items():
        rate = [(0.0, 0.0)]
        for s, d in steps:
            rate += pulse_pts(tslot(s) + UPD0, tslot(s) + UPD1, d * 1e-3)
        dm = "dmux_e" if n.startswith("ie") else "dmux_o"
        if source[n] is None:
            start = [(0.0, 0.0)] + pulse_pts(0.1e-9, 0.2e-9, sign[n] * TAP * H1_GUESS * 1e-3)
            drive = f"v(s{n})"
        else:
            tf = tslot(first_slot[n])
            start = [(0.0, 0.0), (tf - 0.55e-9, 0.0), (tf - 0.55e-9 + RAMP, 1.0), (tf - 0.35e-9 - RAMP, 1.0),
                     (tf - 0.35e-9, 0.0)]
            k = sign[n] * sign[source[n]]
            drive = f"{1 / COPY_TAU:.4g}*v(s{n})*({k:+d}*v({source[n]}) - v({n}))"
        lines += [pwl(f"s{n}", f"s{n}", start), pwl(f"r{n}", f"r{n}", rate), f"C{n} {n} 0 1p", f"R{n} {n} 0 1e15",
                  f"B{n} 0 {n} I='1e-12*({drive} - v(r{n})*tanh((v({dm})-{vdd / 2})/0.02))'"]
    if ap_first is not None:
        # saw: time from the even sampling edge of the current cycle, ns as volts (-0.5..0.5)
        saw = [(0.0, -0.5)]
        for k in range(nslot // 2 + 1):
            ta = T0 + k * T - T / 2
            saw += [(ta + 1e-13, -0.5), (ta + T, 0.5)]
        lines.append(pwl("saw", "saw", saw))
        rate = [(0.0, 0.0)]
        for j, d in enumerate(AP_STEPS):
            s = ap_first + 2 * (j + 1)
            rate += pulse_pts(tslot(s) + UPD0, tslot(s) + UPD1, d * 1e-3)     # ns of delay, as volts
        # the decision answered by step j is that of the search's previous even slot
        rate = [(t - T, v) if t > 0 else (t, v) for t, v in rate]
        pre = [(0.0, 0.0)] + pulse_pts(0.1e-9, 0.2e-9, AP_START * 1e-3)
        lines += [pwl("rtau", "rtau", rate), pwl("pitau", "pitau", pre), "Citau itau 0 1p", "Ritau itau 0 1e15",
                  f"Bitau 0 itau I='1e-12*(v(pitau) + v(rtau)*tanh((v(dmux_e)-{vdd / 2})/0.02))'"]
        # time points every 2 ps about the last search edge, where the crossing at sp/sn is read
        tl = tslot(ap_first + 2 * len(AP_STEPS))
        grid = [(0.0, 0.0)] + [(tl - 0.1e-9 + k * 2e-12, 1e-3 * (k % 2)) for k in range(126)]
        lines += [pwl("grid", "grid", grid), "Rgrid grid 0 1e6"]
    cmr = "0"
    if cin is not None:          # windows from mid-reset to mid-reset: both clk edges inside
        kf, kr = cin
        t1 = T0 + kr * T
        lines.append(pwl("cmr", "cmr", [(0.0, 0.0), (t1 - T / 4, 0.0), (t1 + 3 * T / 4, CIN_RAMP * 1e-3),
                                        (t1 + 7 * T / 4, 0.0)]))
        cmr = "v(cmr)"
    taps = " ".join(["0"] * (15 - TAP) + ["vdd"] * TAP)    # tapt15..tapt1: thermometer, TAP lines on
    trims = "vdd 0 0 0 0 0"                                   # code 32, MSB first
    lines += [f"Esp spx 0 vol='{vcm} + 0.5*({vd}) + {cmr}'", f"Esn snx 0 vol='{vcm} - 0.5*({vd})'",
              f"Rsp spx sp {rsrc}", f"Rsn snx sn {rsrc}", f"Cwsp sp 0 {C_WIRE}", f"Cwsn sn 0 {C_WIRE}",
              "Vip sp spe 0",
              f"Xpe spe sn clk clkb dmux_o dmuxb_o {taps} {trims} {trims} d_e dmux_e dmuxb_e vdd 0 specpair",
              f"Xpo sp sn clkb clk dmux_e dmuxb_e {taps} {trims} {trims} d_o dmux_o dmuxb_o vdd 0 specpair"]
    for n in ("dmux_e", "dmuxb_e", "dmux_o", "dmuxb_o"):
        lines.append(f"Cw{n} {n} 0 {C_DMUX}")
    lines += [f"Cwde d_e 0 {C_D}", f"Cwdo d_o 0 {C_D}"]
    tstop = tslot(nslot - 1) + T / 2
    ctl = [".control", "set num_threads=1", "run"]
    for n in upd:
        ctl += [f"meas tran th_{n} find v({n}) at={tstop - 1e-12:.6e}"]
    if cin is not None:
        kf, kr = cin
        for name, k in (("qf", kf), ("qr", kr)):
            t1 = T0 + k * T
            ctl.append(f"meas tran {name} integ i(vip) from={t1 - T / 4:.6e} to={t1 + 3 * T / 4:.6e}")
    cols = "v(clk) v(clkb) v(dmux_e) v(dmuxb_e) v(dmux_o) v(dmuxb_o) v(sp) v(sn) v(ieP) v(d_e) v(d_o)"
    ctl += [f"wrdata waves.txt {cols}", ".endc", ".end"]
    lines += [".options method=gear", f".tran 5p {tstop:.6e} 0 {TMAX:.3e}"] + ctl
    return "\n".join(lines) + "\n", dict(plan=p, loop_slots=loop_slots, cm_slots=cm_slots, ap_first=ap_first, nslot=nslot,
                                         nodes=list(upd), tstop=tstop, cin=cin,
                                         searches=searches)


def crossing(t, v, level, t_from, rising, t_to=None):
    """First crossing of level after t_from (rising or falling), linear between points; None if none."""
    m = (t >= t_from) if t_to is None else ((t >= t_from) & (t <= t_to))
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    tt, vv = t[idx], v[idx] - level
    hit = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0] if rising else np.nonzero((vv[:-1] > 0) & (vv[1:] <= 0))[0]
    if not len(hit):
        return None
    i = hit[0]
    return tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])


def read_pair(c, info, folder, v):
    """Figures of the pair's transient from its log values and its waveform file."""
    vdd = c["vdd"]
    d = np.loadtxt(Path(folder) / "waves.txt")
    t = d[:, 0]
    col = {n: d[:, 2 * i + 1] for i, n in enumerate(
        ["clk", "clkb", "dmux_e", "dmuxb_e", "dmux_o", "dmuxb_o", "sp", "sn", "ieP", "d_e", "d_o"])}
    out = {f"thr_{n}_mv": 1e3 * v[f"th_{n.lower()}"] for n in info["nodes"]}
    searches = info["searches"]
    for n, _, sgn, src in searches:  # a search that ran to its end did not bracket
        if n not in info["nodes"]:
            continue
        if src is None:
            g, reach, last = sgn * TAP * H1_GUESS, STEP0 * (2 - 2.0 ** (1 - NSTEP)), STEP0 / 2 ** (NSTEP - 1)
        else:
            g = sgn * [x for x in searches if x[0] == src][0][2] * out[f"thr_{src}_mv"]
            reach, last = COPY_STEP0 * (2 - 2.0 ** (1 - COPY_NSTEP)), COPY_STEP0 / 2 ** (COPY_NSTEP - 1)
        if abs(out[f"thr_{n}_mv"] - g) > reach - last / 2:
            raise EdgeOfReach(f"threshold {n}: the bisection ended at {out[f'thr_{n}_mv']:.2f} mV, "
                                    f"the edge of its reach (+-{reach:.2f} mV) from {g:.2f} mV")
    p = info["plan"].slots
    # the loop: every slot where a half's bit differs from its own previous bit
    loop, wrong, late = {}, {}, {}
    for s in info["loop_slots"]:
        half = s % 2
        b, bprev = p[s]["bit"], p[s - 2]["bit"]
        ck = col["clk" if half == 0 else "clkb"]
        q, qb = col["dmux_e" if half == 0 else "dmux_o"], col["dmuxb_e" if half == 0 else "dmuxb_o"]
        ts = tslot(s)
        tc = crossing(t, ck, vdd / 2, ts - 0.1e-9, True)
        # the decision must be right: dmux at the next sampling edge of this half
        od = p[s]["tag"][1]
        k = np.searchsorted(t, ts + T - 0.02e-9)
        wrong.setdefault(od, 0)
        if (q[k] > vdd / 2) != bool(b) or (qb[k] > vdd / 2) == bool(b):
            wrong[od] += 1          # the decision moved with the history by more than the overdrive
            log(f"loop: wrong decision at slot {s} ({p[s]['tag']}, half {'eo'[half]}): bit {b}, "
                f"dmux {q[k]:.3f} V before the half's next edge")
            continue
        if b == bprev or p[s - 2]["bit"] is None:
            continue
        t1 = crossing(t, q, vdd / 2, ts - 0.05e-9, bool(b), ts + T)
        t2 = crossing(t, qb, vdd / 2, ts - 0.05e-9, not b, ts + T)
        if tc is None:
            raise common.BenchError(f"loop: no clk crossing at slot {s}")
        if t1 is None or t2 is None:
            # right at the next edge but not moved within the cycle: the previous decision was
            # late or wrong (counted), so no loop time is read here
            late[od] = late.get(od, 0) + 1
            log(f"loop: no dmux/dmuxb crossing within the cycle at slot {s} ({p[s]['tag']})")
            continue
        loop.setdefault(od, []).append((1e12 * (t1 - tc), 1e12 * (t2 - tc), s, b))
    for od, n in wrong.items():
        out[f"loop_wrong_{od:g}mv"] = n
        out[f"loop_late_{od:g}mv"] = late.get(od, 0)
        if od not in loop:     # the loop does not close at this overdrive: no time to give
            log(f"loop: no right decision with a dmux change at {od:g} mV: no loop time at {od:g} mV")
    for od, rows in loop.items():
        tag = f"{od:g}".replace(".", "p")
        out[f"t_loop_{tag}mv_ps"] = max(max(a, bb) for a, bb, _, _ in rows)
        out[f"t_dmux_{tag}mv_rise_ps"] = max(a if b else bb for a, bb, _, b in rows)
        out[f"t_dmux_{tag}mv_fall_ps"] = max(bb if b else a for a, bb, _, b in rows)
        out[f"t_dmux_{tag}mv_max_ps"] = max(a for a, _, _, _ in rows)   # dmux alone: the retime's d
        out[f"t_dmux_{tag}mv_min_ps"] = min(a for a, _, _, _ in rows)
    if info["ap_first"] is not None:
        s = info["ap_first"] + 2 * len(AP_STEPS)        # the last search slot
        tc = crossing(t, col["clk"], vdd / 2, tslot(s) - 0.1e-9, True)
        vdf = col["sp"] - col["sn"] - col["ieP"]
        tx = crossing(t, vdf, 0.0, tslot(s) - 0.2e-9, True, tslot(s) + 0.2e-9)
        if tc is None or tx is None:
            raise common.BenchError("aperture: no step crossing at sp/sn in the search's last cycle")
        out["aperture_ps"] = 1e12 * (tx - tc)
        out["aperture_tau_ps"] = 1e3 * v["tau_end"] if "tau_end" in v else float("nan")
        reach = 2 * AP_STEPS[0] - AP_STEPS[-1]
        if not abs(out["aperture_tau_ps"] - AP_START) <= reach - AP_STEPS[-1] / 2:
            raise common.BenchError(f"aperture: the time bisection ended at {out['aperture_tau_ps']:.2f} ps, the edge "
                                    f"of its reach ({AP_START - reach:.2f}..{AP_START + reach:.2f} ps)")
    if info["cin"] is not None:
        out["cin_ff"] = 1e15 * (v["qr"] - v["qf"]) / (CIN_RAMP * 1e-3)
    # the sp/sn common mode at the sampling instants of the loop's slots (the half's clk crossing plus
    # the aperture): both pairs' kick as the lane leaves it, where the slicer tables are taken (DR-7)
    ap = out.get("aperture_ps", AP_START) * 1e-12
    cm = 0.5 * (col["sp"] + col["sn"])
    inst = [crossing(t, col["clk" if s % 2 == 0 else "clkb"], vdd / 2, tslot(s) - 0.1e-9, True)
            for s in info.get("cm_slots") or info["loop_slots"]]
    if inst and all(x is not None for x in inst):
        out["cm_inst_v"] = float(np.mean(np.interp(np.array(inst) + ap, t, cm)))
    return out


class EdgeOfReach(common.BenchError):
    """A threshold search ended at the edge of its reach: it did not bracket the threshold."""


def run_pair(c, netlist, folder, vcm, rsrc, parts=("thr", "loop", "ap", "cin"), name="pair", searches=SEARCHES):
    """The pair's transient and its figures; once more with every search wide when a search that
    followed another slicer's landing did not bracket its threshold."""
    try:
        return _run_pair(c, netlist, folder, vcm, rsrc, parts, name, searches)
    except EdgeOfReach as e:
        if searches is WIDE_SEARCHES or "loop" not in parts:
            raise
        log(f"pair transient at {c['name']}: {e}; again with every search from its own guess")
        return _run_pair(c, netlist, folder, vcm, rsrc, parts, name + "_wide", WIDE_SEARCHES)


def cm_plan(p):
    """The lane CM run's slots (lane_cm), appended to plan p: one of the loop's patterns at each of its
    overdrives, the two in turn (the loop's mean CM weights 200 mV by a quarter: 2.5..2.8 mV below the
    others, which agree within 0.15 mV, tt and ss), each half selected by the other's last bit as in
    the loop, with no threshold of their own: P's level from the even P search's landing, M's from its
    negative (the pair's P and M sit about +-h1 about a common offset of a few mV). Their indexes."""
    p.pad_to_even(base=F, bit=1)
    p.add(base=F, bit=1); p.add(base=F, bit=1)          # known previous bits
    slots = []
    for i, od in enumerate(OVERDRIVES):
        for b in PATTERNS[i % len(PATTERNS)]:
            sel = 1.0 if p.slots[-1]["bit"] else -1.0   # the other half's last decision selects P or M
            slots.append(p.add(base=(od if b else -od) * 1e-3, coef={"ieP": sel}, bit=b, tag=("cm", od)))
    return slots


def lane_cm(c, netlist, folder, vcm, rsrc, name="lane_cm"):
    """{"cm_inst_v", "aperture_ps", "thr_ieP_mv"}: the sp/sn common mode that both pairs' kickback
    leaves at their sampling instants, and the aperture, from this bench's deck with a reduced set of
    parts (both pairs wired as in the lane at tap code TAP, sp/sn at vcm through rsrc, the clocks as in
    the pair's timing run): the even P threshold's search, which the aperture needs, the CM slots
    (cm_plan) and the aperture's time bisection; no odd or M search, no loop times, no pin C."""
    return _run_pair(c, netlist, folder, vcm, rsrc, ("thr", "cm", "ap"), name, SEARCHES)


def _run_pair(c, netlist, folder, vcm, rsrc, parts, name, searches):
    deck, info = build(c, netlist, vcm, rsrc, parts, searches)
    if "ap" in parts:
        deck = deck.replace("wrdata waves.txt", f"meas tran tau_end find v(itau) at={info['tstop'] - 1e-12:.6e}\n"
                                                "wrdata waves.txt")
    t0 = time.time()
    text = common.run_ngspice(deck, folder, name)
    import re
    v = {m.group(1).lower(): float(m.group(2))          # meas lines carry from=/to= after the value
         for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    out = read_pair(c, info, folder, v)
    log(f"pair transient at {c['name']}: {info['nslot'] // 2} cycles in {time.time() - t0:.0f} s")
    return out


def retime_deck(c, netlist, sweep, name="rt"):
    """The retime flop alone: a data edge at clk + o for each o of sweep, rising then falling."""
    vdd = c["vdd"]
    offs = [o for o in sweep for _ in (0, 1)]              # each offset once rising, once falling
    n = len(offs) + 2
    pts, level = [(0.0, 0.0)], 0.0
    for k, o in enumerate(offs):
        te = T0 + (k + 1) * T + o
        new = vdd - level
        pts += [(te - RT_EDGE / 2, level), (te + RT_EDGE / 2, new)]
        level = new
    lines = [f"* specpair retime flop: setup and hold, corner {c['name']}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}",
             f"Vck ck 0 PULSE(0 {vdd} {T0 - TR / 2:.5e} {TR} {TR} {T / 2 - TR:.5e} {T})",
             pwl("dat", "dd", pts), "Xff dd ck q vdd 0 specpair_rtff", f"Cq q 0 {C_D}",
             ".options method=gear", f".tran 2p {T0 + n * T:.6e} 0 5p", ".control", "set num_threads=1", "run",
             f"wrdata {name}.txt v(ck) v(dd) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n", offs


def retime_sweep(c, netlist, folder, sweep, name):
    """[(offset, rising data, captured new, clk-to-q of the capture)] of one run of retime_deck."""
    vdd = c["vdd"]
    deck, offs = retime_deck(c, netlist, sweep, name)
    common.run_ngspice(deck, folder, name)
    d = np.loadtxt(Path(folder) / f"{name}.txt")
    t, q = d[:, 0], d[:, 5]
    res = []
    level = 0.0
    for k, o in enumerate(offs):
        tc = T0 + (k + 1) * T
        new = vdd - level
        qend = q[np.searchsorted(t, tc + 0.45e-9)]
        got_new = abs(qend - new) < vdd / 2
        target = new if got_new else level
        tq = crossing(t, q, vdd / 2, tc - 0.05e-9, target > vdd / 2, tc + 0.45e-9)
        res.append((o, new > level, got_new, None if tq is None else tq - tc))
        level = new
    return res


def retime_window(res, rising):
    """(setup offset, hold offset, clk-to-q of the earliest and of the latest edge) of one data direction:
    setup the last offset from the earliest up whose capture passes (new value, clk-to-q within
    RT_TCQ_PUSH of the earliest's), hold the last from the latest down whose does (old value kept,
    within RT_TCQ_PUSH of the latest's); the next offset on is the first to fail each way."""
    r = sorted(x for x in res if x[1] == rising)
    if not (r[0][2] and r[0][3] is not None) or r[-1][2] or r[-1][3] is None:
        raise common.BenchError("retime: the sweep does not span the flop's window "
                                f"({'rising' if rising else 'falling'} data)")
    base_new, base_old = r[0][3], r[-1][3]
    ok = None
    for o, _, got, tq in r:
        if got and tq is not None and tq <= base_new * (1 + RT_TCQ_PUSH):
            ok = o
        else:
            break
    hl = None
    for o, _, got, tq in reversed(r):
        if not got and tq is not None and tq <= base_old * (1 + RT_TCQ_PUSH):
            hl = o
        else:
            break
    return ok, hl, base_new, base_old


def retime(c, netlist, folder):
    """setup_ps, hold_ps and clk-to-q of the retime flop (its data edge RT_EDGE). Setup: the latest data
    edge before clk after which every earlier edge is captured with clk-to-q within 10 % of the earliest's;
    hold: the earliest data edge after clk from which every later edge leaves the old value captured,
    again within 10 % of the latest's clk-to-q. Worst of rising and falling data. Two runs: every
    RT_COARSE-th offset of RT_SWEEP and its last, then the offsets of RT_SWEEP between the last passing
    and the first failing one found each way (the window is read on RT_SWEEP's 4 ps as before, if no
    failure hides between two passing offsets 16 ps apart)."""
    if ".subckt specpair_rtff" not in netlist.lower():
        # the drawn pair is one flat netlist: the flop's window comes from its schematic (its own
        # file), and the pair's run above holds the flop as drawn
        text = (common.ROOT / "circuits/specpair.spice").read_text()
        i = text.lower().index(".subckt specpair_rtff")
        netlist = text[i:text.lower().index(".ends", i)] + ".ends\n"
        log("retime: the flop's setup and hold from its schematic (circuits/specpair.spice): the drawn pair is flat")
    coarse = list(RT_SWEEP[::RT_COARSE]) + ([RT_SWEEP[-1]] if (len(RT_SWEEP) - 1) % RT_COARSE else [])
    res = retime_sweep(c, netlist, folder, coarse, "retime")
    fine = set()
    for rising in (True, False):
        ok, hl, _, _ = retime_window(res, rising)
        up = [o for o in coarse if o > ok][0]           # the first failing offset from below
        down = [o for o in coarse if o < hl][-1]        # the first failing offset from above
        fine |= {o for o in RT_SWEEP if ok < o < up or down < o < hl}
    if fine:
        res += retime_sweep(c, netlist, folder, sorted(fine), "retime_fine")
    setup, hold, tcq = [], [], []
    for rising in (True, False):
        ok, hl, base_new, base_old = retime_window(res, rising)
        setup.append(-ok)
        hold.append(hl)
        tcq += [base_new, base_old]
    return {"setup_ps": 1e12 * max(setup), "hold_ps": 1e12 * max(hold), "tcq_ps": 1e12 * max(tcq)}


def timing(c, netlist=None, folder=None, vcm=None, rsrc=None):
    """dict: t_loop_10mv_ps, t_loop_20mv_ps, t_loop_40mv_ps (clk crossing at the pin to the later of the
    dmux and dmuxb crossings, worst over both halves, rise and fall, selected P and M, unselected
    slicer agreeing and not), aperture_ps, cin_ff, setup_ps, hold_ps of the retime flop,
    retime_setup_slack_ps, retime_hold_slack_ps, the four thresholds and the fastest clk-to-dmux."""
    netlist = netlist or common.cells_netlist()
    if vcm is None:
        vcm, rsrc = operating_point(c, netlist)
    folder = Path(folder or common.workdir("slicer_timing", c["name"]))
    out = run_pair(c, netlist, folder, vcm, rsrc)
    out.update(retime(c, netlist, folder))
    slow = max(out[k] for k in out if k.startswith("t_dmux_") and k.endswith("_max_ps"))
    fast = min(out[k] for k in out if k.endswith("_min_ps"))
    out["retime_setup_slack_ps"] = 1e12 * T - slow - out["setup_ps"]
    out["retime_hold_slack_ps"] = fast - out["hold_ps"]
    out["vcm_v"], out["rsrc_ohm"] = vcm, rsrc
    return out


def aperture_ps(corner_name, netlist=None, folder=None):
    """The slicer's aperture at a corner (even P slicer, tap TAP, both halves wired as in the lane):
    clk crossing at the specpair pin to the effective sampling instant of sp/sn, in ps. One short
    transient: the threshold's bisection, then the bisection in time."""
    c = common.corner(corner_name)
    netlist = netlist or common.cells_netlist()
    vcm, rsrc = operating_point(c, netlist)
    folder = Path(folder or common.workdir("slicer_timing", c["name"]))
    return run_pair(c, netlist, folder, vcm, rsrc, parts=("thr", "ap"), name="aperture")["aperture_ps"]


def main():
    """CLI: the timing figures at each corner named (default tt)."""
    for name in sys.argv[1:] or ["tt"]:
        try:
            c = common.corner(name)
            f = timing(c)
        except common.BenchError as e:
            common.fail(str(e))
        for k, v in f.items():
            print(f"{name}.{k} = {float(v):.4f}" if k == "vcm_v" else f"{name}.{k} = {float(v):.2f}")


if __name__ == "__main__":
    main()

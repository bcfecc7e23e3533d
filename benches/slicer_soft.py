#!/usr/bin/env python3
"""Slicer pair thresholds from decision times: the characterisation's fast path.

A StrongARM regenerates from the difference between its input and its threshold: the larger the
difference, the sooner its outputs part. A point (one slicer, one set of codes) is read in two
cycles at LEVELS (-6 and +6 mV; -3 and +3 before the pair was drawn) about a guess. Where the two decisions differ, the threshold lies
between the levels and splits them in the ratio of the two overdrives, each C exp(-t / tau) by
the instant t at which |outp - outn| reaches DECIDED vdd after clk rises (bracket()); tau comes
from a calibration point each run (regen_fit(): first read at CAL_WIDE, then CAL_LEVELS, the
levels left undecided dropped; once it is read, the first pass's other points move by its offset). The split hardly depends on
tau when the threshold lies between the levels. Where both decisions agree, the point is read
again in the next pass about a new guess (next_guess()): the zero of its soft readings (outp -
outn at the instant the outputs' common mode falls through FRAC of vdd, linear over about +-10 mV
at tt) or, further out, of its early readings (FRAC_WIDE), secant over passes. The soft zero
alone misses the threshold by up to 1.5 mV at the trim's ends (the trim current acts after that
instant); the decision time carries the whole evaluation. PASSES passes at most; a point still
unread then is an error. Design note "Characterisation: soft readings of the slicer".

A counted threshold needs ~14..20 cycles; a point here needs two or three (a settling cycle after
a code change, then two read), and reads where the counted search stops (ss_cold). The counted
search (benches/slicer_char.py) stays the FC-2, FC-3 and offset benches' instrument, as
calibration uses the slicer. The deck is slicer_char's bench (the specpair at the CTLE's output CM
through its output resistance, DR-7), with the input stepped by PWL in each reset.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import rawfile  # noqa: E402
import slicer_char as sc  # noqa: E402

FRAC = 0.60          # reading instant: the slicer's output CM falls through 0.6 vdd after clk rises
FRAC_WIDE = 0.90     # early reading for far points: linear over ~+-20 mV at tt, compressed beyond
LEVELS = (-6.0, 6.0)  # mV about the guess: the two read cycles of a point (a 12 mV window to straddle:
                     # the drawn pair leaves 6 mV about its threshold undecided within the evaluation
                     # half period at tt, the schematic 1.5 mV; design note "Layout: what the drawn
                     # pair's wiring did to the DFE loop")
SETTLE = 1           # cycles at a point's codes before its readings, at SETTLE_AT above the guess (none
                     # after a neighbour: see neighbour())
SETTLE_AT = 10.0     # mV: a clear 1, so that the first read (-6 mV) follows a 1 as the second follows a 0
                     # (a settling cycle at the guess itself, near the threshold, decides late and moved
                     # the next decision's time: 0.45 mV at ss at tap code 1)
LIN = 0.20           # |reading| within LIN vdd counts as linear (tt: +-14 mV of input)
DECIDED = 0.5        # a decision is made when |outp - outn| reaches half of vdd
CAL_GUESS = 0.5      # mV: the calibration point's guess (P, trims 32, tap 0: 0.44..0.51 mV at tt..ss_cold)
STEP_OFF = 0.7       # mV: a point with a level left unresolved is read again about that level + this
CAL_LEVELS = (-12.0, 12.0, -9.0, 9.0, -6.0, 6.0)  # mV about it: decisions resolved on both sides,
                                                  # each after one of the other sign as in a point's reads
CAL_WIDE = (-32.0, 32.0, -16.0, 16.0, -12.0, 12.0, -8.0, 8.0)   # the first read: the drawn pair's
                     # untrimmed threshold sits tens of mV off the schematic's (the design note above)
PASSES = 8           # count of passes before a point is an error
TRUST = 24.0         # mV: the farthest threshold beyond a point's two agreeing decisions that their times
                     # are trusted to place (dead trim bit at ss: 14 mV placed within 1.4 mV; 102 mV placed
                     # at 44: the time flattens far out)
SLOPE_WIDE = 2.0     # mV of reading per mV at FRAC_WIDE before a pass has measured it (tt 2.2, ss_cold 2.9)
TMAX = 20e-12        # largest time step (5 ps moved the zero by 0.014 mV at tt)
NOISE_TD = 3e-12     # the noise source's delay: its steps never meet a clock edge's breakpoint (on the
                     # drawn pair a step at the clock's 480 ps stopped ngspice: "Timestep too small")
NOISE_N = 8          # cycles at each level of the noise run (a read cycle with the noise costs about 5 quiet ones):
                     # the first 16 of the 24 decisions of 12 a level, same seed, gave sigma 15 % (tt) and 12 % (ss)
                     # below all 24, within the 24's own standard error (15 %); design note "Characterisation:
                     # over its CPU budget at one corner"
NOISE_TS = 10e-12    # sample time of the noise source: flat to 50 GHz, its hold costs 1.7 % of rms at 10 GHz
                     # (sinc); 5 ps took 4.4 CPU s a cycle at tt against ~2 at 10 ps
NODES = {1: ("xdut.sap", "xdut.san"), 0: ("xdut.sam", "xdut.smn")}   # P, M slicers' outp, outn


def point(sel, trimp=32, trimm=32, tap=0, guess=0.0):
    """One threshold to read: sel 1 = P (selected), 0 = M; guess in mV."""
    return dict(sel=sel, trimp=trimp, trimm=trimm, tap=tap, guess=float(guess))


def neighbour(a, b):
    """True where point b follows point a in a deck without a settling cycle: the same slicer and trims,
    the tap one code apart (a thermometer line: the next read settles within 0.01 mV, ss; a trim
    code or slicer change moved the first read by up to 0.8 mV)."""
    return a is not None and all(a[k] == b[k] for k in ("sel", "trimp", "trimm")) and abs(a["tap"] - b["tap"]) <= 1


def deck(c, netlist, points, vcm, rsrc, noise=None, levels=LEVELS, settle=SETTLE):
    """One transient over the points; returns (deck text, [(first read cycle, levels mV)]). levels:
    the offsets (mV) read about each point's guess, one tuple for all or a list of one a point."""
    per = levels if isinstance(levels, list) else [levels] * len(points)
    vdd = c["vdd"]
    tclk = lambda k: sc.T0 + k * sc.T
    plan, n, tseg, lv = [], sc.WARMUP, [], []
    prev = None
    for p, offs in zip(points, per):
        tseg.append(tclk(n) - 0.45 * sc.T if n > sc.WARMUP else 0.0)
        st = 0 if settle and neighbour(prev, p) else settle
        cyc = [p["guess"] + SETTLE_AT] * st + [p["guess"] + o for o in offs]
        plan.append((n + st, [p["guess"] + o for o in offs]))
        prev = p
        lv += cyc
        n += len(cyc)
    ncyc = n
    pts = [(0.0, lv[0] * 1e-3)]
    for i in range(1, len(lv)):
        if lv[i] != lv[i - 1]:
            t = tclk(sc.WARMUP + i - 1)
            pts += [(t + sc.JMP0, lv[i - 1] * 1e-3), (t + sc.JMP1, lv[i] * 1e-3)]
    lines = [f"* slicer thresholds by soft readings, corner {c['name']}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}"] + sc.clocks(vdd) + [sc.pwl("vd", "vd", pts)]
    for b in range(6):
        lines.append(sc.pwl_bits(f"tp{b}", f"tp{b}", [(p["trimp"] >> b) & 1 for p in points], tseg, vdd))
        lines.append(sc.pwl_bits(f"tm{b}", f"tm{b}", [(p["trimm"] >> b) & 1 for p in points], tseg, vdd))
    for j in range(1, 16):
        lines.append(sc.pwl_bits(f"tt{j}", f"tt{j}", [int(j <= p["tap"]) for p in points], tseg, vdd))
    lines.append(sc.pwl_bits("selq", "selq", [p["sel"] for p in points], tseg, vdd))
    lines.append(sc.pwl_bits("selqb", "selqb", [1 - p["sel"] for p in points], tseg, vdd))
    lines += sc.drive(vcm, rsrc, "v(vd)" + (" + v(vn)" if noise else "")) + sc.dut()
    if noise:
        lines.append(noise)
    saves = " ".join(f"v({x})" for pair in NODES.values() for x in pair) + " v(sp) v(sn)"
    lines += [f".save {saves}", ".options method=gear", f".tran 5p {tclk(ncyc - 1) + 0.5 * sc.T:.6e} 0 {TMAX:.3e}",
              ".control", "set num_threads=1", "set filetype=binary", "run", f"write soft.raw {saves}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


def readings(raw, vdd, sel, cycles, frac):
    """outp - outn (mV) of slicer sel at the instant its outputs' CM falls through frac vdd after the
    clk rise of each cycle (linear between time points)."""
    a, b = (raw[f"v({x})"] for x in NODES[sel])
    t = raw["time"]
    cm, dp = 0.5 * (a + b), a - b
    out = []
    for k in cycles:
        tc = sc.T0 + k * sc.T
        idx = np.nonzero((t > tc) & (t < tc + 0.5 * sc.T))[0]
        below = idx[cm[idx] < frac * vdd]
        if not len(below) or below[0] == 0:
            raise common.BenchError(f"soft reading: the slicer's outputs never fall through {frac} vdd in cycle {k}")
        j = below[0]
        f = (cm[j - 1] - frac * vdd) / (cm[j - 1] - cm[j])
        out.append(1e3 * (dp[j - 1] + f * (dp[j] - dp[j - 1])))
    return np.array(out)


def zero(levels, ys):
    """(zero, slope) of the line through the readings: mV, mV per mV."""
    slope = (ys[-1] - ys[0]) / (levels[-1] - levels[0])
    if slope <= 0:
        return None, slope
    return float(levels[0] - ys[0] / slope), float(slope)


def decisions(raw, vdd, sel, cycles):
    """(sign, time in s from the clk rise) of each cycle's decision: the instant |outp - outn| of slicer
    sel reaches DECIDED vdd within the evaluation half period; time None where it does not (a decision
    left unresolved: the input within a few tenths of a mV of the threshold at the slowest corners)."""
    a, b = (raw[f"v({x})"] for x in NODES[sel])
    t, dp = raw["time"], a - b
    out = []
    for k in cycles:
        tc = sc.T0 + k * sc.T
        idx = np.nonzero((t > tc) & (t < tc + 0.5 * sc.T))[0]
        hit = idx[np.abs(dp[idx]) >= DECIDED * vdd]
        if not len(hit) or hit[0] == 0:
            out.append((0, None))
            continue
        j = hit[0]
        y0, y1 = abs(dp[j - 1]), abs(dp[j])
        f = (DECIDED * vdd - y0) / (y1 - y0)
        out.append((int(np.sign(dp[j])), float(t[j - 1] + f * (t[j] - t[j - 1]) - tc)))
    return out


def regen_fit(levels, dec):
    """(threshold mV, tau s, largest residual mV) of the regeneration law levels - thr = C sign
    exp(-t / tau) fitted to decisions at several levels: tau over a grid, thr and C by least squares."""
    x = np.array(levels, float)
    s = np.array([d[0] for d in dec], float)
    t = np.array([d[1] for d in dec], float)
    best = None
    for tau in np.linspace(10e-12, 250e-12, 2401):     # the drawn pair: 84 ps at tt, above 120 at ss
        v = s * np.exp(-(t - t.mean()) / tau)
        a = np.stack([np.ones(len(x)), v], axis=1)
        sol = np.linalg.lstsq(a, x, rcond=None)[0]
        r = float(np.abs(a @ sol - x).max())
        if sol[1] > 0 and (best is None or r < best[0]):
            best = (r, tau, float(sol[0]))
    if best is None:
        raise common.BenchError("soft: the calibration point's decisions follow no regeneration law")
    return best[2], best[1], best[0]


def bracket(levels, dec, tau):
    """Threshold (mV) between two levels whose decisions differ, by the regeneration law with tau:
    the overdrive of each is C exp(-t / tau), so the threshold splits the levels in that ratio."""
    (s1, t1), (s2, t2) = dec
    if not (s1 < 0 < s2) or t1 is None or t2 is None:
        return None
    u1, u2 = np.exp(-t1 / tau), np.exp(-t2 / tau)
    return float(levels[0] + (levels[1] - levels[0]) * u1 / (u1 + u2))


def beyond(levels, dec, tau):
    """Threshold (mV) beyond two levels whose decisions agree, by the regeneration law with tau: the
    nearer level decides later, and the two times fix C and so the distance; None where the times
    do not order so, or the distance exceeds TRUST (the law is fitted over the calibration's levels;
    further out the decision time flattens)."""
    (s1, t1), (s2, t2) = dec
    if s1 != s2 or s1 == 0 or t1 is None or t2 is None or tau is None:
        return None
    u1, u2 = np.exp(-t1 / tau), np.exp(-t2 / tau)
    if s1 < 0 and u1 > u2:               # both below the threshold: the upper level is the nearer
        c = (levels[1] - levels[0]) / (u1 - u2)
        return float(levels[1] + c * u2) if c * u2 <= TRUST else None
    if s1 > 0 and u2 > u1:               # both above: the lower level is the nearer
        c = (levels[1] - levels[0]) / (u2 - u1)
        return float(levels[0] - c * u1) if c * u1 <= TRUST else None
    return None


def next_guess(raw, vdd, sel, cyc, lv, dec, ys, last, tau=None):
    """Where to read a point again whose decisions did not straddle its threshold: off a level left
    unresolved (within tenths of a mV of it) by STEP_OFF; else the zero of its readings where they
    are linear; else, by the two decisions' times (beyond()); else, far, the early readings' secant
    over this point's passes (last: (centre, mean early reading) of its previous pass, or None), or
    their zero at SLOPE_WIDE. Returns (guess, (centre, mean early reading))."""
    xc = float(np.mean(lv))
    yw = float(np.mean(readings(raw, vdd, sel, cyc, FRAC_WIDE)))
    if any(d[1] is None for d in dec):
        k = [d[1] is None for d in dec].index(True)
        return float(lv[k] + STEP_OFF), (xc, yw)
    k = np.abs(ys) <= LIN * vdd * 1e3
    if k.sum() >= 2:
        slope, icpt = np.polyfit(np.array(lv)[k], ys[k], 1)
        if slope > 0:
            return float(-icpt / slope), (xc, yw)
    g = beyond(lv, dec, tau) if len(lv) == 2 else None
    if g is not None:
        return g, (xc, yw)
    g = xc - yw / SLOPE_WIDE
    if last and last[0] != xc and (yw - last[1]) / (xc - last[0]) > 0:
        g = xc - yw * (xc - last[0]) / (yw - last[1])
    return float(g), (xc, yw)


def cm_at_instants(raw, cycles, delay):
    """sp/sn common mode (V) at each cycle's sampling instant: its clk crossing plus delay (s)."""
    t, cm = raw["time"], 0.5 * (raw["v(sp)"] + raw["v(sn)"])
    return np.interp([sc.T0 + k * sc.T + delay for k in cycles], t, cm)


def run(c, points, netlist=None, folder=None, name="soft", vcm=None, rsrc=None, guide=None, cal=None, needs=None,
        cm_delay=None):
    """Thresholds (mV) of the points and the run's figures: {"tau" (s, the calibration point's),
    "cal_resid" (mV), "passes", "cycles", "soft_bias" (mV: largest |soft zero - threshold|), "cm"
    (V: the mean sp/sn common mode at the read cycles' sampling instants, clk crossing plus cm_delay
    s, where cm_delay is given)}.
    Each pass begins with the calibration point until its decisions fall on both sides: cal, or the
    P slicer at trims 32, tap 0, read at CAL_LEVELS about its guess, whose decisions give tau (it is
    located like any point where they do not: a faulty P slicer may sit far from zero; its offset from
    the guess then moves the first pass's other points, but those marked "own"). Points with "later"
    set wait until every other point is read (needs: until the points of those indexes are read);
    guide(thr, pts), if given, then sets their guesses (and codes) from those thresholds."""
    netlist, folder, vcm, rsrc = sc._setup(c, netlist, folder, vcm, rsrc)
    vdd = c["vdd"]
    pts = [dict(p) for p in points]
    thr = [None] * len(pts)
    cycles, tau, bias, resid, shift, cms = 0, None, 0.0, None, 0.0, []
    todo = [i for i, p in enumerate(pts) if not p.get("later")]
    later = [i for i, p in enumerate(pts) if p.get("later")]
    seen = {}                                   # point -> (centre, mean early reading) of its last pass
    cal = dict(cal or point(1, guess=CAL_GUESS))
    for npass in range(1, PASSES + 1):
        run_pts = ([cal] if tau is None else []) + [pts[i] for i in todo]
        lvs = ([CAL_WIDE if npass == 1 else CAL_LEVELS] if tau is None else []) + [LEVELS] * len(todo)
        text, plan = deck(c, netlist, run_pts, vcm, rsrc, levels=lvs)
        common.run_ngspice(text, folder, f"{name}_{npass}")
        raw = rawfile.read_raw(Path(folder) / "soft.raw")
        cycles += plan[-1][0] + len(plan[-1][1])
        if tau is None:
            first, lv = plan.pop(0)
            cyc = list(range(first, first + len(lv)))
            dec = decisions(raw, vdd, cal["sel"], cyc)
            ok = [k for k, d in enumerate(dec) if d[1] is not None]    # levels left undecided sit at
            if len(ok) >= 4 and len({dec[k][0] for k in ok}) == 2:     # the threshold: fit the others
                cal_thr, tau, resid = regen_fit([lv[k] for k in ok], [dec[k] for k in ok])
                shift = cal_thr - cal["guess"]     # the pair's offset from the guess moves every point
                sc.log(f"{name} at {c['name']}: calibration point {sc._desc(cal)}: threshold {cal_thr:.3f} mV, "
                       f"tau {tau * 1e12:.1f} ps, largest residual {resid:.3f} mV")
            else:
                ys = readings(raw, vdd, cal["sel"], cyc, FRAC)
                sc.log(f"{name} at {c['name']}: calibration point: levels {' '.join(f'{x:.1f}' for x in lv)} mV, "
                       "decisions " + " ".join(f"{d[0]:+d}@{'-' if d[1] is None else f'{d[1] * 1e12:.0f}'}" for d in dec))
                cal["guess"], seen["cal"] = next_guess(raw, vdd, cal["sel"], cyc, lv, dec, ys, seen.get("cal"))
                sc.log(f"{name} at {c['name']}: calibration point not straddled in pass {npass}; "
                       f"read again about {cal['guess']:.2f} mV")
        again, record = [], []
        for i, (first, lv) in zip(todo, plan):
            sel = pts[i]["sel"]
            cyc = list(range(first, first + len(lv)))
            if cm_delay is not None:
                cms += list(cm_at_instants(raw, cyc, cm_delay))
            dec = decisions(raw, vdd, sel, cyc)
            ys = readings(raw, vdd, sel, cyc, FRAC)
            record.append(f"{sc._desc(pts[i])}: levels {' '.join(f'{x:.3f}' for x in lv)} mV, decisions "
                          + " ".join(f"{d[0]:+d}@{'-' if d[1] is None else f'{d[1] * 1e12:.0f}'}" for d in dec)
                          + f", readings {' '.join(f'{y:.1f}' for y in ys)} mV")
            x = bracket(lv, dec, tau) if tau is not None else None
            if x is not None:
                thr[i] = x
                z, _ = zero(lv, ys)
                if z is not None and np.all(np.abs(ys) <= LIN * vdd * 1e3):
                    bias = max(bias, abs(z - x))
                continue
            if tau is None and len({d[0] for d in dec}) == 2:
                again.append((i, pts[i]["guess"]))      # straddled: read again once tau is known
                continue
            if npass == 1 and tau is not None and abs(shift) > LEVELS[1] and not pts[i].get("own"):
                again.append((i, pts[i]["guess"] + shift))   # the first pass: off by the pair's offset
                continue                                     # ("own": guessed apart from the calibration point)
            g, seen[i] = next_guess(raw, vdd, sel, cyc, lv, dec, ys, seen.get(i), tau)
            again.append((i, g))
        (Path(folder) / f"{name}_{npass}.txt").write_text("\n".join(record) + "\n")
        if later and (not again if needs is None else all(thr[j] is not None for j in needs)):
            # the points they wait for are read: the later ones join
            if guide:
                guide(thr, pts)
            again += [(i, pts[i]["guess"] + (0.0 if guide else shift)) for i in later]
            later = []
        if not again:
            break
        for i, g in again:
            pts[i]["guess"] = g
        todo = [i for i, _ in again]
        sc.log(f"{name} at {c['name']}: pass {npass} left {len(todo)} point(s) to read again: "
               + "; ".join(f"{sc._desc(pts[i])} about {pts[i]['guess']:.2f} mV" for i in todo[:6]))
    else:
        raise common.BenchError(f"{name} at {c['name']}: {len(todo)} point(s) not read within {PASSES} passes: "
                                + "; ".join(sc._desc(pts[i]) for i in todo[:4]))
    sc.log(f"{name} at {c['name']}: {len(pts)} thresholds in {npass} pass(es), {cycles} cycles; tau "
           f"{tau * 1e12:.1f} ps; soft zero off the threshold by <= {bias:.3f} mV")
    return thr, {"tau": tau, "cal_resid": resid, "passes": npass, "cycles": cycles, "soft_bias": bias,
                 "cm": float(np.mean(cms)) if cms else None}


def noise(c, pt, thr, tau, seed=7, n=NOISE_N, netlist=None, folder=None, vcm=None, rsrc=None):
    """Input-referred rms noise (mV) of a slicer at a point whose threshold thr (mV) is known: the
    input pair's thermal noise (slicer_char.noise_sigma's source, seeded) on the input, n cycles at
    each of LEVELS about thr. Each decision's overdrive is C exp(-t / tau) with its sign (tau from the
    calibration point); C from the two levels' means; sigma from the overdrives' spread about them
    (pooled, n - 1 degrees of freedom a level)."""
    import math
    netlist, folder, vcm, rsrc = sc._setup(c, netlist, folder, vcm, rsrc)
    gm = sc.input_pair_gm(c, netlist, folder, vcm)
    kt = 1.380649e-23 * (c["temp"] + 273.15)
    ts = NOISE_TS
    sig = math.sqrt(2 * 4 * kt / gm / (2 * ts))
    src = f"Vnz vn 0 dc 0 trrandom(2 {ts} {NOISE_TD} {sig:.4e} 0)"
    pts = [dict(pt, guess=thr + o) for _ in range(n) for o in LEVELS]       # alternating, as in a point's reads
    text, plan = deck(c, netlist, pts, vcm, rsrc, noise=src, levels=(0.0,), settle=0)
    text = text.replace(".control", f".option seed={seed}\n.control", 1)
    common.run_ngspice(text, folder, "soft_noise")
    raw = rawfile.read_raw(Path(folder) / "soft.raw")
    dec = decisions(raw, c["vdd"], pt["sel"], [p[0] for p in plan])
    if any(d[1] is None for d in dec):
        raise common.BenchError(f"soft noise at {c['name']}: a decision left unresolved at {LEVELS} mV about the threshold")
    t = np.array([d[1] for d in dec])
    u = np.array([d[0] for d in dec]) * np.exp(-(t - t.mean()) / tau)
    lo, hi = u[0::2], u[1::2]
    scale = (LEVELS[1] - LEVELS[0]) / (hi.mean() - lo.mean())
    if scale <= 0:
        raise common.BenchError(f"soft noise at {c['name']}: the two levels' decisions are not in order")
    sigma = scale * math.sqrt((lo.var(ddof=1) + hi.var(ddof=1)) / 2)
    sc.log(f"soft noise at {c['name']}: gm {gm * 1e3:.2f} mS, source {sig * 1e3:.3f} mV rms per "
           f"{ts * 1e12:.0f} ps, sigma {sigma:.3f} mV ({2 * n} cycles, tau {tau * 1e12:.1f} ps)")
    return float(sigma)


TAP_GUESS = 13.0     # mV a tap code: the first guess at code 15 (ss 11.0, tt 13.9, ff 16.4 at trims 32)


def tap_table(c, netlist=None, folder=None, vcm=None, rsrc=None, trimp=32, trimm=32, center=CAL_GUESS, name="tap",
              shape=None, cm_delay=None):
    """(h1[16], vp[16], vm[16], run figures) in mV: each slicer's threshold at tap codes 0..15 at the
    trims given (center: the threshold expected at tap code 0 there, or {sel: it} for each slicer),
    h1(k) = (V_P(k) - V_M(k))/2 (DR-6). Codes 0 and 15 of each slicer are read first; codes 1..14
    then join, guessed on the line between them. shape ({sel: 16 thresholds less code 0's}, from a
    tap table already read at other trims): every code is read in the first pass, guessed at the
    centre plus its shape. cm_delay: as in run() (the run figures' "cm")."""
    centre = center if isinstance(center, dict) else {1: center, 0: center}
    if shape is not None:
        first = [point(sel, trimp, trimm, k, centre[sel] + shape[sel][k]) for sel in (1, 0) for k in range(16)]
        thr, info = run(c, first, netlist, folder, name, vcm, rsrc, cal=first[0], cm_delay=cm_delay)
        vp, vm = thr[:16], thr[16:]
        return [(p - m) / 2 for p, m in zip(vp, vm)], vp, vm, info
    first = [point(sel, trimp, trimm, k, centre[sel] + sign * k * TAP_GUESS)
             for sel, sign in ((1, 1), (0, -1)) for k in (0, 15)]
    later = [dict(point(sel, trimp, trimm, k), later=True) for sel in (1, 0) for k in range(1, 15)]

    def guide(thr, pts):
        for j, sel in enumerate((1, 0)):
            t0, t15 = thr[2 * j], thr[2 * j + 1]
            for p in pts:
                if p.get("later") and p["sel"] == sel:
                    p["guess"] = t0 + (t15 - t0) * p["tap"] / 15
    thr, info = run(c, first + later, netlist, folder, name, vcm, rsrc, guide=guide, cal=first[0], cm_delay=cm_delay)
    vp, vm = {}, {}
    for p, x in zip(first + later, thr):
        (vp if p["sel"] else vm)[p["tap"]] = x
    vp, vm = [vp[k] for k in range(16)], [vm[k] for k in range(16)]
    return [(p - m) / 2 for p, m in zip(vp, vm)], vp, vm, info

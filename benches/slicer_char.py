#!/usr/bin/env python3
"""Slicer pair characterisation: trim and tap tables, repeatability, noise and kickback.

Every figure comes from an ngspice transient of the specpair at the corner, driven as the lane
drives it (DR-7): sp/sn at the CTLE's output common mode, each side through the CTLE's output
resistance, with the lane's wire load on sp/sn and on dmux/dmuxb; 1 GHz complementary clocks with
40 ps edges. selq/selqb are held by the bench: selq = 1 shows the P slicer on dmux, 0 the M slicer.

A threshold is taken as calibration uses the slicer (the design review, FC-3): the 50 % point
of decisions counted at fixed input levels. Each segment of a run (one slicer, one set of codes,
the codes stepped by PWL while the slicer resets) has two parts:
  - locate: a short bisection by a bench integrator (after each decision the input moves by -+d,
    d halving), started from the previous segment's end plus the expected step;
  - count: a fixed staircase of levels about the located point, one decision each; the threshold
    is the 50 % point of the counts (levels spaced STEP apart: the figure is good to STEP/2).
A staircase whose decisions are not all 0 below and all 1 above a point is reported (a decision
that does not repeat), and one that is all 0 or all 1 is an error (no 50 % point inside it).
Stand-in sources (E, B, V) live in this bench only.

Functions other benches call (mV, ps):
  trim_table (64 codes, DNL), trim_bits (codes 0, 1, 2, 4, 8, 16, 32, 63), trim_reach (codes 0, 32, 63),
  tap_table, repeat_test, noise_sigma, kickback, operating_point, timing (the aperture),
  aperture_ps. The model's slicer keys are benches/characterise.py's (from benches/slicer_soft.py).
CLI: python3 benches/slicer_char.py [--trim] [--reach] [--tap] [--repeat] [--noise] [--kick]
[corner ...] (default: trim, tap, repeat, noise and kick at tt; --reach is the short trim check).
"""
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

T = 1e-9                 # clock period (1 GHz, half rate)
T0 = 0.5e-9              # first rising clk crossing
TR = 40e-12              # clock edge, 0-100 %
C_WIRE = 20e-15          # the lane's wire load on sp/sn (the lane's top level), per side
C_DMUX = 2e-15           # the lane's wire on each of dmux/dmuxb: the two pairs face each other across their top edges (rx_lane)
WARMUP = 6               # cycles before the first segment: vb and the footers reach their cycle
STEP = 0.25              # mV: spacing of the counted staircase
COUNT = (-0.375, -0.125, 0.125, 0.375)   # mV: the counted levels about the located point
COUNT6 = tuple(STEP * (j - 2.5) for j in range(6))   # +-0.625 mV: trim scans
COUNT8 = tuple(STEP * (j - 3.5) for j in range(8))   # +-0.875 mV: the tap table, trim_reach
# After the clk rise of a decision: level changes (jumps, staircase, forced levels) in [JMP0, JMP1]
# (the slicer is in reset), bisection steps in [UPD0, UPD1] (dmux is final whatever the resolve
# time: an undecided StrongARM is reset at +0.5 ns); dmux is read at READ. 70 ps are left for the
# input to settle before the next rise (the source's RC is ~16 ps).
JMP0, JMP1, UPD0, UPD1, READ = 0.52e-9, 0.60e-9, 0.70e-9, 0.93e-9, 0.95e-9
KICK_AMP = 30.0          # mV: input of the kickback run, alternating in sign


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def clocks(vdd, t0=T0, tr=TR):
    """clk rises through vdd/2 at t0 + n*T; clkb is its complement."""
    hi = T / 2 - tr
    return [f"Vclk clk 0 PULSE(0 {vdd} {t0 - tr / 2:.5e} {tr} {tr} {hi:.5e} {T})",
            f"Vclkb clkb 0 PULSE({vdd} 0 {t0 - tr / 2:.5e} {tr} {tr} {hi:.5e} {T})"]


def pwl(name, node, pts):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in pts) + ")"


def pwl_bits(name, node, levels, times, vdd, edge=20e-12):
    """A CMOS-level control line: levels[i] (0/1) from times[i]."""
    pts = [(0.0, levels[0] * vdd)]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [(times[i] - edge, levels[i - 1] * vdd), (times[i], levels[i] * vdd)]
    return pwl(name, node, pts)


def dut():
    """The specpair on sp/sn with the bench's code lines; the lane's wire load on its outputs."""
    taps = " ".join(f"tt{k}" for k in range(15, 0, -1))
    trims = " ".join(f"tp{b}" for b in range(5, -1, -1)) + " " + " ".join(f"tm{b}" for b in range(5, -1, -1))
    return [f"Xdut sp sn clk clkb selq selqb {taps}", f"+ {trims} d dmux dmuxb vdd 0 specpair",
            f"Cwdmux dmux 0 {C_DMUX}", f"Cwdmuxb dmuxb 0 {C_DMUX}", "Cwd d 0 10f"]


def drive(vcm, rsrc, vdiff):
    """sp/sn = vcm +- vdiff/2 behind rsrc each, with the lane's wire C."""
    return [f"Esp spx 0 vol='{vcm} + 0.5*({vdiff})'", f"Esn snx 0 vol='{vcm} - 0.5*({vdiff})'",
            f"Rsp spx sp {rsrc}", f"Rsn snx sn {rsrc}", f"Csp sp 0 {C_WIRE}", f"Csn sn 0 {C_WIRE}"]


def operating_point(c, netlist, folder=None):
    """(vcm, rsrc): the CTLE's output common mode and output resistance per side at this corner
    (inputs at the termination's vcm, 0.736 vdd), the drive the lane gives the pair (DR-7). From the
    netlist's ctle cell; a netlist of the pair alone (the drawn pair's own configuration) takes the
    CTLE's schematic, circuits/ctle.spice, for this operating point only (design note
    "Characterisation: two instruments read the tap 3 % apart at ss": the design values 0.85 V and
    500 ohm read h1 3 % low at ss)."""
    ctle = netlist
    if ".subckt ctle " not in netlist.lower():
        ctle = (common.ROOT / "circuits/ctle.spice").read_text()
        log(f"note: no ctle cell in the netlist: its operating point from circuits/ctle.spice at {c['name']}")
    vin = 0.736 * c["vdd"]
    deck = [f"* ctle operating point, corner {c['name']}", common.header(c), ctle, f"Vdd vdd 0 {c['vdd']}",
            f"Vip ip 0 {vin}", f"Vin in 0 {vin}", "Xc ip in sp sn vdd 0 ctle",
            "Xc2 ip in sp2 sn2 vdd 0 ctle", "Ip 0 sp2 10u",   # a copy with 10 uA into one output
            ".control", "op", "let v0 = v(sp)", "let vn0 = v(sn)", "let r = (v(sp2) - v(sp))/10u",
            "print v0 vn0 r", ".endc", ".end"]
    folder = folder or common.workdir("slicer_char", c["name"])
    v = common.values(common.run_ngspice("\n".join(deck) + "\n", folder, "ctle_op"))
    vcm, rsrc = (v["v0"] + v["vn0"]) / 2, v["r"]
    log(f"ctle output at {c['name']}: cm {vcm:.4f} V, {rsrc:.0f} ohm per side")
    return vcm, rsrc


def _setup(c, netlist, folder, vcm, rsrc, bench="slicer_char"):
    netlist = netlist or common.cells_netlist()
    folder = Path(folder or common.workdir(bench, c["name"]))
    if vcm is None:
        vcm, rsrc = operating_point(c, netlist, folder)
    return netlist, folder, vcm, rsrc


def thermometer(k):
    """tapt15..1 levels for tap code k (line j is 1 for j <= k), as a dict j -> 0/1."""
    return {j: int(j <= k) for j in range(1, 16)}


# ----------------------------------------------------------------------------------------------
# one run of segments: locate by bisection, then count at fixed levels
# ----------------------------------------------------------------------------------------------

def segment(sel, trimp=32, trimm=32, tap=0, guess=None, jump=0.0, steps=(1.0, 0.5), count=COUNT, force=0.0):
    """One threshold search. sel 1 = P, 0 = M. The search starts at guess (mV) or, with guess None,
    at the previous segment's located point plus jump (mV). force: a level (mV, relative) held for
    one cycle before each counted level (0: none)."""
    return dict(sel=sel, trimp=trimp, trimm=trimm, tap=tap, guess=guess, jump=jump, steps=list(steps),
                count=list(count), force=force)


def segments_deck(c, netlist, segs, vcm, rsrc, noise=None):
    """Deck of one run and its plan: [(segment, bisection cycles, counted cycles, base mV)].
    The input is base + integ + stair: base (PWL) the absolute guesses, integ the bench integrator
    (1 V = 1 V of differential input: bisection steps and relative jumps are current pulses into
    it, and a guess resets it), stair the counted and forced levels about the located point."""
    vdd = c["vdd"]
    tclk = lambda k: T0 + k * T                 # rising clk crossings
    plan, n = [], WARMUP
    for s in segs:
        first = n
        bis = []
        for _ in s["steps"]:
            if s["force"]:
                n += 1                          # the forced cycle
            bis.append(n)
            n += 1
        cnt = []
        for _ in s["count"]:
            if s["force"]:
                n += 1                          # the forced cycle
            cnt.append(n)
            n += 1
        plan.append([s, bis, cnt, first])
    ncyc = n
    tseg = [0.0] + [tclk(p[3]) - 0.45 * T for p in plan[1:]]
    lines = [f"* slicer thresholds: located by bisection, counted at fixed levels; corner {c['name']}",
             common.header(c), netlist, f"Vdd vdd 0 {vdd}"] + clocks(vdd)
    for b in range(6):
        lines.append(pwl_bits(f"tp{b}", f"tp{b}", [(s["trimp"] >> b) & 1 for s in segs], tseg, vdd))
        lines.append(pwl_bits(f"tm{b}", f"tm{b}", [(s["trimm"] >> b) & 1 for s in segs], tseg, vdd))
    for j in range(1, 16):
        lines.append(pwl_bits(f"tt{j}", f"tt{j}", [thermometer(s["tap"])[j] for s in segs], tseg, vdd))
    lines.append(pwl_bits("selq", "selq", [s["sel"] for s in segs], tseg, vdd))
    lines.append(pwl_bits("selqb", "selqb", [1 - s["sel"] for s in segs], tseg, vdd))
    rate, jmp, stair, base, rst = ([(0.0, 0.0)] for _ in range(5))

    def pulse(pts, ta, tb, v):
        pts += [(ta, 0.0), (ta + 1e-12, v / (tb - ta)), (tb - 1e-12, v / (tb - ta)), (tb, 0.0)]

    def step_to(pts, t_from, v):                # pts to v over [JMP0, JMP1] after t_from
        last = pts[-1][1]
        if v != last:
            pts.extend([(t_from + JMP0, last), (t_from + JMP1, v)])

    meas, cur_base = [], 0.0
    for i, (s, bis, cnt, first) in enumerate(plan):
        t_prev = tclk(first - 1)
        if s["guess"] is not None:              # absolute: integ back to 0, base to the guess
            rst += [(t_prev + JMP0, 0.0), (t_prev + JMP0 + 1e-12, 1.0), (t_prev + JMP1, 1.0),
                    (t_prev + JMP1 + 1e-12, 0.0)]
            step_to(base, t_prev, s["guess"] * 1e-3)
            cur_base = s["guess"]
        elif s["jump"]:
            pulse(jmp, t_prev + JMP0, t_prev + JMP1, s["jump"] * 1e-3)
        for k, d in zip(bis, s["steps"]):
            if s["force"]:
                step_to(stair, tclk(k - 2), s["force"] * 1e-3)
                step_to(stair, tclk(k - 1), 0.0)
            pulse(rate, tclk(k) + UPD0, tclk(k) + UPD1, d * 1e-3)
        t_loc = tclk(bis[-1] if bis else first - 1) + UPD1 + 2e-12
        meas.append(f"meas tran b{i} find v(integ) at={t_loc:.7e}")
        for j, (k, o) in enumerate(zip(cnt, s["count"])):
            if s["force"]:
                step_to(stair, tclk(k - 2), s["force"] * 1e-3)
            step_to(stair, tclk(k - 1), o * 1e-3)
            meas.append(f"meas tran q{i}_{j} find v(dmux) at={tclk(k) + READ:.7e}")
        step_to(stair, tclk(cnt[-1]), 0.0)
        plan[i].append(cur_base)
    for name, pts in (("rate", rate), ("jmp", jmp), ("stair", stair), ("base", base), ("rst", rst)):
        lines.append(pwl(name, name, pts))
    lines += ["Cint integ 0 1p", "Rint integ 0 1e15",
              f"Bint 0 integ I='1e-12*(v(jmp) - v(rate)*tanh((v(dmux)-{vdd / 2})/0.02)) - 0.2*v(rst)*v(integ)'"]
    vd = "v(base) + v(integ) + v(stair)" + (" + v(vn)" if noise else "")
    lines += drive(vcm, rsrc, vd) + dut()
    if noise:
        lines.append(noise)
    tstop = tclk(ncyc - 1) + READ + 0.02e-9
    lines += [".options method=gear", f".tran 5p {tstop:.6e} 0 20p", ".control", "set num_threads=1", "run"] + \
        meas + [".endc", ".end"]
    return "\n".join(lines) + "\n", [tuple(p) for p in plan], ncyc


def run_segments(c, segs, netlist=None, folder=None, name="thr", vcm=None, rsrc=None, noise=None, strict=True):
    """Thresholds (mV, input-referred, differential) of the segments, in one transient, and the
    list of segments whose counted decisions were not a clean step (decisions that did not repeat)."""
    netlist, folder, vcm, rsrc = _setup(c, netlist, folder, vcm, rsrc)
    t = time.time()
    deck, plan, ncyc = segments_deck(c, netlist, segs, vcm, rsrc, noise)
    v = common.values(common.run_ngspice(deck, folder, name))
    half = c["vdd"] / 2
    out, ragged = [], []
    for i, (s, bis, cnt, first, bse) in enumerate(plan):
        key = f"b{i}"
        if key not in v or any(f"q{i}_{j}" not in v for j in range(len(cnt))):
            raise common.BenchError(f"{name}: segment {i} has no result in the log")
        b = bse + 1e3 * v[key]
        levels = [b + o for o in s["count"]]
        ones = [int(v[f"q{i}_{j}"] > half) for j in range(len(cnt))]
        n1 = sum(ones)
        order = sorted(range(len(levels)), key=lambda j: levels[j])
        if n1 in (0, len(levels)):
            if not strict:
                log(f"{name}: segment {i} ({_desc(s)}) located at {b:.3f} mV, decisions all {ones[0]}")
                out.append(float("nan"))
                continue
            raise common.BenchError(f"{name}: segment {i} ({_desc(s)}): decisions all {ones[0]} at "
                                    f"{levels[order[0]]:.2f}..{levels[order[-1]]:.2f} mV: no 50 % point there")
        srt = [ones[j] for j in order]
        if srt != sorted(srt):
            ragged.append((i, _desc(s), [round(levels[j], 3) for j in order], srt))
        # 50 % point of the counts: equal spacing STEP, the ones taken as the top n1 levels
        out.append(levels[order[-1]] + STEP / 2 - n1 * STEP)
    log(f"{name}: {len(segs)} segments, {ncyc} cycles at {c['name']} in {time.time() - t:.0f} s")
    for r in ragged:
        log(f"{name}: decisions not a clean step in segment {r[0]} ({r[1]}): levels {r[2]} gave {r[3]}")
    return out, ragged


def _desc(s):
    return f"{'P' if s['sel'] else 'M'} trimp {s['trimp']} trimm {s['trimm']} tap {s['tap']}"


# ----------------------------------------------------------------------------------------------
# the tables
# ----------------------------------------------------------------------------------------------

LSB_GUESS = 2.0      # mV: expected trim step, the search's start from the previous code
TAP_GUESS = 11.0     # mV: expected tap step


def trim_scan_segments(sel, tap=0):
    """Codes 0..63 of one slicer (the other at 32); code 0's search starts at -64 mV."""
    segs = []
    for code in range(64):
        kw = dict(trimp=code if sel else 32, trimm=32 if sel else code, tap=tap)
        if code == 0:
            segs.append(segment(sel, guess=-32 * LSB_GUESS, steps=(16, 8, 4, 2, 1, 0.5, 0.25), count=COUNT6, **kw))
        else:
            # two cycles at the start point first: a switched-off unit's source node recharges over
            # the cycles after a code change (ragged staircases at ff without them)
            segs.append(segment(sel, jump=LSB_GUESS, steps=(0.0, 0.0, 1.0, 0.5, 0.25), count=COUNT6, **kw))
    return segs


def fit_weights(thr):
    """Least-squares thr0 and per-bit weights w0..w5 of thr(code) = thr0 + sum of set bits' w."""
    import numpy as np
    a = np.array([[1.0] + [float((k >> b) & 1) for b in range(6)] for k in range(64)])
    sol, *_ = np.linalg.lstsq(a, np.array(thr), rcond=None)
    return float(sol[0]), [float(x) for x in sol[1:]]


def trim_stats(thr):
    """thr0, w, lsb (end to end / 63), DNL (largest |step/lsb - 1|), monotonic, reach from code 32."""
    thr0, w = fit_weights(thr)
    lsb = (thr[63] - thr[0]) / 63
    steps = [thr[k + 1] - thr[k] for k in range(63)]
    dnl = max(abs(s / lsb - 1) for s in steps)
    return {"thr": thr, "thr0": thr[0], "thr0_fit": thr0, "w": w, "lsb": lsb, "dnl_max_lsb": dnl,
            "monotonic": all(s > 0 for s in steps), "step_min": min(steps), "step_max": max(steps),
            "reach_lo": thr[32] - thr[0], "reach_hi": thr[63] - thr[32]}


def trim_table(c, netlist=None, folder=None, vcm=None, rsrc=None, slicers="PM"):
    """{"P": {...}, "M": {...}}: all 64 trim codes of each slicer scanned in one transient each
    (the other slicer at 32, tap 0): thr (64 thresholds, mV), thr0, w (least-squares per-bit
    weights), lsb, dnl_max_lsb, monotonic, reach_lo/hi (code 32 to code 0 / 63), ragged."""
    netlist, folder, vcm, rsrc = _setup(c, netlist, folder, vcm, rsrc)
    out = {}
    for side in slicers:
        thr, ragged = run_segments(c, trim_scan_segments(1 if side == "P" else 0), netlist, folder,
                                   f"trim_{side}", vcm, rsrc)
        out[side] = trim_stats(thr)
        out[side]["ragged"] = len(ragged)
    return out


def trim_reach(c, netlist=None, folder=None, vcm=None, rsrc=None, sel=1):
    """Quick trim figures of one slicer (a short run: codes 0, 32, 63 only, each decision after a
    forced 0): {"thr0", "thr32", "thr63", "reach_lo", "reach_hi", "lsb_end"} in mV (lsb_end =
    (thr63 - thr0) / 63). No DNL."""
    # each decision follows a forced 0 (one cycle 100 mV below the located point): at ss_cold a
    # decision within ~0.5 mV of the threshold is not resolved in the evaluation and repeats the
    # last one, which a staircase climbing from below otherwise reads as a higher threshold
    segs = [segment(sel, trimp=k if sel else 32, trimm=32 if sel else k, guess=LSB_GUESS * (k - 32),
                    steps=(16, 8, 4, 2, 1, 0.5, 0.25), count=COUNT8, force=-100.0) for k in (0, 32, 63)]
    thr, _ = run_segments(c, segs, netlist, folder, "reach", vcm, rsrc)
    return {"thr0": thr[0], "thr32": thr[1], "thr63": thr[2], "reach_lo": thr[1] - thr[0],
            "reach_hi": thr[2] - thr[1], "lsb_end": (thr[2] - thr[0]) / 63}


BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 63)


def trim_bits(c, netlist=None, folder=None, vcm=None, rsrc=None):
    """{"P": {"thr0", "w", "codes", "thr"}, "M": {...}}: each slicer's thresholds at BIT_CODES (each
    bit alone, the ends) in one transient, and thr0 and w0..w5 fitted by least squares to them:
    the model's trim keys at a tenth of the full scans' cost (the scans give DNL; this does not)."""
    import numpy as np
    segs = []
    for sel in (1, 0):
        for k in BIT_CODES:
            segs.append(segment(sel, trimp=k if sel else 32, trimm=32 if sel else k,
                                guess=LSB_GUESS * (sum(2 ** b for b in range(6) if (k >> b) & 1) - 32),
                                steps=(16, 8, 4, 2, 1, 0.5, 0.25), count=COUNT6))
    thr, _ = run_segments(c, segs, netlist, folder, "bits", vcm, rsrc)
    out = {}
    n = len(BIT_CODES)
    for i, side in enumerate("PM"):
        th = thr[i * n:(i + 1) * n]
        a = np.array([[1.0] + [float((k >> b) & 1) for b in range(6)] for k in BIT_CODES])
        sol, *_ = np.linalg.lstsq(a, np.array(th), rcond=None)
        out[side] = {"thr0": float(sol[0]), "w": [float(x) for x in sol[1:]], "codes": list(BIT_CODES), "thr": th}
    return out


def tap_segments(trimp=32, trimm=32, center=0.0):
    """P slicer at tap codes 0..15, then M slicer at 0..15 (trims as given; center: the expected
    threshold at tap code 0, mV)."""
    segs = []
    for sel, sign in ((1, 1), (0, -1)):
        for k in range(16):
            if k == 0:
                segs.append(segment(sel, trimp, trimm, 0, guess=center, steps=(8, 4, 2, 1, 0.5, 0.25), count=COUNT8))
            else:
                # reach +-15.75 mV about the expected step, so a step of twice its size (a unit at
                # twice its width) still gives its figure instead of an error
                segs.append(segment(sel, trimp, trimm, k, jump=sign * TAP_GUESS, steps=(8, 4, 2, 1, 0.5, 0.25),
                                    count=COUNT8))
    return segs


def tap_table(c, netlist=None, folder=None, vcm=None, rsrc=None, trimp=32, trimm=32, center=0.0):
    """(h1[16], vp[16], vm[16]) in mV: h1(k) = (V_P(k) - V_M(k))/2 (DR-6), both trims at 32 unless
    given (center: the threshold expected at tap code 0 with those trims). One transient of 32
    searches."""
    thr, ragged = run_segments(c, tap_segments(trimp, trimm, center), netlist, folder, "tap", vcm, rsrc)
    vp, vm = thr[:16], thr[16:]
    return [(p - m) / 2 for p, m in zip(vp, vm)], vp, vm


def repeat_test(c, netlist=None, folder=None, vcm=None, rsrc=None, sel=1, force=100.0, tap=0, guess=0.0):
    """Threshold after a forced 1 minus after a forced 0 (mV), P slicer, trims 32, tap 0 unless
    given (FC-3): two searches from guess (mV), each decision of the first (bisection and counted
    staircase of 7 levels STEP apart) following one cycle at +force mV from the located point,
    each of the second one at -force mV."""
    stair = [STEP * (j - 3) for j in range(7)]
    segs = [segment(sel, tap=tap, guess=guess, steps=(8, 4, 2, 1, 0.5, 0.25), count=stair, force=force),
            segment(sel, tap=tap, guess=guess, steps=(8, 4, 2, 1, 0.5, 0.25), count=stair, force=-force)]
    thr, ragged = run_segments(c, segs, netlist, folder, "repeat", vcm, rsrc)
    log(f"repeat at {c['name']}: after forced 1s {thr[0]:.3f} mV, after forced 0s {thr[1]:.3f} mV")
    return thr[0] - thr[1]


# ----------------------------------------------------------------------------------------------
# noise and kickback
# ----------------------------------------------------------------------------------------------

NOISE_LEVELS = 16      # counted levels of the noise run, NOISE_SPAN apart, each NOISE_REPEAT times
NOISE_REPEAT = 6


def input_pair_gm(c, netlist, folder, vcm):
    """gm (S) of one input device of the StrongARM at the start of evaluation (gate at vcm,
    source at 0, drain at vdd): the sampled noise's density is 2 * 4kT * gamma / gm per pair."""
    deck = [f"* input device gm at {c['name']}", common.header(c), f"Vd d 0 {c['vdd']}", f"Vg g 0 {vcm}",
            "XM d g 0 0 sg13_lv_nmos w=6u l=0.13u ng=4", ".control", "op",
            "let gmx = (@n.xm.nsg13_lv_nmos[gm])", "print gmx", ".endc", ".end"]
    v = common.values(common.run_ngspice("\n".join(deck) + "\n", folder, "gm"))
    return v["gmx"]


def noise_sigma(c, netlist=None, folder=None, vcm=None, rsrc=None, seed=7, trimp=32, trimm=32):
    """Input-referred rms noise of the P slicer (mV): the input pair's thermal noise (2 * 4kT *
    gamma / gm, gamma = 1, gm at the start of evaluation) as a seeded trrandom source at the input,
    decisions counted at fixed levels about the threshold and the rms of the fitted Gaussian
    (probit least squares). trimp/trimm: as in kickback()."""
    import numpy as np
    netlist, folder, vcm, rsrc = _setup(c, netlist, folder, vcm, rsrc)
    gm = input_pair_gm(c, netlist, folder, vcm)
    kt = 1.380649e-23 * (c["temp"] + 273.15)
    density = 2 * 4 * kt / gm                       # V^2/Hz, differential
    ts = 5e-12                                      # trrandom sample time
    sig = math.sqrt(density / (2 * ts))             # rms per sample of a white source of that density
    nz = f"Vnz vn 0 dc 0 trrandom(2 {ts} 0 {sig:.4e} 0)"
    span = 4 * 1e3 * sig * math.sqrt(2 * ts / 100e-12)   # about 4 sigma of the expected result
    levels = [span * (j / (NOISE_LEVELS - 1) - 0.5) for j in range(NOISE_LEVELS)]
    stair = [x for x in levels for _ in range(NOISE_REPEAT)]
    segs = [segment(1, trimp=trimp, trimm=trimm, guess=0.0, steps=(8, 4, 2, 1, 0.5, 0.25, 0.125), count=stair)]
    deck, plan, _ = segments_deck(c, netlist, segs, vcm, rsrc, noise=nz)
    deck = deck.replace(".control", f".option seed={seed}\n.control", 1)   # the trrandom source's seed
    v = common.values(common.run_ngspice(deck, folder, "noise"))
    b = plan[0][4] + 1e3 * v["b0"]
    ones = np.array([v[f"q0_{j}"] > c["vdd"] / 2 for j in range(len(stair))], float)
    x = np.array(stair) + b
    frac = ones.reshape(NOISE_LEVELS, NOISE_REPEAT).mean(axis=1)
    xs = np.array(levels) + b
    m = (frac > 0) & (frac < 1)
    if m.sum() < 2:
        raise common.BenchError(f"noise: fewer than two levels between all-0 and all-1 ({list(frac)})")
    from statistics import NormalDist
    z = np.array([NormalDist().inv_cdf(f) for f in frac[m]])
    slope, icpt = np.polyfit(xs[m], z, 1)
    sigma = 1 / slope
    log(f"noise at {c['name']}: gm {gm * 1e3:.2f} mS, source {sig * 1e3:.3f} mV rms per {ts * 1e12:.0f} ps, "
        f"fractions {' '.join(f'{f:.2f}' for f in frac)}, sigma {sigma:.3f} mV")
    return float(sigma)


def _alternating(c, netlist, vcm, rsrc, ncyc, title, trimp, trimm, tap=0):
    """(deck lines, levels in mV) of one pair driven at vcm through rsrc with ncyc bits alternating
    +-KICK_AMP, each level changed clear of both halves' instants; P selected, trims and tap code as
    given. The kickback and CM-dip runs add their measurements (_run_alternating)."""
    vdd = c["vdd"]
    lv = [KICK_AMP * (1 if k % 2 == 0 else -1) for k in range(ncyc)]
    pts = [(0.0, lv[0] * 1e-3)]
    for k in range(1, ncyc):
        t = T0 + (k - 1) * T
        pts += [(t + 0.70e-9, lv[k - 1] * 1e-3), (t + 0.78e-9, lv[k] * 1e-3)]  # clear of both instants
    lines = [f"* {title}, corner {c['name']}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}"] + clocks(vdd) + [pwl("vd", "vd", pts)] + drive(vcm, rsrc, "v(vd)") + dut()
    lines += [f"V{n} {n} 0 {x}" for n, x in (("selq", vdd), ("selqb", 0))]
    lines += [f"Vtp{b} tp{b} 0 {vdd if (trimp >> b) & 1 else 0}" for b in range(6)]
    lines += [f"Vtm{b} tm{b} 0 {vdd if (trimm >> b) & 1 else 0}" for b in range(6)]
    lines += [f"Vtt{j} tt{j} 0 {vdd if j <= tap else 0}" for j in range(1, 16)]
    return lines, lv


def _run_alternating(lines, meas, ncyc, folder, name):
    """Run an _alternating deck for ncyc periods with its measurements; their values by name."""
    lines = lines + [".options method=gear", f".tran 5p {T0 + ncyc * T:.6e} 0 10p", ".control",
                     "set num_threads=1", "run"] + meas + [".endc", ".end"]
    return common.values(common.run_ngspice("\n".join(lines) + "\n", folder, name))


def kickback(c, netlist=None, folder=None, vcm=None, rsrc=None, aperture_ps=None, trimp=32, trimm=32):
    """What the P slicer leaves at sp/sn at the sampling instants, input alternating +-KICK_AMP
    (last 6 of 10 cycles; instants = clk crossing + the aperture, measured here unless given):
      kick_diff_mv  v(sp)-v(sn) less the driven level at the next instant on sp/sn (the other
                    half's, half a period later), positive towards the decision just made;
      kick_cm_mv    common-mode drop below vcm at an instant in the lane: this pair's own drop at
                    its instant plus what it leaves at the other half's instant;
      kick_self_pct the differential lost at the pair's own instant, in % of the driven level.
    trimp/trimm: the slicers' trim codes (those the tap table was taken at, so that a slicer far from
    zero at code 32 still decides the bits driven)."""
    netlist, folder, vcm, rsrc = _setup(c, netlist, folder, vcm, rsrc)
    ap = (aperture_ps if aperture_ps is not None else timing(c, netlist, folder, vcm, rsrc)["aperture_ps"]) * 1e-12
    vdd = c["vdd"]
    ncyc = 10
    lines, lv = _alternating(c, netlist, vcm, rsrc, ncyc, "slicer kickback at the sampling instants", trimp, trimm)
    meas = []
    for k in range(4, ncyc):
        for tag, t in (("o", T0 + k * T + ap), ("n", T0 + k * T + T / 2 + ap)):
            meas += [f"meas tran {tag}p{k} find v(sp) at={t:.7e}", f"meas tran {tag}n{k} find v(sn) at={t:.7e}"]
        meas.append(f"meas tran q{k} find v(dmux) at={T0 + k * T + READ:.7e}")
    v = _run_alternating(lines, meas, ncyc, folder, "kick")
    kd, kc, ks = [], [], []
    for k in range(4, ncyc):
        sgn = 1 if v[f"q{k}"] > vdd / 2 else -1
        if sgn != (1 if lv[k] > 0 else -1):
            raise common.BenchError(f"kickback: decision {k} is not the bit driven")
        kd.append(sgn * (1e3 * (v[f"np{k}"] - v[f"nn{k}"]) - lv[k]))
        kc.append(1e3 * (2 * vcm - (v[f"op{k}"] + v[f"on{k}"]) / 2 - (v[f"np{k}"] + v[f"nn{k}"]) / 2))
        ks.append(100 * (lv[k] - 1e3 * (v[f"op{k}"] - v[f"on{k}"])) / lv[k])
    out = {"kick_diff_mv": sum(kd) / len(kd), "kick_cm_mv": sum(kc) / len(kc), "kick_self_pct": sum(ks) / len(ks),
           "aperture_ps": ap * 1e12}
    log(f"kickback at {c['name']} (instants at clk + {ap * 1e12:.1f} ps): diff {out['kick_diff_mv']:.3f} mV at the "
        f"next instant (towards the decision), cm drop {out['kick_cm_mv']:.2f} mV, own instant loses "
        f"{out['kick_self_pct']:.1f} % of the input")
    return out


def cm_dip(c, netlist, folder, vcm, rsrc, aperture_ps, ncyc=6, name="cm_dip", tap=0):
    """The common-mode dip (mV) that one pair leaves at its own sampling instants (clk crossing plus
    aperture_ps) below its drive vcm: input alternating -+KICK_AMP, trims 32, tap code tap, P
    selected, the mean over cycles 2..ncyc-1. In the lane the other pair's reset at the same clock edge
    takes back about half of it, so a one-pair deck driven at the lane's CM samples well below it
    (DR-7). The tap units load the inputs too: at tt, driven at 0.893 V, 68.5 / 80.5 / 91.0 mV at tap
    codes 0 / 7 / 15 (the input's amplitude, 30 or 6 mV, moved it by 0.1 mV)."""
    ap = aperture_ps * 1e-12
    lines, _ = _alternating(c, netlist, vcm, rsrc, ncyc, "one pair's common-mode dip at its sampling instants",
                            32, 32, tap)
    meas = []
    for k in range(2, ncyc):
        t = T0 + k * T + ap
        meas += [f"meas tran p{k} find v(sp) at={t:.7e}", f"meas tran n{k} find v(sn) at={t:.7e}"]
    v = _run_alternating(lines, meas, ncyc, folder, name)
    dip = sum(1e3 * (vcm - (v[f"p{k}"] + v[f"n{k}"]) / 2) for k in range(2, ncyc)) / (ncyc - 2)
    log(f"cm dip at {c['name']} (instants at clk + {aperture_ps:.1f} ps, driven at {vcm:.4f} V): {dip:.2f} mV")
    return dip


# ----------------------------------------------------------------------------------------------
# timing (kept for the lane's aperture until benches/slicer_timing.py serves it)
# ----------------------------------------------------------------------------------------------

AP_STEP = 20.0                                  # mV: the aperture search's input step
AP_STEPS = [64.0 / 2 ** k for k in range(9)]    # ps: time bisection, 64 ps .. 0.25 ps


def timing(c, netlist=None, folder=None, vcm=None, rsrc=None):
    """{"aperture_ps"}: clk crossing at the pin to the effective sampling instant at sp/sn, found by
    a bisection in time of a -AP_STEP..+AP_STEP input step (P slicer, codes 32, tap 0)."""
    import numpy as np
    netlist, folder, vcm, rsrc = _setup(c, netlist, folder, vcm, rsrc)
    vdd = c["vdd"]
    tclk = lambda k: T0 + k * T
    ap0 = 2
    ncyc = ap0 + 1 + len(AP_STEPS)
    saw = []
    for k in range(ncyc + 1):
        ta = tclk(k) - T / 2
        saw += [(ta + 1e-13, -0.5), (ta + T, 0.5)]
    saw[0] = (0.0, -0.5)
    rate = [(0.0, 0.0)]
    for j, d in enumerate(AP_STEPS):
        ta, tb = tclk(ap0 + 1 + j) + UPD0, tclk(ap0 + 1 + j) + UPD1
        v = d * 1e-3 / (tb - ta)
        rate += [(ta, 0.0), (ta + 1e-12, v), (tb - 1e-12, v), (tb, 0.0)]
    vd = f"{AP_STEP * 1e-3}*tanh((v(saw)-v(integ))/0.004)"
    lines = [f"* slicer aperture, corner {c['name']}", common.header(c), netlist, f"Vdd vdd 0 {vdd}"] + \
        clocks(vdd) + [pwl("saw", "saw", saw), pwl("rate", "rate", rate)] + drive(vcm, rsrc, vd) + dut()
    lines += [f"V{n} {n} 0 {x}" for n, x in (("selq", vdd), ("selqb", 0))]
    lines += [f"V{n} {n} 0 {vdd if n in ('tp5', 'tm5') else 0}"
              for n in [f"tp{b}" for b in range(6)] + [f"tm{b}" for b in range(6)] + [f"tt{j}" for j in range(1, 16)]]
    lines += ["Cint integ 0 1p", "Rint integ 0 1e15", f"Bint 0 integ I='1e-12*v(rate)*tanh((v(dmux)-{vdd / 2})/0.02)'"]
    tl = tclk(ncyc - 1)
    lines += [".options method=gear", f".tran 5p {tl + UPD1 + 0.05e-9:.6e} 0 10p", ".control", "set num_threads=1",
              "run", f"meas tran tc when v(clk)={vdd / 2} rise=1 td={tl - 0.2e-9:.6e}", "wrdata aperture.txt v(sp) v(sn)",
              ".endc", ".end"]
    text = common.run_ngspice("\n".join(lines) + "\n", folder, "aperture")
    v = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^\s*(tc)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    d = np.loadtxt(Path(folder) / "aperture.txt")
    tt, vdf = d[:, 0], d[:, 1] - d[:, 3]
    m = (tt > v["tc"] - 0.45e-9) & (tt < v["tc"] + 0.45e-9)
    tt, vdf = tt[m], vdf[m]
    i = np.where((vdf[:-1] < 0) & (vdf[1:] >= 0))[0]
    if not len(i):
        raise common.BenchError("aperture: no step crossing at sp/sn in the last cycle")
    i = i[0]
    tx = tt[i] - vdf[i] * (tt[i + 1] - tt[i]) / (vdf[i + 1] - vdf[i])
    return {"aperture_ps": 1e12 * (tx - v["tc"])}


def aperture_ps(corner_name, netlist=None, folder=None):
    """The slicer's aperture at a corner, in ps (one ~14-cycle transient)."""
    return timing(common.corner(corner_name), netlist, folder)["aperture_ps"]


# ----------------------------------------------------------------------------------------------

def main():
    args = sys.argv[1:]
    what = {a[2:] for a in args if a.startswith("--")} or {"trim", "tap", "repeat", "noise", "kick"}
    names = [a for a in args if not a.startswith("--")] or ["tt"]
    try:
        for name in names:
            c = common.corner(name)
            netlist, folder, vcm, rsrc = _setup(c, None, None, None, None)
            print(f"{name}.vcm_v = {vcm:.4f}\n{name}.rsrc_ohm = {rsrc:.0f}")
            if "trim" in what:
                for side, r in trim_table(c, netlist, folder, vcm, rsrc).items():
                    print(f"{name}.{side}.trim_thr_mv = " + " ".join(f"{x:.2f}" for x in r["thr"]))
                    print(f"{name}.{side}.trim_w_mv = " + " ".join(f"{x:.3f}" for x in r["w"]))
                    for k in ("thr0", "lsb", "dnl_max_lsb", "step_min", "step_max", "reach_lo", "reach_hi"):
                        print(f"{name}.{side}.trim_{k} = {r[k]:.3f}")
                    print(f"{name}.{side}.trim_monotonic = {int(r['monotonic'])}")
                    print(f"{name}.{side}.trim_ragged_segments = {r['ragged']}")
            if "reach" in what:
                for k, x in trim_reach(c, netlist, folder, vcm, rsrc).items():
                    print(f"{name}.P.{k} = {x:.3f}")
            if "tap" in what:
                h1, vp, vm = tap_table(c, netlist, folder, vcm, rsrc)
                steps = [h1[k + 1] - h1[k] for k in range(15)]
                print(f"{name}.h1_mv = " + " ".join(f"{x:.2f}" for x in h1))
                print(f"{name}.tap_steps_mv = " + " ".join(f"{x:.2f}" for x in steps))
                print(f"{name}.vp_mv = " + " ".join(f"{x:.2f}" for x in vp))
                print(f"{name}.vm_mv = " + " ".join(f"{x:.2f}" for x in vm))
            if "repeat" in what:
                print(f"{name}.repeat_mv = {repeat_test(c, netlist, folder, vcm, rsrc):.3f}")
            if "kick" in what:
                for k, x in kickback(c, netlist, folder, vcm, rsrc).items():
                    print(f"{name}.{k} = {x:.3f}")
            if "noise" in what:
                print(f"{name}.noise_mv = {noise_sigma(c, netlist, folder, vcm, rsrc):.3f}")
    except common.BenchError as e:
        common.fail(str(e))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Slicer offset bench (the specification's rows offset_spread, offset_after_trim, trim_range): one
mismatch sample of one specpair at the corner in force, tap code 0, driven through the CTLE's output
resistance so that its sampling instants sit at the lane's common mode (the architecture, Critical
timing; LB-1), with the lane's 20 fF of wire on sp/sn and 10 fF on dmux (DR-7). The drive is found
as the characterisation finds its tables' (benches/characterise.py lane_cm_drive): the short run of
the pair's timing deck (lane_cm_run: both pairs wired as in the lane and driven at this sample's
CTLE operating point, the even P search, a few cycles of the loop's patterns and the aperture) gives
the CM both pairs' kickback leaves at their instants and the aperture; table_drive the one-pair drive
that samples there, its dip read at this bench's own tap code, 0 (at the tables' code 7 this bench's
instants sat 11.4..11.7 mV above the lane's CM: design note "Offset bench: at the tables' drive its
instants sat above the lane's common mode"). Those runs take common.header(c): signoff's header of
this sample under signoff, the corner's nominal devices from the command line (a common-mode figure;
the offset transient itself keeps --seed's sample).

One transient holds, in order, for P and then for M (the select held on the slicer measured; the
other slicer parked at the end of its trim as in the logic's calibration: M at code 0 while P is
measured, P at 63 while M is; its decisions kick the shared inputs, so the context matters):
1. the slicer's threshold at trim codes 32, 63 and 0, by a bisection over its decisions: after each
   decision a bench integrator moves the differential input by -+d_k, d_k halving each cycle; codes
   63 and 0 start from the code-32 threshold +62 / -64 mV;
2. the calibration's binary search, the decision sequence of the logic (the architecture, Logic; the
   project's contracts page): input zeroed; code 32 first (MSB under test); at each trial, after one
   settling decision, NCOUNT decisions are counted; a majority of ones keeps the bit under test, a
   majority of zeros clears it, then the next bit is set; code 0 is never tried by the search; one
   more trial at the final code (the logic's extra trial when the search ends at 0). The search
   runs in behavioural bench sources (bit and count integrators), so the sample keeps its mismatch
   through one run;
3. the slicer's threshold at its final code, by the same bisection.
The logic's rules are then applied to the counted trials: a search that ends at 0 with zeros at
code 0, or at 63 with ones in its last trial, fails, and the bench exits non-zero; so does a
bisection that ends at the edge of its reach, and any simulation error.

Figures (input-referred, differential, mV): offset_before_trim_mv (the threshold at code 32 of the
slicer whose magnitude is larger, with its sign; each slicer's as offset_before_trim_p/m_mv),
offset_after_trim_mv (the larger magnitude of the two thresholds left at the final codes),
trim_range_mv (the smallest of both slicers' reach up to code 63 and down to code 0 from the code-32
threshold), each slicer's codes and reaches, and the common mode (characterise.lane_cm_figures:
ctle_cm_mv, lane_cm_mv, drive_cm_mv, inst_cm_mv, the mean at the bisections' instants, clk crossing
plus the pair's aperture, and inst_cm_vs_lane_mv); a missing CM reading is an error. Stand-in sources live in this bench only; every
figure comes from the simulation run at that corner and sample. Under signoff the sample is signoff's
($SIGNOFF_HEADER with its seed); from the command line: --corner C --seed N.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import common  # noqa: E402

T = 1e-9                 # clk period (1 GHz, half rate)
T0 = 0.5e-9              # first rising clk crossing
TR = 40e-12              # clock edge, 0-100 %
C_WIRE = 20e-15          # the lane's wire on sp/sn, per side
C_DMUX = 2e-15           # the lane's wire on each of dmux/dmuxb: the two pairs face each other across their top edges (rx_lane)
WARMUP = 2               # cycles before the first bisection
NCOUNT = 3               # decisions of each slicer counted a trial (odd: no tie)
UPD0, UPD1 = 0.70e-9, 0.93e-9   # after a clk rise: bisection step or count (dmux is held)
TMAX = 20e-12            # largest time step (50 ps moved a reach by 11 mV and a code by one, seed 3 at tt)
SEL_AT = 0.60e-9         # after a clk rise: the select moves (both slicers in reset)
UP_GUESS, DOWN_GUESS = 62.0, -64.0   # mV from the code-32 threshold to codes 63 and 0 (the contracts)
# (name, slicer, code or "fin", start: ("abs", mV) or ("rel", node, mV), first step mV, steps)
# the reaches to codes 63 and 0 to 0.5 mV, the thresholds at codes 32 and final to 0.25 mV
SEGMENTS = [("p32", "P", 32, ("abs", 0.0), 32.0, 8), ("p63", "P", 63, ("rel", "p32", UP_GUESS), 16.0, 6),
            ("p0", "P", 0, ("rel", "p32", DOWN_GUESS), 16.0, 6),
            ("m32", "M", 32, ("abs", 0.0), 32.0, 8), ("m63", "M", 63, ("rel", "m32", UP_GUESS), 16.0, 6),
            ("m0", "M", 0, ("rel", "m32", DOWN_GUESS), 16.0, 6)]
FINAL = [("pfin", "P", "fin", ("abs", 0.0), 16.0, 7), ("mfin", "M", "fin", ("abs", 0.0), 16.0, 7)]


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def pwl(name, node, pts):
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.7e} {v:.7g}" for t, v in pts) + ")"


def tclk(k):
    return T0 + k * T


def window(pts, ta, tb, v=1.0, edge=2e-12):
    pts += [(ta, 0.0), (ta + edge, v), (tb - edge, v), (tb, 0.0)]


PARK = {"P": 0, "M": 63}  # the other slicer's code while one is calibrated (cal P: M at 0; cal M: P at 63)


def plan():
    """Cycle plan, P then M: per cycle the selected slicer, the trim codes (an int, or "bits": the search's
    bit nodes), the bisection segment or search trial. While one slicer is measured or searched, the
    other sits at its parked code, as in the logic's calibration (the contracts page)."""
    cyc = []
    segs, trials = {}, {"P": [], "M": []}
    for _ in range(WARMUP):
        cyc.append(dict(sel="P", code={"P": 32, "M": PARK["M"]}, seg=None, trial=None, count=None))
    for sl, other in (("P", "M"), ("M", "P")):
        for name, s2, code, start, step0, n in SEGMENTS + FINAL:
            if s2 != sl or code == "fin":
                continue
            segs[name] = (len(cyc), n)
            for k in range(n):
                cyc.append(dict(sel=sl, code={sl: code, other: PARK[other]}, seg=name, trial=None, count=None))
        for j in range(7):                   # bits 5..0, then the trial at the final code
            first = len(cyc)
            cyc.append(dict(sel=sl, code={sl: "bits", other: PARK[other]}, seg=None, trial=j, count=None))
            for k in range(NCOUNT):
                cyc.append(dict(sel=sl, code={sl: "bits", other: PARK[other]}, seg=None, trial=j, count=sl))
            trials[sl].append((first, len(cyc)))
        for name, s2, code, start, step0, n in FINAL:
            if s2 != sl:
                continue
            segs[name] = (len(cyc), n)
            for k in range(n):
                cyc.append(dict(sel=sl, code={sl: "bits", other: PARK[other]}, seg=name, trial=None, count=None))
    cyc.append(dict(sel="M", code={"M": "bits", "P": PARK["P"]}, seg=None, trial=None, count=None))
    return cyc, segs, trials


def cm_cycles(segs):
    """The cycles whose sampling instants give the CM figure: every bisection's (tap 0, a trim code)."""
    return sorted(k for first, n in segs.values() for k in range(first, first + n))


def inst_cm(v, cycles):
    """Mean sp/sn common mode (V) at the cycles' sampling instants from the log values; a missing
    reading is an error."""
    keys = [(f"cmp{k}", f"cmn{k}") for k in cycles]
    lost = [a for pair in keys for a in pair if a not in v]
    if not cycles or lost:
        raise common.BenchError(f"no sp/sn common mode at the sampling instants ({len(lost)} readings missing)")
    return sum(v[a] + v[b] for a, b in keys) / (2 * len(keys))


def deck(c, netlist, vcm, rsrc, hdr, aperture=0.0):
    vdd = c["vdd"]
    cyc, segs, trials = plan()
    n = len(cyc)
    allseg = {s[0]: s for s in SEGMENTS + FINAL}
    L = [f"* specpair offset and trim search, corner {c['name']}", hdr, netlist, f"Vdd vdd 0 {vdd}",
         f"Vclk clk 0 PULSE(0 {vdd} {T0 - TR / 2:.5e} {TR} {TR} {T / 2 - TR:.5e} {T})",
         f"Vclkb clkb 0 PULSE({vdd} 0 {T0 - TR / 2:.5e} {TR} {TR} {T / 2 - TR:.5e} {T})"]
    # the select: P (1) or M (0), moved during reset before the cycle that needs it
    pts, prev = [(0.0, vdd if cyc[0]["sel"] == "P" else 0.0)], cyc[0]["sel"]
    for k in range(1, n):
        if cyc[k]["sel"] != prev:
            ta = tclk(k - 1) + SEL_AT
            pts += [(ta, vdd if prev == "P" else 0.0), (ta + 30e-12, vdd if cyc[k]["sel"] == "P" else 0.0)]
            prev = cyc[k]["sel"]
    L.append(pwl("sel", "sel", pts))
    L.append("Bselb selb 0 V='{} - v(sel)'".format(vdd))
    # bisection integrators: one a segment; its window puts it on the input during its cycles
    terms = []
    for name, (first, nst) in segs.items():
        _, sl, code, start, step0, _ = allseg[name]
        win, rate, pre = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
        window(win, tclk(first) - 0.25e-9, tclk(first + nst - 1) + 0.25e-9)
        for k in range(nst):
            ta, tb = tclk(first + k) + UPD0, tclk(first + k) + UPD1
            window(rate, ta, tb, (step0 / 2 ** k) * 1e-3 / (tb - ta))
        window(pre, tclk(first) - 0.45e-9, tclk(first) - 0.27e-9)     # preset before the first decision
        target = f"{start[1] * 1e-3}" if start[0] == "abs" else f"v(i{start[1]}) + {start[2] * 1e-3}"
        L += [pwl(f"w{name}", f"w{name}", win), pwl(f"r{name}", f"r{name}", rate), pwl(f"q{name}", f"q{name}", pre),
              f"Ci{name} i{name} 0 1p", f"Ri{name} i{name} 0 1e15",
              f"Bi{name} 0 i{name} I='1e-12*(-v(r{name})*tanh((v(dmux)-{vdd / 2})/0.02))"
              f" + 0.05*v(q{name})*({target} - v(i{name}))'"]
        terms.append(f"v(w{name})*v(i{name})")
    vd = " + ".join(terms)
    # the search: bit nodes b<s><b> (0..1) and counts c<s> (+-1 V a decision)
    for sl in ("P", "M"):
        cnt_rate, cnt_clr = [(0.0, 0.0)], [(0.0, 0.0)]
        for j, (first, last) in enumerate(trials[sl]):
            window(cnt_clr, tclk(first) + UPD0, tclk(first) + UPD1)        # cleared in the settle cycle
            for k in range(first, last):
                if cyc[k]["count"] == sl:
                    window(cnt_rate, tclk(k) + UPD0, tclk(k) + UPD1, 1.0 / (UPD1 - UPD0))
        L += [pwl(f"rc{sl}", f"rc{sl}", cnt_rate), pwl(f"zc{sl}", f"zc{sl}", cnt_clr),
              f"Cc{sl} c{sl} 0 1p", f"Rc{sl} c{sl} 0 1e15",
              f"Bc{sl} 0 c{sl} I='1e-12*v(rc{sl})*tanh((v(dmux)-{vdd / 2})/0.02) - 0.05*v(zc{sl})*v(c{sl})'"]
        for b in range(6):
            j = 5 - b                           # trial that tests bit b
            setw, resw = [(0.0, 0.0)], [(0.0, 0.0)]
            first, last = trials[sl][j]
            window(setw, tclk(first - 1) + SEL_AT + 0.05e-9, tclk(first - 1) + SEL_AT + 0.25e-9)
            window(resw, tclk(last - 1) + UPD1 + 0.005e-9, tclk(last - 1) + UPD1 + 0.05e-9)
            L += [pwl(f"s{sl}{b}", f"s{sl}{b}", setw), pwl(f"e{sl}{b}", f"e{sl}{b}", resw),
                  f"Cb{sl}{b} b{sl}{b} 0 1p", f"Rb{sl}{b} b{sl}{b} 0 1e15",
                  f"Bb{sl}{b} 0 b{sl}{b} I='0.2*v(s{sl}{b})*(1 - v(b{sl}{b}))"
                  f" + 0.2*v(e{sl}{b})*(0.5 + 0.5*tanh(v(c{sl})/0.1) - v(b{sl}{b}))'"]
    # trim lines: fixed codes (PWL) where the plan names a code, the search's bit nodes where "bits"
    for sl, prefix in (("P", "tp"), ("M", "tm")):
        codes = [cyc[k]["code"][sl] for k in range(n)]
        for b in range(6):
            lv = [((x >> b) & 1) if x != "bits" else -1 for x in codes]
            pts = [(0.0, float(max(lv[0], 0)))]
            mode = [(0.0, 1.0 if lv[0] >= 0 else 0.0)]
            for k in range(1, n):
                ta = tclk(k - 1) + SEL_AT
                if lv[k] != lv[k - 1]:
                    pts += [(ta, float(max(lv[k - 1], 0))), (ta + 20e-12, float(max(lv[k], 0)))]
                if (lv[k] >= 0) != (lv[k - 1] >= 0):
                    mode += [(ta, 1.0 if lv[k - 1] >= 0 else 0.0), (ta + 20e-12, 1.0 if lv[k] >= 0 else 0.0)]
            L += [pwl(f"f{prefix}{b}", f"f{prefix}{b}", pts), pwl(f"m{prefix}{b}", f"m{prefix}{b}", mode),
                  f"B{prefix}{b} {prefix}{b} 0 V='{vdd}*(v(m{prefix}{b})*v(f{prefix}{b})"
                  f" + (1 - v(m{prefix}{b}))*v(b{sl}{b}))'"]
    taps = " ".join(["0"] * 15)
    L += [f"Esp spx 0 vol='{vcm} + 0.5*({vd})'", f"Esn snx 0 vol='{vcm} - 0.5*({vd})'",
          f"Rsp spx sp {rsrc}", f"Rsn snx sn {rsrc}", f"Cwsp sp 0 {C_WIRE}", f"Cwsn sn 0 {C_WIRE}",
          f"Xdut sp sn clk clkb sel selb {taps} tp5 tp4 tp3 tp2 tp1 tp0 tm5 tm4 tm3 tm2 tm1 tm0 d dmux dmuxb vdd 0 specpair",
          f"Cwq dmux 0 {C_DMUX}", f"Cwqb dmuxb 0 {C_DMUX}", "Cwd d 0 10f"]
    tstop = tclk(n - 1) + 0.2e-9
    meas = []
    for name in segs:
        meas.append(f"meas tran th_{name} find v(i{name}) at={tstop - 1e-12:.6e}")
    for k in cm_cycles(segs):          # the CM at the bisections' sampling instants (clk crossing + aperture)
        meas += [f"meas tran cmp{k} find v(sp) at={tclk(k) + aperture:.7e}",
                 f"meas tran cmn{k} find v(sn) at={tclk(k) + aperture:.7e}"]
    for sl in ("P", "M"):
        for j, (first, last) in enumerate(trials[sl]):
            meas.append(f"meas tran n{sl}{j} find v(c{sl}) at={tclk(last - 1) + UPD1 + 1e-12:.6e}")
        for b in range(6):
            meas.append(f"meas tran k{sl}{b} find v(b{sl}{b}) at={tstop - 1e-12:.6e}")
    L += [".options method=gear", f".tran 5p {tstop:.6e} 0 {TMAX:.3e}", ".control", "set num_threads=1", "run"] + \
        meas + [".endc", ".end"]
    return "\n".join(L) + "\n", segs, trials


def search_result(v, sl):
    """Replay the logic's search on the counted trials: (code, failure or None). Bits from the counts,
    cross-checked against the bench's own bit nodes."""
    code = 0
    for j in range(6):
        b = 5 - j
        ones = v[f"n{sl.lower()}{j}"] > 0        # NCOUNT is odd: no tie
        if ones:
            code |= 1 << b
    nodes = sum((1 << b) for b in range(6) if v[f"k{sl.lower()}{b}"] > 0.5)
    for b in range(6):
        x = v[f"k{sl.lower()}{b}"]
        if 0.1 < x < 0.9:
            raise common.BenchError(f"search {sl}: bit {b} node undecided ({x:.3f})")
    if nodes != code:
        raise common.BenchError(f"search {sl}: bit nodes give code {nodes}, the counted trials {code}")
    fail = None
    if code == 0 and not v[f"n{sl.lower()}6"] > 0:
        fail = "ended at code 0 and code 0 still gives zeros (offset beyond the trim's top reach)"
    if code == 63 and v[f"n{sl.lower()}5"] > 0:
        fail = "ended at code 63 with ones in its last trial (offset beyond the trim's bottom reach)"
    return code, fail


def operating_point(c, hdr, netlist, folder):
    """(vcm, rsrc): the CTLE's output common mode and output resistance per side at this corner and
    sample, inputs at the termination's common mode (0.736 vdd, as the slicer characterisation
    takes it). One CTLE instance, two operating points (10 uA into sp in the second), so its own
    mismatch is the same in both: two instances of a mismatch sample differ by their offsets."""
    if ".subckt ctle " not in netlist.lower():
        raise common.BenchError("no ctle cell in the netlist: the slicer's drive needs the CTLE's output")
    vin = 0.736 * c["vdd"]
    deck = [f"* ctle operating point, corner {c['name']}", hdr, netlist, f"Vdd vdd 0 {c['vdd']}",
            f"Vip ip 0 {vin}", f"Vin in 0 {vin}", "Xc ip in sp sn vdd 0 ctle", "Ip 0 sp 0",
            ".control", "op", "let a1 = v(sp)", "let b1 = v(sn)", "print a1 b1",
            "alter ip dc = 10u", "op", "let a2 = v(sp)", "print a2", ".endc", ".end"]
    v = common.values(common.run_ngspice("\n".join(deck) + "\n", folder, "ctle_op"))
    vcm, rsrc = (v["a1"] + v["b1"]) / 2, (v["a2"] - v["a1"]) / 10e-6
    if not 50.0 < rsrc < 5000.0:
        raise common.BenchError(f"CTLE output resistance {rsrc:.0f} ohm at {c['name']}: not a driving point")
    log(f"ctle output at {c['name']}: cm {vcm:.4f} V, {rsrc:.0f} ohm per side")
    return vcm, rsrc


def run(c, hdr, netlist, folder):
    vcm, rsrc = operating_point(c, hdr, netlist, folder)
    drive = characterise.lane_cm_drive(c, netlist, folder, vcm, rsrc, tap=0)   # the dip at this bench's tap 0
    text, segs, trials = deck(c, netlist, drive["drive_v"], rsrc, hdr, drive["aperture_ps"] * 1e-12)
    t0 = time.time()
    logtext = common.run_ngspice(text, folder, "offset")
    v = {m.group(1).lower(): float(m.group(2))
         for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", logtext, re.M)}
    allseg = {s[0]: s for s in SEGMENTS + FINAL}
    th = {}
    for name in segs:
        key = f"th_{name}"
        if key not in v:
            raise common.BenchError(f"no threshold {name} in the log")
        th[name] = 1e3 * v[key]
        _, sl, code, start, step0, nst = allseg[name]
        centre = start[1] if start[0] == "abs" else th[start[1]] + start[2]
        if abs(th[name] - centre) > 2 * step0 - 1.5 * step0 / 2 ** (nst - 1):
            raise common.BenchError(f"threshold {name}: bisection ended at {th[name]:.2f} mV, the edge of its "
                                    f"reach about {centre:.1f} mV")
    codes = {}
    for sl in ("P", "M"):
        code, fail = search_result(v, sl)
        codes[sl] = code
        if fail:
            raise common.BenchError(f"search of slicer {sl}: {fail}")
    cm = characterise.lane_cm_figures(vcm, drive, inst_cm(v, cm_cycles(segs)))
    log(f"offset at {c['name']}: {len(plan()[0])} cycles in {time.time() - t0:.0f} s; codes P {codes['P']} M {codes['M']}")
    return th, codes, cm


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seed", type=int, default=None, help="mismatch sample outside signoff")
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == c["name"]:
            hdr = common.header(c)
        else:
            seed = args.seed if args.seed is not None else int(os.environ.get("SIGNOFF_SEED", "1"))
            hdr = common.header(c, seed=seed)
        netlist = common.cells_netlist()
        folder = common.workdir("slicer_offset", c["name"] + ("" if os.environ.get("SIGNOFF_DIR")
                                                              else f"_s{args.seed or 1}"))
        th, codes, cm = run(c, hdr, netlist, folder)
    except common.BenchError as e:
        common.fail(str(e))
    before = {"P": th["p32"], "M": th["m32"]}
    worse = max(before.values(), key=abs)
    up = {sl: th[f"{sl.lower()}63"] - before[sl] for sl in "PM"}
    down = {sl: before[sl] - th[f"{sl.lower()}0"] for sl in "PM"}
    after = {"P": th["pfin"], "M": th["mfin"]}
    print(f"offset_before_trim_mv = {worse:.3f}")
    print(f"offset_before_trim_p_mv = {before['P']:.3f}")
    print(f"offset_before_trim_m_mv = {before['M']:.3f}")
    print(f"offset_after_trim_mv = {max(abs(x) for x in after.values()):.3f}")
    print(f"offset_after_trim_p_mv = {after['P']:.3f}")
    print(f"offset_after_trim_m_mv = {after['M']:.3f}")
    print(f"trim_range_mv = {min(min(up.values()), min(down.values())):.3f}")
    for sl in "PM":
        print(f"trim_up_{sl.lower()}_mv = {up[sl]:.3f}")
        print(f"trim_down_{sl.lower()}_mv = {down[sl]:.3f}")
        print(f"trim_code_{sl.lower()} = {codes[sl]}")
    for k, x in cm.items():
        print(f"{k} = {x:.3f}")


if __name__ == "__main__":
    main()

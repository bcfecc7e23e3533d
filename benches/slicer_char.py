#!/usr/bin/env python3
"""Slicer pair characterisation: thresholds (trim and tap tables), aperture, resolve time, input C.

Every figure comes from a short ngspice transient of the specpair at the corner, driven as the lane
drives it (the architecture, Critical timing; DR-7): sp/sn at the CTLE's output common mode, each side
through the CTLE's output resistance, 1 GHz complementary clocks with 40 ps edges.

Thresholds are found by a bisection over clock cycles inside one transient: the bench forces the
select (fsel_en = 1) so that dmux shows one slicer, and after each decision a bench integrator moves
the differential input by -+d_k (down after a 1), with d_k halving each cycle from the segment's
first step (16..64 mV) to 0.0625 mV, starting at the segment's expected threshold; the threshold is
the input after the last step. Codes step by PWL between segments. Timing (resolve at 10/20/40 mV,
input C, aperture by a bisection in time) is one more short transient. Stand-in sources (E, B, V)
live in this bench only; every figure comes from the simulation run at that corner.

CLI: python3 benches/slicer_char.py [corner ...] prints the figures of each corner.
"""
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

T = 1e-9                 # clock period (1 GHz, half rate)
T0 = 0.5e-9              # first rising clk crossing
TR = 40e-12              # clock edge, 0-100 %
VCM_DEFAULT = 0.85       # CTLE output common mode used when no ctle cell is in the netlist
RSRC_DEFAULT = 500.0     # CTLE output resistance per side, ohm
C_WIRE = 20e-15          # the lane's wire load on sp/sn (the lane's top level), per side
C_DMUX = 10e-15          # the lane's wire load on dmux (to the other half's select)
WARMUP = 12              # cycles before the first search: vb and the footers reach their cycle
LAST_STEP = 0.0625       # mV: the bisection's last step, so a threshold is known to +-0.0625 mV
# After the clk rise of a decision: a jump to the next segment's guess in [JMP0, JMP1] (the slicer is in
# reset, the latch holds), the bisection step in [UPD0, UPD1] (dmux is final whatever the resolve time:
# an undecided StrongARM is reset at +0.5 ns), 70 ps left for the input to settle before the next rise.
# The step's sign is a steep tanh of dmux, so a latch still resolving gives a full step either way.
JMP0, JMP1, UPD0, UPD1 = 0.52e-9, 0.60e-9, 0.70e-9, 0.93e-9


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def drive(c, vcm, rsrc, vdiff):
    """Source lines: sp/sn = vcm +- vdiff/2 behind rsrc each, with the lane's wire C."""
    return [f"Esp spx 0 vol='{vcm} + 0.5*({vdiff})'",
            f"Esn snx 0 vol='{vcm} - 0.5*({vdiff})'",
            f"Rsp spx sp {rsrc}", f"Rsn snx sn {rsrc}",
            f"Cwsp sp 0 {C_WIRE}", f"Cwsn sn 0 {C_WIRE}"]


def clocks(vdd, t0=T0, tr=TR):
    """clk rises through vdd/2 at t0 + n*T; clkb is its complement."""
    hi = T / 2 - tr
    return [f"Vclk clk 0 PULSE(0 {vdd} {t0 - tr / 2:.5e} {tr} {tr} {hi:.5e} {T})",
            f"Vclkb clkb 0 PULSE({vdd} 0 {t0 - tr / 2:.5e} {tr} {tr} {hi:.5e} {T})"]


def pwl_bits(name, node, levels, times, vdd, edge=20e-12):
    """A CMOS-level control line: levels[i] (0/1) from times[i]."""
    pts = [(0.0, levels[0] * vdd)]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [(times[i] - edge, levels[i - 1] * vdd), (times[i], levels[i] * vdd)]
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def dut(vdd_node="vdd"):
    return ["Xdut sp sn clk clkb sel fsel_en fsel tp5 tp4 tp3 tp2 tp1 tp0 tm5 tm4 tm3 tm2 tm1 tm0",
            f"+ tap3 tap2 tap1 tap0 d dmux {vdd_node} 0 specpair",
            f"Cwdmux dmux 0 {C_DMUX}", "Cwd d 0 10f"]


def operating_point(c, netlist):
    """(vcm, rsrc): the CTLE's output common mode and output resistance per side at this corner
    when the netlist has the ctle cell (inputs at the termination's vcm, 0.736 vdd), else the
    design values (said on stderr)."""
    if ".subckt ctle " not in netlist.lower():
        log(f"note: no ctle cell in the netlist: slicer driven at {VCM_DEFAULT} V through {RSRC_DEFAULT} ohm")
        return VCM_DEFAULT, RSRC_DEFAULT
    vin = 0.736 * c["vdd"]
    deck = [f"* ctle operating point, corner {c['name']}", common.header(c), netlist, f"Vdd vdd 0 {c['vdd']}",
            f"Vip ip 0 {vin}", f"Vin in 0 {vin}", "Xc ip in sp sn vdd 0 ctle",
            "Xc2 ip in sp2 sn2 vdd 0 ctle", "Ip 0 sp2 10u",   # a copy with 10 uA into one output
            ".control", "op", "let v0 = v(sp)", "let vn0 = v(sn)", "let r = (v(sp2) - v(sp))/10u",
            "print v0 vn0 r", ".endc", ".end"]
    v = common.values(common.run_ngspice("\n".join(deck) + "\n", common.workdir("slicer_char"), "ctle_op"))
    vcm, rsrc = (v["v0"] + v["vn0"]) / 2, v["r"]
    log(f"ctle output at {c['name']}: cm {vcm:.4f} V, {rsrc:.0f} ohm per side")
    return vcm, rsrc


def segments_deck(c, netlist, segs, vcm, rsrc, extra=()):
    """Deck of one bisection run. segs: dicts with trimp, trimm, tap, fsel (codes), guess (expected
    threshold, mV) and step0 (first bisection step, mV; the search reaches guess +- 2*step0)."""
    vdd = c["vdd"]
    lines = [f"* slicer thresholds by bisection, corner {c['name']}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}"] + clocks(vdd) + drive(c, vcm, rsrc, "v(integ)") + dut()
    plan = []                      # (segment, first cycle, steps)
    n = 1 + WARMUP                 # warm-up cycles (the trim bias and footers settle); the last moves
                                   # the input to the first guess
    for s in segs:
        steps = []
        d = s.get("step0", 16.0)
        while d > LAST_STEP * 1.01:
            steps.append(d)
            d /= 2
        steps.append(d)
        plan.append((s, n, steps))
        n += len(steps)
    ncyc = n
    tclk = [T0 + k * T for k in range(ncyc + 1)]     # rising clk crossings
    tseg = [0.0] + [tclk[first] - 0.3 * T for _, first, _ in plan[1:]]
    for key, width, prefix in (("trimp", 6, "tp"), ("trimm", 6, "tm"), ("tap", 4, "tap")):
        for b in range(width):
            lines.append(pwl_bits(f"{prefix}{b}", f"{prefix}{b}", [(s[key] >> b) & 1 for s in segs], tseg, vdd))
    lines.append(pwl_bits("fsel", "fsel", [s["fsel"] for s in segs], tseg, vdd))
    lines += [f"Vfselen fsel_en 0 {vdd}", "Vsel sel 0 0"]
    # bisection step d_k (V) spread over [UPD0, UPD1] after the clk rise of the decision it answers;
    # the jump to the next segment's guess over [UPD1, UPD2] of the segment's last cycle
    rate, jump = [(0.0, 0.0)], [(0.0, 0.0)]
    def pulse(pts, ta, tb, v):
        pts += [(ta, 0.0), (ta + 1e-12, v / (tb - ta)), (tb - 1e-12, v / (tb - ta)), (tb, 0.0)]
    pulse(jump, tclk[WARMUP] + JMP0 - T, tclk[WARMUP] + JMP1 - T, segs[0].get("guess", 0.0) * 1e-3)
    meas = []
    for i, (s, first, steps) in enumerate(plan):
        for k, d in enumerate(steps):
            pulse(rate, tclk[first + k] + UPD0, tclk[first + k] + UPD1, d * 1e-3)
        tl = tclk[first + len(steps) - 1]
        dj = (plan[i + 1][0].get("guess", 0.0) - s.get("guess", 0.0)) if i + 1 < len(plan) else 0.0
        meas.append(f"meas tran th{i} find v(integ) at={tl + UPD1 + 1e-12:.6e}")
        meas.append(f"let th{i}x = th{i} - {dj * 1e-3:.6g}")
        meas.append(f"print th{i}x")
        if dj:
            pulse(jump, tl + JMP0, tl + JMP1, dj * 1e-3)
    jump[0] = (0.0, 0.0)
    lines.append("Vrate rate 0 PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in rate) + ")")
    lines.append("Vjump jump 0 PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in jump) + ")")
    lines += ["Cint integ 0 1p", "Rint integ 0 1e15",
              f"Bint 0 integ I='1e-12*(v(jump) - v(rate)*tanh((v(dmux)-{vdd / 2})/0.02))'"]
    tstop = tclk[ncyc - 1] + UPD1 + 0.05e-9
    lines += list(extra)
    lines += [".options method=gear", f".tran 5p {tstop:.6e} 0 20p", ".control", "set num_threads=1", "run"] + \
        meas + [".endc", ".end"]
    return "\n".join(lines) + "\n", ncyc


def thresholds(c, segs, netlist=None, folder=None, name="thr", vcm=None, rsrc=None):
    """Threshold (mV, differential, input-referred) of each segment's selected slicer, in one run."""
    netlist = netlist or common.cells_netlist()
    if vcm is None:
        vcm, rsrc = operating_point(c, netlist)
    folder = folder or common.workdir("slicer_char")
    t = time.time()
    deck, ncyc = segments_deck(c, netlist, segs, vcm, rsrc)
    logtext = common.run_ngspice(deck, folder, name)
    v = common.values(logtext)
    out = [1e3 * v[f"th{i}x"] for i in range(len(segs))]
    for i, (s, x) in enumerate(zip(segs, out)):   # a search that ran to its end did not bracket
        reach = 2 * s.get("step0", 16.0) - LAST_STEP
        if abs(x - s.get("guess", 0.0)) > reach - 2 * LAST_STEP:
            raise common.BenchError(f"{name}: segment {i} ({s}) ended at {x:.2f} mV, the edge of its search")
    log(f"{name}: {len(segs)} segments, {ncyc} cycles at {c['name']} in {time.time() - t:.0f} s")
    return out


def tap_segments(step_guess=11.5, trimp=32, trimm=32):
    """P slicer at codes 0..15, then M slicer at 15..0: each search starts from the expected threshold."""
    segs = [dict(trimp=trimp, trimm=trimm, tap=k, fsel=1, guess=step_guess * k, step0=32.0)
            for k in range(16)]
    segs += [dict(trimp=trimp, trimm=trimm, tap=k, fsel=0, guess=-step_guess * k, step0=64.0 if k == 15 else 32.0)
             for k in range(15, -1, -1)]
    return segs


def tap_table(c, netlist=None, folder=None, vcm=None, rsrc=None, trimp=32, trimm=32):
    """h1(code) = (V_P(code) - V_M(code))/2 in mV for codes 0..15, both trims at 32 unless given;
    also the P and M thresholds. One transient of 32 searches (about 290 clock cycles)."""
    th = thresholds(c, tap_segments(trimp=trimp, trimm=trimm), netlist, folder, "tap", vcm, rsrc)
    vp = th[:16]
    vm = th[16:][::-1]
    return [(p - m) / 2 for p, m in zip(vp, vm)], vp, vm


OVERDRIVES = (10.0, 20.0, 40.0)   # mV, resolve time (DR-8)
AP_STEP = 20.0                    # mV: the aperture search's input step, -AP_STEP to +AP_STEP
AP_STEPS = [64.0 / 2 ** k for k in range(9)]  # ps: time bisection, 64 ps .. 0.25 ps
CIN_RAMP = 50.0                   # mV: single-ended ramp on inp over one cycle for the input C


def timing_deck(c, netlist, vcm, rsrc):
    """One transient: resolve time at each overdrive (4 alternating cycles each), input C of inp
    (charge over a cycle with and without a ramp), then the aperture by a bisection in time."""
    vdd = c["vdd"]
    tclk = lambda k: T0 + k * T
    cyc = {}
    n = 2                                     # two cycles to settle at +100 mV
    for od in OVERDRIVES:
        cyc[od] = list(range(n, n + 4)); n += 4
    cin_flat, cin_ramp = n + 1, n + 2; n += 4
    ap0 = n; n += 1 + len(AP_STEPS)           # one cycle at the first guess, then the search
    ncyc = n
    # fixed differential level per cycle
    lvl = {k: 0.1 for k in range(ncyc)}
    for od in OVERDRIVES:
        for j, k in enumerate(cyc[od]):
            lvl[k] = (od if j % 2 == 0 else -od) * 1e-3
    for k in range(ap0, ncyc):
        lvl[k] = 0.0
    pts = [(0.0, lvl[0])]
    for k in range(1, ncyc):
        if lvl[k] != lvl[k - 1]:
            pts += [(tclk(k) - 0.45e-9, lvl[k - 1]), (tclk(k) - 0.40e-9, lvl[k])]
    lines = [f"* slicer timing: resolve, input C, aperture; corner {c['name']}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}"] + clocks(vdd)
    lines.append("Vfix vfix 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
    # the aperture step: -A before tau, +A after; tau = v(integ) in ns after the clk crossing
    saw = [(0.0, -0.5 + (0 - (T0 - T / 2)) * 1e9)]
    saw = []
    for k in range(ncyc + 1):
        ta = tclk(k) - T / 2
        saw += [(ta + 1e-13, -0.5), (ta + T, 0.5)]
    saw[0] = (0.0, -0.5)
    lines.append("Vsaw saw 0 PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in saw) + ")")
    apm = [(0.0, 0.0), (tclk(ap0) - 0.45e-9, 0.0), (tclk(ap0) - 0.40e-9, 1.0)]
    lines.append("Vapm apm 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in apm) + ")")
    ramp = [(0.0, 0.0), (tclk(cin_ramp) - T / 2, 0.0), (tclk(cin_ramp) + T / 2, CIN_RAMP * 1e-3),
            (tclk(cin_ramp) + 1.5 * T, 0.0)]   # and back over the next cycle
    lines.append("Vcmr cmr 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in ramp) + ")")
    vd = f"v(vfix) + v(apm)*{AP_STEP * 1e-3}*tanh((v(saw)-v(integ))/0.004)"
    lines += [f"Esp spx 0 vol='{vcm} + 0.5*({vd}) + v(cmr)'", f"Esn snx 0 vol='{vcm} - 0.5*({vd})'",
              f"Rsp spx sp {rsrc}", f"Rsn snx sn {rsrc}", f"Cwsp sp 0 {C_WIRE}", f"Cwsn sn 0 {C_WIRE}",
              "Vip sp spd 0", "Xdut spd sn clk clkb sel fsel_en fsel vdd 0 0 0 0 0 vdd 0 0 0 0 0",
              f"+ 0 0 0 0 d dmux vdd 0 specpair", f"Cwdmux dmux 0 {C_DMUX}", "Cwd d 0 10f",
              f"Vfselen fsel_en 0 {vdd}", f"Vfsel fsel 0 {vdd}", "Vsel sel 0 0"]
    rate = [(0.0, 0.0)]
    for j, d in enumerate(AP_STEPS):
        ta, tb = tclk(ap0 + 1 + j) + UPD0, tclk(ap0 + 1 + j) + UPD1
        v = d * 1e-3 / (tb - ta)       # ns of tau per second, as volts
        rate += [(ta, 0.0), (ta + 1e-12, v), (tb - 1e-12, v), (tb, 0.0)]
    lines.append("Vrate rate 0 PWL(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in rate) + ")")
    lines += ["Cint integ 0 1p", "Rint integ 0 1e15", f"Bint 0 integ I='1e-12*v(rate)*tanh((v(dmux)-{vdd / 2})/0.02)'"]
    meas = []
    for od in OVERDRIVES:
        for j, k in enumerate(cyc[od][1:]):
            edge = "fall" if (j % 2 == 0) else "rise"     # cycles 1, 3 go to 0; cycle 2 to 1
            meas.append(f"meas tran r{int(od)}_{j} trig v(clk) val={vdd / 2} rise=1 td={tclk(k) - 0.2e-9:.6e} "
                        f"targ v(dmux) val={vdd / 2} {edge}=1 td={tclk(k) - 0.1e-9:.6e}")
    for name, k in (("qf", cin_flat), ("qr", cin_ramp)):
        meas.append(f"meas tran {name} integ i(vip) from={tclk(k) - T / 2:.6e} to={tclk(k) + T / 2:.6e}")
    tl = tclk(ncyc - 1)
    meas.append(f"meas tran tau find v(integ) at={tl + UPD1 + 1e-12:.6e}")
    meas.append("wrdata aperture.txt v(sp) v(sn)")
    meas.append(f"meas tran tc when v(clk)={vdd / 2} rise=1 td={tl - 0.2e-9:.6e}")
    tstop = tl + UPD1 + 0.05e-9
    lines += [".options method=gear", f".tran 5p {tstop:.6e} 0 10p", ".control", "set num_threads=1", "run"] + \
        meas + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing(c, netlist=None, folder=None, vcm=None, rsrc=None):
    """dict: t_loop_ps at each overdrive (clk crossing to dmux crossing, worst of rise and fall),
    cin_ff (inp), aperture_ps (clk crossing at the pin to the effective sampling instant at sp/sn)."""
    netlist = netlist or common.cells_netlist()
    if vcm is None:
        vcm, rsrc = operating_point(c, netlist)
    folder = folder or common.workdir("slicer_char")
    t = time.time()
    text = common.run_ngspice(timing_deck(c, netlist, vcm, rsrc), folder, "timing")
    v = {m.group(1).lower(): float(m.group(2))          # meas lines carry targ=/trig= after the value
         for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    out = {}
    for od in OVERDRIVES:
        out[f"t_loop_{int(od)}mv_ps"] = 1e12 * max(v[f"r{int(od)}_{j}"] for j in range(3))
    out["cin_ff"] = 1e15 * (v["qr"] - v["qf"]) / (CIN_RAMP * 1e-3)
    # the step's crossing at sp/sn in the last search cycle (the bench wrote sp and sn around it)
    import numpy as np
    d = np.loadtxt(Path(folder) / "aperture.txt")
    tt, vdf = d[:, 0], d[:, 1] - d[:, 3]
    m = (tt > v["tc"] - 0.45e-9) & (tt < v["tc"] + 0.45e-9)
    tt, vdf = tt[m], vdf[m]
    i = np.where((vdf[:-1] < 0) & (vdf[1:] >= 0))[0]
    if not len(i):
        raise common.BenchError("aperture: no step crossing at sp/sn in the last cycle")
    i = i[0]
    tx = tt[i] - vdf[i] * (tt[i + 1] - tt[i]) / (vdf[i + 1] - vdf[i])
    out["aperture_ps"] = 1e12 * (tx - v["tc"])
    log(f"timing at {c['name']} in {time.time() - t:.0f} s (tau {v['tau']:.4f} ns)")
    return out


def aperture_ps(corner_name, netlist=None, folder=None):
    """The slicer's aperture at a corner: clk crossing at the specpair pin to the effective sampling
    instant of sp/sn, in ps (one ~30-cycle transient, about 40 CPU s)."""
    return timing(common.corner(corner_name), netlist, folder)["aperture_ps"]


def main():
    """CLI: the timing figures and the tap table at each corner named (default tt)."""
    for name in sys.argv[1:] or ["tt"]:
        c = common.corner(name)
        try:
            f = timing(c)
            h1, vp, vm = tap_table(c)
        except common.BenchError as e:
            common.fail(str(e))
        for k, v in f.items():
            print(f"{name}.{k} = {float(v):.2f}")
        print(f"{name}.h1_mv = " + " ".join(f"{x:.2f}" for x in h1))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Slicer pair characterisation: thresholds (trim and tap tables), aperture, resolve time, input C.

Every figure comes from a short ngspice transient of the specpair at the corner, driven as the lane
drives it (the architecture, Critical timing; DR-7): sp/sn at the CTLE's output common mode, each side
through the CTLE's output resistance, 1 GHz complementary clocks with 40 ps edges.

Thresholds are found by a bisection over clock cycles inside one transient: the bench forces the
select (fsel_en = 1) so that dmux shows one slicer, and after each decision a bench integrator moves
the differential input by -+d_k (down after a 1), with d_k halving each cycle from 128 mV to 0.125 mV;
the threshold is the mean input over the last cycles of the segment. Codes step by PWL between
segments. Stand-in sources live in this bench only.

CLI: python3 benches/slicer_char.py [corner ...] prints the figures of each corner.
"""
import os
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
STEPS = [0.128 / 2 ** k for k in range(11)]  # bisection steps, V differential: 128 mV .. 0.125 mV
DITHER = 3               # cycles at the last step, averaged
SETTLE = 1               # cycles for a code change before the search starts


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
    """(vcm, rsrc): the CTLE's output CM and output resistance at this corner when the netlist has the
    ctle cell, else the design values (said on stderr)."""
    if ".subckt ctle " not in netlist.lower():
        log(f"note: no ctle cell in the netlist: slicer driven at {VCM_DEFAULT} V through {RSRC_DEFAULT} ohm")
        return VCM_DEFAULT, RSRC_DEFAULT
    deck = [common.header(c), netlist, f"Vdd vdd 0 {c['vdd']}",
            "Vip ip 0 dc 0.6 ac 0.5", "Vin in 0 dc 0.6 ac -0.5",  # input CM is the rx_term's vcm in the lane
            "Xc ip in sp sn vdd 0 ctle", ".control", "op", "print v(sp) v(sn)", ".endc", ".end"]
    raise NotImplementedError


def segments_deck(c, netlist, segs, vcm, rsrc, extra=()):
    """Deck of a bisection run. segs: list of dicts with keys trimp, trimm, tap, fsel (codes)."""
    vdd = c["vdd"]
    ncyc = SETTLE + len(STEPS) + DITHER
    lines = [f"* slicer thresholds by bisection, corner {c['name']}", common.header(c), netlist,
             f"Vdd vdd 0 {vdd}"] + clocks(vdd) + drive(c, vcm, rsrc, "v(integ)") + dut()
    tseg = [T0 + i * ncyc * T - 0.3 * T for i in range(len(segs))]  # codes change 300 ps before a clk rise
    tseg[0] = 0.0
    for key, width, prefix in (("trimp", 6, "tp"), ("trimm", 6, "tm"), ("tap", 4, "tap")):
        for b in range(width):
            lines.append(pwl_bits(f"{prefix}{b}", f"{prefix}{b}", [(s[key] >> b) & 1 for s in segs], tseg, vdd))
    lines.append(pwl_bits("fsel", "fsel", [s["fsel"] for s in segs], tseg, vdd))
    lines += [f"Vfselen fsel_en 0 {vdd}", "Vsel sel 0 0"]
    # step rate: d_k spread over a 400 ps window from 450 ps after the clk rise of the decision
    win = 0.4e-9
    pts = [(0.0, 0.0)]
    starts = []
    for i in range(len(segs)):
        base = T0 + i * ncyc * T
        for k in range(len(STEPS) + DITHER):
            n = SETTLE + k
            d = STEPS[min(k, len(STEPS) - 1)]
            ta = base + n * T + 0.45e-9
            pts += [(ta, 0.0), (ta + 1e-12, d / win), (ta + win, d / win), (ta + win + 1e-12, 0.0)]
        starts.append(base)
    lines.append("Vrate rate 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
    lines += ["Cint integ 0 1p", "Rint integ 0 1e12",
              f"Bint 0 integ I='-1e-12*v(rate)*(2*v(dmux)/{vdd}-1)'"]
    # measure: the input at the last DITHER+1 sampling instants of each segment
    meas = []
    for i, base in enumerate(starts):
        for j in range(DITHER + 1):
            n = SETTLE + len(STEPS) + DITHER - 1 - j + 1  # after the last update too
            t = base + (SETTLE + len(STEPS) - 1 + j) * T + 0.95e-9 - 0.45e-9
            meas.append(f"meas tran th{i}_{j} find v(integ) at={t:.6e}")
    tstop = T0 + len(segs) * ncyc * T
    lines += list(extra)
    lines += [".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
              f".tran 2p {tstop:.6e} 0 5p", ".control", "set num_threads=1", "run"] + meas + \
             [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(c, segs, netlist=None, folder=None, name="thr", vcm=None, rsrc=None):
    """Threshold (mV, differential, input-referred) of each segment's selected slicer."""
    netlist = netlist or common.cells_netlist()
    if vcm is None:
        vcm, rsrc = operating_point(c, netlist)
    folder = folder or common.workdir("slicer_char")
    t = time.time()
    logtext = common.run_ngspice(segments_deck(c, netlist, segs, vcm, rsrc), folder, name)
    v = common.values(logtext)
    out = []
    for i in range(len(segs)):
        xs = [v[f"th{i}_{j}"] for j in range(DITHER + 1)]
        out.append(1e3 * sum(xs) / len(xs))
    log(f"{name}: {len(segs)} segments at {c['name']} in {time.time() - t:.0f} s")
    return out


if __name__ == "__main__":
    for name in sys.argv[1:] or ["tt"]:
        c = common.corner(name)
        segs = [dict(trimp=32, trimm=32, tap=0, fsel=1), dict(trimp=32, trimm=32, tap=0, fsel=0)]
        print(thresholds(c, segs))

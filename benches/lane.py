#!/usr/bin/env python3
"""The lane bench: a PRBS7 through driver, channel, pads and the whole transistor lane in ngspice.

Run by signoff as the command bench `lane` at each corner (tt, ss, ff), or by hand:
    python3 benches/lane.py --corner tt [--bits 300]

Steps, each a separate ngspice run in the run folder:
 1. front end: PRBS7 through driver, channel, rx_term and ctle (slicer pins as their load): the pulse
    response at sp/sn is fitted by least squares at every phase of the UI. The phase that gives the
    largest eye with h1 cancelled is the eye centre; h1 there sets the tap code.
 2. clock only: the whole lane deck with the data line idle measures the ck and ckb crossings at the
    speculative pairs' pins under the lane's real load (the architecture, Critical timing; DR-5).
 3. lane: the whole deck with the PRBS7, the bench clocks delayed so that the midpoint of the two
    halves' sampling instants (clock crossing at the pin plus the slicer's aperture) sits on the eye
    centre. The bits are read from de/do on the falling edge of ck250, as the logic captures them, in
    the contract's order (w8 = {do3,de3,...,do0,de0}, bit 0 oldest) and compared with those sent.

Printed figures (`name = value`): bit_errors, bits_compared, eye_height_mv, eye_width_ui (eye
conditioned on the previous bit at each half's actual sampling instant), energy_pj_per_bit (every
lane supply), the per-group power, each half's phase error, the retime flop's setup and hold windows
(DR-8), the sp/sn common mode at the sampling instants against the front end's operating point
(DR-7), h1 at sp/sn (DR-11), the tap code and clock delay used.

In this issue the codes are set by the bench (trims at 32, tap from the fitted h1) and not yet by
the logic on the model; model_eye_error_pct is not printed until the model exists.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import rawfile  # noqa: E402
import stimulus  # noqa: E402

ROOT = common.ROOT
UI = stimulus.UI
LEAVES = ["rx_term", "ctle", "specpair", "clkbuf", "div4", "deser4"]
T_DATA = 2e-9          # first bit leaves the driver here
T_RESET = 3e-9         # divider reset released here
TSTEP, TMAX = 10e-12, 20e-12  # transient: the time-step control sets the steps, at most 20 ps
                              # (5 ps cost 3x the CPU; design note "Lane run: the transient's step limit")
CKI_EDGE = 30e-12      # bench clock edges, 0-100 %
TAP_STEP_MV = 11.0     # design step of the tap (the architecture, strongarm row), used when no table is given
FE_TAIL_BITS = 40      # front-end run: bits left for the channel's latency (at most 30 bits searched)
SLICER_PIN_C = 20e-15  # slicer pair pin load per node for the front-end run (two pairs; wire load is in rx_lane)
_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")
BEHAVIOURAL = re.compile(r"^\s*[abefghisvw]\w*\s", re.I)


def say(*args):
    print(*args, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------------------------

def subcircuits(text):
    """{name: body lines} of every .subckt in text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    found, name, body = {}, None, []
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name, body = words[1].lower(), []
        elif key == ".ends" and name:
            found[name] = body
            name = None
        elif name:
            body.append(line)
    return found


def behavioural_lines(text):
    """Lines inside subcircuits that are sources, switches or behavioural elements."""
    bad = []
    for name, body in subcircuits(text).items():
        for line in body:
            stripped = line.strip()
            if stripped.startswith("*") or stripped.startswith("."):
                continue
            if BEHAVIOURAL.match(stripped):
                bad.append(f"{name}: {stripped[:60]}")
    return bad


def stand_subset(stand, names):
    """The stand-in file's models and helper subcircuits, and the stand-ins named."""
    out, keep = [], True
    for line in re.sub(r"\n\+", " ", stand).split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in names or words[1].lower().startswith("sb_")
        if keep:
            out.append(line)
        if words and words[0].lower() == ".ends":
            keep = True
    return "\n".join(out) + "\n"


def lane_cells(standins):
    """The leaf cells (signoff's netlist or circuits/), with named blocks swapped for stand-ins."""
    text = common.cells_netlist()
    if standins:
        stand = (ROOT / "benches/standins/standins.spice").read_text()
        subs = subcircuits(stand)
        for block in standins:
            if block not in subs:
                raise common.BenchError(f"no stand-in for '{block}'")
        # drop the transistor versions of the swapped blocks, then add the stand-in file
        kept, skip = [], False
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1].lower() in standins:
                skip = True
            if not skip:
                kept.append(line)
            if words and words[0].lower() == ".ends" and skip:
                skip = False
        text = "\n".join(kept) + "\n" + stand_subset(stand, standins)
    have = subcircuits(text)
    missing = [b for b in LEAVES if b not in have]
    if missing:
        raise common.BenchError(f"the lane's netlist has no subcircuit for {', '.join(missing)}")
    return text


CHANNEL_FILE = ROOT / "channel/channel.spice"


def channel_text(name):
    """The bench channel's netlist, which must define the subcircuit name (channel14 or channel18)."""
    if not CHANNEL_FILE.exists():
        raise common.BenchError(f"channel fixture {CHANNEL_FILE} is missing")
    text = CHANNEL_FILE.read_text()
    if name not in subcircuits(text):
        raise common.BenchError(f"channel fixture {CHANNEL_FILE} has no subcircuit {name}")
    return text


# ----------------------------------------------------------------------------------------------
# stimulus pieces
# ----------------------------------------------------------------------------------------------

def driver_lines(bits, t0):
    lines = stimulus.driver_sources(bits, t0)
    lines += ["rdrvp drvp txp 50", "rdrvn drvn txn 50", "xch txp txn padp padn channel14"]
    return lines


def code_lines(prefix, code, nbits):
    """DC sources for a code bus, MSB first: nodes prefix5..prefix0."""
    return [f"v{prefix}{k} {prefix}{k} 0 {'{vdd}' if (code >> k) & 1 else 0}" for k in range(nbits - 1, -1, -1)]


def lane_instance():
    ports = ["padp", "padn", "zero", "cki", "ckbi", "rstb", "fsel_en", "fsel"]
    for bus in ("tep", "tem", "top", "tom"):
        ports += [f"{bus}{k}" for k in range(5, -1, -1)]
    ports += [f"tap{k}" for k in range(3, -1, -1)]
    ports += [f"de{k}" for k in range(3, -1, -1)] + [f"do{k}" for k in range(3, -1, -1)] + ["ck250"]
    ports += ["vdda", "vdds", "vddc", "vddd", "0"]
    return "xlane " + " ".join(ports) + " rx_lane"


SUPPLIES = ("vdda", "vdds", "vddc", "vddd")


def lane_deck(c, cells, bits, cki_delay, tap, trims, tstop, name):
    vdd = c["vdd"]
    period = 2 * UI
    lines = [f"* rx2g lane bench, {name}, corner {c['name']}", common.header(c), cells,
             (ROOT / "circuits/rx_lane.spice").read_text(), channel_text("channel14")]
    lines += driver_lines(bits, T_DATA)
    lines += [f"v{s} {s} 0 {{vdd}}" for s in SUPPLIES]
    # bench clocks: ideal complementary 1 GHz, 30 ps edges, delayed to place the sampling instant
    lines += [f"vcki cki 0 PULSE(0 {{vdd}} {cki_delay:.4e} {CKI_EDGE:.3e} {CKI_EDGE:.3e} {period / 2 - CKI_EDGE:.4e} {period:.4e})",
              f"vckbi ckbi 0 PULSE({{vdd}} 0 {cki_delay:.4e} {CKI_EDGE:.3e} {CKI_EDGE:.3e} {period / 2 - CKI_EDGE:.4e} {period:.4e})",
              f"vrstb rstb 0 PWL(0 0 {T_RESET:.4e} 0 {T_RESET + 50e-12:.4e} {{vdd}})",
              "vzero zero 0 0", "vfsel_en fsel_en 0 0", "vfsel fsel 0 0"]
    for bus in ("tep", "tem", "top", "tom"):
        lines += code_lines(bus, trims[bus], 6)
    lines += code_lines("tap", tap, 4)
    lines.append(lane_instance())
    saves = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.ck)", "v(xlane.ckb)", "v(cki)", "v(ck250)",
             "v(xlane.dmux_e)", "v(xlane.dmux_o)", "v(xlane.d_e)", "v(xlane.d_o)",
             "v(xlane.xpe.ckd)", "v(xlane.xpo.ckd)"]              # each pair's retime clock at its flop
    saves += [f"v(de{k})" for k in range(4)] + [f"v(do{k})" for k in range(4)]
    saves += [f"i(v{s})" for s in SUPPLIES]
    lines += [".save " + " ".join(saves),
              ".options method=gear reltol=1e-3 rshunt=1e12",  # 1 pA/V to ground: the operating point converges at ss_cold
              ".control", "set filetype=binary",
              f"tran {TSTEP:.3e} {tstop:.4e} 0 {TMAX:.3e}",
              f"write {name}.raw " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frontend_deck(c, cells, bits, tstop, name):
    lines = [f"* rx2g front end with the channel, {name}, corner {c['name']}", common.header(c), cells,
             channel_text("channel14")]
    lines += driver_lines(bits, T_DATA)
    lines += ["va va 0 {vdd}", "vzero zero 0 0",
              "xterm padp padn inp inn zero va 0 rx_term",
              "cwinp inp 0 10f", "cwinn inn 0 10f",
              "xctle inp inn sp sn va 0 ctle",
              f"cwsp sp 0 {20e-15 + SLICER_PIN_C:.3e}", f"cwsn sn 0 {20e-15 + SLICER_PIN_C:.3e}",
              ".save v(sp) v(sn)",
              ".options method=gear reltol=1e-3 rshunt=1e12",  # 1 pA/V to ground: the operating point converges at ss_cold
              ".control", "set filetype=binary", f"tran {TSTEP:.3e} {tstop:.4e} 0 {TMAX:.3e}",
              f"write {name}.raw v(sp) v(sn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# analysis
# ----------------------------------------------------------------------------------------------

def fit_pulse(t, vd, bits, t0, first, last, pre=2, post=8, phases=100):
    """Least-squares pulse response h_j(tau) of vd to the +-1 bit stream, for tau over one UI.

    vd(t0 + k*UI + tau) = h0 + sum_j h_j(tau) * s_{k-j}, s = 2b-1, over bits first..last.
    Returns taus, H (phases x (pre+1+post)), offsets; j runs from -pre to post.
    """
    s = 2 * np.asarray(bits, float) - 1
    ks = np.arange(first, last)
    js = np.arange(-pre, post + 1)
    A = np.stack([s[ks - j] for j in js], axis=1)
    A = np.hstack([A, np.ones((len(ks), 1))])
    taus = np.arange(phases) * UI / phases
    H, off = [], []
    for tau in taus:
        y = np.interp(t0 + ks * UI + tau, t, vd)
        sol, *_ = np.linalg.lstsq(A, y, rcond=None)
        H.append(sol[:-1])
        off.append(sol[-1])
    return taus, np.array(H), js, np.array(off)


def eye_metric(H, js):
    """Vertical eye opening with h1 cancelled by the DFE: 2*(h0 - sum |h_j|, j != 0, 1)."""
    i0 = list(js).index(0)
    i1 = list(js).index(1)
    rest = [k for k in range(len(js)) if k not in (i0, i1)]
    return 2 * (H[:, i0] - np.abs(H[:, rest]).sum(axis=1))


def conditional_eye(t, vd, instants, sent_bits, bit_of_instant, span=UI, step=2e-12):
    """Eye height (V) at each offset delta about the instants, min over the previous bit's two values.

    For previous bit c in {0, 1}: lowest sample among bits that are 1 minus highest among bits that
    are 0. Returns deltas and height per delta.
    """
    deltas = np.arange(-span / 2, span / 2 + step / 2, step)
    b = np.array([sent_bits[k] for k in bit_of_instant])
    p = np.array([sent_bits[k - 1] for k in bit_of_instant])
    heights = []
    for d in deltas:
        v = np.interp(instants + d, t, vd)
        h = math.inf
        for cond in (0, 1):
            ones = v[(b == 1) & (p == cond)]
            zeros = v[(b == 0) & (p == cond)]
            if len(ones) == 0 or len(zeros) == 0:
                continue
            h = min(h, ones.min() - zeros.max())
        heights.append(h)
    return deltas, np.array(heights)


def eye_width(deltas, heights):
    """Largest span around delta = 0 where the height stays above 0, in seconds."""
    i0 = int(np.argmin(np.abs(deltas)))
    if heights[i0] <= 0:
        return 0.0, 0.0
    lo = i0
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = i0
    while hi < len(deltas) - 1 and heights[hi + 1] > 0:
        hi += 1
    return deltas[hi] - deltas[lo], (deltas[hi] + deltas[lo]) / 2


def read_bits(t, raw, vdd):
    """Bits in the contract's order from de/do captured on the falling edges of ck250."""
    edges = rawfile.crossings(t, raw["v(ck250)"], vdd / 2, rising=False)
    edges = edges[edges > T_RESET + 4e-9]
    out, when = [], []
    for te in edges:
        for k in range(4):
            for bus in ("de", "do"):
                out.append(int(np.interp(te, t, raw[f"v({bus}{k})"]) > vdd / 2))
                when.append(te)
    return np.array(out), np.array(when)


# ----------------------------------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None, help="tt, ss, ff or ss_cold (default: $SIGNOFF_CORNER or tt)")
    ap.add_argument("--bits", type=int, default=220, help="PRBS7 bits sent (167..300; 300 a corner at most)")
    ap.add_argument("--standin", action="append", default=[],
                    help="swap a block for its behavioural stand-in (bench development only; the bench then fails)")
    ap.add_argument("--cki-skew-ps", type=float, default=0.0,
                    help="add this delay to the bench clocks after placing them (the DR-5 check)")
    ap.add_argument("--aperture-ps", type=float, default=None,
                    help="slicer aperture; default: measured by the slicer characterisation at this corner")
    args = ap.parse_args()
    try:
        c = common.corner(args.corner)
        if not 127 + 40 <= args.bits <= 300:
            raise common.BenchError("--bits must be 167..300 (127 compared after settling, 300 a corner at most)")
        return run(c, args)
    except common.BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except OSError as e:  # a netlist, channel or result file that can't be read
        print(f"error: {e}", file=sys.stderr)
        return 2


def aperture_for(c, args, folder):
    if args.aperture_ps is not None:
        return args.aperture_ps * 1e-12, "given"
    try:
        import slicer_char  # the slicer pair's characterisation, at this corner
    except ImportError:
        raise common.BenchError("benches/slicer_char.py (slicer aperture at the corner) is missing")
    return slicer_char.aperture_ps(c["name"], folder=folder / "aperture") * 1e-12, "measured"


def run(c, args):
    folder = common.workdir("lane_skewed" if args.cki_skew_ps else "lane", c["name"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    cells = lane_cells([s.lower() for s in args.standin])
    bad = behavioural_lines(cells + (ROOT / "circuits/rx_lane.spice").read_text())
    if bad and not args.standin:
        raise common.BenchError("the lane deck holds behavioural or ideal elements, so it is not a transistor lane: "
                                + "; ".join(bad[:4]))

    # 1. front end: pulse response at sp/sn, eye centre and h1
    say(f"[lane {c['name']}] 1/3 front end with the channel: pulse response at sp/sn")
    nfe = 200
    fe_bits = stimulus.prbs7(nfe)
    tstop = T_DATA + nfe * UI + 1e-9                         # the last FE_TAIL_BITS bits cover the latency
    common.run_ngspice(frontend_deck(c, cells, fe_bits, tstop, "frontend"), folder, "frontend")
    fe = rawfile.read_raw(folder / "frontend.raw")
    t, vd = fe["time"], fe["v(sp)"] - fe["v(sn)"]
    cm_op = float(np.mean((fe["v(sp)"] + fe["v(sn)"])[t < T_DATA]) / 2)
    # the channel delay is unknown here: find the bit latency as the lag of best fit
    best = None
    last = nfe - FE_TAIL_BITS
    for lat in range(0, FE_TAIL_BITS - 10):
        taus, H, js, _ = fit_pulse(t, vd, fe_bits, T_DATA + lat * UI, 40, last, phases=25)
        m = eye_metric(H, js).max()
        if best is None or m > best[0]:
            best = (m, lat)
    lat = best[1]
    taus, H, js, _ = fit_pulse(t, vd, fe_bits, T_DATA + lat * UI, 40, last, phases=100)
    em = eye_metric(H, js)
    # widen the search to both neighbouring latencies, so the best phase is not cut at the UI edge
    i = int(np.argmax(em))
    tau = taus[i]
    centre = lat * UI + tau                                  # best vertical opening after the driver's bit start
    # the eye centre is the middle of the conditional eye's open span around that phase, the same
    # definition by which each half's phase error is printed
    ks_fe = np.arange(40, last)
    dfe, hfe = conditional_eye(t, vd, T_DATA + centre + ks_fe * UI, fe_bits, list(ks_fe))
    wfe, mfe = eye_width(dfe, hfe)
    if wfe > 0:
        centre += mfe
    h1_fe = H[i, list(js).index(1)] * 1e3
    h0_fe = H[i, list(js).index(0)] * 1e3
    step = TAP_STEP_MV
    tap = int(min(15, max(0, round(h1_fe / step))))
    say(f"[lane {c['name']}]   cursor {h0_fe:.1f} mV, h1 {h1_fe:.1f} mV, eye with h1 removed {em[i] * 1e3:.1f} mV, "
        f"centre {centre * 1e12:.0f} ps after launch, tap code {tap}")

    # 2. clock only: crossings at the pairs' pins under the real load
    say(f"[lane {c['name']}] 2/3 clock-only run: ck/ckb crossings at the slicer pins")
    trims = {bus: 32 for bus in ("tep", "tem", "top", "tom")}
    idle = [0] * 8
    tck = 5e-9
    common.run_ngspice(lane_deck(c, cells, idle, 0.0, tap, trims, tck, "clockonly"), folder, "clockonly")
    ck = rawfile.read_raw(folder / "clockonly.raw")
    tc = ck["time"]
    cki_r = rawfile.crossings(tc, ck["v(cki)"], vdd / 2, True)
    ck_r = rawfile.crossings(tc, ck["v(xlane.ck)"], vdd / 2, True)
    ckb_r = rawfile.crossings(tc, ck["v(xlane.ckb)"], vdd / 2, True)
    if len(cki_r) < 4 or len(ck_r) < 4 or len(ckb_r) < 4:
        raise common.BenchError("the clock-only run shows no clock at the slicer pins")
    ref = cki_r[-2]
    d_e = ck_r[ck_r > ref][0] - ref                          # cki rise to ck rise at the pins
    d_o = ckb_r[ckb_r > ref][0] - ref - UI                   # ckbi rise (cki + UI) to ckb rise
    aperture, how = aperture_for(c, args, folder)
    # choose the bench clock delay: midpoint of both halves' instants on the eye centre (mod one UI)
    target = T_DATA + centre
    delay = (target - (d_e + d_o) / 2 - aperture - CKI_EDGE / 2) % UI   # PULSE delay is the edge's start
    delay += args.cki_skew_ps * 1e-12
    say(f"[lane {c['name']}]   clock buffer delay {d_e * 1e12:.1f} / {d_o * 1e12:.1f} ps, aperture {aperture * 1e12:.1f} ps "
        f"({how}), bench clock delay {delay * 1e12:.1f} ps")

    # 3. the lane
    say(f"[lane {c['name']}] 3/3 lane run: {args.bits} bits of PRBS7")
    bits = stimulus.prbs7(args.bits)
    tstop = T_DATA + centre + args.bits * UI + 6e-9
    common.run_ngspice(lane_deck(c, cells, bits, delay, tap, trims, tstop, "lane"), folder, "lane")
    raw = rawfile.read_raw(folder / "lane.raw")
    t = raw["time"]
    vd = raw["v(xlane.sp)"] - raw["v(xlane.sn)"]
    cmv = (raw["v(xlane.sp)"] + raw["v(xlane.sn)"]) / 2

    # bits out, aligned with those sent
    rx, when = read_bits(t, raw, vdd)
    settle_t = T_DATA + centre + 24 * UI                     # CTLE, AC coupling and DFE settled
    keep = when > settle_t + 4e-9
    if not keep.any():
        raise common.BenchError("no bits were captured after settling")
    first = int(np.argmax(keep))
    # rx[j] holds sent bit j - lag: search the lag
    best = None
    for lag in range(-len(bits), len(rx)):
        idx = np.arange(first, len(rx)) - lag
        ok = (idx >= 24) & (idx < len(bits))
        if ok.sum() < 127:
            continue
        err = int(np.sum(rx[first:][ok] != np.asarray(bits)[idx[ok]]))
        if best is None or err < best[0] or (err == best[0] and ok.sum() > best[2]):
            best = (err, lag, int(ok.sum()))
    if best is None:
        raise common.BenchError("fewer than 127 bits could be compared")
    errors, lag, compared = best

    # sampling instants at the pins: even half on ck rising, odd half on ckb rising
    ck_r = rawfile.crossings(t, raw["v(xlane.ck)"], vdd / 2, True)
    ckb_r = rawfile.crossings(t, raw["v(xlane.ckb)"], vdd / 2, True)
    inst, halves = [], []
    for arr, h in ((ck_r, 0), (ckb_r, 1)):
        for te in arr:
            ts = te + aperture
            k = int(round((ts - T_DATA - centre) / UI))
            if settle_t < ts < T_DATA + centre + (args.bits - 2) * UI and k >= 1:
                inst.append(ts)
                halves.append((h, k))
    inst = np.array(inst)
    ks = [k for _, k in halves]
    hs = np.array([h for h, _ in halves])
    deltas, heights = conditional_eye(t, vd, inst, bits, ks)
    i0 = int(np.argmin(np.abs(deltas)))
    height = heights[i0]
    width, mid = eye_width(deltas, heights)
    phase = {}
    for h, label in ((0, "even"), (1, "odd")):
        sel = hs == h
        dh, hh = conditional_eye(t, vd, inst[sel], bits, [k for k, s in zip(ks, sel) if s])
        w, m = eye_width(dh, hh)
        phase[label] = -m / UI                               # instant minus the half's own eye centre
    # h1 at the actual instants, fitted on the lane run
    kk = np.array(ks)
    s = 2 * np.asarray(bits, float) - 1
    A = np.stack([s[kk - j] for j in range(-1, 4)] + [np.ones(len(kk))], axis=1)
    sol, *_ = np.linalg.lstsq(A, np.interp(inst, t, vd), rcond=None)
    h1_lane = sol[2] * 1e3
    cm_inst = np.interp(inst, t, cmv)

    # energy over the compared span
    w0, w1 = settle_t, T_DATA + centre + (args.bits - 2) * UI
    sel = (t >= w0) & (t <= w1)
    power = {}
    for sname in SUPPLIES:
        i = -raw[f"i(v{sname})"]                              # current out of the source into the lane
        power[sname] = vdd * _trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    energy = sum(power.values()) * UI * 1e12               # J a bit, in pJ

    # retime windows (DR-8): each pair's dmux against the rising edge of its retime clock at the flop
    # (clkb delayed inside the pair); the flop's own setup and hold are not subtracted here
    setups, holds = [], []
    for dm, ckd in (("v(xlane.dmux_e)", "v(xlane.xpe.ckd)"), ("v(xlane.dmux_o)", "v(xlane.xpo.ckd)")):
        edges = rawfile.crossings(t, raw[ckd], vdd / 2, True)
        tr = np.sort(np.concatenate([rawfile.crossings(t, raw[dm], vdd / 2, True),
                                     rawfile.crossings(t, raw[dm], vdd / 2, False)]))
        for te in edges[(edges > w0) & (edges < w1)]:
            before = tr[tr < te]
            after = tr[tr > te]
            if len(before):
                setups.append(te - before[-1])
            if len(after):
                holds.append(after[0] - te)
    setup = min(setups) if setups else 2 * UI
    hold = min(holds) if holds else 2 * UI

    figures = {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width / UI,
        "energy_pj_per_bit": energy,
        "power_ctle_term_mw": power["vdda"] * 1e3,
        "power_slicers_mw": power["vdds"] * 1e3,
        "power_clkbuf_mw": power["vddc"] * 1e3,
        "power_div_deser_mw": power["vddd"] * 1e3,
        "phase_error_even_ui": abs(phase["even"]),
        "phase_error_odd_ui": abs(phase["odd"]),
        "retime_setup_window_ps": setup * 1e12,
        "retime_hold_window_ps": hold * 1e12,
        "sp_cm_v": float(np.mean(cm_inst)),
        "sp_cm_dev_mv": float(np.max(np.abs(cm_inst - cm_op))) * 1e3,
        "h1_mv": h1_lane,
        "h1_frontend_mv": h1_fe,
        "tap_code": tap,
        "aperture_ps": aperture * 1e12,
        "cki_delay_ps": delay * 1e12,
        "latency_bits": lag,
    }
    # the eye's traces, for the plot generator (benches/plot_eye.py); stays in the run folder
    span = np.arange(-UI, UI + 1e-12, 2e-12)
    np.savez_compressed(folder / "eye.npz", span=span, traces=np.array([np.interp(ti + span, t, vd) for ti in inst]),
                        bit=np.array([bits[k] for k in ks]), prev=np.array([bits[k - 1] for k in ks]),
                        half=hs, corner=c["name"], height_mv=height * 1e3, width_ui=width / UI, tap=tap)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    sys.stdout.flush()
    if args.standin:
        print(f"error: the deck holds stand-ins for {', '.join(args.standin)}: these figures are not the lane's",
              file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())

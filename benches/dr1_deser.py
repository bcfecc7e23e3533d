"""DR-1 test: the deserialisers' bit order, with clkbuf, div4 and both deser4 as transistors.

The even and odd halves' retimed data (d_e, d_o) are ideal PWL sources carrying a split PRBS7,
timed as the contracts page's "Timing of the retimed decisions": bit 2k (sampled on ck edge k)
to the even half, changing tcq after ck edge k+1 (the even pair's retime on its own next ck);
bit 2k+1 (sampled on the ckb edge after it) to the odd half, changing tcq after the next ckb.
tcq is a dff's clock-to-q measured in the pre-run below (a toggling flop on each clock, the
retime flops' stand-ins), or set with --retime-ps. The even deser4 shifts on ckb and loads on
ck (ld_e: ck250 retimed on ck), the odd one shifts on ck and loads on ckb (ld_o: ld_e retimed on
ckb). de/do are sampled on the falling edge of ck250, as the logic does, put in the contract's
order (w8 = {do3,de3,...,do0,de0}, bit 0 oldest) and compared with the PRBS7 sent, aligned by a
search over lags. A clock-only pre-run of the same deck (data static) measures the clkbuf's
delay into its real load and the toggling flops' clock-to-q, so the data edges sit where the
specpair's retime flops would put them; the clkbuf figures printed come from that run (finer
time step), the rest from the PRBS run.

The run also gives the clocking figures at the corner: clkbuf delay, duty, ck/ckb crossing
skew and 20-80 edges; div4's ck -> ck250 delay; each deser4's clock-to-q figures and its
arrival times at every flop class (d at the shift register, ldi at the load flop, the register
at the output flops, the outputs at the logic's ck250 falling edge); the power of each block.
A third, short run (benches/dff_timing.py's deck) gives the dff's own setup and hold at the
corner; each arrival less them is a margin, and a margin under MARGIN_MIN fails the bench as a
bit error does.

Usage: python3 benches/dr1_deser.py [--corner tt|ss|ff|ss_cold|...] [--retime-ps PS]
Prints name = value lines, ending with dr1_bit_errors, dr1_bits_compared and dr1_margin_misses;
exits 1 on bit errors or a missed margin, 2 on a failed run or an unknown corner.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, cells_netlist, corner, header, run_ngspice, workdir  # noqa: E402
from stimulus import prbs7  # noqa: E402

CELLS = [ROOT / "circuits" / f for f in ("dff.spice", "clkbuf.spice", "div4.spice", "deser4.spice")]
T_CK = 1e-9          # ck period (half rate: 2 Gb/s)
T0 = 0.2e-9          # first rising 50 % crossing of cki
EDGE_IN = 30e-12     # the bench's ideal clock edges (0-100 %)
MARGIN_MIN = 30e-12  # least setup or hold margin of any deser4 flop, after its own setup / hold
D_EDGE = 30e-12      # edge of the ideal data sources
RST_RELEASE = 2.45e-9    # rstb rises mid-way between two ck edges
N_CYCLES = 140       # ck periods of data: 280 bits sent, 33 ck250 periods (264 bits) compared
SETTLE = 10e-9       # ck250 falling edges before this are not compared (registers filling)
C_SLICER_CLK = 55e-15    # a specpair's clk pin: two StrongARM clock inputs, switched charge / vdd at tt
C_SLICER_CLKB = 15e-15   # a specpair's clkb pin (its retime flop): 2 fF measured, the architecture's 15 fF kept
C_WIRE = 30e-15          # wire load per clock net, and on ck250
C_LD = 10e-15            # ld_e: even deserialiser's load clock to the odd one's load flop, ~50 um
C_RT = 10e-15            # retime flop stand-ins' q: the d_e / d_o wire
C_LOGIC = 10e-15         # de/do pins: logic input and wire
TSTEP_CLOCK = 10e-12     # clock-only run: within 0.3 ps (delay) and 0.8 ps (edges) of a 2 ps run at tt
TSTEP_PRBS = 20e-12      # PRBS run: half the time; delays within 0.3 ps, edges read up to 3 ps long

PROBES = ["cki", "ckbi", "ck", "ckb", "ck250", "rstb", "d_e", "d_o", "rt_e", "rt_o",
          "ld_e", "ld_o", "xde.s0", "xde.s1", "xde.s2", "xde.s3",
          "xdo.s0", "xdo.s1", "xdo.s2", "xdo.s3",
          "de0", "de1", "de2", "de3", "do0", "do1", "do2", "do3"]
SUPPLIES = ["vddck", "vdddiv", "vddde", "vdddo"]
HALVES = (("even", "de", "ld_e"), ("odd", "do", "ld_o"))


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def data_pwl(bits, t_changes, vdd):
    """A rail-to-rail NRZ source: level bits[i] from t_changes[i] on (edges D_EDGE, centred)."""
    pts = [(0.0, vdd * bits[0])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = t_changes[i]
            pts += [(t - D_EDGE / 2, vdd * bits[i - 1]), (t + D_EDGE / 2, vdd * bits[i])]
    return pwl(pts)


def build_deck(c, bits, d_ck_rise, d_ckb_rise, tcq, t_stop, wave_file, tstep):
    """The DR-1 deck: clkbuf, div4 and the two deser4 with the contract's clock wiring.

    bits: the PRBS7 sent (even indices to d_e, odd to d_o). d_ck_rise / d_ckb_rise: clkbuf delay
    from the cki (ckbi) rising crossing to the ck (ckb) rising crossing, from the pre-run. tcq:
    the retime flops' clock-to-q (d_e changes tcq after ck rises, d_o tcq after ckb rises).
    """
    vdd = c["vdd"]
    n = len(bits) // 2
    even, odd = bits[0::2], bits[1::2]
    # even bit 2k: sampled at ck edge k, retimed on ck edge k+1
    te = [T0 + (k + 1) * T_CK + d_ck_rise + tcq for k in range(n)]
    # odd bit 2k+1: sampled at the ckb edge after ck edge k, retimed on the ckb edge after k+1
    to = [T0 + (k + 1) * T_CK + T_CK / 2 + d_ckb_rise + tcq for k in range(n)]
    half = T_CK / 2 - EDGE_IN
    lines = [
        "* DR-1: clkbuf + div4 + even and odd deser4 with a split PRBS7",
        header(c),
        cells_netlist(CELLS),
        "* one supply a block, so that each block's power is measured",
        "Vddck  vddck  0 {vdd}",
        "Vdddiv vdddiv 0 {vdd}",
        "Vddde  vddde  0 {vdd}",
        "Vdddo  vdddo  0 {vdd}",
        "Vddrt  vddrt  0 {vdd}",
        "* the bench's ideal complementary 1 GHz clocks, 30 ps edges, 50 % crossings at T0 + n ns",
        f"Vcki  cki  0 PULSE(0 {{vdd}} {T0 - EDGE_IN / 2:.4e} {EDGE_IN:.3e} {EDGE_IN:.3e} {half:.4e} {T_CK:.3e})",
        f"Vckbi ckbi 0 PULSE({{vdd}} 0 {T0 - EDGE_IN / 2:.4e} {EDGE_IN:.3e} {EDGE_IN:.3e} {half:.4e} {T_CK:.3e})",
        f"Vrstb rstb 0 PWL(0 0 {RST_RELEASE:.4e} 0 {RST_RELEASE + 50e-12:.4e} {{vdd}})",
        f"Vde d_e 0 PWL({data_pwl(even, te, vdd)})",
        f"Vdo d_o 0 PWL({data_pwl(odd, to, vdd)})",
        "Xck cki ckbi ck ckb vddck 0 clkbuf",
        "Xdiv ck rstb ck250 vdddiv 0 div4",
        "* even: shift on ckb, load on ck (ck250 retimed); odd: shift on ck, load on ckb (ld_e retimed)",
        "Xde d_e ckb ck  ck250 de3 de2 de1 de0 ld_e vddde 0 deser4",
        "Xdo d_o ck  ckb ld_e  do3 do2 do1 do0 ld_o vdddo 0 deser4",
        f"Cld ld_e 0 {C_LD:.3e}",
        "* the retime flops' stand-ins (bench only): a dff toggling on each clock, its clock-to-q",
        "* into the d wire places the ideal d_e / d_o edges (own supply, not in the power figures)",
        "Xrte rt_eb ck  rt_e rt_eb vddrt 0 dff",
        "Xrto rt_ob ckb rt_o rt_ob vddrt 0 dff",
        f"Crte rt_e 0 {C_RT:.3e}", f"Crto rt_o 0 {C_RT:.3e}",
        "* stand-in loads (bench only): ck drives the even specpair clk (55 fF) and the odd specpair",
        "* clkb (15 fF), ckb the reverse, plus 30 fF of wire on each clock net",
        f"Cckse ck  0 {C_SLICER_CLK:.3e}", f"Cckso ck  0 {C_SLICER_CLKB:.3e}", f"Cckw  ck  0 {C_WIRE:.3e}",
        f"Cckbse ckb 0 {C_SLICER_CLKB:.3e}", f"Cckbso ckb 0 {C_SLICER_CLK:.3e}", f"Cckbw  ckb 0 {C_WIRE:.3e}",
        f"C250 ck250 0 {C_WIRE + C_LOGIC:.3e}",
    ]
    lines += [f"Cl{q} {q} 0 {C_LOGIC:.3e}" for q in ("de0", "de1", "de2", "de3", "do0", "do1", "do2", "do3")]
    vecs = " ".join(f"v({p})" for p in PROBES) + " " + " ".join(f"i({s})" for s in SUPPLIES)
    lines += [
        f".tran {tstep:.0e} {t_stop:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {wave_file} {vecs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_waves(path):
    head = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    w = {name.lower(): data[:, i] for i, name in enumerate(head)}
    w["t"] = data[:, 0]
    return w


def crossings(t, v, level, direction):
    """Times at which v crosses level (direction +1 rising, -1 falling), linearly interpolated."""
    above = v > level
    idx = np.where(~above[:-1] & above[1:])[0] if direction > 0 else np.where(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def all_crossings(t, v, level):
    return np.sort(np.concatenate([crossings(t, v, level, 1), crossings(t, v, level, -1)]))


def prev_edge(edges, t):
    k = np.searchsorted(edges, t) - 1
    return edges[k] if k >= 0 else np.nan


def next_edge(edges, t):
    k = np.searchsorted(edges, t, side="right")
    return edges[k] if k < len(edges) else np.nan


def edge_times(t, v, lo, hi, direction, t_from):
    """20-80 (lo-hi) transition times of every edge of one direction after t_from."""
    a = crossings(t, v, lo if direction > 0 else hi, direction)
    b = crossings(t, v, hi if direction > 0 else lo, direction)
    out = []
    for x in a[a > t_from]:
        y = next_edge(b, x)
        if np.isfinite(y) and y - x < 0.3e-9:
            out.append(y - x)
    return np.array(out)


def clock_figures(w, vdd, t_from):
    """clkbuf figures from the waveforms: delay, duty, crossing skew, 20-80 edges."""
    t, mid = w["t"], vdd / 2
    r = {}
    ck_r, ck_f = crossings(t, w["v(ck)"], mid, 1), crossings(t, w["v(ck)"], mid, -1)
    cb_r, cb_f = crossings(t, w["v(ckb)"], mid, 1), crossings(t, w["v(ckb)"], mid, -1)
    ci_r, ci_f = crossings(t, w["v(cki)"], mid, 1), crossings(t, w["v(cki)"], mid, -1)
    cbi_r = crossings(t, w["v(ckbi)"], mid, 1)
    ck_r, ck_f, cb_r, cb_f = (x[x > t_from] for x in (ck_r, ck_f, cb_r, cb_f))
    d_rise = np.array([x - prev_edge(ci_r, x) for x in ck_r])
    d_fall = np.array([x - prev_edge(ci_f, x) for x in ck_f])
    db_rise = np.array([x - prev_edge(cbi_r, x) for x in cb_r])
    r["clkbuf_delay_rise_ps"] = 1e12 * np.mean(d_rise)
    r["clkbuf_delay_fall_ps"] = 1e12 * np.mean(d_fall)
    r["clkbuf_delay_ps"] = 1e12 * np.mean(np.concatenate([d_rise, d_fall]))
    r["_d_ck_rise"] = np.mean(d_rise)
    r["_d_ckb_rise"] = np.mean(db_rise)
    duty = []
    for rises, falls in ((ck_r, ck_f), (cb_r, cb_f)):
        for x in rises[:-1]:
            f = next_edge(falls, x)
            nx = next_edge(rises, x)
            if np.isfinite(f) and np.isfinite(nx) and f < nx:
                duty.append((f - x) / (nx - x))
    duty = np.array(duty)
    r["clkbuf_duty_min_pct"] = 100 * duty.min()
    r["clkbuf_duty_max_pct"] = 100 * duty.max()
    skew = [abs(x - cb_f[np.argmin(abs(cb_f - x))]) for x in ck_r] + \
           [abs(x - cb_r[np.argmin(abs(cb_r - x))]) for x in ck_f]
    r["clkbuf_skew_max_ps"] = 1e12 * max(skew)
    edges = []
    for net in ("v(ck)", "v(ckb)"):
        for direction in (1, -1):
            edges.append(edge_times(t, w[net], 0.2 * vdd, 0.8 * vdd, direction, t_from))
    edges = np.concatenate(edges)
    r["clkbuf_edge_2080_max_ps"] = 1e12 * edges.max()
    r["clkbuf_edge_2080_min_ps"] = 1e12 * edges.min()
    return r


def retime_tcq(w, vdd, t_from):
    """Clock-to-q of the toggling retime stand-ins (ck -> rt_e, ckb -> rt_o), worst of both."""
    t, mid = w["t"], vdd / 2
    out = []
    for clk, q in (("v(ck)", "v(rt_e)"), ("v(ckb)", "v(rt_o)")):
        edges = crossings(t, w[clk], mid, 1)
        ch = all_crossings(t, w[q], mid)
        out += [x - prev_edge(edges, x) for x in ch[ch > t_from]]
    return float(np.max(out)), float(np.min(out))


def arrival(events, edges):
    """Worst setup arrival (edge - last event before it) and hold arrival (next event - edge)."""
    su = [e - prev_edge(events, e) for e in edges]
    ho = [next_edge(events, e) - e for e in edges]
    return float(np.nanmin(su)), float(np.nanmin(ho))


def changes(w, t, names, mid, t_from):
    x = np.sort(np.concatenate([all_crossings(t, w[f"v({n})"], mid) for n in names]))
    return x[x > t_from]


def timing_figures(w, vdd, t_from):
    """div4 and deser4 clock-to-q and arrival times (data change to the clock edge that takes it,
    before the flop's own setup / hold, which the dff timing run gives)."""
    t, mid = w["t"], vdd / 2
    r = {}
    t_end = t[-1] - T_CK
    ck_r = crossings(t, w["v(ck)"], mid, 1)
    ckb_r = crossings(t, w["v(ckb)"], mid, 1)
    c250 = w["v(ck250)"]
    c250_r = crossings(t, c250, mid, 1)
    c250_f = crossings(t, c250, mid, -1)
    c250_r, c250_f = c250_r[c250_r > t_from], c250_f[c250_f > t_from]
    r["div4_ck_to_ck250_rise_ps"] = 1e12 * np.mean([x - prev_edge(ck_r, x) for x in c250_r])
    r["div4_ck_to_ck250_fall_ps"] = 1e12 * np.mean([x - prev_edge(ck_r, x) for x in c250_f])
    ldi_chg = {"even": changes(w, t, ["ck250"], mid, t_from - 2 * T_CK)}
    ld_r_all = {}
    for tag, x, ld in HALVES:
        ld_r_all[tag] = crossings(t, w[f"v({ld})"], mid, 1)
    ldi_chg["odd"] = changes(w, t, ["ld_e"], mid, t_from - 2 * T_CK)
    for tag, x, ld in HALVES:
        shift_ck, load_ck = (ckb_r, ck_r) if tag == "even" else (ck_r, ckb_r)
        d_chg = changes(w, t, [f"d_{x[1]}"], mid, t_from - 2 * T_CK)
        s_chg = changes(w, t, [f"x{x}.s{i}" for i in range(4)], mid, t_from - 2 * T_CK)
        s0_chg = changes(w, t, [f"x{x}.s0"], mid, t_from)
        ld_r = ld_r_all[tag]
        ld_r = ld_r[(ld_r > t_from) & (ld_r < t_end)]
        q_chg = changes(w, t, [f"{x}{i}" for i in range(4)], mid, t_from)
        sk = shift_ck[(shift_ck > t_from) & (shift_ck < t_end)]
        lk = load_ck[(load_ck > t_from) & (load_ck < t_end)]
        r[f"deser_{tag}_shift_ck_to_q_ps"] = 1e12 * np.max([v - prev_edge(shift_ck, v) for v in s0_chg])
        r[f"deser_{tag}_ckl_to_ld_ps"] = 1e12 * np.mean([v - prev_edge(load_ck, v) for v in ld_r])
        # clock-to-q of the outputs, from the load clock edge (ckl) and from ld
        r[f"deser_{tag}_ckl_to_q_max_ps"] = 1e12 * np.max([v - prev_edge(load_ck, v) for v in q_chg])
        r[f"deser_{tag}_ld_to_q_max_ps"] = 1e12 * np.max([v - prev_edge(ld_r_all[tag], v) for v in q_chg])
        # arrivals at each flop class: d at the shift register (clock: the shift clock), ldi at
        # the load flop (clock ckl), the register at the output flops (clock ld)
        for name, events, edges in (("d", d_chg, sk), ("ldi", ldi_chg[tag], lk), ("load", s_chg, ld_r)):
            su, ho = arrival(events, edges)
            r[f"deser_{tag}_{name}_setup_arrival_ps"] = 1e12 * su
            r[f"deser_{tag}_{name}_hold_arrival_ps"] = 1e12 * ho
        # the outputs at the logic's capture edge (ck250 falling), and their times after ck250
        # rises (the logic's timing constraints take these: q changes once per ck250 period)
        cf = c250_f[c250_f < t[-1] - 4 * T_CK]
        r[f"deser_{tag}_q_setup_to_ck250_fall_ps"] = 1e12 * np.nanmin([e - prev_edge(q_chg, e) for e in cf])
        r[f"deser_{tag}_q_hold_to_ck250_fall_ps"] = 1e12 * np.nanmin([next_edge(q_chg, e) - e for e in cf])
        after = np.array([v - prev_edge(c250_r, v) for v in q_chg])
        after = after[np.isfinite(after)]
        r[f"deser_{tag}_q_after_ck250_rise_min_ps"] = 1e12 * after.min()
        r[f"deser_{tag}_q_after_ck250_rise_max_ps"] = 1e12 * after.max()
    return r


def flop_margins(figs, c, folder):
    """The dff's own setup and hold at the corner (dff_timing's deck); each arrival less them.

    Returns the names of the margins under MARGIN_MIN."""
    import dff_timing  # here, not at the top: dff_timing imports this module
    text, edges = dff_timing.deck(c)
    run_ngspice(text, folder, "dff")
    ft = dff_timing.analyse(load_waves(Path(folder) / "dff.txt"), edges, c["vdd"])
    figs.update(ft)
    misses = []
    for tag in ("even", "odd"):
        for name in ("d", "ldi", "load"):
            for kind, own in (("setup", ft["dff_setup_ps"]), ("hold", ft["dff_hold_ps"])):
                m = figs[f"deser_{tag}_{name}_{kind}_arrival_ps"] - own
                figs[f"deser_{tag}_{name}_{kind}_margin_ps"] = m
                if not np.isfinite(m) or m < 1e12 * MARGIN_MIN:
                    misses.append(f"deser_{tag}_{name}_{kind}_margin_ps")
    return misses


def power_figures(w, vdd, t_a, t_b):
    t = w["t"]
    sel = (t >= t_a) & (t <= t_b)
    r = {}
    total = 0.0
    for s, name in zip(SUPPLIES, ("clkbuf", "div4", "deser_even", "deser_odd")):
        i = w[f"i({s})"]
        p = -vdd * np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        r[f"power_{name}_uw"] = 1e6 * p
        total += p
    r["power_total_uw"] = 1e6 * total
    r["energy_clk_div_deser_pj_per_bit"] = 1e12 * total / 2e9
    return r


def sample_words(w, vdd, t_from):
    """de/do at each falling ck250 crossing after t_from, in the contract's order (bit 0 oldest)."""
    t, mid = w["t"], vdd / 2
    falls = crossings(t, w["v(ck250)"], mid, -1)
    falls = falls[(falls > t_from) & (falls < t[-1] - 0.2e-9)]
    rx, unsettled = [], 0
    for tf in falls:
        for i in range(4):
            for x in ("de", "do"):
                v = np.interp(tf, t, w[f"v({x}{i})"])
                if abs(v - mid) < 0.3 * vdd:
                    unsettled += 1
                rx.append(1 if v > mid else 0)
    return rx, unsettled, len(falls)


def compare(rx, tx):
    """Best alignment of rx inside tx: (errors, lag)."""
    best = None
    for lag in range(0, len(tx) - len(rx) + 1):
        err = sum(a != b for a, b in zip(rx, tx[lag:lag + len(rx)]))
        if best is None or err < best[0]:
            best = (err, lag)
    return best


def run_dr1(c, folder, retime=None, name="dr1"):
    """Pre-run (clocks only), then the PRBS run, then the dff timing run; returns (figures,
    errors, compared, margin misses). retime: the retime flops' clock-to-q in s, or None for the
    stand-ins' measured worst."""
    vdd = c["vdd"]
    folder = Path(folder)
    bits = prbs7(2 * N_CYCLES)
    pre = build_deck(c, [0] * 8, 0.08e-9, 0.08e-9, 0.1e-9, 10e-9, "pre.txt", TSTEP_CLOCK)
    run_ngspice(pre, folder, f"{name}_pre")
    wp = load_waves(folder / "pre.txt")
    figs = clock_figures(wp, vdd, 3e-9)
    tcq_max, tcq_min = retime_tcq(wp, vdd, 3e-9)
    figs["retime_standin_ck_to_q_max_ps"] = 1e12 * tcq_max
    figs["retime_standin_ck_to_q_min_ps"] = 1e12 * tcq_min
    tcq = tcq_max if retime is None else retime
    figs["retime_delay_used_ps"] = 1e12 * tcq
    t_stop = T0 + (N_CYCLES + 2) * T_CK
    deck = build_deck(c, bits, figs["_d_ck_rise"], figs["_d_ckb_rise"], tcq, t_stop, "waves.txt", TSTEP_PRBS)
    run_ngspice(deck, folder, name)
    w = load_waves(folder / "waves.txt")
    figs.update(timing_figures(w, vdd, SETTLE))
    n_pw = int((t_stop - SETTLE - 1e-9) // (4 * T_CK))
    figs.update(power_figures(w, vdd, SETTLE, SETTLE + 4 * T_CK * n_pw))
    rx, unsettled, n_words = sample_words(w, vdd, SETTLE)
    err, lag = compare(rx, bits)
    figs["dr1_lag_bits"] = lag
    figs["dr1_unsettled_samples"] = unsettled
    misses = flop_margins(figs, c, folder)
    return figs, err + unsettled, len(rx), misses


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="tt (default), ss, ff, ss_cold or a crossed corner; under signoff its corner")
    ap.add_argument("--retime-ps", type=float, default=None,
                    help="retime flops' clock-to-q (default: the toggling stand-ins' measured worst)")
    a = ap.parse_args()
    try:
        c = corner(a.corner)
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    folder = workdir("dr1", c["name"] if a.retime_ps is None else f"{c['name']}_rt{a.retime_ps:g}")
    try:
        figs, errors, compared, misses = run_dr1(c, folder, None if a.retime_ps is None else 1e-12 * a.retime_ps)
    except (BenchError, OSError, ValueError, IndexError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"corner = {c['name']}  (vdd {c['vdd']} V, {c['temp']} C)")
    for k, v in figs.items():
        if not k.startswith("_"):
            print(f"{k} = {v:.4g}")
    print(f"dr1_bit_errors = {errors}")
    print(f"dr1_bits_compared = {compared}")
    print(f"dr1_margin_misses = {len(misses)}")
    for m in misses:
        print(f"error: {m} = {figs[m]:.4g} is under {1e12 * MARGIN_MIN:.0f} ps", file=sys.stderr)
    if compared < 127:
        print("error: fewer than 127 bits compared", file=sys.stderr)
        return 2
    return 1 if errors or misses else 0


if __name__ == "__main__":
    sys.exit(main())

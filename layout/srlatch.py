# The selecting latch (srlatch, XL of specpair) and the retime flop (specpair_rtff, XFF) drawn as one
# cell, srlatch_ff, by explicit coordinates: it sits between the two StrongARMs of the pair, P's
# outputs entering on its left edge (Metal2), M's on its right, mirror images about x = 0; the select
# lines, the decision and d leave by the top edge (Metal3), clk by the bottom edge.
#
# Rows, bottom to top: vdd rail (one long ntap under it); the latch's PMOS keepers; the select PMOS
# (B); the pull-up PMOS (A) with the balance capacitors in the same diffusion, each a finger of the
# pull-up's width beside the pull-ups' q/qb columns; the pull-down and select NMOS (C); the NMOS
# keepers; the vss rail, shared with the retime flop drawn above it (its NMOS, its gates, its PMOS,
# its vdd rail). The input inverters (sbp -> sp, rbp -> rp) sit outside the rows, a block a side
# between the StrongARM's outputs and the rows (XI): PMOS under sap's line, NMOS over san's.
# Columns sit on the gate pitch P (a contact column every P, a gate between two): column j at x = j P.
# Metal1 and poly are local, Metal2 runs along the rows, Metal3 across them; Metal4 carries the
# select lines across each other, the keepers' cross-coupling and q into the flop; Metal5 the
# select lines, q, qb and d over the flop to the top edge, clk from the bottom edge, and Metal4
# the two vdd rails' join.
# The sizes are read from the schematic (circuits/srlatch.spice, circuits/specpair.spice); a device
# wider than its row is drawn as fingers of the row's width, which must divide it.
# `draw_latch()` returns (cell, pins); build/ scripts write it to GDS with labels on the pins.
import re
from pathlib import Path

import draw
from draw import L, LY, box, label, pcell, place
import pya

ROOT = Path(__file__).resolve().parent.parent
LG = 0.13                                   # every device's length
GC = 0.34                                   # a gate contact's centre from its diffusion


def schematic_widths():
    """{subckt: {device: (kind, w)}} for srlatch and specpair_rtff."""
    out, cur = {}, None
    for f in ("srlatch.spice", "specpair.spice"):
        for line in (ROOT / "circuits" / f).read_text().splitlines():
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt":
                cur = out.setdefault(w[1], {}) if w[1] in ("srlatch", "specpair_rtff") else None
            elif w[0].lower() == ".ends":
                cur = None
            elif cur is not None and w[0].upper().startswith("X"):
                kind = "pmos" if w[5].endswith("pmos") else "nmos"
                cur[w[0]] = (kind, float(re.search(r"w=([\d.]+)u", line).group(1)))
    return out


SCH = schematic_widths()


def finger(sub, dev, wrow):
    """Fingers of `dev` in a row of width wrow; the row's width must divide the device's."""
    w = SCH[sub][dev][1]
    n = round(w / wrow)
    if n < 1 or abs(n * wrow - w) > 0.005 * w:
        raise ValueError(f"{sub}.{dev}: w={w}u is no multiple of the row's {wrow}u")
    return n


def geom(kind, w):
    """The kit PCell's contact columns and gate, relative to its origin: (c0, c1, xg)."""
    c = pcell(kind, w=f"{w:.3f}u", l=f"{LG:.3f}u", ng="1")
    xs = sorted({round(b.center().x * LY.dbu, 3) for b in _boxes(c, "Cont")})
    return c, xs[0], xs[-1], round(_boxes(c, "GatPoly")[0].center().x * LY.dbu, 3)


def _boxes(c, layer):
    out, it = [], c.begin_shapes_rec(L[layer])
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


_, _C0, _C1, _XG = geom("nmos", 1.0)
P = round(_C1 - _C0, 3)                     # contact column to contact column over one gate: 0.51


def X(j):
    return round(j * P, 3)


class Row:
    """Transistors abutted on one diffusion: seq = [net, gate net, net, ..., net]; the first contact
    column at x1 (um), the diffusion from y0 to y0 + w. cols: [(x, net)], gates: [(x, net)]."""

    def __init__(self, cell, kind, w, x1, y0, seq):
        c, c0, c1, xg = geom(kind, w)
        pitch = round(c1 - c0, 3)
        self.kind, self.w, self.y0 = kind, w, y0
        self.y1 = y0 + max(w, 0.30)
        self.cols, self.gates = [], []
        x = x1
        for k in range(len(seq) // 2):
            place(cell, c, x - c0, y0)
            self.cols.append((x, seq[2 * k]))
            self.gates.append((round(x - c0 + xg, 3), seq[2 * k + 1]))
            x = round(x + pitch, 3)
        self.cols.append((x, seq[-1]))

    def col(self, net):
        return [x for x, n in self.cols if n == net]


# --- vias, wires and gate contacts (Metal2 and Metal4 along x, Metal3 and Metal5 along y) ---
VIA = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}
PAD = {"M1v": (0.21, 0.29), "M1h": (0.29, 0.21), "M1t": (0.21, 0.45), 2: (0.29, 0.20), 3: (0.20, 0.29), 4: (0.29, 0.20),
       5: (0.20, 0.29)}


def stack(cell, x, y, lo, hi, m1="M1v", pads=None):
    """Vias from Metal`lo` to Metal`hi` at (x, y) with their pads. pads: {metal: (w, h, dy)} for a
    pad of its own size, centred dy above the via (a pad alone on its metal needs 0.144 um^2)."""
    pads = pads or {}
    for m in range(lo, hi + 1):
        a, b = PAD[m1] if m == 1 else PAD[m]
        dy = 0.0
        if m in pads:
            a, b, dy = pads[m]
        box(cell, draw.METALS[m - 1], x - a / 2, y + dy - b / 2, x + a / 2, y + dy + b / 2)
    for m in range(lo, hi):
        box(cell, VIA[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


ISL2 = (0.29, 0.50, 0.0)        # a Metal2 island in a stack: 0.145 um^2
ISL3 = (0.20, 0.72, 0.0)
ISL4 = (0.72, 0.20, 0.0)


def hw(cell, m, y, xa, xb):
    box(cell, f"Metal{m}", min(xa, xb) - 0.145, y - 0.10, max(xa, xb) + 0.145, y + 0.10)


def vw(cell, m, x, ya, yb):
    box(cell, f"Metal{m}", x - 0.10, min(ya, yb) - 0.145, x + 0.10, max(ya, yb) + 0.145)


def m1v(cell, x, ya, yb):
    box(cell, "Metal1", x - 0.08, min(ya, yb), x + 0.08, max(ya, yb))


def gcon(cell, row, gxs, yc, xc=None):
    """A gate contact at height yc (0.30 from the diffusion or more) for the gates at gxs of `row`,
    joined by a poly bar if more than one; the contact at xc (default the first gate). Returns (xc, yc)."""
    xc = gxs[0] if xc is None else xc
    edge = row.y1 if yc > row.y1 else row.y0
    for xg in gxs:
        box(cell, "GatPoly", xg - LG / 2, edge, xg + LG / 2, yc)
    xa, xb = min(gxs + [xc]), max(gxs + [xc])
    box(cell, "GatPoly", xa - 0.15, yc - 0.15, xb + 0.15, yc + 0.15)
    box(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box(cell, "Metal1", xc - 0.145, yc - 0.16, xc + 0.145, yc + 0.16)     # 0.09 um^2 alone
    return xc, yc


def ties(cell, kind, xs, y):
    for x in xs:
        draw.tie(cell, kind, x, y)


# --- the cell ---
XE = 5.0                                    # the cell's edges: x = -XE .. XE
XI = 7.5                                    # the input inverters' outer edge (sap/san pins), past XE
IA, IB = -7.2, -6.18                        # (P's side) first columns of the sbp and rbp inverters
# P's side (left) and its mirror image on M's side (right)
MIRROR = {"sbp": "sbm", "rbp": "rbm", "sp": "sm", "rp": "rm", "pa": "pb", "na": "nb", "sel": "selb",
          "selb": "sel"}
PORT = {"sbp": "san", "rbp": "sap", "sbm": "smn", "rbm": "sam", "sel": "selq", "selb": "selqb",
        "q": "dmux", "qb": "dmuxb"}


def draw_latch(flop=True):
    """The cell srlatch_ff in draw.LY and its pins {net: (metal, x, y)} on its edges; its axis at x = 0,
    x within [-XE, XE], y from 0 (the vdd rail's lower side) up."""
    cell = LY.create_cell("srlatch_ff")
    pins = {}
    sl = "srlatch"
    wc = SCH[sl]["XMN1"][1] / 2                         # pull-down and select NMOS: two fingers each
    for d in ("XMN1", "XMN2", "XMN3", "XMN4", "XMN5", "XMN7"):
        assert finger(sl, d, wc) == 2
    wa = SCH[sl]["XMP2"][1] / 2                         # pull-up PMOS: two fingers each, and the
    for d in ("XMP2", "XMP4", "XMP6", "XMP8"):          # balance capacitors one finger of that width
        assert finger(sl, d, wa) == 2
    for d in ("XCB1", "XCB2", "XCB3", "XCB4"):
        assert finger(sl, d, wa) == 1
    wb = SCH[sl]["XMP1"][1] / 4                         # select PMOS: four fingers each
    assert finger(sl, "XMP3", wb) == 4
    wip, win = SCH[sl]["XIP1"][1], SCH[sl]["XIN1"][1]
    wkp, wkn = SCH[sl]["XKP1"][1], SCH[sl]["XKN1"][1]

    # heights (um), bottom up: vdd rail, PMOS keepers, select PMOS (B), pull-up PMOS and caps (A),
    # pull-down and select NMOS (C), NMOS keepers, the shared vss rail, the flop
    yv = 0.55                                           # vdd rail's centre
    ykp = yv + 0.60
    ykpg = ykp + 0.75
    yb0 = ykp + 1.30
    yb1 = yb0 + wb
    yip0 = yb1 - wip
    ybg = yb1 + GC                                      # B's gates and the inverters' sbp
    ya0 = yb1 + 1.40
    ya1 = ya0 + wa
    yrb = ya0 - 0.55                                    # A's rbp gates: one poly bar below A
    yag1 = ya1 + GC                                     # A's sbp gates, contacted above
    yc0 = ya1 + 1.40
    ycg = yc0 - GC
    yc1 = yc0 + wc
    yin0 = yc1 - win
    ying = yin0 - GC - 0.36                             # clear of sp's stack at t0
    t0, t1, t2 = yc0 + 0.27, yc0 + 0.68, yc1 + 0.09     # Metal2 over C: q and sp; na; qb
    ysp4 = ycg - 0.70                                   # sp's second finger on Metal4
    ykn = yc1 + 0.50
    ytr = ykn + 1.80                                    # the shared vss rail's centre
    Y0 = yrb                                            # sap/sam; san/smn at Y0 + 1.65
    yvp0 = Y0 - 0.40 - wip                              # the input inverters' PMOS, under sap's line
    yvn0 = Y0 + 1.65 + 0.40                             # their NMOS, over san's line
    yrp4 = ycg + 0.44                                   # rp's Metal4 from the inverter to C's gate

    # --- rows ---
    A = Row(cell, "pmos", wa, X(-6), ya0, ["q", "rbp", "q", "sbp", "pa", "rbp", "qb", "sbp", "qb", "rbp", "pa", "sbp",
            "q", "sbm", "pb", "rbm", "qb", "sbm", "qb", "rbm", "pb", "sbm", "q", "rbm", "q"])
    B = Row(cell, "pmos", wb, X(-4), yb0, ["vdd", "selb", "pa", "selb", "vdd", "selb", "pa", "selb", "vdd", "sel",
            "pb", "sel", "vdd", "sel", "pb", "sel", "vdd"])
    C = Row(cell, "nmos", wc, X(-6), yc0, ["qb", "sp", "na", "rp", "q", "rp", "na", "sel", "vss", "sel", "na",
            "sp", "qb", "sm", "nb", "selb", "vss", "selb", "nb", "rm", "q", "rm", "nb", "sm", "qb"])
    side = {}
    for sg in (-1, 1):
        n = (lambda a: a) if sg < 0 else (lambda a: MIRROR.get(a, a))
        sq = lambda seq: seq if sg < 0 else seq[::-1]                       # noqa: E731
        xr = lambda x: x if sg < 0 else -(x + P)                              # noqa: E731  a row's first column
        side[sg] = dict(
            ips=Row(cell, "pmos", wip, xr(IA), yvp0, sq([n("sp"), n("sbp"), "vdd"])),
            ipr=Row(cell, "pmos", wip, xr(IB), yvp0, sq(["vdd", n("rbp"), n("rp")])),
            ins=Row(cell, "nmos", win, xr(IA), yvn0, sq([n("sp"), n("sbp"), "vss"])),
            inr=Row(cell, "nmos", win, xr(IB), yvn0, sq(["vss", n("rbp"), n("rp")])))
    kp1 = Row(cell, "pmos", wkp, X(-4), ykp, ["vdd", "qb", "q"])
    kp2 = Row(cell, "pmos", wkp, X(3), ykp, ["qb", "q", "vdd"])
    kn = Row(cell, "nmos", wkn, -0.57, ykn, ["q", "qb", "vss", "q", "qb"])

    for sg in (-1, 1):
        S = side[sg]
        nm = {k: (PORT[MIRROR[k]] if sg > 0 else PORT[k]) for k in ("sbp", "rbp")}
        # --- B: select PMOS; its gates on one bar above it; pa joined over B; outer vdd over B ---
        gcon(cell, B, [X(sg * k) for k in (3.5, 2.5, 1.5, 0.5)], ybg, X(sg * 2))
        hw(cell, 2, yb0 + 0.25, X(sg * 3), X(sg * 1))
        for k in (3, 1):
            stack(cell, X(sg * k), yb0 + 0.25, 1, 2)
        hw(cell, 2, yb0 + 0.75, X(sg * 4), X(sg * 2))
        for k in (4, 2):
            stack(cell, X(sg * k), yb0 + 0.75, 1, 2)
        m1v(cell, X(sg * 2), yv, yb0)
        m1v(cell, X(sg * 1), yb1, ya0)                                  # pa: A's inner column to B's
        # --- A: rbp gates on one bar below (with the inverter's), sbp gates contacted above ---
        gcon(cell, A, [X(sg * k) for k in (5.5, 3.5, 1.5)], yrb, X(sg * 3))
        stack(cell, X(sg * 3), yrb, 1, 2, m1="M1h")
        hw(cell, 2, Y0, sg * (XI - 0.145), X(sg * 3))                   # sap / sam from the edge
        for k in (4.5, 2.5, 0.5):
            gcon(cell, A, [X(sg * k)], yag1)
        ys = Y0 + 1.65                                                  # san / smn from the edge, up
        xj = X(sg * 9.5)                                                # to A's sbp line at the latch's edge,
        hw(cell, 2, ys, sg * (XI - 0.145), xj)                          # which is Metal1: sp's Metal4 (ysp4)
        box(cell, "Metal2", xj - 0.10, ys - 0.10, xj + 0.10, yag1 + 0.10)   # runs over it
        stack(cell, xj, yag1, 1, 2, m1="M1h")
        box(cell, "Metal1", min(xj, X(sg * 0.5)), yag1 - 0.08, max(xj, X(sg * 0.5)), yag1 + 0.08)
        for name, y in ((nm["rbp"], Y0), (nm["sbp"], ys)):
            label(cell, "Metal2", name, sg * XI - 0.20 * (sg > 0), y - 0.10, sg * XI + 0.20 * (sg < 0), y + 0.10)
            pins[name] = ("Metal2", sg * XI, round(y, 3))
        # --- the input inverters, a block between the StrongARM's outputs and the latch's edge:
        # PMOS under sap's line, NMOS over san's, each gate one poly line between them, contacted
        # off its supply column (sbp at san's line, rbp at sap's), the drains (sp outer, rp inner)
        # joined straight on Metal1; sp on Metal2 to C's sp gates, rp on Metal4 to C's rp gates ---
        M = lambda x: x if sg < 0 else -x                               # noqa: E731  P's x to this side's
        for ip, inn in ((S["ips"], S["ins"]), (S["ipr"], S["inr"])):
            for (xg, _), _g in zip(ip.gates, inn.gates):
                box(cell, "GatPoly", xg - LG / 2, ip.y1, xg + LG / 2, inn.y0)
        gcon(cell, S["ins"], [S["ins"].gates[0][0]], ys, M(IA + P))    # sbp
        stack(cell, M(IA + P), ys, 1, 2, m1="M1h")
        gcon(cell, S["ipr"], [S["ipr"].gates[0][0]], Y0, M(IB))        # rbp
        stack(cell, M(IB), Y0, 1, 2, m1="M1h")
        m1v(cell, M(IA), yvp0 + wip - 0.10, ycg)                        # sp: drains joined, on to its line
        stack(cell, M(IA), ycg, 1, 2)
        hw(cell, 2, ycg, M(IA), X(sg * 5.5))
        m1v(cell, M(IB + P), yvp0 + wip - 0.10, yvn0 + 0.10)            # rp: drains joined
        yr = yvn0 + 0.20
        stack(cell, M(IB + P), yr, 1, 3, m1="M1h", pads={2: ISL2})
        vw(cell, 3, M(IB + P), yr, yrp4)
        stack(cell, M(IB + P), yrp4, 3, 4)
        hw(cell, 4, yrp4, M(IB + P), X(sg * 4))
        stack(cell, X(sg * 4), yrp4, 3, 4)
        vw(cell, 3, X(sg * 4), ycg, yrp4)
        yvb = Y0 - 0.87                                                 # vdd: the PMOS' sources to the rail
        for x in (M(IA + P), M(IB)):
            stack(cell, x, yvb, 1, 2)
            m1v(cell, x, yvn0 + win - 0.10, ytr)                        # vss: the NMOS' sources up to the rail
        hw(cell, 2, yvb, M(IA + P), M(-XE - 0.30))
        vw(cell, 2, M(-XE - 0.30), yv, yvb)
        stack(cell, M(-XE - 0.30), yv, 1, 2, m1="M1h")
        box(cell, "Metal1", min(M(-XE - 0.30), M(-XE)), yv - 0.25, max(M(-XE - 0.30), M(-XE)), yv + 0.25)
        box(cell, "Metal1", min(M(IA + P - 0.08), M(-XE)), ytr - 0.25, max(M(IA + P - 0.08), M(-XE)), ytr + 0.25)
        box(cell, "NWell", min(M(IA - 0.46), M(-4.70)), yvp0 - 0.31, max(M(IA - 0.46), M(-4.70)), yvp0 + wip + 0.31)
        # --- C: gates contacted below, Metal3 down from the tracks or up from B ---
        for h, gs in ((5.5, [5.5]), (4, [4.5, 3.5]), (2, [2.5, 1.5]), (0.5, [0.5])):
            gcon(cell, C, [X(sg * k) for k in gs], ycg, X(sg * h))
        for h in (5.5, 4, 0.5):
            stack(cell, X(sg * h), ycg, 1, 3, m1="M1h", pads={2: (0.29, 0.50, -0.10)})
        stack(cell, X(sg * 0.5), ysp4, 3, 4, pads={3: ISL3})            # sp's second finger
        vw(cell, 3, X(sg * 0.5), ysp4, ycg)
        stack(cell, X(sg * 5.5), ysp4, 3, 4)
        vw(cell, 3, X(sg * 5.5), ysp4, ycg)
        hw(cell, 4, ysp4, X(sg * 5.5), X(sg * 0.5))
    m1v(cell, 0.0, yv, yb0)                                             # B's centre vdd column
    for x, net in C.cols:
        if net in ("na", "nb") and abs(abs(x) - X(5)) > 0.01:
            stack(cell, x, t1, 1, 2)
        elif net == "q":
            stack(cell, x, t0, 1, 2)
        elif net == "qb":
            stack(cell, x, t2, 1, 2)
        elif net == "vss":
            m1v(cell, x, yc1, ytr)
    hw(cell, 2, t1, X(-3), X(-1))
    hw(cell, 2, t1, X(1), X(3))
    # na (nb): C's outer column to the next on Metal1 over C, so that na's track between q's and
    # qb's spans only the inner two
    yn = yc1 + 0.35
    for sg in (-1, 1):
        for k in (5, 3):
            m1v(cell, X(sg * k), yc1 - 0.10, yn + 0.08)
        box(cell, "Metal1", min(X(sg * 5), X(sg * 3)) - 0.08, yn - 0.08, max(X(sg * 5), X(sg * 3)) + 0.08, yn + 0.08)
    hw(cell, 2, t0, X(-4), X(4))
    hw(cell, 2, t2, X(-6), X(6))
    for x, net in A.cols:
        if net == "q":
            stack(cell, x, ya0 + 0.25, 1, 2)
        elif net == "qb":
            stack(cell, x, ya0 + 1.07, 1, 2)
    hw(cell, 2, ya0 + 0.25, X(-6), X(6))
    hw(cell, 2, ya0 + 1.07, X(-3), X(3))
    # pa (pb): A's outer column down to B's outer pa column on Metal1 (A's inner one is joined at
    # +-1P): no pa track between q's and qb's over A
    yj = yb1 + 0.27
    for sg in (-1, 1):
        m1v(cell, X(sg * 4), yj - 0.08, ya0 + 0.10)
        box(cell, "Metal1", min(X(sg * 4), X(sg * 3)) - 0.08, yj - 0.08, max(X(sg * 4), X(sg * 3)) + 0.08, yj + 0.08)
        m1v(cell, X(sg * 3), yb1 - 0.10, yj + 0.08)

    # --- the select lines: Metal5 from the top edge to C's contacts (sel P side, selb M side), on
    # down to B's contacts on the other side over Metal4 ---
    stack(cell, X(-2), ycg, 1, 5, m1="M1h", pads={2: (0.29, 0.50, -0.10), 3: ISL3, 4: (0.20, 0.72, 0.0)})
    stack(cell, X(2), ycg, 1, 5, m1="M1h", pads={2: (0.29, 0.50, -0.10), 3: ISL3, 4: (0.20, 0.72, 0.0)})
    ys1 = ybg + 0.50
    vw(cell, 5, X(-2), ys1, ycg)                                        # sel
    stack(cell, X(-2), ys1, 4, 5, pads={4: ISL4})
    hw(cell, 4, ys1, X(-2), X(2))
    stack(cell, X(2), ys1, 3, 4, pads={3: (0.20, 0.29, 0.0)})
    vw(cell, 3, X(2), ybg, ys1)
    stack(cell, X(2), ybg, 1, 3, m1="M1h", pads={2: ISL2})
    vw(cell, 5, X(2), ybg, ycg)                                         # selb
    stack(cell, X(2), ybg, 4, 5, pads={4: ISL4})
    hw(cell, 4, ybg, X(2), X(-2))
    stack(cell, X(-2), ybg, 1, 4, m1="M1h", pads={2: ISL2, 3: ISL3})

    # --- keepers: PMOS by the vdd rail, NMOS under the vss rail ---
    stack(cell, X(-3), ykp + wkp / 2, 1, 3, m1="M1t", pads={2: ISL2})             # q's drain
    stack(cell, X(3), ykp + wkp / 2, 1, 3, m1="M1t", pads={2: ISL2})              # qb's drain
    m1v(cell, X(-4), yv, ykp)
    m1v(cell, X(4), yv, ykp)
    gcon(cell, kp1, [X(-3.5)], ykpg, X(-4.5))                                     # qb
    stack(cell, X(-4.5), ykpg, 1, 2, m1="M1h")                                   # on Metal2: two metals
    hw(cell, 2, ykpg, X(-4.5), X(3))                                              # under q's line (Metal4)
    stack(cell, X(3), ykpg, 2, 3)
    gcon(cell, kp2, [X(3.5)], ykpg, X(4.5))                                       # q
    stack(cell, X(4.5), ykpg, 1, 3, m1="M1h", pads={2: ISL2})
    vw(cell, 3, X(4.5), ykpg, ykp + 0.25)
    stack(cell, X(4.5), ykp + 0.25, 3, 4)
    hw(cell, 4, ykp + 0.25, X(4.5), X(-3))
    stack(cell, X(-3), ykp + 0.25, 3, 4)
    yk = ykn + 0.15
    stack(cell, -0.57, yk, 1, 2, m1="M1t")
    stack(cell, 0.57, yk, 1, 2, m1="M1t")
    hw(cell, 2, yk, -0.57, X(-3))
    hw(cell, 2, yk, 0.57, X(3))
    stack(cell, X(-3), yk, 2, 3)
    stack(cell, X(3), yk, 2, 3)
    m1v(cell, 0.0, ykn + 0.10, ytr)                                               # vss up to the rail
    gcon(cell, kn, [0.285], ykn + 0.72, 0.60)                                     # q
    stack(cell, 0.60, ykn + 0.72, 1, 2, m1="M1h")
    hw(cell, 2, ykn + 0.72, 0.60, X(-3))
    stack(cell, X(-3), ykn + 0.72, 2, 3)
    gcon(cell, kn, [-0.285], ykn + 1.17, -0.60)                                   # qb
    stack(cell, -0.60, ykn + 1.17, 1, 2, m1="M1h")
    hw(cell, 2, ykn + 1.17, -0.60, X(3))
    stack(cell, X(3), ykn + 1.17, 2, 3)
    # q and qb: Metal3 columns at -3P and +3P from the PMOS keepers up to the rail, Metal5 on
    yq = ytr - 0.20
    for sg in (-1, 1):
        vw(cell, 3, X(sg * 3), ykp + wkp / 2, yq)
        stack(cell, X(sg * 3), ya0 + (0.25 if sg < 0 else 1.07), 2, 3)
        stack(cell, X(sg * 3), t0 if sg < 0 else t2, 2, 3)
        stack(cell, X(sg * 3), yq, 3, 4, pads={4: ISL4})           # q / qb up at 4P, 2P from the selects
        pins["qcol" if sg < 0 else "qbcol"] = ("Metal3", X(sg * 3), round(ykp + wkp / 2, 3))   # their columns
        hw(cell, 4, yq, X(sg * 4), X(sg * 3))
        stack(cell, X(sg * 4), yq, 4, 5)

    # --- rails, ties, well ---
    box(cell, "Metal1", -XE, ytr - 0.25, XE, ytr + (0.15 if flop else 0.25))
    box(cell, "Metal1", -XE, yv - 0.25, XE, yv + 0.25)
    place(cell, pcell("ntap1", w="8u", l="0.6u"), -4.0, yv - 0.30)     # one tie along the rail
    box(cell, "NWell", -4.75, 0.0, 4.75, ya1 + 0.31)

    # --- the flop above the vss rail, sharing it ---
    yoff = ytr - 0.15
    if flop:
        fcell = LY.create_cell("srlatch_ff_flop")
        fl = draw_flop(fcell, pins)
        inst = cell.insert(pya.DCellInstArray(fcell.cell_index(), pya.DTrans(pya.DVector(0, yoff))))
        inst.flatten()
        LY.delete_cell(fcell.cell_index())
        yvt = yoff + fl["yv"]                                                     # its vdd rail
        ytop = yvt + 0.25 + 0.95
        hw(cell, 4, yq, X(-3), X(1.5))                                            # q into dd at 1.5P
        stack(cell, X(1.5), yq, 3, 4, pads={3: (0.20, 0.29, 0.0)})
        vw(cell, 3, X(1.5), yq, yoff + fl["ydd"])
        x = X(-9)                                                                 # clk: Metal5 up
        vw(cell, 3, x, 0.145, 0.75)
        stack(cell, x, 0.75, 3, 5, pads={4: (0.20, 0.72, 0.0)})
        vw(cell, 5, x, 0.75, yoff + fl["yck"])
        stack(cell, x, yoff + fl["yck"], 3, 5, pads={3: ISL3, 4: (0.20, 0.72, 0.0)})
        label(cell, "Metal3", "clk", x - 0.10, 0.0, x + 0.10, 0.30)
        pins["clk"] = ("Metal3", x, 0.0)
        tops = (("selq", X(-2), ycg), ("selqb", X(2), ycg), ("dmux", X(-4), yq), ("dmuxb", X(4), yq),
                ("d", X(7), yoff + fl["yd"]))
    else:                                           # the latch alone: a development check
        ytop = ytr + 0.25 + 1.20
        tops = (("selq", X(-2), ycg), ("selqb", X(2), ycg), ("dmux", X(-4), yq), ("dmuxb", X(4), yq))
    # top pins: Metal5 over the flop, Metal3 stubs at the top edge
    for net, xp, y5 in tops:
        yst = ytop - 0.50
        vw(cell, 5, xp, y5, yst)
        stack(cell, xp, yst, 3, 5, pads={3: ISL3, 4: (0.20, 0.72, 0.0)})
        vw(cell, 3, xp, yst, ytop - 0.145)
        label(cell, "Metal3", net, xp - 0.10, ytop - 0.30, xp + 0.10, ytop)
        pins[net] = ("Metal3", xp, round(ytop, 3))
    if flop:                    # vdd: the latch's rail and the flop's joined by Metal4 up the right edge
        for y, sg in ((yv, 1), (yvt, -1)):
            stack(cell, X(9.5), y, 1, 4, pads={2: (0.29, 0.50, sg * 0.15), 3: (0.29, 0.50, sg * 0.15)})
        vw(cell, 4, X(9.5), yv, yvt)
        pins["vdd_top"] = ("Metal1", 0.0, round(yvt, 3))
    else:
        ties(cell, "ptap1", [-4.2, -2.6, -0.9, 0.9, 2.6, 4.2], ytr)
    label(cell, "Metal1", "vdd", -0.6, yv - 0.25, 0.6, yv + 0.25)
    pins["vdd"] = ("Metal1", 0.0, round(yv, 3))
    label(cell, "Metal1", "vss", -0.6, ytr - 0.25, 0.6, ytr + 0.15)
    pins["vss"] = ("Metal1", 0.0, round(ytr, 3))
    return cell, pins


def draw_flop(cell, pins):
    """The retime flop under the latch: NMOS row, continuous gates, PMOS row, and a row of its small
    PMOS; columns on the same grid. Returns the heights the latch builds on."""
    ff = "specpair_rtff"
    wn = SCH[ff]["XNC1"][1]                             # NMOS inverters, transmission gates
    for d in ("XNC2", "XNI", "XN1", "XNM", "XN3", "XNS"):
        assert finger(ff, d, wn) == 1
    assert finger(ff, "XNO", wn) == 2
    wns = SCH[ff]["XNMF"][1]                            # the keepers' small NMOS
    for d in ("XN2", "XNSF", "XN4"):
        assert finger(ff, d, wns) == 1
    wp = SCH[ff]["XPC1"][1]                             # PMOS inverters
    for d in ("XPC2", "XPI", "XPM", "XPS"):
        assert finger(ff, d, wp) == 1
    assert finger(ff, "XPO", wp) == 2
    wpm = SCH[ff]["XPMF"][1]
    for d in ("XPSF", "XP1"):
        assert finger(ff, d, wpm) == 1
    wps = SCH[ff]["XP2"][1]
    assert finger(ff, "XP4", wps) == 1
    wp3 = SCH[ff]["XP3"][1]

    yn0 = 1.0                                           # NMOS row
    yn1 = yn0 + wn
    g1, g3 = yn1 + 1.20, None                           # contact rows between the rows, their poly
    yjs, yjm = yn1 + 0.44, yn1 + 0.78                   # below them the small NMOS' columns jog onto the grid
    yp0 = g1 + 0.87 + 0.54                              # 0.18 clear of the one-row gates' ends
    g3 = yp0 - 0.54
    g2 = (g1 + g3) / 2
    yp1 = yp0 + wp
    ys0 = yp1 + 0.45                                    # the small PMOS row, clear of P1's gate contact
    ysg = ys0 + max(wps, 0.30) + GC                     # its gates (P2, P4)
    ysg3 = ys0 + max(wp3, wps, 0.30) + GC               # P3's
    yv = ysg3 + 0.16 + 0.18 + 0.25                      # vdd rail's centre
    ynb = yn0 - GC                                      # the NMOS-only gates, contacted below

    N = {}
    N["d"] = Row(cell, "nmos", wn, X(-8), yn0, ["ckn", "ck", "vss", "ckn", "ckp"])
    # the keepers' small NMOS: the kit's narrow device has its own pitch, so this row is off the
    # grid: it shares its m column with N b, and its gates are all contacted below it
    pn = geom("nmos", wns)
    xa = X(0) - 4 * round(pn[2] - pn[1], 3)
    N["a"] = Row(cell, "nmos", wns, xa, yn0, ["s", "ckn", "sf", "sb", "vss", "mb", "mf", "ckp", "m"])
    N["b"] = Row(cell, "nmos", wn, X(0), yn0, ["m", "ckn", "n1", "dd", "vss", "m", "mb", "ckp", "s"])
    N["c"] = Row(cell, "nmos", wn, X(5), yn0, ["sb", "s", "vss", "sb", "d", "sb", "vss"])
    Pr = {}
    Pr["a"] = Row(cell, "pmos", wp, X(-8), yp0, ["ckn", "ck", "vdd", "ckn", "ckp"])
    Pr["e"] = Row(cell, "pmos", wpm, X(-4), yp0, ["sf", "sb", "vdd", "mb", "mf"])
    Pr["f"] = Row(cell, "pmos", wpm, X(-1), yp0, ["m", "ckp", "n1"])
    Pr["b"] = Row(cell, "pmos", wp, X(1), yp0, ["n1", "dd", "vdd", "m", "mb"])
    Pr["c"] = Row(cell, "pmos", wp, X(5), yp0, ["sb", "s", "vdd", "sb", "d", "sb", "vdd"])
    pp = round(geom("pmos", wps)[2] - geom("pmos", wps)[1], 3)
    S4 = Row(cell, "pmos", wps, X(-4) - pp, ys0, ["s", "ckp", "sf"])         # P4: sf on the -4P column
    S2 = Row(cell, "pmos", wps, X(-1) - pp, ys0, ["mf", "ckn", "m"])         # P2: m on the -1P column
    S3 = Row(cell, "pmos", wp3, X(3), ys0, ["mb", "ckn", "s"])               # P3

    # supplies: vss columns down to the bottom rail, vdd columns up to the vdd rail
    for k, r in N.items():
        for x in r.col("vss"):
            if k != "a":
                m1v(cell, x, 0.15, yn0)
    yl = yn0 + 0.15                                     # N a's vss over to N b's on Metal2
    xv = N["a"].col("vss")[0]
    box(cell, "Metal1", xv - 0.115, yn0 + 0.02, xv + 0.115, yn0 + 0.42)
    stack(cell, xv, yl, 1, 2)
    stack(cell, X(2), yl, 1, 2)
    hw(cell, 2, yl, N["a"].col("vss")[0], X(2))
    for r in Pr.values():
        for x in r.col("vdd"):
            m1v(cell, x, Pr["a"].y1 if r.w == wp else r.y1, yv)
    # straight columns between the rows (Metal1): ckn -8, ckp -6, sf -4, mf -2, m -1, n1 1, mb 3, sb 5, d 7
    for j, top in ((-8, yp0), (-6, yp0), (-4, ys0), (-2, ys0), (-1, yp0), (1, yp0), (3, ys0), (5, yp0),
                   (7, yp0)):
        bot = {-4: yjs, -2: yjs, -1: yjm}.get(j, yn0 + wn)
        m1v(cell, X(j), bot, top + (0.15 if top == ys0 else 0.0))
    for net, y in (("sf", yjs), ("mf", yjs), ("m", yjm)):                   # the jogs from N a and N b
        xn = N["a"].col(net)[0]
        xg = {"sf": X(-4), "mf": X(-2), "m": X(-1)}[net]
        m1v(cell, xn, yn0 + 0.15, y + 0.08)
        box(cell, "Metal1", min(xn, xg) - 0.08, y - 0.08, max(xn, xg) + 0.08, y + 0.08)
    m1v(cell, X(4), yn1, g1)                                                  # s: N col 4 to its gate contact
    box(cell, "Metal1", X(0), yp0 + 0.07, X(1), yp0 + 0.23)                   # n1: the two PMOS columns
    # continuous gates, NMOS top to PMOS bottom, and their contacts (jogged clear of the columns)
    for h in (-7.5, -6.5, -3.5, -2.5, 1.5, 2.5, 5.5, 6.5, 7.5):
        box(cell, "GatPoly", X(h) - LG / 2, g1 if h in (-3.5, -2.5) else yn0 + wn, X(h) + LG / 2, yp0)
    class _G:                                                                 # a gate row's edges for gcon
        def __init__(self, y0, y1):
            self.y0, self.y1 = y0, y1
    gap = _G(yn1, yp0)
    for hs, y, xc in (([-7.5], g2, -9), ([-3.5], g1, -5), ([-6.5], g3, -5), ([-2.5], g1, 0), ([1.5], g3, 0),
                      ([5.5], g1, 4), ([2.5], g3, 4), ([6.5, 7.5], g2, 8)):
        gcon(cell, _G(g1 - 0.10, yp0) if hs[0] in (-3.5, -2.5) else gap, [X(h) for h in hs], y, X(xc))
    # NMOS-only gates below the NMOS row, the PMOS-only gate above its row
    ga = [g[0] for g in N["a"].gates]                   # ckn, sb, mb, ckp
    pl = {2: (0.29, 0.50, -0.15)}
    gcon(cell, N["a"], [ga[0]], ynb, X(-4.5))
    for x, xg in ((X(-4.5), None), (ga[2], ga[2]), (ga[3], ga[3]), (X(0.5), X(0.5)), (X(3.5), X(3.5))):
        if xg is not None:
            gcon(cell, N["a"] if xg < 0 else N["b"], [xg], ynb)
        stack(cell, x, ynb, 1, 3, m1="M1h", pads=pl)
    gcon(cell, N["a"], [ga[1]], ynb)                    # sb: over to its Metal3 at -3.5P
    stack(cell, ga[1], ynb, 1, 2, m1="M1h")
    box(cell, "Metal2", X(-3.5) - 0.145, ynb - 0.12, ga[1] + 0.145, ynb + 0.12)
    stack(cell, X(-3.5), ynb, 2, 3)
    vw(cell, 3, ga[2], ynb, g1)                         # mb: up to its contact row
    stack(cell, ga[2], g1, 2, 3)
    yfg = Pr["f"].y1 + GC
    gcon(cell, Pr["f"], [X(-0.5)], yfg)
    stack(cell, X(-0.5), yfg, 1, 2, m1="M1h")
    box(cell, "Metal2", X(-0.5) - 0.145, yfg - 0.10, X(-0.5) + 0.145, yp0 + 1.48 + 0.10)
    # the small PMOS' gates
    gcon(cell, S4, [S4.gates[0][0]], ysg, X(-4.5))
    stack(cell, X(-4.5), ysg, 1, 2, m1="M1h")
    gcon(cell, S2, [S2.gates[0][0]], ysg, X(-1.5))
    stack(cell, X(-1.5), ysg, 1, 2, m1="M1h")
    gcon(cell, S3, [X(3.5)], ysg3)
    stack(cell, X(3.5), ysg3, 1, 2, m1="M1h")

    yt = [yp0 + 0.25 + 0.41 * k for k in range(4)]                          # Metal2 over the PMOS row
    ysm = ys0 + wps / 2                                                       # ... over the small row
    # ck: its contact at -9P, Metal3 down to the bottom edge
    stack(cell, X(-9), g2, 1, 3, m1="M1h", pads={2: ISL2})          # the latch takes it on
    # ckn
    stack(cell, X(-8), g3, 1, 2)
    stack(cell, X(-5), g3, 1, 2, m1="M1h")
    hw(cell, 2, g3, X(-8), X(-4.5))
    stack(cell, X(-4.5), g3, 2, 3)
    vw(cell, 3, X(-4.5), ynb, yt[1])
    stack(cell, X(-4.5), yt[1], 2, 3)
    hw(cell, 2, yt[1], X(-4.5), X(0.5))
    stack(cell, X(0.5), yt[1], 2, 3)
    vw(cell, 3, X(0.5), ynb, ysg3)
    stack(cell, X(0.5), ysg, 2, 3)
    stack(cell, X(0.5), ysg3, 2, 3)
    hw(cell, 2, ysg, X(-1.5), X(0.5))
    hw(cell, 2, ysg3, X(0.5), X(3.5))
    # ckp
    m1v(cell, X(-6), yp1 - 0.10, yt[3])
    stack(cell, X(-6), yt[3], 1, 2)
    hw(cell, 2, yt[3], X(-6.5), X(3.5))
    for x in (ga[3], X(3.5)):
        vw(cell, 3, x, ynb, yt[3])
        stack(cell, x, yt[3], 2, 3)
    stack(cell, X(-6.5), yt[3], 2, 3, pads={3: ISL3})
    vw(cell, 3, X(-6.5), yt[3], ysg)
    stack(cell, X(-6.5), ysg, 2, 3)
    hw(cell, 2, ysg, X(-6.5), X(-4.5))
    # sb: the -5P contact over Metal3 -3.5P, Metal4, Metal3 5.5P to the column at 5 and the 8P contact
    stack(cell, X(-5), g1, 1, 2, m1="M1h")
    hw(cell, 2, g1, X(-5), X(-3.5))
    y4sb = g3 - 0.10
    stack(cell, X(-3.5), g1, 2, 3)
    vw(cell, 3, X(-3.5), ynb, y4sb)
    stack(cell, X(-3.5), y4sb, 3, 4)
    hw(cell, 4, y4sb, X(-3.5), X(5.5))
    stack(cell, X(5.5), y4sb, 3, 4)
    vw(cell, 3, X(5.5), g2, max(y4sb, g2 + 0.43))
    stack(cell, X(5), g2, 1, 2)
    stack(cell, X(8), g2, 1, 2, m1="M1h")
    hw(cell, 2, g2, X(5), X(8))
    stack(cell, X(5.5), g2, 2, 3)
    # mb: the 0 contact to the column at 3
    stack(cell, X(0), g1, 1, 2, m1="M1h")
    stack(cell, X(3), g1, 1, 2)
    hw(cell, 2, g1, ga[2], X(3))
    # dd: the 0 contact over to 1.5P, where q comes down (the latch draws it)
    stack(cell, X(0), g3, 1, 2, m1="M1h")
    hw(cell, 2, g3, X(0), X(1.5))
    stack(cell, X(1.5), g3, 2, 3)
    # m: the 4P contact, Metal3 2.5P, the PMOS column -1 and the small PMOS' column -1
    stack(cell, X(4), g3, 1, 2, m1="M1h")
    hw(cell, 2, g3, X(2.5), X(4))
    stack(cell, X(2.5), g3, 2, 3)
    vw(cell, 3, X(2.5), g3, ysm)
    stack(cell, X(-1), yt[0], 1, 2)
    hw(cell, 2, yt[0], X(-1), X(2.5))
    stack(cell, X(2.5), yt[0], 2, 3)
    stack(cell, X(-1), ysm, 1, 2, m1="M1t")
    hw(cell, 2, ysm, X(-1), X(2.5))
    stack(cell, X(2.5), ysm, 2, 3)
    # s: the 4P contact (on N col 4), Metal3 4.5P up to P3, Metal4 to -5.5P, the columns at -5
    stack(cell, X(4), g1, 1, 2, m1="M1h")
    hw(cell, 2, g1, X(4), X(4.5) + 0.18)
    stack(cell, X(4.5), g1, 2, 3)
    ys3 = ys0 + wp3 - 0.20
    vw(cell, 3, X(4.5), g1, max(ys3, yp0 + 1.55))
    stack(cell, X(4), ys3, 1, 2, m1="M1t")
    hw(cell, 2, ys3, X(4), X(4.5) + 0.18)
    stack(cell, X(4.5), ys3, 2, 3)
    y4s = yp0 + 1.55
    stack(cell, X(4.5), y4s, 3, 4)
    hw(cell, 4, y4s, X(-5.5), X(4.5))
    stack(cell, X(-5.5), y4s, 3, 4)
    yna = yn0 + 0.25
    xs_n, xs_p = N["a"].col("s")[0], S4.col("s")[0]
    vw(cell, 3, X(-5.5), yna, max(ysm, yp0 + 1.55))
    box(cell, "Metal1", xs_n - 0.115, yn0 + 0.02, xs_n + 0.115, yn0 + 0.42)
    stack(cell, xs_n, yna, 1, 2)
    hw(cell, 2, yna, X(-5.5) - 0.18, xs_n)
    stack(cell, X(-5.5), yna, 2, 3)
    stack(cell, xs_p, ysm, 1, 2, m1="M1t")
    box(cell, "Metal2", X(-5.5) - 0.325, ysm - 0.12, xs_p + 0.145, ysm + 0.12)
    stack(cell, X(-5.5), ysm, 2, 3)
    # d: up on Metal5 at 7P (the latch draws it on)
    yd = yt[2]
    m1v(cell, X(7), yp1 - 0.10, yd)
    stack(cell, X(7), yd, 1, 5, pads={2: ISL4, 3: ISL3, 4: ISL4})
    # rails and ties
    box(cell, "Metal1", -XE, 0.0, XE, 0.30)
    ties(cell, "ptap1", [-4.2, -3.2, 3.0, 4.0], 0.33)
    box(cell, "Metal1", -XE, yv - 0.25, XE, yv + 0.25)
    place(cell, pcell("ntap1", w="8u", l="0.6u"), -4.0, yv - 0.30)     # one tie along the rail
    box(cell, "NWell", -4.75, yp0 - 0.31, 4.75, yv + 0.60)
    box(cell, "pSD", -4.60, yp0 - 0.30, 4.60, ys0 + 0.60)              # one implant over the PMOS rows
    return dict(yv=round(yv, 3), yp0=yp0, ydd=g3, yd=yd, yck=g2)

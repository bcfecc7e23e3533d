# specpair_rtff layout: the retime flop (circuits/specpair.spice, subcircuit specpair_rtff) drawn as
# its own cell by explicit coordinates, for the space under the selecting latch. draw_rtff() returns
# (cell, pins); the caller places it and labels the pins it uses.
#
# How it is drawn (two rows, like a pair of standard cells back to back on one vdd rail):
#  - Row 1 (bottom): the slave latch and the output inverter. Row 2 (top): the two clock inverters,
#    the input inverter and the master latch. Each row is an NMOS and a PMOS strip facing each other
#    across a channel; the strips hold the same sequence of nets, so the columns of a net in the
#    NMOS and the PMOS strip line up and are joined by one straight Metal2 wire across the channel,
#    and a shared gate (an inverter's) is one straight poly line across it.
#  - The channel holds the Metal2 columns, the poly gate contacts with short Metal1 jogs (to a
#    column of the same net, or to the x of a supply column, which is free in the channel), and a
#    few Metal3 wires. The supply columns run the other way, on Metal1 to the rails.
#  - The transmission gates' clocks (ckn, ck) are contacted on the strips' outer sides and run on
#    two Metal2 tracks there. The slave's transmission gates sit under the master's, so two Metal4
#    spines, ckn's left of those gates and ck's right of them, join the four pairs of short tracks,
#    the clock inverter and (on Metal5) the ck pin. mb runs from row 2 to row 1 on a Metal3 column.
#  - A 0.6 um device and a 0.3 um one never share a diffusion (their contacts would merge), so the
#    master and the output inverter are split in two strips each.
#  - Rails: vss (Metal1) at the bottom and the top, joined by a Metal2 strap at the right edge;
#    vdd (Metal1) in the middle over one long well tie. Pins: dd (Metal3) and ck (Metal5) at the
#    top edge, q (Metal3) at the bottom edge.
import draw
from draw import box, Strip, LY

LG = 0.13                     # every gate's length
GAP = 0.40                    # between two diffusions in a row


def via(cell, x, y, lo, hi, orient="v"):
    """draw.via with one orientation for every metal, or a string per metal from lo to hi."""
    draw.via(cell, x, y, lo, hi, orient if len(orient) > 1 else orient * (hi - lo + 1))


def colvia(cell, x, y, y_to):
    """Via1 on a diffusion contact column at (x, y), its Metal2 running on to y_to only (so it
    keeps clear of what lies on the strip's other side)."""
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)   # 0.09 um^2 with the column
    y1 = y - 0.145 if y_to > y else y + 0.145
    box(cell, "Metal2", x - 0.10, y1, x + 0.10, y_to)


def pcon(cell, x, y):
    """A gate contact on a poly line at (x, y): a 0.30 poly pad, the contact, its Metal1 pad."""
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def gcon(cell, x, y_edge, y):
    """A gate at x leaving its diffusion at y_edge, its poly run on to a contact at y."""
    box(cell, "GatPoly", x - LG / 2, min(y_edge, y), x + LG / 2, max(y_edge, y))
    pcon(cell, x, y)


def m1(cell, x1, x2, y):
    """A horizontal Metal1 jog between two contact pads at height y (0.16 wide)."""
    box(cell, "Metal1", min(x1, x2) - 0.08, y - 0.08, max(x1, x2) + 0.08, y + 0.08)


def col(cell, x, y1, y2):
    """A supply column on Metal1 from its diffusion to its rail."""
    box(cell, "Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def draw_rtff():
    cell = LY.create_cell("specpair_rtff")
    XL, XR = -4.80, 4.60      # the cell's extent; its rails span it
    SN = -0.85                # ckn's Metal4 spine, left of the transmission gates' clocks
    SP = 1.00                 # ck's, right of them
    # heights (um): rails, strips, channel levels, outer clock tracks
    yvss0 = 0.33                                  # the bottom vss rail's centre (ties under it)
    t1n = 2.05                                    # row 1 NMOS: top edge (strips top-aligned)
    L1, L2, L3, L4 = t1n + 0.26, t1n + 0.71, t1n + 1.16, t1n + 1.61   # row 1 channel levels
    b1p = L4 + 0.26                               # row 1 PMOS: bottom edge
    yv = b1p + 2.00                               # vdd rail's centre, over the well tie (the
                                                  # 1.2 um PMOS' implant kept off the tie)
    t2p = yv + 1.75                               # row 2 PMOS: top edge
    K1, K2, K3, K4 = t2p + 0.26, t2p + 0.76, t2p + 1.26, t2p + 1.76   # row 2 channel levels
    b2n = K4 + 0.26                               # row 2 NMOS: bottom edge
    yvss1 = b2n + 0.30 + 0.86 + 0.50              # the top vss rail's centre
    top = yvss1 + 0.33                            # the ties' implant inside

    # --- devices ---------------------------------------------------------------------------
    # row 2: the clock inverter (ck -> ckn) and the master with the input inverter
    xc, xm = -4.00, -2.16
    # the clock inverter (ck -> ckn); the flop's other phase is ck itself (no second inverter)
    CN = Strip(cell, "nmos", xc + 0.51, b2n, 0.30, ["vss", (LG, "ck"), "ckn"])
    CP = Strip(cell, "pmos", xc + 0.51, t2p, 0.60, ["vdd", (LG, "ck"), "ckn"], flip=True)
    MNa = Strip(cell, "nmos", xm, b2n, 0.30, ["mb", (LG, "m"), "vss", (LG, "dd"), "n1"])
    MPa = Strip(cell, "pmos", xm, t2p, 0.60, ["mb", (LG, "m"), "vdd", (LG, "dd"), "n1"], flip=True)
    xm2 = MNa.x1 + GAP
    MN = Strip(cell, "nmos", xm2, b2n, 0.30, ["n1", (LG, "ckn"), "m", (LG, "ck", 0.15), "mf", (LG, "mb", 0.15), "vss"])
    MP = Strip(cell, "pmos", xm2, t2p, 0.30, ["n1", (LG, "ck"), "m", (LG, "ckn", 0.15), "mf", (LG, "mb"), "vdd"],
               flip=True)
    # row 1: the slave and the output inverter
    xs = xm2                  # its transmission gates under the master's: short clock tracks
    SN_ = Strip(cell, "nmos", xs, t1n, 0.30, ["mb", (LG, "ck"), "s", (LG, "ckn", 0.15), "sf",
                                              (LG, "sb", 0.15), "vss"], flip=True)
    SP_ = Strip(cell, "pmos", xs, b1p, 0.30, ["mb", (LG, "ckn"), "s", (LG, "ck", 0.15), "sf",
                                              (LG, "sb"), "vdd"])
    xo = SN_.x1 + 0.50
    ONa = Strip(cell, "nmos", xo, t1n, 0.30, ["sb", (LG, "s"), "vss"], flip=True)
    OPa = Strip(cell, "pmos", xo, b1p, 0.60, ["sb", (LG, "s"), "vdd"])
    xo2 = ONa.x1 + GAP
    ONb = Strip(cell, "nmos", xo2, t1n, 0.60, ["vss", (LG, "sb"), "q"], flip=True)
    OPb = Strip(cell, "pmos", xo2, b1p, 1.20, ["vdd", (LG, "sb"), "q"])

    def cx(strip, k):
        return strip.diffs[k][0]

    def gx(strip, k):
        return strip.gates[k][0]

    # --- rails, ties, well ------------------------------------------------------------------
    for y in (yvss0, yvss1):
        box(cell, "Metal1", XL, y - 0.20, XR, y + 0.20)
    box(cell, "Metal1", XL, yv - 0.25, XR, yv + 0.25)
    for x in (-4.2, -3.0, -1.8, 1.5, 2.7, 3.9):
        draw.tie(cell, "ptap1", x, yvss0)
    for x in (-4.2, -3.0, -1.8, 1.6, 2.6, 3.6):
        draw.tie(cell, "ptap1", x, yvss1)
    draw.place(cell, draw.pcell("ntap1", w="6u", l="0.6u"), -4.2, yv - 0.30)   # one tie along vdd
    box(cell, "NWell", XL, b1p - 0.40, XR, t2p + 0.40)
    box(cell, "pSD", xs - 0.18, b1p - 0.30, OPb.x1 + 0.18, b1p + 1.50)    # one implant a PMOS row
    box(cell, "pSD", xc - 0.18, t2p - 0.90, MP.x1 + 0.18, t2p + 0.30)
    # the two vss rails joined at the right edge
    xj = XR - 0.20
    for y in (yvss0, yvss1):
        box(cell, "Via1", xj - 0.095, y - 0.095, xj + 0.095, y + 0.095)
    box(cell, "Metal2", xj - 0.10, yvss0 - 0.145, xj + 0.10, yvss1 + 0.145)

    # supply columns to their rails
    for strip, k, y_edge, y_rail in ((CN, 0, b2n + 0.20, yvss1), (MNa, 1, b2n + 0.20, yvss1),
                                     (MN, 3, b2n + 0.20, yvss1),
                                     (CP, 0, t2p - 0.50, yv), (MPa, 1, t2p - 0.50, yv), (MP, 3, t2p - 0.20, yv),
                                     (SN_, 3, t1n - 0.20, yvss0), (ONa, 1, t1n - 0.20, yvss0),
                                     (ONb, 0, t1n - 0.50, yvss0),
                                     (SP_, 3, b1p + 0.20, yv), (OPa, 1, b1p + 0.50, yv), (OPb, 0, b1p + 1.10, yv)):
        col(cell, cx(strip, k), y_edge, y_rail)

    # --- channel columns (Metal2, NMOS to PMOS) -------------------------------------------------
    for n, p, k in ((CN, CP, 1), (MNa, MPa, 0), (MNa, MPa, 2), (MN, MP, 0), (MN, MP, 1),
                    (MN, MP, 2)):
        x = cx(n, k)
        colvia(cell, x, b2n + 0.15, t2p - 0.15)
        colvia(cell, x, t2p - 0.15, b2n + 0.15)
    for n, p, k in ((SN_, SP_, 0), (SN_, SP_, 1), (SN_, SP_, 2), (ONa, OPa, 0), (ONb, OPb, 1)):
        x = cx(n, k)
        colvia(cell, x, t1n - 0.15, b1p + 0.15)
        colvia(cell, x, b1p + 0.15, t1n - 0.15)

    # --- shared gates: straight poly across the channel ---------------------------------------
    for n, k in ((CN, 0), (MNa, 0), (MNa, 1)):
        x = gx(n, k)
        box(cell, "GatPoly", x - LG / 2, t2p, x + LG / 2, b2n)
    for n, k in ((ONa, 0), (ONb, 0)):
        x = gx(n, k)
        box(cell, "GatPoly", x - LG / 2, t1n, x + LG / 2, b1p)

    # --- row 2 channel --------------------------------------------------------------------------
    # ck: the inverter's gate, over the free vss/vdd x, up to Metal5 and the top edge
    xck = cx(CN, 0)
    pcon(cell, gx(CN, 0), K3)
    m1(cell, gx(CN, 0), xck, K3)
    via(cell, xck, K3, 1, 5, "hvhhv")
    box(cell, "Metal5", xck - 0.10, K3, xck + 0.10, top)
    # the inverter's output (ckn) over to its spine; ck on Metal5 over to the other spine
    via(cell, cx(CN, 1), K4, 2, 4, "vhh")
    box(cell, "Metal4", cx(CN, 1) - 0.145, K4 - 0.10, SN + 0.10, K4 + 0.10)
    yk = b2n + 1.75
    box(cell, "Metal5", xck - 0.10, yk - 0.10, SP + 0.10, yk + 0.10)
    via(cell, SP, yk, 4, 5, "vh")
    box(cell, "Metal4", SP - 0.10, K2, SP + 0.10, yk)
    # m: the master's inverter gate to its column
    pcon(cell, gx(MNa, 0), K2)
    m1(cell, gx(MNa, 0), cx(MN, 1), K2)
    via(cell, cx(MN, 1), K2, 1, 2, "hv")
    # n1: its two columns (the input inverter's and the master's gate) joined on Metal2
    box(cell, "Metal2", cx(MNa, 2) - 0.10, K3 - 0.10, cx(MN, 0) + 0.10, K3 + 0.10)
    # dd: the input inverter's gate over to the free vss/vdd x, Metal3 up to the top edge
    xdd = cx(MNa, 1)
    pcon(cell, gx(MNa, 1), K3)
    m1(cell, gx(MNa, 1), xdd, K3)
    via(cell, xdd, K3, 1, 3, "hvh")
    box(cell, "Metal3", xdd - 0.10, K3, xdd + 0.10, top)
    # mb: the feedback inverter's two gates (N and P) past the strip's end, Metal3 to the mb column
    xmb = MN.x1 + 0.35
    gcon(cell, gx(MN, 2), b2n, K4)
    m1(cell, gx(MN, 2), xmb, K4)
    via(cell, xmb, K4, 1, 2, "hv")
    gcon(cell, gx(MP, 2), t2p, K1)
    m1(cell, gx(MP, 2), xmb, K1)
    via(cell, xmb, K1, 1, 3, "hvh")
    box(cell, "Metal2", xmb - 0.10, K1, xmb + 0.10, K4)
    x0 = cx(MNa, 0)
    via(cell, x0, K1, 2, 3, "vh")
    box(cell, "Metal3", x0 - 0.145, K1 - 0.10, xmb + 0.145, K1 + 0.10)
    xmb1 = cx(SN_, 0)
    box(cell, "Metal3", xmb1 - 0.10, L4, xmb1 + 0.10, K1)      # down to the slave's mb column

    # --- row 1 channel --------------------------------------------------------------------------
    xsb = cx(ONa, 0)
    box(cell, "Metal1", xsb - 0.16, t1n - 0.10, xsb + 0.16, L1 + 0.105)   # its columns up to the pads
    box(cell, "Metal1", xsb - 0.16, L4 - 0.105, xsb + 0.16, b1p + 0.10)
    gcon(cell, gx(SN_, 2), t1n, L1)                            # sb: the slave keeper's gates
    m1(cell, gx(SN_, 2), xsb, L1)
    via(cell, xsb, L1, 1, 2, "hv")
    gcon(cell, gx(SP_, 2), b1p, L4)
    m1(cell, gx(SP_, 2), xsb, L4)
    via(cell, xsb, L4, 1, 2, "hv")
    pcon(cell, gx(ONb, 0), L3)                                 # ... and the output inverter's
    m1(cell, gx(ONb, 0), xsb, L3)
    via(cell, xsb, L3, 1, 2, "hv")
    pcon(cell, gx(ONa, 0), L2)                                 # s: its inverter's gate to the column
    m1(cell, gx(ONa, 0), cx(SN_, 1), L2)
    via(cell, cx(SN_, 1), L2, 1, 2, "hv")
    via(cell, xmb1, L4, 2, 3, "vv")                            # mb arrives
    xq = cx(ONb, 1)                                            # q: Metal3 down to the bottom edge
    via(cell, xq, L2, 2, 3, "vv")
    box(cell, "Metal3", xq - 0.10, 0.0, xq + 0.10, L2)

    # --- the clocks on the strips' outer sides ------------------------------------------------
    # each zone: (strip, [(gate index, net)], outer edge of those gates, +1 outward up / -1 down)
    zones = [(SN_, [(0, "ck"), (1, "ckn")], t1n - 0.30, -1),
             (SP_, [(0, "ckn"), (1, "ck")], b1p + 0.30, +1),
             (MP, [(0, "ck"), (1, "ckn")], t2p - 0.30, -1),
             (MN, [(0, "ckn"), (1, "ck")], b2n + 0.30, +1)]
    spans = {"ckn": [], "ck": []}
    for strip, gs, edge, sgn in zones:
        for (k, net), d in zip(gs, (0.36, 0.86)):
            x = gx(strip, k)
            y = edge + sgn * d
            gcon(cell, x, edge, y)
            box(cell, "Metal1", x - 0.23, y - 0.105, x + 0.23, y + 0.105)   # 0.09 um^2
            via(cell, x, y, 1, 2, "hh")
            xs_ = SP if net == "ck" else SN
            box(cell, "Metal2", min(xs_, x) - 0.145, y - 0.10, max(xs_, x) + 0.145, y + 0.10)
            via(cell, xs_, y, 2, 4, "hvv")
            spans[net].append(y)
    box(cell, "Metal4", SP - 0.10, min(spans["ck"]) - 0.36, SP + 0.10, max(spans["ck"]) + 0.36)
    box(cell, "Metal4", SN - 0.10, min(spans["ckn"]) - 0.36, SN + 0.10, max(spans["ckn"]) + 0.36)

    r = lambda v: round(v, 3)
    pins = dict(dd=("Metal3", r(xdd), r(top)), ck=("Metal5", r(xck), r(top)), q=("Metal3", r(xq), 0.0),
                vdd=("Metal1", r(yv)), vss=("Metal1", (r(yvss0), r(yvss1))), box=(XL, 0.0, XR, r(top)))
    return cell, pins

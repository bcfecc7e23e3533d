# The StrongARM's offset trim and speculative tap, drawn under its core by explicit coordinates
# (the architecture, Layout; the review of the drawn slicer pair, DP-2, DP-3). draw_trim(cell, top)
# draws into the StrongARM cell below y = top - 0.5 and returns the points where the core and the
# top cell join it.
#
# The x2 half is drawn once into its own cell at x > 0 and placed twice, as drawn and mirrored
# about x = 0, so the x1 half is its reflection wire for wire; only the nets of the gate lines
# differ (trim_b against trimb_b, ta_k against tb_k), and those meet only at the bottom edge.
# Centred on x = 0: the footers (XMFA's four fingers between XMFY's two, on one diffusion), the
# clock, xa's and vss's columns, vb's Metal1 column and the ys bar.
#
# From the top down (y relative to t = top - 0.5):
#  - the tap devices, 8 and 7 a side in two rows of shared diffusion (xa | T | x | T | xa ...);
#    row B's gate lines run down on Metal5 (to Metal4 pins), row A's on Metal4 (to Metal3 pins);
#  - the footers and the ys bar;
#  - 16 trim rows a side, each one diffusion: ys | S | s | U | x | U | s | S | ys, two groups a row,
#    two units to a shared x contact; bit 5 in rows 1..8, bit 4 in 9..12, bit 3 in 13..14, bit 2 in
#    15, bits 1, 0 and the extra unit in 16. Every other row is drawn upside down, so that two rows
#    share the poly bar of their switch gates (the bit) and its contact, or the poly bar of their
#    unit gates (vb, contacted at x = 0) and the Metal1 track of their s contacts; each bit on a
#    Metal3 line down to the bottom; x and ys on Metal3 columns over their contacts; the s tracks
#    of a bit joined at the rows' outer end;
#  - the bottom band: the trim lines end on Metal2 rows (one a net) over the six bit inverters,
#    whose inputs are Metal3 columns from the bottom edge (the trim pins) and whose outputs rise
#    to the trimb rows; under them the bias (XMBC, XMB and XRR1 on one diffusion, XPD and XPM in a
#    well) and the pin row. XRB is two 16.5 um halves beside the trim rows, joined over them.
# The points returned are (x, y) of Metal3 stubs ending at t for x1, x2 and clk, and (metal, x,
# y) of stubs ending at the bottom edge for every code net and vdd, vss.
import pya

import draw
from draw import box

XC = 0.55            # the trim rows' innermost ys contact, either side of x = 0
LTAP = {1: 0.45, 2: 0.41, 3: 0.39, 4: 0.39, 5: 0.37, 6: 0.36, 7: 0.34, 8: 0.33, 9: 0.31,
        10: 0.30, 11: 0.28, 12: 0.27, 13: 0.26, 14: 0.24, 15: 0.24}   # the schematic's lengths
# trim bit lines, Metal3, x relative to XC: the long ones 0.41 from a ys column and 0.9 from x
PLINE = {5: 2.21, 4: 3.03, 3: 0.41, 2: 4.83, 1: 1.72, 0: 3.52, "f": 4.34}
ROWBIT = [5] * 8 + [4] * 4 + [3] * 2 + [2] + ["m"]


def strip(cell, x0, y0, w, seq):
    """NMOS on one diffusion (draw.Strip): contacts [(x, net)], gates [(x, l, net)]."""
    st = draw.Strip(cell, "nmos", x0, y0, w, seq)
    return st.diffs, [(g, l, n) for g, l, n, _ in st.gates]


PAD = {1: (0.105, 0.215), 2: (0.19, 0.19), 3: (0.1, 0.36), 4: (0.1, 0.36)}   # half width, half height


def v(cell, n, x, y, pad=None):
    """Via n (1..4) at (x, y) with a pad of the metal under it (Metal1's makes 0.09 um^2 with the
    column or gate pad it sits on)."""
    a, b = pad or PAD[n]
    box(cell, f"Metal{n}", x - a, y - b, x + a, y + b)
    box(cell, f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_stack(cell, xg, l, yc, top_metal, yin, lo=-0.36, hi=0.36):
    """Poly from the gate's end yin to a pad at yc, contact, and vias up to top_metal, the pads of
    Metal2 up 0.2 wide from yc + lo to yc + hi; the line on top_metal is the caller's."""
    pw = max(l, 0.30)
    box(cell, "GatPoly", xg - l / 2, min(yin, yc), xg + l / 2, max(yin, yc))
    box(cell, "GatPoly", xg - pw / 2, yc - 0.15, xg + pw / 2, yc + 0.15)
    box(cell, "Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    box(cell, "Metal1", xg - 0.15, yc - 0.15, xg + 0.15, yc + 0.15)
    for m in range(1, top_metal):
        box(cell, f"Via{m}", xg - 0.095, yc - 0.095, xg + 0.095, yc + 0.095)
        box(cell, f"Metal{m + 1}", xg - 0.1, yc + lo, xg + 0.1, yc + hi)


def half(t):
    """The x2 half (x > 0). Returns its y levels and points."""
    h = draw.LY.create_cell("sa_trim_half")
    P = {}
    # --- tap rows ---
    yB = t - 1.3
    yA = yB - 2.85
    P["yB"], P["yA"] = yB, yA
    seqB = ["xa"]
    for k in range(8, 16):
        seqB += [(LTAP[k], f"t{k}"), "x" if k % 2 == 0 else "xa"]
    seqA = ["xa"]
    for k in range(1, 8):
        seqA += [(LTAP[k], f"t{k}"), "x" if k % 2 == 1 else "xa"]
    dB, gB = strip(h, 0.50, yB, 0.15, seqB)
    dA, gA = strip(h, 0.50, yA, 0.15, seqA)
    XO = 6.6                                   # x's column joining the two rows, past their ends
    for diffs, y0, up in ((dB, yB, 1), (dA, yA, -1)):
        ym = y0 + 0.15
        yxa = ym + up * 0.5                    # xa track (Metal2), x track (Metal3)
        yx = ym + up * 0.95
        for xc, n in diffs:
            v(h, 1, xc, ym)
            if n == "xa":
                box(h, "Metal2", xc - 0.1, ym - up * 0.145, xc + 0.1, yxa + up * 0.1)
            else:
                v(h, 2, xc, ym)
                box(h, "Metal3", xc - 0.1, ym - up * 0.145, xc + 0.1, yx + up * 0.1)
        xas = [xc for xc, n in diffs if n == "xa"]
        xs = [xc for xc, n in diffs if n == "x"]
        box(h, "Metal2", 0.0, yxa - 0.1, max(xas) + 0.1, yxa + 0.1)
        box(h, "Metal3", min(xs) - 0.1, yx - 0.1, XO + 0.1, yx + 0.1)
        P[("yxa", up)], P[("yx", up)] = yxa, yx
    box(h, "Metal3", XO - 0.1, P[("yx", -1)] - 0.1, XO + 0.1, P[("yx", 1)] + 0.1)
    P["xstub"] = [xc for xc, n in dB if n == "x"][0]
    box(h, "Metal3", P["xstub"] - 0.1, P[("yx", 1)], P["xstub"] + 0.1, t)
    box(h, "Metal2", -0.1 + 0.1, P[("yxa", -1)] - 0.1, 0.1, P[("yxa", 1)] + 0.1)   # xa at x = 0 (half)
    # gate stacks: row B below it to Metal5, row A above it to Metal4
    P["tapB"] = [(g, n) for g, l, n in gB]
    P["tapA"] = [(g, n) for g, l, n in gA]
    for g, l, n in gB:
        gate_stack(h, g, l, yB - 0.78, 5, yB - 0.105, -0.52, 0.2)
    for g, l, n in gA:
        gate_stack(h, g, l, yA + 0.78, 4, yA + 0.405, -0.2, 0.52)
    # --- trim rows: even rows drawn flipped (switches under the row, units over it), so that each
    # pair of rows shares its switch bar and stack (rows 2k, 2k+1) or its vb bar and s track
    # (rows 2k+1, 2k+2) ---
    yF = yA - 2.3
    y1 = yF - 1.95
    P["yF"], P["y1"] = yF, y1
    seq = ["ys", (0.13, "S"), "s", (0.30, "U"), "x", (0.30, "U"), "s", (0.13, "S"), "ys",
           (0.13, "S"), "s", (0.30, "U"), "x", (0.30, "U"), "s", (0.13, "S"), "ys"]
    n = len(ROWBIT)
    gap = []
    for r in range(n - 1):
        same = ROWBIT[r] == ROWBIT[r + 1]
        gap.append(("sw" if r % 2 == 0 else "un") + ("1" if same else "2"))
    PG = {"sw1": 1.02, "sw2": 1.56, "un1": 1.02, "un2": 1.30}
    ys_rows = [y1]
    for g in gap:
        ys_rows.append(ys_rows[-1] - PG[g])
    first, vbpads = {}, []

    def stack(xp, yc, m2, m3, poly):
        box(h, "GatPoly", xp - 0.15, poly[0], xp + 0.15, poly[1])
        box(h, "Cont", xp - 0.08, yc - 0.08, xp + 0.08, yc + 0.08)
        v(h, 1, xp, yc, (0.15, 0.15))
        box(h, "Metal2", xp - m2[0], m2[1], xp + m2[0], m2[2])
        box(h, "Via2", xp - 0.095, yc - 0.095, xp + 0.095, yc + 0.095)
        box(h, "Metal3", xp - 0.1, m3[0], xp + 0.1, m3[1])
        return m3[1]

    for r, bit in enumerate(ROWBIT):
        y = ys_rows[r]
        flip = r % 2 == 0
        diffs, gates = strip(h, XC - 0.15, y, 0.15, seq)
        ym = y + 0.15
        for xc, nn in diffs:
            if nn in ("x", "ys"):
                v(h, 1, xc, ym)
                v(h, 2, xc, ym)
        # the unit side: vb bar and s track (over a flipped row, under a normal one)
        if flip:
            ts = (y + 0.545, y + 0.705)
            ubar = (y + 0.585, y + 0.735)
            uext = (y + 0.405, y + 0.585)
            if r == 0:
                vbpads.append(y + 0.66)
        else:
            g_below = gap[r] if r < n - 1 else None
            if g_below == "un1":
                ts, ubar = (y - 0.475, y - 0.315), (y - 0.435, y - 0.285)
            elif g_below == "un2":
                ts, ubar = (y - 0.405, y - 0.245), (y - 1.30 + 0.585, y - 1.30 + 0.735)
            else:
                ts, ubar = (y - 0.45, y - 0.29), (y - 0.435, y - 0.285)
            uext = (ubar[1], y - 0.105)
            vbpads.append((ubar[0] + ubar[1]) / 2)
        for xc, nn in diffs:
            if nn == "s":
                box(h, "Metal1", xc - 0.08, min(ts[0], y + 0.1), xc + 0.08, max(ts[1], y + 0.2))
        xr = 5.83 if bit in (5, 4, 3) else (2.13 if bit == "m" else 4.75)
        box(h, "Metal1", XC + 0.49, ts[0], XC + xr, ts[1])
        box(h, "GatPoly", 0.0, ubar[0], XC + 4.30 + 0.15, ubar[1])
        # the switch side
        if flip:
            sbar, sext = (y - 0.435, y - 0.285), (y - 0.285, y - 0.105)
        else:
            sbar, sext = (y + 0.585, y + 0.735), (y + 0.405, y + 0.585)
        for g, l, nn in gates:
            e = uext if nn == "U" else sext
            box(h, "GatPoly", g - l / 2, e[0], g + l / 2, e[1])
        if bit != "m":
            box(h, "GatPoly", XC + 0.22, sbar[0], XC + 5.02, sbar[1])
        else:
            box(h, "GatPoly", XC + 0.22, sbar[0], XC + 2.40, sbar[1])
            box(h, "GatPoly", XC + 2.84, sbar[0], XC + 3.67, sbar[1])
            box(h, "GatPoly", XC + 4.19, sbar[0], XC + 5.02, sbar[1])
        shared = flip and r < n - 1 and gap[r] == "sw1"
        if shared:                             # one stack for the pair, between the rows
            yc = y - 0.36
            xp = XC + PLINE[bit]
            top = stack(xp, yc, (0.36, yc - 0.1, yc + 0.1), (yc - 0.36, yc + 0.36), (yc - 0.15, yc + 0.15))
            first.setdefault(bit, top)
        elif flip and not (r > 0 and gap[r - 1] == "sw1"):      # a flipped row alone: under it
            yc = y - 0.48
            xp = XC + PLINE[bit]
            top = stack(xp, yc, (0.1, y + 0.3 - 1.28, y + 0.3 - 0.56), (y + 0.3 - 1.14, y + 0.3 - 0.42),
                        (y - 0.63, y - 0.285))
            first.setdefault(bit, top)
        elif not flip and not (r > 0 and gap[r - 1] == "sw1"):  # a normal row alone: over it
            yc = y + 0.78
            for b in ((1, 0, "f") if bit == "m" else (bit,)):
                xp = XC + PLINE[b]
                top = stack(xp, yc, (0.1, y + 0.56, y + 1.28), (y + 0.42, y + 1.14), (y + 0.585, y + 0.93))
                first.setdefault(b, top)
    P["rows"] = ys_rows
    P["vbpads"] = vbpads
    y16 = ys_rows[-1]
    P["yend"] = yend = y16 - 0.9
    for bit, lo, hi in ((5, 0, 7), (4, 8, 11), (3, 12, 13)):
        ytop = ys_rows[lo] + 0.705 if lo % 2 == 0 else ys_rows[lo] - 0.245
        ybt = ys_rows[hi] - 0.405 if gap[hi] == "un2" else ys_rows[hi] - 0.475
        box(h, "Metal1", XC + 5.67, ybt, XC + 5.83, ytop)
    for b, ytop in first.items():
        box(h, "Metal3", XC + PLINE[b] - 0.1, yend, XC + PLINE[b] + 0.1, ytop)
    # x and ys columns on Metal3: x from the last row up to tap row A's x track, ys from the last
    # row up to the ys bar
    yysbar = yF - 1.2
    P["yysbar"] = yysbar
    for r in (1.31, 3.93):
        box(h, "Metal3", XC + r - 0.1, y16 + 0.15 - 0.145, XC + r + 0.1, P[("yx", -1)] + 0.1)
    for r in (0.0, 2.62, 5.24):
        box(h, "Metal3", XC + r - 0.1, y16 + 0.15 - 0.145, XC + r + 0.1, yysbar + 0.145)
        box(h, "Via2", XC + r - 0.095, yysbar - 0.095, XC + r + 0.095, yysbar + 0.095)
    box(h, "Metal2", 0.0, yysbar - 0.1, XC + 5.24 + 0.145, yysbar + 0.1)
    # tap lines down to the bottom edge (the caller sets it: P["taplines"] are drawn there)
    P["cell"] = h
    return P


def footer(cell, yF):
    """XMFA (4 x 1u) between XMFY's fingers (6 x 1u) on one diffusion, centred on x = 0: contacts
    vss 0, xa +-0.51, vss +-1.02, ys +-1.53, vss +-2.04, ys +-2.55; the clock's bar over it, vss's
    Metal1 bar under it, with the ties."""
    for k in range(10):
        g = -2.295 + 0.51 * k
        draw.place(cell, draw.pcell("nmos", w="1.000u", l="0.130u", ng="1"), g - 0.405, yF)
    box(cell, "GatPoly", -2.36, yF + 1.18, 2.36, yF + 1.33)
    yc = yF + 1.40
    box(cell, "GatPoly", -0.15, yF + 1.18, 0.15, yc + 0.15)
    box(cell, "Cont", -0.08, yc - 0.08, 0.08, yc + 0.08)
    v(cell, 1, 0, yc, (0.15, 0.15))
    v(cell, 2, 0, yc)
    for x in (-0.51, 0.51, -1.53, 1.53, -2.55, 2.55):       # xa and ys: Via1 at the middle
        v(cell, 1, x, yF + 0.5)
    for x in (0.0, -1.02, 1.02, -2.04, 2.04):              # vss: columns down to the bar
        box(cell, "Metal1", x - 0.08, yF - 0.4, x + 0.08, yF + 0.1)
    box(cell, "Metal1", -3.58, yF - 0.4, 3.58, yF - 0.24)
    for x in (-3.5, 3.5):
        draw.place(cell, draw.pcell("ptap1", w="0.6u", l="0.6u"), x - 0.3, yF - 0.62)
    return yc


def draw_trim(cell, top):
    t = top - 0.5
    P = half(t)
    h = P["cell"]
    cell.insert(pya.DCellInstArray(h.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, 0))))
    cell.insert(pya.DCellInstArray(h.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
    yF, yB, yA = P["yF"], P["yB"], P["yA"]
    # footers, clock
    yclk = footer(cell, yF)
    box(cell, "Metal3", -0.1, yclk - 0.19, 0.1, t)
    # xa: the column at x = 0 between the rows' tracks (in the half), down to the footer at +-0.51
    for x in (-0.51, 0.51):
        box(cell, "Metal2", x - 0.1, yF + 0.5 - 0.145, x + 0.1, P[("yxa", -1)] + 0.1)
    # ys: Metal2 from the footer's ys fingers down to the bar
    for x in (-1.53, 1.53, -2.55, 2.55):
        box(cell, "Metal2", x - 0.1, P["yysbar"] - 0.1, x + 0.1, yF + 0.5 + 0.145)
    # vss: up from the footer's bar to Metal4 at x = 0, down to the bottom
    yv = yF - 0.32
    v(cell, 1, 0, yv)
    v(cell, 2, 0, yv)
    v(cell, 3, 0, yv, (0.19, 0.19))
    yend = P["yend"]
    X = {b: XC + p for b, p in PLINE.items()}
    # --- the bottom band: bus rows (Metal2) joining the trim lines to the inverters, the
    # inverters, the bias, and the pin row. Each net's row is chosen so that no riser (from below)
    # passes a line (from above) of another net closer than 0.41 (chosen once by a small search
    # over the inverters' slots, a development script; written out here, DRC checks it): bit b's
    # inverter at SLOT[b], its input on a Metal3 column from
    # the bottom edge (the trim pin) to row T_b, its output on a column at SLOT[b] + 0.77 to row C_b.
    SLOT = {4: -6.5, 5: -4.045, 3: -2.39, 1: 1.53, 0: 3.22, 2: 6.5}
    ORI = {4: 1, 5: 1, 3: 1, 1: 1, 0: 1, 2: -1}  # -1: drawn mirrored, the gate pad on its right
    LEVEL = {"C3": 0, "VB": 0, "VDDX": 2, "T3": 1, "T5": 2, "VSSX": 3, "C5": 3, "C0": 4, "C1": 5,
             "C4": 5, "T0": 5, "T1": 6, "C2": 7, "T4": 8, "T2": 8}
    y16 = P["rows"][-1]
    yv0 = y16 - 1.0                             # vb leaves its Metal1 column for Metal3 here
    yb0 = y16 - 5.5                             # bus level 0; level k at yb0 + 0.5 k
    yN = yb0 - 1.45                             # inverters' NMOS diffusion
    yP = yN + 1.2
    yg = yN + 0.75
    yQ = yN - 1.65                              # bias NMOS diffusion
    ybot = yQ - 3.9
    row = {n: yb0 + 0.5 * k for n, k in LEVEL.items()}
    # vss: the Metal4 column at x = 0 down to the inverters' vss rail
    box(cell, "Metal4", -0.1, yN - 0.37 - 0.145, 0.1, yv + 0.19)
    v(cell, 3, 0, yN - 0.37)
    v(cell, 2, 0, yN - 0.37)
    v(cell, 1, 0, yN - 0.37)
    # vb: poly pads at x = 0 under each row, Metal1 column at x = 0, then Metal3 at x = 0.45
    for y in P["vbpads"]:
        box(cell, "GatPoly", -0.15, y - 0.15, 0.15, y + 0.15)
        box(cell, "Cont", -0.08, y - 0.08, 0.08, y + 0.08)
    box(cell, "Metal1", -0.08, yv0 - 0.215, 0.08, max(P["vbpads"]) + 0.13)
    v(cell, 1, 0, yv0)
    v(cell, 2, 0, yv0)
    box(cell, "Metal3", -0.145, yv0 - 0.1, 0.55, yv0 + 0.1)
    box(cell, "Metal3", 0.35, yQ - 1.0 - 0.145, 0.55, yv0 + 0.1)
    # trim lines from the array down to their rows
    for b in (5, 4, 3, 2, 1, 0, "f"):
        for sgn, nm in ((1, f"T{b}"), (-1, f"C{b}")):
            n = {"Tf": "VSSX", "Cf": "VDDX"}.get(nm, nm)
            x = sgn * X[b]
            box(cell, "Metal3", x - 0.1, row[n] - 0.145, x + 0.1, yend + 0.1)
            box(cell, "Via2", x - 0.095, row[n] - 0.095, x + 0.095, row[n] + 0.095)
    # bus rows
    ends = {f"T{b}": [X[b], SLOT[b]] for b in SLOT}
    ends.update({f"C{b}": [-X[b], SLOT[b] + 0.77 * ORI[b]] for b in SLOT})
    ends.update({"VSSX": [X["f"], 0.0], "VDDX": [-X["f"], -7.0], "VB": [0.45, 7.0]})
    for n, xs in ends.items():
        box(cell, "Metal2", min(xs) - 0.145, row[n] - 0.1, max(xs) + 0.145, row[n] + 0.1)
    for n in ("VB",):
        box(cell, "Via2", 0.45 - 0.095, row[n] - 0.095, 0.45 + 0.095, row[n] + 0.095)
    v(cell, 1, 7.0, row["VB"], (0.105, 0.215))
    v(cell, 1, -7.0, row["VDDX"], (0.105, 0.215))
    v(cell, 2, 0, row["VSSX"], (0.1, 0.1))
    v(cell, 3, 0, row["VSSX"])
    # inverters: NMOS at yN, PMOS at yP, gate pad at the slot, output Metal1 at xi + 0.27
    pins = {}
    for b, sl in SLOT.items():
        o = ORI[b]
        xi = sl + 0.5 * o
        draw.place(cell, draw.pcell("nmos", w="0.150u", l="0.130u", ng="1"), xi - 0.435, yN)
        draw.place(cell, draw.pcell("pmos", w="0.300u", l="0.130u", ng="1"), xi - 0.405, yP)
        box(cell, "GatPoly", xi - 0.065, yN + 0.405, xi + 0.065, yP - 0.18)
        box(cell, "GatPoly", min(sl, xi - 0.065), yg - 0.065, max(sl, xi + 0.065), yg + 0.065)
        box(cell, "GatPoly", sl - 0.15, yg - 0.15, sl + 0.15, yg + 0.15)
        box(cell, "Cont", sl - 0.08, yg - 0.08, sl + 0.08, yg + 0.08)
        v(cell, 1, sl, yg, (0.15, 0.15))
        v(cell, 2, sl, yg, (0.1, 0.36))
        box(cell, "Metal3", sl - 0.1, ybot, sl + 0.1, row[f"T{b}"] + 0.145)
        box(cell, "Via2", sl - 0.095, row[f"T{b}"] - 0.095, sl + 0.095, row[f"T{b}"] + 0.095)
        pins[f"trim{b}"] = ("Metal3", sl, ybot)
        box(cell, "Metal1", xi + o * 0.175, yN + 0.02, xi + o * 0.365, yP + 0.28)   # drains
        xo = sl + 0.77 * o
        v(cell, 1, xo, yg)
        v(cell, 2, xo, yg, (0.1, 0.36))
        box(cell, "Metal3", xo - 0.1, yg - 0.145, xo + 0.1, row[f"C{b}"] + 0.145)
        box(cell, "Via2", xo - 0.095, row[f"C{b}"] - 0.095, xo + 0.095, row[f"C{b}"] + 0.095)
        box(cell, "Metal1", xi - o * 0.365, yN - 0.45, xi - o * 0.205, yN + 0.28)  # source, vss
        box(cell, "Metal1", xi - o * 0.335, yP, xi - o * 0.175, yP + 0.64)         # source, vdd
    box(cell, "Metal1", -7.45, yN - 0.45, 7.45, yN - 0.29)                     # vss rail
    box(cell, "Metal1", -7.45, yP + 0.48, 6.6, yP + 0.64)                      # vdd rail
    box(cell, "NWell", -7.45, yP - 0.31, 7.45, yP + 1.44)
    for x in (-4.85, -0.5, 4.8):
        draw.place(cell, draw.pcell("ntap1", w="1u", l="0.6u"), x - 0.5, yP + 0.6)
        box(cell, "Metal1", x - 0.42, yP + 0.48, x + 0.45, yP + 0.9)
        draw.place(cell, draw.pcell("ptap1", w="0.6u", l="0.6u"), x - 0.3, yN - 0.67)
    # the resistor, two 16.5 um halves beside the trim rows, joined over the rows; its ends on
    # vdd (left, down to the vdd rail) and vb (right, to the vb row)
    yF = P["yF"]
    yr0 = yF - 17.68
    for x in (-7.25, 6.75):
        draw.place(cell, draw.pcell("rhigh", w="0.5u", l="16.5u"), x, yr0)
    box(cell, "Metal1", -7.08, yF - 0.98, 7.08, yF - 0.82)
    box(cell, "Metal1", -7.08, yP + 0.48, -6.92, yr0 - 0.15)
    box(cell, "Metal1", 6.92, row["VB"] - 0.215, 7.08, yr0 - 0.15)
    # bias: XMBC (4u x 4u), XMB (6 x 0.15/0.3) and XRR1 on one diffusion, XPD and XPM in a well
    draw.place(cell, draw.pcell("nmos", w="4.000u", l="4.000u", ng="1"), -7.3, yQ + 0.3 - 4.0)
    for x in (-7.15, -2.77):
        box(cell, "Metal1", x - 0.08, yQ - 3.7, x + 0.08, yN - 0.29)
    box(cell, "GatPoly", -5.05, yQ + 0.48, -4.75, yQ + 0.85)
    box(cell, "Cont", -4.98, yQ + 0.62, -4.82, yQ + 0.78)
    v(cell, 1, -4.9, yQ + 0.7, (0.15, 0.15))
    box(cell, "Metal2", -5.0, yQ - 0.46, -4.8, yQ + 0.845)
    seq = ["vss"]
    for k in range(6):
        seq += [(0.30, "vb"), "vb" if k % 2 == 0 else "vss"]
    seq += [(0.60, "vdd"), "pr"]
    diffs, gates = strip(cell, -2.2 - 0.0, yQ, 0.15, seq)
    for xc, n in diffs:
        if n == "vss":
            box(cell, "Metal1", xc - 0.08, yQ, xc + 0.08, yN - 0.29)
        elif n == "vb":
            v(cell, 1, xc, yQ + 0.15)
            box(cell, "Metal2", xc - 0.1, yQ - 0.46, xc + 0.1, yQ + 0.295)
    xpr = diffs[-1][0]
    ugs = [g for g, l, n in gates if n == "vb"]
    for g in ugs:
        box(cell, "GatPoly", g - 0.15, yQ - 0.285, g + 0.15, yQ - 0.105)
    box(cell, "GatPoly", min(ugs) - 0.15, yQ - 0.435, max(ugs) + 0.15, yQ - 0.285)
    xc0 = diffs[3][0]                                      # a vb contact's x, over the bar
    box(cell, "GatPoly", xc0 - 0.15, yQ - 0.75, xc0 + 0.15, yQ - 0.435)
    box(cell, "Cont", xc0 - 0.08, yQ - 0.68, xc0 + 0.08, yQ - 0.52)
    v(cell, 1, xc0, yQ - 0.6, (0.15, 0.15))
    box(cell, "Metal2", xc0 - 0.1, yQ - 1.0, xc0 + 0.1, yQ - 0.26)
    box(cell, "Metal2", -5.0, yQ - 0.46, max(ugs) + 0.3, yQ - 0.26)       # vb wire 1
    gr = [g for g, l, n in gates if n == "vdd"][0]
    box(cell, "GatPoly", gr - 0.3, yQ - 0.51, gr + 0.3, yQ - 0.105)
    box(cell, "Cont", gr - 0.08, yQ - 0.44, gr + 0.08, yQ - 0.28)
    v(cell, 1, gr, yQ - 0.36, (0.15, 0.15))
    # PMOS: XPD (pr | pr | vdd) and XPM (vdd | pr | vb), top edges at yQ + 0.3
    draw.place(cell, draw.pcell("pmos", w="1.200u", l="0.300u", ng="1"), 4.3, yQ - 0.9)
    draw.place(cell, draw.pcell("pmos", w="0.730u", l="0.300u", ng="1"), 5.5, yQ - 0.43)
    box(cell, "NWell", 3.95, yQ - 2.15, 7.2, yQ + 0.61)
    box(cell, "GatPoly", 4.64, yQ + 0.48, 6.14, yQ + 0.63)
    box(cell, "GatPoly", 4.64, yQ + 0.48, 4.94, yQ + 0.85)
    box(cell, "Cont", 4.71, yQ + 0.62, 4.87, yQ + 0.78)
    box(cell, "Metal1", 4.37, yQ + 0.55, 4.94, yQ + 0.85)
    box(cell, "Metal1", 4.37, yQ + 0.07, 4.53, yQ + 0.85)
    box(cell, "Metal1", xpr - 0.08, yQ + 0.07, 4.53, yQ + 0.23)             # pr: XRR1 to XPD
    box(cell, "Metal1", 5.05, yQ - 0.4, 5.73, yQ - 0.24)                   # vdd: XPD to XPM
    draw.place(cell, draw.pcell("ntap1", w="1u", l="0.6u"), 4.9, yQ - 1.9)
    box(cell, "Metal1", 5.05, yQ - 1.6, 5.21, yQ - 0.8)
    v(cell, 1, 5.13, yQ - 0.5)
    v(cell, 2, 5.13, yQ - 0.5)                                               # vdd up to the
    box(cell, "Metal3", 5.03, yQ - 0.645, 5.23, yP + 0.9 + 0.145)          # well tie by the
    v(cell, 2, 5.13, yP + 0.9)                                               # inverters' rail
    v(cell, 1, 5.13, yP + 0.9)
    box(cell, "Metal2", gr - 0.145, yQ - 0.46, 5.23, yQ - 0.26)            # XRR1's gate to vdd
    v(cell, 1, 6.33, yQ - 0.2, (0.105, 0.215))
    box(cell, "Metal2", 6.23, yQ - 1.1, 6.43, yQ + 0.015)
    box(cell, "Metal2", xc0 - 0.1, yQ - 1.1, 6.43, yQ - 0.9)               # vb wire 2
    for y in (yQ - 1.0, yQ - 0.36):
        box(cell, "Via2", 0.355, y - 0.095, 0.545, y + 0.095)
    # supplies' stubs at the bottom edge
    for x, y in ((-7.0, yP + 0.56), (7.3, yN - 0.37)):
        v(cell, 1, x, y, (0.105, 0.145))
        v(cell, 2, x, y, (0.19, 0.19))
        box(cell, "Metal3", x - 0.1, ybot, x + 0.1, y + 0.145)
    pins["vdd"] = ("Metal3", -7.0, ybot)
    pins["vss"] = ("Metal3", 7.3, ybot)
    # tap lines to the bottom edge: row A's Metal4 lines drop to Metal3 stubs 1.15 above it, row B's
    # Metal5 lines to Metal4 stubs 0.575 above it (A's Metal4 ends before B's pads)
    ya, yb = ybot + 1.15, ybot + 0.575
    for sgn, pre in ((1, "ta"), (-1, "tb")):
        for g, n in P["tapB"]:
            x = sgn * g
            box(cell, "Metal5", x - 0.1, yb - 0.145, x + 0.1, yB - 0.78 + 0.2)
            box(cell, "Via4", x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
            box(cell, "Metal4", x - 0.1, ybot, x + 0.1, yb + 0.145)
            pins[pre + n[1:]] = ("Metal4", x, ybot)
        for g, n in P["tapA"]:
            x = sgn * g
            box(cell, "Metal4", x - 0.1, ya - 0.145, x + 0.1, yA + 0.78 + 0.52)
            box(cell, "Via3", x - 0.095, ya - 0.095, x + 0.095, ya + 0.095)
            box(cell, "Metal3", x - 0.1, ybot, x + 0.1, ya + 0.145)
            pins[pre + n[1:]] = ("Metal3", x, ybot)
    out = {"x2": (P["xstub"], t), "x1": (-P["xstub"], t), "clk": (0.0, t)}
    out.update(pins)
    return {n: tuple(round(draw.s(v), 3) if isinstance(v, float) else v for v in p) for n, p in out.items()}

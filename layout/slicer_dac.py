# The slicer's DAC (slicer_dac in circuits/slicer_dac.spice) and the pair's bias (slicer_bias's
# transistors) drawn by hand, by explicit coordinates. Sizes are read from the schematic.
#
# draw_dac(): one cell, placed under each StrongARM (M's mirrored). Its axis x = 0; its top edge
# y = 0 meets the StrongARM's bottom edge, where vl and vr enter the core. Top to bottom:
#  - the trim switch band: seven switch pairs side by side (vl | S | ut_b | S | vr, one diffusion
#    each, the columns right of the axis mirrored), each bit's inverter above its pair, the trim
#    lines leaving the inverters' inputs on Metal5 down to the bottom edge; vl / vr on Metal2 lines
#    under the pairs, out to their columns on the inner side (Metal3) and up to the StrongARM on
#    Metal5 at -+XV;
#  - a jog channel (Metal3) from the groups' Metal4 buses to the pairs' risers;
#  - the trim units: rows of two units on one diffusion (vss | U | d | U | vss), their gates one
#    poly sheet a column (nb) contacted at the array's ends; bits 5..2 in mirror pairs of rows about
#    the array's middle (common centroid along y), bit 1 in the middle, bit 0 and the extra unit in
#    the top row (each alone), a dummy row (every terminal on vss) over it; each row's drain on a
#    via stack at x = 0 to a Metal3 stub and its group's Metal4 bus over the gates;
#  - the tap steps, a row each: the step's switch pair upright at the left (td | S | tn | S | tu
#    from the bottom, gates contacted on the left and out on Metal4 to the inner edge: ta above,
#    tab below), its units on one diffusion to the right (tn | U | vss | U | tn ...), each row's
#    gates joined to the next by a poly bar (the steps' lengths differ), its vss by a Metal1 line
#    under it; then the fixed unit XTF in rows of the same count, and a dummy row;
#  - tu, td, vl and vr out to the inner edge (the pair wires tu / td to vl / vr);
#  - the common-mode units one a row (drain vr or vl, vr and vl rows in mirrored pairs), dummy rows
#    at both ends; the rppd loads as a matched pair with a dummy each side and the decoupling
#    capacitors under them, left of it; the sense resistors under it as series segments.
# draw_bias(): slicer_bias's transistors in one cell (its resistors are drawn by the top level).
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pya                                                                         # noqa: E402
import draw                                                                        # noqa: E402
from draw import LY, Strip, box, pcell, tie, via, wire                      # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def devices(sub, file):
    """{name: (nets, {param: value}, model)} of subckt `sub` in circuits/`file`."""
    lines, out, inside = [], {}, False
    for raw in (ROOT / "circuits" / file).read_text().splitlines():
        raw = raw.split(" $")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    for line in lines:
        w = line.split()
        if w[0].lower() == ".subckt":
            inside = w[1] == sub
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0].upper() == "X":
            nets = [t for t in w[1:] if "=" not in t]
            out[w[0]] = (nets[:-1], dict(t.split("=") for t in w[1:] if "=" in t), nets[-1])
    return out


def um(v):
    return float(re.sub(r"u$", "", v))


def size(d):
    """(w, l, m) of a device entry."""
    nets, p, model = d
    return um(p["w"]), um(p["l"]), int(p.get("m", 1)) * int(p.get("ng", 1))


PITCH = lambda l: round(l + 2 * 0.34 - 0.30, 3)                                    # noqa: E731


def unit_row(c, y, w, l, nets, dx=0.0):
    """Two units on one diffusion, nets = (left, middle, right), gates nb; the middle contact on
    the axis (x = dx), the diffusion's lower edge at y."""
    p = PITCH(l)
    return Strip(c, "nmos", dx - p - 0.15, y, w, [nets[0], (l, "nb"), nets[1], (l, "nb"), nets[2]])


XIN = 7.4                   # the inner edge (x > 0): the tap code's pins, nb, ncm, vcs
XCL, XCR = -8.3, 6.75       # vl (outer side) and vr (inner side) columns (Metal3), from the band to the
                            # foot, far apart: side by side they coupled 42 fF, and vr - vl must settle
                            # within a cycle after a code step (design note "Layout: the DAC's outputs
                            # too slow for a code step")
XCLL, XCRL = -3.6, -2.0     # vl's short column beside the common-mode units, vr's over them
XS, XD = -9.5, -10.1        # the supply rails (Metal5), as in the StrongARM cell
XV = 2.75                   # vl / vr rise to the StrongARM at -+XV (Metal5, then its Metal3 stubs)
YN = -3.6                   # the trim bits' inverters (NMOS diffusion's lower edge)
PT = 1.6                    # the tap rows' pitch (their upright switches 0.28 apart)
# the trim switch columns: x, the group's drain net, its Metal4 bus's x over the array, and
# whether the column is drawn mirrored (its inverter's input on the right: the columns right of
# the axis, so that the trim lines (Metal5, at the inputs) keep off vl / vr's rise at -+XV)
COLS = [(-5.25, "ut5", -2.9, False), (-3.5, "ut4", -2.35, False), (-1.75, "ut3", -1.15, False),
        (0.0, "utx", 1.15, False), (1.75, "ut2", 2.35, True), (3.5, "ut1", 2.9, True), (5.25, "ut0", 4.1, True)]
BUS = {n: xb for x, n, xb, m in COLS}


def via2sq(c, x, y):
    """A Via2 onto a Metal3 column, its Metal2 pad a 0.38 um square (0.144 um^2)."""
    box(c, "Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(c, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(c, "Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def inverter(c, x, yN, mirrored, wn=0.15, wp=0.3):
    """An inverter (sa_inv: NMOS 0.15 / PMOS 0.3; the tap code's sa_tapinv wider) with its gate at
    x, the NMOS's diffusion's lower edge at yN and the PMOS's 0.9 above the NMOS's diffusion (0.3
    tall at 0.15 um, the kit's dogbone); the source columns reach the vss rail (Metal1 at yN - 0.37)
    and the vdd rail (rail_dy(wn, wp) above yN). Returns (input pad, output point), both at the gate
    pad's height, midway between the two diffusions."""
    o = -1 if mirrored else 1
    hn = max(wn, 0.3)                                       # the NMOS's diffusion height
    yP = yN + hn + 0.9
    yg = yP - 0.45
    sl = x - 0.5 * o
    t = pya.DTrans.M90 if mirrored else pya.DTrans.R0
    dxn = 0.435 if wn < 0.3 else 0.405                      # the dogbone's gate sits 0.03 further in
    for kind, w, dx, y in (("nmos", f"{wn:.3f}u", dxn, yN), ("pmos", f"{wp:.3f}u", 0.405, yP)):
        ch = pcell(kind, w=w, l="0.130u", ng="1")
        c.insert(pya.DCellInstArray(ch.cell_index(), pya.DTrans(t, pya.DVector(draw.s(x - o * dx), draw.s(y)))))
    box(c, "GatPoly", x - 0.065, yN + hn + 0.105, x + 0.065, yP - 0.18)
    box(c, "GatPoly", min(sl, x - 0.065), yg - 0.065, max(sl, x + 0.065), yg + 0.065)
    box(c, "GatPoly", sl - 0.15, yg - 0.15, sl + 0.15, yg + 0.15)
    box(c, "Cont", sl - 0.08, yg - 0.08, sl + 0.08, yg + 0.08)
    box(c, "Metal1", sl - 0.15, yg - 0.15, sl + 0.15, yg + 0.15)
    xd = (x + 0.175, x + 0.365) if o > 0 else (x - 0.365, x - 0.175)
    box(c, "Metal1", xd[0], yN + 0.02, xd[1], yP + max(wp, 0.3) - 0.02)             # drains
    sn = (0.365, 0.205) if wn < 0.3 else (0.335, 0.175)     # the NMOS's source contacts
    xs = (x - sn[0], x - sn[1]) if o > 0 else (x + sn[1], x + sn[0])
    box(c, "Metal1", xs[0], yN - 0.45, xs[1], yN + hn - 0.02)                        # source, vss
    xs = (x - 0.335, x - 0.175) if o > 0 else (x + 0.175, x + 0.335)
    box(c, "Metal1", xs[0], yP, xs[1], yN + rail_dy(wn, wp) + 0.08)                  # source, vdd
    return (sl, yg), (x + 0.27 * o, yg)


def rail_dy(wn, wp):
    """The vdd rail's centre above an inverter's yN (1.76 for the minimum inverter)."""
    return max(wn, 0.3) + 0.9 + max(wp, 0.3) + 0.26


def array(c, ytop, w, l, rows, gate, xl, xr, dummy=True):
    """Rows of units on one gate sheet, top to bottom from ytop (the first row's upper edge):
    rows = [[net, net, ..., net] (contacts, left to right)], each row's first contact at x = xl,
    pitch w + 0.36 so that the poly of two rows abuts; the sheet extended 0.5 past the end rows
    into a bar contacted along it (the gate net, Metal1 from xl + 0.45 to xr - 0.45); with a dummy
    row past each bar (every terminal on vss, its poly 0.18 off the bar, contacted on vss). Returns
    ([(y of each row's lower edge)], (y of the top bar, y of the bottom bar), (top, bottom) edges)."""
    ys, y = [], ytop
    for nets in rows:
        y -= w
        seq = [nets[0]]
        for n in nets[1:]:
            seq += [(l, gate), n]
        Strip(c, "nmos", xl - 0.15, y, w, seq)
        ys.append(y)
        y -= 0.36
    ybot = ys[-1]
    gx0, gx1 = xl + 0.19, xr - 0.19
    bars = []
    for yb, sg in ((ytop + 0.18, 1), (ybot - 0.18, -1)):
        y0, y1 = sorted((yb, yb + sg * 0.5))
        box(c, "GatPoly", gx0, y0, gx1, y1)
        ym = (y0 + y1) / 2
        box(c, "Metal1", xl + 0.45, ym - 0.13, xr - 0.45, ym + 0.13)
        x = xl + 0.6
        while x < xr - 0.55:
            box(c, "Cont", x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
            x += 0.5
        bars.append(ym)
    edges = [ytop + 0.68, ybot - 0.68]
    if dummy:
        n = len(rows[0])
        for k, (yd, sg) in enumerate(((ytop + 1.04, 1), (ybot - 1.04 - w, -1))):
            seq = ["vss"]
            for _ in range(n - 1):
                seq += [(l, "vss"), "vss"]
            st = Strip(c, "nmos", xl - 0.15, yd, w, seq)
            yg = yd + w + 0.18 if sg > 0 else yd - 0.18
            y0, y1 = sorted((yg, yg + sg * 0.45))
            box(c, "GatPoly", gx0, y0, gx1, y1)
            ym = (y0 + y1) / 2
            box(c, "Metal1", xl - 0.08, ym - 0.13, xr + 0.08, ym + 0.13)
            x = xl + 0.6
            while x < xr - 0.55:
                box(c, "Cont", x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
                x += 0.5
            for xc, nn in st.diffs:                 # its contacts to its bar
                box(c, "Metal1", xc - 0.08, min(ym, yd), xc + 0.08, max(ym, yd + w))
            edges[k] = ym + sg * 0.13
    return ys, bars, edges


def rppd_series(c, x, ytop, w, total, seg, kind="rppd", sx=1):
    """A resistor (rppd or rhigh) of length `total` as segments of `seg` side by side, 1.35 apart
    (SalBlock 0.42), toward +x (sx = 1) or -x, in series by Metal1 at alternate ends, upper heads
    at ytop - 0.215; returns the chain's two free ends (x, y) (the first segment's upper head, the
    last's lower or upper head) and the segment count."""
    n = int(round(total / seg))
    res = pcell(kind, w=f"{w:.3f}u", l=f"{seg:.3f}u")
    y0 = ytop - 0.43 - seg                          # the body's lower edge
    yt, yb = y0 + seg + 0.215, y0 - 0.215
    for k in range(n):
        draw.place(c, res, x + sx * 1.35 * k - w / 2, y0)
        if k:
            yy = yb if k % 2 else yt
            xa, xb = sorted((x + sx * 1.35 * (k - 1), x + sx * 1.35 * k))
            box(c, "Metal1", xa - 0.23, yy - 0.15, xb + 0.23, yy + 0.15)
    return (x, yt), (x + sx * 1.35 * (n - 1), yt if n % 2 == 0 else yb), n


def draw_dac():
    dv = devices("slicer_dac", "slicer_dac.spice")
    wu, lu, _ = size(dv["XUT0"])
    bits = {b: size(dv[f"XUT{b}"])[2] for b in range(6)}
    if size(dv["XUTX"])[2] != 1 or bits[0] != 1 or any(size(dv[f"XUT{b}"])[:2] != (wu, lu) for b in range(6)):
        raise SystemExit("slicer_dac.py: the trim's units are one size, bit 0 and the extra unit one each")
    wsw = {n: size(dv[f"XSL{n[2]}" if n != "utx" else "XSXL"])[:2] for x, n, xb, m in COLS}
    for x, n, xb, m in COLS:
        r = "XSXR" if n == "utx" else f"XSR{n[2]}"
        if size(dv[r])[:2] != wsw[n] or wsw[n][1] != 0.13:
            raise SystemExit(f"slicer_dac.py: the switches of {n} differ")
    taps = {k: size(dv[f"XT{k}"]) for k in range(1, 16)}
    wt_, lt_, mt = taps[1]
    # each step's units drawn as mt fingers a row; a step whose count differs is drawn with its
    # fingers' width scaled to the same total (the schematic's table decides, lengths may differ)
    wk_ = {k: round(t[0] * t[2] / mt / 0.005) * 0.005 for k, t in taps.items()}
    if any(t[0] != wt_ or wk_[k] > 2 * wt_ for k, t in taps.items()):
        raise SystemExit("slicer_dac.py: the tap's units are drawn as one width, counts to twice the first's")
    lmax = max(t[1] for t in taps.values())
    wts, lts, _ = size(dv["XTU1"])
    if any(size(dv[f"XT{s}{k}"])[:2] != (wts, lts) for k in range(1, 16) for s in "UD"):
        raise SystemExit("slicer_dac.py: the tap's switches are drawn as one size")
    wc, lc, mc = size(dv["XUCR"])
    c = LY.create_cell("slicer_dac")
    pins = {}
    p = PITCH(lu)
    XE = p                                          # the trim rows' end contacts at -+XE
    wmax = max(w for w, l in wsw.values())
    YS = YN - wmax - 1.2                            # the trim switches' diffusion (lower edge)
    yl, yr = YS - 0.45, YS - 0.9                    # vl / vr lines (Metal2)
    YJ0 = YS - 1.4                                  # the first jog level (Metal3)
    ytop = YJ0 - 0.45 * 6 - 0.6 - 1.04 - wu - 0.68  # the trim array's first row (upper edge)
    # ================= the trim array =================
    groups = [5, 4, 5, 3, 5, 4, 5, 2, 5, 4, 5, 3, 5, 4, 5]
    need = {5: bits[5] // 2, 4: bits[4] // 2, 3: bits[3] // 2, 2: bits[2] // 2}
    have = {}
    for g in groups:
        have[g] = have.get(g, 0) + 2
    if have != need or bits[1] != 2:
        raise SystemExit(f"slicer_dac.py: the array's rows {have} do not hold the schematic's units {need}")
    order = groups + [1] + groups[::-1]
    rows = []
    # the top row: bit 0's unit and the extra unit, each alone, 0.21 um apart about the axis
    y = ytop - wu
    Strip(c, "nmos", -0.255 - p - 0.15, y, wu, ["vss", (lu, "nb"), "ut0"])
    Strip(c, "nmos", 0.255 - 0.15, y, wu, ["utx", (lu, "nb"), "vss"])
    rows.append(("top", y, wu))
    for g in order:
        y -= wu + 0.36                              # the poly sheets of two rows abut
        unit_row(c, y, wu, lu, ("vss", f"ut{g}", "vss"))
        rows.append((f"ut{g}", y, wu))
    ytrim = y                                       # the last trim row's lower edge
    # nb: the poly sheets extended 0.5 past the end rows into a bar, contacted along it; a dummy
    # row over the top bar; the bottom bar meets the tap block's sheets
    for yb, sg in ((ytop + 0.18, 1), (ytrim - 0.18, -1)):
        y0, y1 = sorted((yb, yb + sg * 0.5))
        box(c, "GatPoly", -XE + 0.19, y0, XE - 0.19, y1)
        ym = (y0 + y1) / 2
        box(c, "Metal1", -XE + 0.45, ym - 0.13, XE - 0.45, ym + 0.13)
        x = -XE + 0.6
        while x < XE - 0.55:
            box(c, "Cont", x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
            x += 0.5
        if sg > 0:
            ynb = ym
        else:
            ynb_b = ym
    yd = ytop + 1.04
    st = unit_row(c, yd, wu, lu, ("vss", "vss", "vss"))
    for xg, l, g, w in st.gates:
        pass
    y0, y1 = yd + wu + 0.18, yd + wu + 0.63
    box(c, "GatPoly", -XE + 0.19, y0, XE - 0.19, y1)
    ym = (y0 + y1) / 2
    box(c, "Metal1", -XE - 0.08, ym - 0.13, XE + 0.08, ym + 0.13)
    x = -XE + 0.6
    while x < XE - 0.55:
        box(c, "Cont", x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
        x += 0.5
    for xc, nn in st.diffs:
        box(c, "Metal1", xc - 0.08, yd, xc + 0.08, ym)
    yd_t = ym
    ya_top = ym + 0.13
    # vss of the trim rows: Metal1 columns over the end contacts (the top row's ends 0.255 further
    # out, joined), from the dummy's bar down to the last trim row; substrate ties outside them
    for sx in (-1, 1):
        box(c, "Metal1", sx * XE - 0.08, ytrim, sx * XE + 0.08, yd_t)
        box(c, "Metal1", min(sx * XE, sx * (XE + 0.255)) - 0.08, ytop - wu, max(sx * XE, sx * (XE + 0.255)) + 0.08, ytop)
        for yt in (ytop - 2.0, (ytop + ytrim) / 2, ytrim + 1.0):
            tie(c, "ptap1", sx * (XE + 0.9), yt)
            box(c, "Metal1", min(sx * XE, sx * (XE + 0.9)), yt - 0.08, max(sx * XE, sx * (XE + 0.9)), yt + 0.08)
    # the drains: a via stack on the axis, a Metal3 stub to the group's Metal4 bus over the gates
    for name, y, w in rows:
        yv = y + w / 2
        if name == "top":
            for x, n, yt in ((-0.255, "ut0", ytop + 1.0), (0.255, "utx", ytop + 0.45)):
                box(c, "Metal1", x - 0.15, yv - 0.16, x + 0.15, yv + 0.16)
                box(c, "Via1", x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
                box(c, "Metal2", x - 0.1, yv - 0.145, x + 0.1, yv + 0.62)
                box(c, "Via2", x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
                box(c, "Metal3", x - 0.1, yv - 0.145, x + 0.1, yt)
                wire(c, "Metal3", [(x, yt), (BUS[n], yt)])
                via(c, BUS[n], yt, 3, 4, vertical="hv")
            continue
        box(c, "Metal1", -0.16, y, 0.16, y + w)        # 0.096 um^2 with the contact's column
        via(c, 0.0, yv, 2, 3, vertical="hh")
        box(c, "Via1", -0.095, yv - 0.095, 0.095, yv + 0.095)
        wire(c, "Metal3", [(0.0, yv), (BUS[name], yv)])
        box(c, "Metal3", BUS[name] - 0.145, yv - 0.1, BUS[name] + 0.145, yv + 0.1)
        box(c, "Via3", BUS[name] - 0.095, yv - 0.095, BUS[name] + 0.095, yv + 0.095)
    # ================= the switch band and the jog channel =================
    yN = YN
    yvss_r, yvdd_r = yN - 0.37, yN + 1.76           # the band's Metal1 rails
    level = {"ut5": 6, "ut1": 5, "ut4": 4, "ut2": 3, "ut3": 2, "utx": 1, "ut0": 0}
    for k, (x, n, xb, mir) in enumerate(COLS):
        ws, ls = wsw[n]
        ygc = YS + ws + 0.36                        # the switches' gate contacts
        yj = YJ0 - 0.45 * level[n]
        left, right = ("vr", "vl") if mir else ("vl", "vr")
        gl, gr = ("g_r", "g_l") if mir else ("g_l", "g_r")
        st = Strip(c, "nmos", x - PITCH(ls) - 0.15, YS, ws, [left, (ls, gl), n, (ls, gr), right])
        yc = YS + ws / 2
        box(c, "Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
        box(c, "Metal1", x - 0.16, YS, x + 0.16, YS + ws)
        via(c, x, yc, 2, 4, vertical="hvv")
        wire(c, "Metal4", [(x, yc), (x, yj)])
        via(c, x, yj, 3, 4, vertical="hv")
        wire(c, "Metal3", [(x, yj), (xb, yj)])
        via(c, xb, yj, 3, 4, vertical="hv")
        ylow = {"ut0": ytop + 1.0, "utx": ytop + 0.45}.get(n) or min(yy for nm, yy, w in rows if nm == n) + wu / 2
        wire(c, "Metal4", [(xb, yj), (xb, ylow)])
        box(c, "Metal4", xb - 0.1, ylow - 0.145, xb + 0.1, ylow)
        for xx, nn in ((x - PITCH(ls), left), (x + PITCH(ls), right)):
            yy = yl if nn == "vl" else yr
            box(c, "Metal1", xx - 0.08, yy, xx + 0.08, YS + ws)
            box(c, "Metal1", xx - 0.145, yy - 0.105, xx + 0.145, yy + 0.105)
            box(c, "Via1", xx - 0.095, yy - 0.095, xx + 0.095, yy + 0.095)
        gx = {g: xg for xg, l, g, w in st.gates}
        for g, xg in gx.items():
            box(c, "GatPoly", xg - ls / 2, YS + ws, xg + ls / 2, ygc)
            box(c, "GatPoly", xg - 0.15, ygc - 0.15, xg + 0.15, ygc + 0.15)
            box(c, "Cont", xg - 0.08, ygc - 0.08, xg + 0.08, ygc + 0.08)
            box(c, "Metal1", xg - 0.145, ygc - 0.16, xg + 0.145, ygc + 0.16)
        if n == "utx":
            # the extra unit: its switch to vl held off (gate on vss), to vr held on (gate on vdd)
            box(c, "Metal1", gx["g_l"] - 0.08, ygc, gx["g_l"] + 0.08, yvss_r)
            xg = gx["g_r"]
            box(c, "Via1", xg - 0.095, ygc - 0.095, xg + 0.095, ygc + 0.095)
            box(c, "Metal2", xg - 0.1, ygc - 0.145, xg + 0.1, yvdd_r + 0.145)
            box(c, "Via1", xg - 0.095, yvdd_r - 0.095, xg + 0.095, yvdd_r + 0.095)
            box(c, "Metal1", xg - 0.145, yvdd_r - 0.145, xg + 0.145, yvdd_r + 0.145)
            continue
        b = n[2]
        (xi, yi), (xo, yo) = inverter(c, x, yN, mir)
        for g, (xe, ye) in (("g_l", (xi, yi)), ("g_r", (xo, yo))):
            xg = gx[g]
            box(c, "Via1", xg - 0.095, ygc - 0.095, xg + 0.095, ygc + 0.095)
            box(c, "Metal2", xg - 0.1, ygc - 0.145, xg + 0.1, ye + 0.1)
            box(c, "Metal2", min(xg, xe) - 0.145, ye - 0.1, max(xg, xe) + 0.145, ye + 0.1)
            box(c, "Via1", xe - 0.095, ye - 0.095, xe + 0.095, ye + 0.095)
            box(c, "Metal1", xe - 0.145, ye - 0.145, xe + 0.145, ye + 0.145)
        via(c, xi, yi, 2, 5, vertical="hvvv")
        pins[f"trim{b}"] = xi
    x0, x1 = COLS[0][0] - 0.9, COLS[-1][0] + 0.9
    box(c, "Metal1", x0, yvss_r - 0.08, x1, yvss_r + 0.08)
    box(c, "Metal1", x0, yvdd_r - 0.08, x1, yvdd_r + 0.08)
    box(c, "NWell", x0, yN + 1.2 - 0.31, x1, yN + 1.2 + 1.9)
    for x in (-4.375, 0.875, 4.375):
        draw.place(c, pcell("ntap1", w="1u", l="0.6u"), x - 0.5, yN + 1.2 + 0.8)
        box(c, "Metal1", x - 0.08, yvdd_r, x + 0.08, yN + 1.2 + 1.1)
    # vl / vr lines across the band, out to their columns on the inner side
    box(c, "Metal2", XCL - 0.145, yl - 0.1, x1, yl + 0.1)
    box(c, "Metal2", x0, yr - 0.1, XCR + 0.145, yr + 0.1)
    box(c, "Via2", XCL - 0.095, yl - 0.095, XCL + 0.095, yl + 0.095)
    box(c, "Via2", XCR - 0.095, yr - 0.095, XCR + 0.095, yr + 0.095)
    # up to the StrongARM's vl / vr at -+XV (Metal5, then its Metal3 stubs at the top edge)
    for n, sx, yy in (("vl", -1, yl), ("vr", 1, yr)):
        via(c, sx * XV, yy, 2, 5, vertical="hvvv")
        wire(c, "Metal5", [(sx * XV, yy), (sx * XV, -0.3)])
        via(c, sx * XV, -0.3, 3, 5, vertical="vvv")
        wire(c, "Metal3", [(sx * XV, -0.3), (sx * XV, 0.0)])
    # ================= the tap block =================
    # row per step: its switch pair turned upright at the left (td | S | tn | S | tu from the
    # bottom), its units on one diffusion to the right (tn | U | vss | U | tn ...), the units' gates
    # one sheet with the trim array's (nb); the switches' gates contacted on the left and out on
    # Metal4 to the inner edge (ta above, tab below); tu and td on Metal2 to their columns. Under
    # the steps, the fixed unit XTF in rows of the same units (tu | F | vss | F | tu ...), then a
    # dummy row; tu, td, vl and vr leave by the inner edge there for the pair to wire (P: tu to vl,
    # td to vr; M the reverse)
    pu = PITCH(lmax)
    xu0 = -(mt * pu + 0.30) / 2                     # the units' diffusion's left edge (longest step)
    x_s = xu0 - 0.55                                # the switches' upright diffusion's centre
    x_gc = x_s - 0.8                                # their gate contacts
    XTU_, XTD_ = -4.0, -1.5                         # tu and td columns (Metal3) over the units, near the
                                                    # switches and 2.5 um apart (short, little between them)
    ytp0 = ytrim - 0.68 - 0.5 - 0.66                # the first tap row's middle
    trows = []
    sw = pcell("nmos", w=f"{wts:.3f}u", l=f"{lts:.3f}u", ng="1")
    xvr = xu0 + mt * pu + 0.30 + 0.45              # the tap rows' vss column (Metal1), right of them
    for k in range(1, 16):
        yc = ytp0 - (k - 1) * PT
        lk = taps[k][1]
        d = f"tn{k}"
        nets = [d]
        for q in range(mt):
            nets.append("vss" if nets[-1] == d else d)
        seq = [nets[0]]
        for n in nets[1:]:
            seq += [(lk, "nb"), n]
        wk = wk_[k]
        st = Strip(c, "nmos", xu0, yc - wk / 2, wk, seq)
        # its vss contacts down to a Metal1 line under the row, over to the vss column
        yv = yc - PT / 2
        for x in st.xs("vss"):
            box(c, "Metal1", x - 0.08, yv, x + 0.08, yc)
        box(c, "Metal1", min(st.xs("vss")) - 0.08, yv - 0.08, xvr + 0.08, yv + 0.08)
        # its gates joined to the row above by a poly bar over the gap (the trim array's bar for
        # the first row)
        g0, g1 = st.gates[0][0] - lk / 2, st.gates[-1][0] + lk / 2
        ytop_gap = (yc + PT - wk_[k - 1] / 2 - 0.18) if k > 1 else ynb_b
        if k > 1:
            g1 = max(g1, prev_g1)
        box(c, "GatPoly", g0, yc + wk / 2 + 0.18, g1, ytop_gap)
        prev_g1 = st.gates[-1][0] + lk / 2
        for dy in (-0.66, -0.15):
            c.insert(pya.DCellInstArray(sw.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(draw.s(x_s + 0.15), draw.s(yc + dy)))))
        for g, yg in ((f"tab{k}", yc - 0.255), (f"ta{k}", yc + 0.255)):
            box(c, "GatPoly", x_gc, yg - 0.065, x_s - 0.2, yg + 0.065)
            box(c, "GatPoly", x_gc - 0.15, yg - 0.15, x_gc + 0.15, yg + 0.15)
            box(c, "Cont", x_gc - 0.08, yg - 0.08, x_gc + 0.08, yg + 0.08)
            box(c, "Metal1", x_gc - 0.15, yg - 0.15, x_gc + 0.15, yg + 0.15)
            via(c, x_gc, yg, 1, 4, vertical="hhhh")
            wire(c, "Metal4", [(x_gc, yg), (XIN, yg)])
            pins[g] = ("Metal4", XIN, yg)
        dxs = [x for x, n in st.diffs if n == d]
        box(c, "Metal1", x_s - 0.08, yc - 0.08, dxs[0], yc + 0.08)
        for x in dxs:
            box(c, "Metal1", x - 0.16, yc - 0.15, x + 0.16, yc + 0.15)
            box(c, "Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
        if len(dxs) > 1:
            box(c, "Metal2", dxs[0] - 0.145, yc - 0.1, dxs[-1] + 0.145, yc + 0.1)
        for yy, xc_ in ((yc - 0.51, XTD_), (yc + 0.51, XTU_)):
            box(c, "Metal1", x_s - 0.145, yy - 0.105, x_s + 0.145, yy + 0.105)
            box(c, "Via1", x_s - 0.095, yy - 0.095, x_s + 0.095, yy + 0.095)
            box(c, "Metal2", x_s - 0.145, yy - 0.1, xc_ + 0.145, yy + 0.1)
            box(c, "Via2", xc_ - 0.095, yy - 0.095, xc_ + 0.095, yy + 0.095)
        for yy in (yc - 0.51, yc, yc + 0.51):
            box(c, "Metal1", x_s - 0.16, yy - 0.15, x_s + 0.16, yy + 0.15)
        trows.append((k, "A", yc, st))
    ytl = trows[-1][2]
    # the fixed unit XTF: rows of mt units under the steps (tu | F | vss | F | tu ...)
    wf_, lf_, mf_ = size(dv["XTF"])
    lf_ = round(lf_ / 0.005) * 0.005                # on the 5 nm grid (within LVS's 1 %)
    if wf_ != wt_ or mf_ % mt:
        raise SystemExit("slicer_dac.py: the fixed tap unit is drawn as rows of mt units of the steps' width")
    yf0 = ytl - 0.66 - 0.6                          # the first XTF row's upper edge
    frows = []
    y = yf0
    for r in range(mf_ // mt):
        y -= wt_
        nets = ["tu"]
        for q in range(mt):
            nets.append("vss" if nets[-1] == "tu" else "tu")
        seq = [nets[0]]
        for n in nets[1:]:
            seq += [(lf_, "nb"), n]
        st = Strip(c, "nmos", xu0, y, wt_, seq)
        frows.append((y, st))
        y -= 0.36
    yfl = frows[-1][0]                              # the last XTF row's lower edge
    tux = [x for x, n in frows[0][1].diffs if n == "tu"]
    for x in tux:                                   # tu's columns through the XTF rows
        box(c, "Metal1", x - 0.08, yfl, x + 0.08, yf0)
    ytu = (yf0 + yfl) / 2                           # and over to the tu column
    for x in tux:
        box(c, "Metal1", x - 0.145, ytu - 0.145, x + 0.145, ytu + 0.145)
        box(c, "Via1", x - 0.095, ytu - 0.095, x + 0.095, ytu + 0.095)
    box(c, "Metal2", min(tux + [XTU_]) - 0.145, ytu - 0.1, max(tux + [XTU_]) + 0.145, ytu + 0.1)
    box(c, "Via2", XTU_ - 0.095, ytu - 0.095, XTU_ + 0.095, ytu + 0.095)
    # the XTF rows' gate sheets, joined to the last step's gates by a bar over the gap
    fst = frows[0][1]
    fx = [xu0 + 0.34 + k * PITCH(lf_) for k in range(mt)]       # the XTF gates' left edges (exact)
    for x in fx:
        box(c, "GatPoly", x, yfl - 0.18, x + lf_, yf0 + 0.18)
    box(c, "GatPoly", xu0 + 0.34, yf0 + 0.18, max(fx[-1] + lf_, prev_g1), ytl - wk_[15] / 2 - 0.18)
    # vss of the XTF rows: Metal1 columns over their vss contacts, down to a dummy row's bar; the
    # tap rows' vss column down to it too
    vx = [x for x, n in fst.diffs if n == "vss"]
    yd = yfl - 0.36 - 0.18 - wt_
    seq = ["vss"]
    for q in range(mt):
        seq += [(lf_, "vss"), "vss"]
    std = Strip(c, "nmos", xu0, yd, wt_, seq)
    ydb = yd - 0.18 - 0.225
    gx0, gx1 = std.gates[0][0] - lt_ / 2, std.gates[-1][0] + lt_ / 2
    box(c, "GatPoly", gx0, ydb - 0.225, gx1, yd - 0.18)
    x = gx0 + 0.3
    while x < gx1 - 0.25:
        box(c, "Cont", x - 0.08, ydb - 0.08, x + 0.08, ydb + 0.08)
        x += 0.5
    box(c, "Metal1", xu0, ydb - 0.13, xvr + 0.08, ydb + 0.13)
    for xc, nn in std.diffs:
        box(c, "Metal1", xc - 0.08, ydb, xc + 0.08, yd + wt_)
    for x in vx:
        box(c, "Metal1", x - 0.08, ydb, x + 0.08, yf0)
    box(c, "Metal1", xvr - 0.08, ydb, xvr + 0.08, ytp0 - PT / 2 + 0.08)
    pins["trows"] = [(k, h, yc) for k, h, yc, st in trows]
    pins["ytap"] = (ytp0, ytl)
    # substrate ties beside the tap rows (left, outside the gate contacts)
    for r in range(0, 15, 4):
        yt_ = ytp0 - r * PT - 0.8
        tie(c, "ptap1", x_gc - 0.9, yt_)
        box(c, "Metal1", x_gc - 1.05, yt_ - 0.15, x_gc - 0.75, yt_ + 0.15)
        via(c, x_gc - 0.9, yt_, 1, 2, vertical=False)
        wire(c, "Metal2", [(x_gc - 0.9, yt_), (XS, yt_)])
        via(c, XS, yt_, 2, 5, vertical="hvvv")
    # tu, td, vl, vr out to the inner edge (Metal2) under the dummy, for the pair's wiring
    ypin = ydb - 0.6
    for n, xc_, k in (("tu", XTU_, 0), ("td", XTD_, 1), ("vl", XCL, 2), ("vr", XCR, 3)):
        yy = ypin - 0.45 * k
        box(c, "Via2", xc_ - 0.095, yy - 0.095, xc_ + 0.095, yy + 0.095)
        box(c, "Metal2", xc_ - 0.145, yy - 0.1, XIN, yy + 0.1)
        pins[n + "_e"] = ("Metal2", XIN, yy)
    box(c, "Metal3", XTU_ - 0.1, ypin - 0.145, XTU_ + 0.1, ytp0 + 0.51 + 0.145)
    box(c, "Metal3", XTD_ - 0.1, ypin - 0.45 - 0.145, XTD_ + 0.1, ytp0 - 0.51 + 0.145)
    yb0 = ypin - 1.35 - 0.13                        # the tap block's foot
    # ================= the foot: common-mode units, loads, sense resistors, decoupling =========
    # common-mode units: one a row (its drain vr or vl on the left, vss on the right), vr and vl
    # rows in mirrored pairs (vr vl vl vr ...), gates ncm; each drain over to its column on Metal2
    order_cm = []
    while len(order_cm) < mc * 2:
        order_cm += ["vr", "vl", "vl", "vr"]
    order_cm = order_cm[:mc * 2]
    pc_ = PITCH(lc)
    xl_cm = -3.0
    yc0 = yb0 - 1.2
    ysc, bars_c, edges_c = array(c, yc0 - 1.04 - wc - 0.68, wc, lc, [[n, "vss"] for n in order_cm], "ncm",
                                 xl_cm, xl_cm + pc_, True)
    ytop_c, ybot_c = ysc[0] + wc, ysc[-1]
    xv_cm = xl_cm + pc_
    box(c, "Metal1", xv_cm - 0.08, edges_c[1] - 0.13, xv_cm + 0.08, edges_c[0])   # vss column
    for n, y in zip(order_cm, ysc):
        yy = y + wc / 2
        xc_ = XCLL if n == "vl" else XCRL
        box(c, "Metal1", xl_cm - 0.16, y, xl_cm + 0.16, y + wc)
        box(c, "Via1", xl_cm - 0.095, yy - 0.095, xl_cm + 0.095, yy + 0.095)
        box(c, "Metal2", min(xl_cm, xc_) - 0.145, yy - 0.1, max(xl_cm, xc_) + 0.145, yy + 0.1)
        box(c, "Via2", xc_ - 0.095, yy - 0.095, xc_ + 0.095, yy + 0.095)
    # substrate ties right of the array, on its vss column
    for yt_ in (ytop_c - 3.0, (ytop_c + ybot_c) / 2, ybot_c + 3.0):
        tie(c, "ptap1", xv_cm + 0.75, yt_)
        box(c, "Metal1", xv_cm, yt_ - 0.08, xv_cm + 0.75, yt_ + 0.08)
    # the array's vss: its bottom dummy's bar out to the rail (Metal2)
    via(c, xl_cm + 0.3, edges_c[1] + 0.13, 1, 2, vertical=False)
    wire(c, "Metal2", [(xl_cm + 0.3, edges_c[1] + 0.13), (XS, edges_c[1] + 0.13)])
    via(c, XS, edges_c[1] + 0.13, 2, 5, vertical="hvvv")
    ylow_col = ybot_c
    # ncm: the array's top bar out to the inner edge (Metal2)
    via(c, xl_cm + 0.6, bars_c[0], 1, 2, vertical=False)
    box(c, "Metal2", xl_cm + 0.24, bars_c[0] - 0.1, XIN, bars_c[0] + 0.1)
    pins["ncm"] = ("Metal2", XIN, bars_c[0])
    # the vl / vr columns from the band's lines down past the array; vl's short column beside the
    # array, joined to the main one on Metal2 over the loads' bodies
    box(c, "Metal3", XCL - 0.1, ylow_col - 0.145, XCL + 0.1, yl + 0.145)
    box(c, "Metal3", XCR - 0.1, ylow_col - 0.145, XCR + 0.1, yr + 0.145)
    box(c, "Metal3", XCLL - 0.1, ybot_c - 0.145, XCLL + 0.1, ytop_c + 0.145)
    box(c, "Metal3", XCRL - 0.1, ybot_c - 0.145, XCRL + 0.1, ytop_c + 0.145)
    yrl = (ytop_c + ybot_c) / 2 - 2.0                 # vr's short column to its main one on Metal4
    for x in (XCRL, XCR):
        via(c, x, yrl, 3, 4, vertical="vh")
    wire(c, "Metal4", [(XCRL, yrl), (XCR, yrl)])
    ylink = ytop_c - 3.0
    box(c, "Metal2", XCL - 0.145, ylink - 0.1, XCLL + 0.145, ylink + 0.1)
    for x in (XCL, XCLL):
        box(c, "Via2", x - 0.095, ylink - 0.095, x + 0.095, ylink + 0.095)
    # loads (XRL, XRR) with a dummy outside each, left of the array; sense resistors right of it
    rw, rl, _ = size(dv["XRL"])
    res = pcell("rppd", w=f"{rw:.3f}u", l=f"{rl:.3f}u")
    yR = ytop_c - rl
    RX = {"dl": -8.85, "XRL": -7.5, "XRR": -6.15, "dr": -4.8}
    for n, x in RX.items():
        draw.place(c, res, x - rw / 2, yR)
    yh_t, yh_b = yR + rl + 0.215, yR - 0.215
    for n, x in RX.items():
        for yy in (yh_t, yh_b):
            box(c, "Metal1", x - 0.23, yy - 0.15, x + 0.23, yy + 0.15)
    # upper heads: XRL to vl, XRR to vr (Metal2 lines over to the columns), dummies to vss
    for n, xc_, yy in (("XRL", XCL, yh_t + 1.15), ("XRR", XCR, yh_t + 0.7)):
        x = RX[n]
        via(c, x, yh_t, 1, 2, vertical="hv")
        box(c, "Metal2", x - 0.1, yh_t, x + 0.1, yy + 0.1)
        box(c, "Metal2", min(x, xc_) - 0.145, yy - 0.1, max(x, xc_) + 0.145, yy + 0.1)
        box(c, "Via2", xc_ - 0.095, yy - 0.095, xc_ + 0.095, yy + 0.095)
    pins["ycolbot"] = None
    # lower heads: XRL, XRR to vdd; the dummies' both heads to vss
    yvdd_b, yvss_b = yh_b - 0.6, yh_b - 1.05
    for n in ("XRL", "XRR"):
        x = RX[n]
        via(c, x, yh_b, 1, 2, vertical="hv")
        wire(c, "Metal2", [(x, yh_b), (x, yvdd_b)])
    for n in ("dl", "dr"):
        x = RX[n]
        via(c, x, yh_t, 1, 3, vertical="hhv")
        via(c, x, yh_b, 1, 3, vertical="hhv")
        wire(c, "Metal3", [(x, yh_t), (x, yvss_b)])
        via(c, x, yvss_b, 2, 3, vertical="hv")
    # decoupling: XCDL (gate vl) and XCDR (gate vr) under the loads, their gates over to the
    # columns on Metal4, channel and ends on vss (Metal2 out to the rail)
    cw, cl, _ = size(dv["XCDL"])
    cap = pcell("nmos", w=f"{cw:.3f}u", l=f"{cl:.3f}u", ng="1")
    ycap = yvdd_b - 0.7                             # the capacitors' upper edge
    for n, xc_, xcap, dyc in (("XCDL", XCL, -8.9, 0.0), ("XCDR", XCR, -6.2, -1.7)):
        ya = ycap - cw + dyc
        draw.place(c, cap, xcap, ya)
        xg = xcap + 0.34 + cl / 2
        box(c, "GatPoly", xcap + 0.34, ya - 0.6, xcap + 0.34 + cl, ya)
        box(c, "Cont", xg - 0.08, ya - 0.42 - 0.08, xg + 0.08, ya - 0.42 + 0.08)
        box(c, "Metal1", xg - 0.3, ya - 0.57, xg + 0.3, ya - 0.27)
        via(c, xg, ya - 0.42, 1, 4, vertical="hhvh")
        wire(c, "Metal4", [(xg, ya - 0.42), (xc_, ya - 0.42)])
        via(c, xc_, ya - 0.42, 3, 4, vertical="vh")
        for xx in (xcap + 0.15, xcap + cl + 0.53):  # its ends joined over the top, out to the rail
            box(c, "Metal1", xx - 0.08, ya, xx + 0.08, ya + cw)
        box(c, "Metal1", xcap + 0.07, ya + cw - 0.16, xcap + cl + 0.61, ya + cw + 0.0)
        box(c, "Metal1", xcap + 0.005, ya + cw - 0.16, xcap + 0.295, yvss_b + 0.145)   # up to the vss line
        box(c, "Via1", xcap + 0.055, yvss_b - 0.095, xcap + 0.245, yvss_b + 0.095)
    ycaps = ycap - cw - 1.7 - 0.6
    # sense resistors: each a chain of segments from vl / vr (the first segment's upper head) to
    # vcs, side by side under the array
    sr_w, sr_l, _ = size(dv["XRSR"])
    nseg = 5                                        # odd: the far ends at the bottom
    seg = sr_l / nseg
    yS = min(ycaps, edges_c[1]) - 1.5
    e = {}
    for n, x in (("XRSL", -6.75), ("XRSR", -6.75 + 1.35 * nseg)):
        a, b_, ns = rppd_series(c, x, yS, sr_w, sr_l, seg)
        e[n] = (a, b_)
    for n, xc_, yy in (("XRSL", XCL, yS + 0.85), ("XRSR", XCR, yS + 0.4)):
        (xa, ya), _ = e[n]
        via(c, xa, ya, 1, 2, vertical="hv")
        box(c, "Metal2", xa - 0.1, ya, xa + 0.1, yy + 0.1)
        box(c, "Metal2", min(xa, xc_) - 0.145, yy - 0.1, max(xa, xc_) + 0.145, yy + 0.1)
        box(c, "Via2", xc_ - 0.095, yy - 0.095, xc_ + 0.095, yy + 0.095)
    box(c, "Metal3", XCL - 0.1, yS + 0.85 - 0.145, XCL + 0.1, yl + 0.145)
    box(c, "Metal3", XCR - 0.1, yS + 0.4 - 0.145, XCR + 0.1, yr + 0.145)
    # vcs: the chains' far ends joined, out to the inner edge (Metal2)
    (_, _), (xb1, yb1) = e["XRSL"]
    (_, _), (xb2, yb2) = e["XRSR"]
    yv = yb1 - 0.6
    for xx, yy in ((xb1, yb1), (xb2, yb2)):
        via(c, xx, yy, 1, 2, vertical="hv")
        box(c, "Metal2", xx - 0.1, yv, xx + 0.1, yy)
    box(c, "Metal2", xb1 - 0.1, yv - 0.1, XIN, yv + 0.1)
    pins["vcs"] = ("Metal2", XIN, yv)
    ybottom = yv - 1.1
    # the foot's supply lines to the rails
    for yy, xr in ((yvdd_b, XD), (yvss_b, XS)):
        wire(c, "Metal2", [(xr, yy), (RX["dr"] + 0.3, yy)])
        via(c, xr, yy, 2, 5, vertical="hvvv")
    # substrate ties along the bottom
    yty = ybottom + 0.45
    for x in (-7.0, -3.0, 1.0, 5.0):
        tie(c, "ptap1", x, yty)
        box(c, "Metal1", x - 0.15, yty - 0.15, x + 0.15, yty + 0.15)
        via(c, x, yty, 1, 2, vertical=False)
    wire(c, "Metal2", [(XS, yty), (5.2, yty)])
    via(c, XS, yty, 2, 5, vertical="hvvv")
    # ================= supplies, nb and the pins =================
    for xr in (XS, XD):
        wire(c, "Metal5", [(xr, 0.0), (xr, ybottom)])
    for yy, xr in ((yvss_r, XS), (yvdd_r, XD)):
        via(c, x0 + 0.2, yy, 1, 2, vertical="hv")     # (a narrow Metal2 pad: trim5's gate line)
        wire(c, "Metal2", [(x0 + 0.2, yy), (xr, yy)])
        via(c, xr, yy, 2, 5, vertical="hvvv")
    for yy in (ytop - 2.0, (ytop + ytrim) / 2, ytrim + 1.0):     # the trim array's vss columns
        via(c, -XE, yy + 0.4, 1, 2, vertical=False)
        wire(c, "Metal2", [(-XE, yy + 0.4), (XS, yy + 0.4)])
        via(c, XS, yy + 0.4, 2, 5, vertical="hvvv")
    # the tap block's dummy bar (its vss columns' foot) to the rail
    via(c, xu0 + 0.5, ydb, 1, 2, vertical=False)
    wire(c, "Metal2", [(xu0 + 0.5, ydb), (XS, ydb)])
    via(c, XS, ydb, 2, 5, vertical="hvvv")
    via(c, XE - 0.65, ynb, 1, 2, vertical=False)
    wire(c, "Metal2", [(XE - 0.65, ynb), (XIN, ynb)])
    pins["nb"] = ("Metal2", XIN, ynb)
    for b in range(6):
        x = pins[f"trim{b}"]
        wire(c, "Metal5", [(x, yN + 0.75), (x, ybottom)])
        pins[f"trim{b}"] = ("Metal5", x, ybottom)
    pins["vss"] = ("Metal5", XS, ybottom)
    pins["vdd"] = ("Metal5", XD, ybottom)
    pins["vl"] = ("Metal3", -XV, 0.0)
    pins["vr"] = ("Metal3", XV, 0.0)
    pins["ybottom"] = ybottom
    return c, pins


def draw_bias():
    """slicer_bias's transistors as one cell, by explicit coordinates (its resistors are drawn by
    the top level beside the tap inverters and the inputs): the PMOS row (XP1 | XP2 on one
    diffusion, XP3, XCP2 | XCP1) over a channel of Metal2 tracks, one a net, the NMOS row (XB1, XB2,
    XCA1 | XCA2) under it, the MOS capacitors (XCB, XCC, XCI) and the units' array (XMB's diode
    units over XCT's, one gate sheet nb, dummy rows at its ends). Each terminal reaches its track
    on a Metal1 stub (the capacitors' gates and the array on Metal3). Cell x within -7.6 .. 7.6,
    its top at y = 0. Returns (cell, pins): each track's y, the rails."""
    dv = devices("slicer_bias", "slicer_dac.spice")
    c = LY.create_cell("slicer_bias")
    T = {n: -6.0 - 0.45 * k for k, n in enumerate(["pc", "nd1", "nb", "cmd", "ncm", "ng1", "ct", "vic", "vcs"])}
    stubs = []                                      # (x, y from, net): Metal1 to its track

    def w_l(name):
        w, l, m = size(dv[name])
        return w, l

    # --- PMOS row, bottom-aligned at yP ---
    yP = -5.0
    wA, lA = w_l("XP1")
    assert w_l("XP2") == (wA, lA)
    sa = Strip(c, "pmos", -7.0, yP, wA, ["pc", (lA, "pc"), "vdd", (lA, "pc"), "nd1"])
    wB, lB = w_l("XP3")
    sb = Strip(c, "pmos", sa.x1 + 0.7, yP, wB, ["vdd", (lB, "pc"), "nb"])
    wC, lC = w_l("XCP1")
    assert w_l("XCP2") == (wC, lC)
    sc = Strip(c, "pmos", sb.x1 + 0.7, yP, wC, ["cmd", (lC, "cmd"), "vdd", (lC, "cmd"), "ncm"])
    yvdd = yP + max(wA, wB, wC) + 0.45
    ypg = yP - 0.36
    for st in (sa, sb, sc):
        for xg, l, g, w in st.gates:
            box(c, "GatPoly", xg - l / 2, ypg, xg + l / 2, yP)
            box(c, "GatPoly", xg - max(l, 0.3) / 2, ypg - 0.15, xg + max(l, 0.3) / 2, ypg + 0.15)
            box(c, "Cont", xg - 0.08, ypg - 0.08, xg + 0.08, ypg + 0.08)
            box(c, "Metal1", xg - 0.15, ypg - 0.15, xg + 0.15, ypg + 0.15)
        for x, n in st.diffs:
            if n == "vdd":
                box(c, "Metal1", x - 0.08, yP, x + 0.08, yvdd)
    # the diode connections: gates' pads joined to their drain on Metal1 under the row
    for st, n in ((sa, "pc"), (sc, "cmd")):
        xs = st.gx(n) + st.xs(n)
        box(c, "Metal1", min(xs) - 0.08, ypg - 0.15, max(st.gx(n)) + 0.15, ypg + 0.15)
        for x in st.xs(n):
            box(c, "Metal1", x - 0.08, ypg, x + 0.08, yP + 0.1)
        stubs.append((min(st.xs(n)), ypg, n))
    stubs += [(sa.xs("nd1")[0], yP, "nd1"), (sb.gx("pc")[0], ypg, "pc"), (sb.xs("nb")[0], yP, "nb"),
              (sc.xs("ncm")[0], yP, "ncm")]
    box(c, "Metal1", -7.3, yvdd - 0.08, sc.x1 + 0.3, yvdd + 0.08)
    box(c, "NWell", -7.31, yP - 0.31, sc.x1 + 0.31, yvdd + 1.0)
    for x in (-5.5, 0.8):
        draw.place(c, pcell("ntap1", w="1u", l="0.6u"), x - 0.5, yvdd + 0.1)
        box(c, "Metal1", x - 0.08, yvdd, x + 0.08, yvdd + 0.4)
    # --- NMOS row, top-aligned at yN (gates contacted above, toward the tracks) ---
    yN = -10.2
    w1, l1 = w_l("XB1")
    s1 = Strip(c, "nmos", -7.6, yN, w1, ["nd1", (l1, "ng1"), "vss"], flip=True)
    w2, l2 = w_l("XB2")
    s2 = Strip(c, "nmos", -5.0, yN, w2, ["pc", (l2, "nd1"), "ng1"], flip=True)
    wa_, la_ = w_l("XCA1")
    assert w_l("XCA2") == (wa_, la_)
    s3 = Strip(c, "nmos", sc.xs("cmd")[0] - 2 * PITCH(la_) - 0.15, yN, wa_, ["ncm", (la_, "vic"), "ct", (la_, "vcs"), "cmd"], flip=True)
    yng = yN + 0.36
    ybn = yN - max(w1, w2, wa_)
    yvss = ybn - 0.5
    for st in (s1, s2, s3):
        for xg, l, g, w in st.gates:
            box(c, "GatPoly", xg - l / 2, yN, xg + l / 2, yng)
            box(c, "GatPoly", xg - max(l, 0.3) / 2, yng - 0.15, xg + max(l, 0.3) / 2, yng + 0.15)
            box(c, "Cont", xg - 0.08, yng - 0.08, xg + 0.08, yng + 0.08)
            box(c, "Metal1", xg - 0.15, yng - 0.15, xg + 0.15, yng + 0.15)
            stubs.append((xg, yng, g))
        for x, n in st.diffs:
            if n == "vss":
                box(c, "Metal1", x - 0.08, yvss, x + 0.08, yN)
            else:
                stubs.append((x, yN, n))
    box(c, "Metal1", -7.6, yvss - 0.08, 7.3, yvss + 0.08)
    # the stubs: Metal1 from the terminal to its track, a via on the track (one via where two
    # stubs of a net meet the track within 0.5 um, their pads joined)
    done = []
    for x, y0, n in stubs:
        yt = T[n]
        box(c, "Metal1", x - 0.08, min(y0, yt), x + 0.08, max(y0, yt))
        near = [xx for xx, nn in done if nn == n and abs(xx - x) < 0.5]
        if near:
            box(c, "Metal1", min(near + [x]) - 0.145, yt - 0.145, max(near + [x]) + 0.145, yt + 0.145)
            continue
        box(c, "Metal1", x - 0.145, yt - 0.145, x + 0.145, yt + 0.145)
        box(c, "Via1", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
        done.append((x, n))
    span = {}
    for x, y0, n in stubs:
        span.setdefault(n, []).append(x)
    # --- MOS capacitors, top-aligned under the vss rail, gates contacted below ---
    yC = yvss - 0.6
    caps = []
    for name, x0 in (("XCB", -7.6), ("XCC", -2.6), ("XCI", 3.6)):
        w, l = w_l(name)
        g = dv[name][0][1]
        st = Strip(c, "nmos", x0, yC, w, ["vss", (l, g), "vss"], flip=True)
        xg = st.gates[0][0]
        yg = yC - w - 0.36
        box(c, "GatPoly", xg - l / 2, yg, xg + l / 2, yC - w)
        box(c, "GatPoly", xg - 0.4, yg - 0.15, xg + 0.4, yg + 0.15)
        box(c, "Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
        box(c, "Metal1", xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15)
        via(c, xg, yg, 1, 3, vertical="hhv")
        box(c, "Metal3", xg - 0.1, yg, xg + 0.1, T[g] + 0.145)
        box(c, "Via2", xg - 0.095, T[g] - 0.095, xg + 0.095, T[g] + 0.095)
        box(c, "Metal2", xg - 0.145, T[g] - 0.1, xg + 0.145, T[g] + 0.1)
        span.setdefault(g, []).append(xg)
        for x, n in st.diffs:
            box(c, "Metal1", x - 0.08, yvss, x + 0.08, yC)
        caps.append(yC - w)
    for x in (6.3,):                                # a substrate tie on the vss rail
        tie(c, "ptap1", x, yvss)
    # --- the units: XMB's diode units over XCT's, gate sheet nb ---
    wu_, lu_, mb = size(dv["XMB"])
    mt_ = size(dv["XCT"])[2]
    assert size(dv["XCT"])[:2] == (wu_, lu_)
    pu_ = PITCH(lu_)
    xl = -pu_ / 2
    yU = min(caps) - 0.36 - 0.15 - 0.3 - 2.0
    rows = [["vss", "nb"]] * mb + [["vss", "ct"]] * mt_
    ys, bars, edges = array(c, yU, wu_, lu_, rows, "nb", xl, xl + pu_)
    xr = xl + pu_
    box(c, "Metal1", xl - 0.08, edges[1] - 0.13, xl + 0.08, edges[0])      # vss column, on to the dummies
    box(c, "Metal1", xr - 0.08, ys[mb - 1], xr + 0.08, yU + 0.56)           # nb rows, up to the bar
    box(c, "Metal1", xr - 0.6, yU + 0.3, xr + 0.08, yU + 0.56)
    box(c, "Metal1", xr - 0.08, ys[-1], xr + 0.08, ys[mb] + wu_)             # ct rows
    via(c, 0.6, bars[0], 1, 3, vertical="hhv")                                 # nb: bar up to its track
    box(c, "Metal3", 0.5, bars[0], 0.7, T["nb"] + 0.145)
    box(c, "Via2", 0.505, T["nb"] - 0.095, 0.695, T["nb"] + 0.095)
    span["nb"].append(0.6)
    yct = (ys[mb] + ys[-1] + wu_) / 2                                          # ct: up to its track
    via(c, xr, yct, 1, 3, vertical="vvv")
    box(c, "Metal3", xr - 0.1, yct, xr + 0.1, T["ct"] + 0.145)
    box(c, "Via2", xr - 0.095, T["ct"] - 0.095, xr + 0.095, T["ct"] + 0.095)
    box(c, "Metal2", xr - 0.145, T["ct"] - 0.1, xr + 0.145, T["ct"] + 0.1)
    span["ct"].append(xr)
    yvm = (ys[0] + ys[-1]) / 2                                                  # vss column: to the rail
    via(c, xl, yvm, 1, 3, vertical="vvv")
    wire(c, "Metal3", [(xl, yvm), (xl, yvss)])
    via(c, xl, yvss, 1, 3, vertical="hhv")
    # --- the tracks: each over its stubs; nb, ncm, vcs to both edges; ng1, nd1, vic to the left,
    # vdd and vss out on the rails ---
    for n, xs in span.items():
        x0, x1 = min(xs), max(max(xs), min(xs) + 0.8)
        if n in ("nb", "ncm", "vcs", "vic"):
            x0, x1 = -7.6, 7.6
        if n in ("ng1", "nd1"):
            x0 = -7.6
        box(c, "Metal2", x0 - 0.145, T[n] - 0.1, x1 + 0.145, T[n] + 0.1)
    pins = {"T": T, "yvdd": yvdd, "yvss": yvss, "ybot": edges[1] - 0.13, "ytop": yvdd + 1.0}
    return c, pins


def main():
    out = globals().get("out")
    if globals().get("part") == "bias":
        c, pins = draw_bias()
        LY.write(out)
        return
    c, pins = draw_dac()
    for n, v in pins.items():
        if isinstance(v, tuple) and len(v) == 3 and isinstance(v[0], str):
            m, x, y = v
            n = n.replace("_e", "") if n in ("tu_e", "td_e") else n
            if n in ("vl_e", "vr_e"):
                continue
            if m in ("Metal3", "Metal5"):            # vertical stubs ending at an edge
                dy = -0.14 if y >= 0 else 0.0
                draw.label(c, m, n, x - 0.07, y + dy, x + 0.07, y + dy + 0.14)
            else:                                     # horizontal stubs ending at the inner edge
                draw.label(c, m, n, x - 0.14, y - 0.07, x, y + 0.07)
    LY.write(out)


if "out" in globals():
    main()

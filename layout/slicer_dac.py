# The slicer's DAC (slicer_dac in circuits/slicer_dac.spice) drawn by hand, by explicit coordinates,
# under its StrongARM: the trim's and the common mode's current units, the tap's half units, their
# switch pairs, the trim bits' inverters, the rppd loads and the decoupling of vr / vl. The cell's
# axis x = 0 is the StrongARM's; its top edge y = 0 meets the StrongARM's bottom edge, where vl and
# vr arrive from the DAC (their only way into the core). draw_dac() returns (cell, pins).
#
# Top to bottom:
#  - the switch band: the seven trim switch pairs stacked on the axis (vl | S | ut_b | S | vr, one
#    diffusion each), the bits' inverters beside them on the inner side (x > 0), the two rppd
#    loads either side of the switches as a matched pair with a dummy outside each, the MOS
#    decoupling capacitors of vl (left) and vr (right) at the band's ends;
#  - the unit array: rows of two units on one diffusion (vss | U | d | U | vss), the units' gates
#    one poly sheet a column (nb), contacted at the array's top and bottom; every group (trim bits,
#    the common-mode units of vr and vl) in mirror pairs of rows about the array's middle (common
#    centroid along y), bit 1 in the middle, bit 0 and the extra unit in the top row (two units
#    each alone); a dummy row (every terminal on vss) at each end. Each row's drain d rises on a
#    via stack at x = 0 to a Metal3 stub and a Metal4 bus of its group over the gates;
#  - the tap rows: step k's two half units on one diffusion (tan_k | A | vss | B | tbn_k), each
#    half's switch pair at its end (vl | S | tan_k | S | vr, turned upright); a dummy row at each end.
# The code pins: ta_k, tab_k, tb_k and tbb_k on Metal3 at the inner edge (x = XIN), each at its
# tap row; trim_b on Metal4 at the bottom edge; nb, vdd and vss as listed in pins.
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


XIN = 9.0                   # the inner edge (x > 0): the tap code's pins, nb
XVL, XVR = -8.5, -8.95      # vl / vr columns (Metal3) beside the array, both sides
XS, XD = -9.5, -10.1        # the supply rails (Metal5), as in the StrongARM cell
XV = 2.75                   # vl / vr rise to the StrongARM at -+XV (Metal5, then its Metal3 stubs)
YS = -5.0                   # the trim switches' diffusion (lower edge)
YJ0 = -6.3                  # the first jog level (Metal3) between the buses and the switch columns
YTOP = -11.8                # the unit array's first row (upper edge of its diffusion)
# the trim switch columns: x, the group's drain net, its Metal4 bus's x over the array, and
# whether the column is drawn mirrored (its inverter's input on the right: the columns right of
# the axis, so that the trim lines (Metal5, at the inputs) keep off vl / vr's rise at -+XV)
COLS = [(-5.25, "ut5", -2.9, False), (-3.5, "ut4", -2.35, False), (-1.75, "ut3", -1.15, False),
        (0.0, "utx", 1.15, False), (1.75, "ut2", 2.35, True), (3.5, "ut1", 2.9, True), (5.25, "ut0", 4.1, True)]
BUS = {n: xb for x, n, xb, m in COLS}
BUS.update({"vl": -0.6, "vr": 0.6})


def via2sq(c, x, y):
    """A Via2 onto a Metal3 column, its Metal2 pad a 0.38 um square (0.144 um^2)."""
    box(c, "Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box(c, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(c, "Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def inverter(c, x, yN, mirrored):
    """A bit's inverter (sa_inv: NMOS 0.15 / PMOS 0.3) with its gate at x, the NMOS's diffusion's
    lower edge at yN and the PMOS's 1.2 higher; the source columns reach the vss rail (Metal1 at
    yN - 0.37) and the vdd rail (yN + 1.76). Returns (input pad, output point), both at the gate
    pad's height yN + 0.75."""
    o = -1 if mirrored else 1
    yP, yg = yN + 1.2, yN + 0.75
    sl = x - 0.5 * o
    t = pya.DTrans.M90 if mirrored else pya.DTrans.R0
    for kind, w, dx, y in (("nmos", "0.150u", 0.435, yN), ("pmos", "0.300u", 0.405, yP)):
        ch = pcell(kind, w=w, l="0.130u", ng="1")
        c.insert(pya.DCellInstArray(ch.cell_index(), pya.DTrans(t, pya.DVector(draw.s(x - o * dx), draw.s(y)))))
    box(c, "GatPoly", x - 0.065, yN + 0.405, x + 0.065, yP - 0.18)
    box(c, "GatPoly", min(sl, x - 0.065), yg - 0.065, max(sl, x + 0.065), yg + 0.065)
    box(c, "GatPoly", sl - 0.15, yg - 0.15, sl + 0.15, yg + 0.15)
    box(c, "Cont", sl - 0.08, yg - 0.08, sl + 0.08, yg + 0.08)
    box(c, "Metal1", sl - 0.15, yg - 0.15, sl + 0.15, yg + 0.15)
    xd = (x + 0.175, x + 0.365) if o > 0 else (x - 0.365, x - 0.175)
    box(c, "Metal1", xd[0], yN + 0.02, xd[1], yP + 0.28)                            # drains
    xs = (x - 0.365, x - 0.205) if o > 0 else (x + 0.205, x + 0.365)
    box(c, "Metal1", xs[0], yN - 0.45, xs[1], yN + 0.28)                             # source, vss
    xs = (x - 0.335, x - 0.175) if o > 0 else (x + 0.175, x + 0.335)
    box(c, "Metal1", xs[0], yP, xs[1], yP + 0.64)                                     # source, vdd
    return (sl, yg), (x + 0.27 * o, yg)


def draw_dac():
    dv = devices("slicer_dac", "slicer_dac.spice")
    wu, lu, _ = size(dv["XUT0"])
    wc, lc, mc = size(dv["XUCR"])
    if (wc, lc) != (wu, lu) or mc % 2:
        raise SystemExit("slicer_dac.py: the common-mode units are drawn as trim units in pairs")
    bits = {b: size(dv[f"XUT{b}"])[2] for b in range(6)}
    if size(dv["XUTX"])[2] != 1 or bits[0] != 1 or any(size(dv[f"XUT{b}"])[:2] != (wu, lu) for b in range(6)):
        raise SystemExit("slicer_dac.py: the trim's units are one size, bit 0 and the extra unit one each")
    ws, ls, _ = size(dv["XSL0"])
    taps = {k: size(dv[f"XTA{k}"]) for k in range(1, 16)}
    if any((w, l) != size(dv[f"XTB{k}"])[:2] or l != lu for k, (w, l, m) in taps.items()):
        raise SystemExit("slicer_dac.py: each tap step's halves are one size, of the units' length")
    wt, lt, _ = size(dv["XTAL1"])
    c = LY.create_cell("slicer_dac")
    pins = {}
    p = PITCH(lu)
    XE = p                                          # the unit rows' end contacts at -+XE
    # ================= the unit array =================
    groups = [5, 4, 5, 3, 5, 4, 5, "vr", "vl", 5, 4, 5, 2, 5, 4, 5, 3, "vr", "vl"]
    need = {5: bits[5] // 2, 4: bits[4] // 2, 3: bits[3] // 2, 2: bits[2] // 2, "vr": mc // 2, "vl": mc // 2}
    have = {}
    for g in groups:
        have[g] = have.get(g, 0) + 2
    if have != need or bits[1] != 2:
        raise SystemExit(f"slicer_dac.py: the array's rows {have} do not hold the schematic's units {need}")
    order = groups + [1] + groups[::-1]
    net = {5: "ut5", 4: "ut4", 3: "ut3", 2: "ut2", 1: "ut1", "vr": "vr", "vl": "vl"}
    ytop = YTOP
    rows = []
    # the top row: bit 0's unit and the extra unit, each alone, 0.21 um apart about the axis
    y = ytop - wu
    Strip(c, "nmos", -0.255 - p - 0.15, y, wu, ["vss", (lu, "nb"), "ut0"])
    Strip(c, "nmos", 0.255 - 0.15, y, wu, ["utx", (lu, "nb"), "vss"])
    rows.append(("top", y, wu))
    for g in order:
        y -= wu + 0.36                              # the poly sheets of two rows abut
        unit_row(c, y, wu, lu, ("vss", net[g], "vss"))
        rows.append((net[g], y, wu))
    ytrim = y                                       # the last trim row's lower edge
    # the tap rows: tan_k | A | vss | B | tbn_k
    trows = []
    for k in range(1, 16):
        w = taps[k][0]
        y -= w + 0.36
        unit_row(c, y, w, lu, (f"tan{k}", "vss", f"tbn{k}"))
        trows.append((k, y, w))
    ybot = y
    # vss of the trim rows: Metal1 columns over the end contacts (the top row's ends 0.255 further
    # out, joined), from the top dummy's gate bar down to the last trim row; substrate ties outside
    yd_t = ytop + 1.04 + wu + 0.405
    for sx in (-1, 1):
        box(c, "Metal1", sx * XE - 0.08, ytrim, sx * XE + 0.08, yd_t)
        box(c, "Metal1", min(sx * XE, sx * (XE + 0.255)) - 0.08, ytop - wu, max(sx * XE, sx * (XE + 0.255)) + 0.08, ytop)
        for yt in (ytop - 2.0, (ytop + ytrim) / 2, ytrim + 1.0):
            tie(c, "ptap1", sx * (XE + 0.9), yt)
            box(c, "Metal1", min(sx * XE, sx * (XE + 0.9)), yt - 0.08, max(sx * XE, sx * (XE + 0.9)), yt + 0.08)
    # nb: the poly sheets extended 0.5 past the end rows into a bar, contacted along it
    for yb, sg in ((ytop + 0.18, 1), (ybot - 0.18, -1)):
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
    # dummy rows: every terminal on vss, their poly 0.18 off the sheets, contacted outside
    wb = trows[-1][2]
    for yd, sg, w in ((ytop + 1.04, 1, wu), (ybot - 1.04 - wb, -1, wb)):
        unit_row(c, yd, w, lu, ("vss", "vss", "vss"))
        yg = yd + w + 0.18 if sg > 0 else yd - 0.18
        y0, y1 = sorted((yg, yg + sg * 0.45))
        box(c, "GatPoly", -XE + 0.19, y0, XE - 0.19, y1)
        ym = (y0 + y1) / 2
        box(c, "Metal1", -XE - 0.08, ym - 0.13, XE + 0.08, ym + 0.13)
        x = -XE + 0.6
        while x < XE - 0.55:
            box(c, "Cont", x - 0.08, ym - 0.08, x + 0.08, ym + 0.08)
            x += 0.5
        box(c, "Metal1", -0.08, min(ym, yd), 0.08, max(ym, yd + w))       # its middle contact to the bar
        for sx in (-1, 1):                                                 # its ends to the bar
            box(c, "Metal1", sx * XE - 0.08, min(ym, yd), sx * XE + 0.08, max(ym, yd + w))
        if sg < 0:
            yvb = ym                                # the bottom dummy's bar: the array's vss at its foot
    # the trim rows' drains: a via stack on the axis, a Metal3 stub to the group's Metal4 bus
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
    ya_top = ytop + 1.04 + wu + 0.18 + 0.45         # the array's top (the dummy's gate bar)
    # ================= the switch band and the jog channel =================
    yN = YS + 1.6                                   # the inverters' NMOS
    yvss_r, yvdd_r = yN - 0.37, yN + 1.76           # the band's Metal1 rails
    yl, yr = YS - 0.45, YS - 0.9                    # vl / vr lines (Metal2)
    ygc = YS + ws + 0.36                            # the switches' gate contacts
    # jog levels: the buses next to vl / vr's rise (at -+2.9) lowest, clear of its stacks
    level = {"ut5": 6, "ut1": 5, "ut4": 4, "ut2": 3, "ut3": 2, "utx": 1, "ut0": 0}
    for k, (x, n, xb, mir) in enumerate(COLS):
        yj = YJ0 - 0.45 * level[n]
        left, right = ("vr", "vl") if mir else ("vl", "vr")
        gl, gr = ("g_r", "g_l") if mir else ("g_l", "g_r")
        st = Strip(c, "nmos", x - PITCH(ls) - 0.15, YS, ws, [left, (ls, gl), n, (ls, gr), right])
        # the group's drain: a stack on its contact, a Metal4 riser down to its jog, Metal3 over
        # to its bus, the bus down over the array
        yc = YS + ws / 2
        box(c, "Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
        box(c, "Metal1", x - 0.16, YS, x + 0.16, YS + ws)         # 0.096 um^2 with the column
        via(c, x, yc, 2, 4, vertical="hvv")
        wire(c, "Metal4", [(x, yc), (x, yj)])
        via(c, x, yj, 3, 4, vertical="hv")
        wire(c, "Metal3", [(x, yj), (xb, yj)])
        via(c, xb, yj, 3, 4, vertical="hv")
        ylow = {"ut0": ytop + 1.0, "utx": ytop + 0.45}.get(n) or min(yy for nm, yy, w in rows if nm == n) + wu / 2
        wire(c, "Metal4", [(xb, yj), (xb, ylow)])
        box(c, "Metal4", xb - 0.1, ylow - 0.145, xb + 0.1, ylow)
        # vl and vr contacts down to their lines
        for xx, nn in ((x - PITCH(ls), left), (x + PITCH(ls), right)):
            yy = yl if nn == "vl" else yr
            box(c, "Metal1", xx - 0.08, yy, xx + 0.08, YS + ws)
            box(c, "Metal1", xx - 0.145, yy - 0.105, xx + 0.145, yy + 0.105)
            box(c, "Via1", xx - 0.095, yy - 0.095, xx + 0.095, yy + 0.095)
        # gates: poly up to pads at ygc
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
        # g_l (trim, to vl) from the inverter's input, g_r (trimb, to vr) from its output (Metal2)
        for g, (xe, ye) in (("g_l", (xi, yi)), ("g_r", (xo, yo))):
            xg = gx[g]
            box(c, "Via1", xg - 0.095, ygc - 0.095, xg + 0.095, ygc + 0.095)
            box(c, "Metal2", xg - 0.1, ygc - 0.145, xg + 0.1, ye + 0.1)
            box(c, "Metal2", min(xg, xe) - 0.145, ye - 0.1, max(xg, xe) + 0.145, ye + 0.1)
            box(c, "Via1", xe - 0.095, ye - 0.095, xe + 0.095, ye + 0.095)
            box(c, "Metal1", xe - 0.145, ye - 0.145, xe + 0.145, ye + 0.145)
        # the trim line: Metal5 from the input down to the bottom edge
        via(c, xi, yi, 2, 5, vertical="hvvv")
        pins[f"trim{b}"] = xi
    # the band's rails, well and ties
    x0, x1 = COLS[0][0] - 0.9, COLS[-1][0] + 0.9
    box(c, "Metal1", x0, yvss_r - 0.08, x1, yvss_r + 0.08)
    box(c, "Metal1", x0, yvdd_r - 0.08, x1, yvdd_r + 0.08)
    box(c, "NWell", x0, yN + 1.2 - 0.31, x1, yN + 1.2 + 1.9)
    for x in (-4.375, 0.875, 4.375):
        draw.place(c, pcell("ntap1", w="1u", l="0.6u"), x - 0.5, yN + 1.2 + 0.8)
        box(c, "Metal1", x - 0.08, yvdd_r, x + 0.08, yN + 1.2 + 1.1)
    # vl / vr lines across the band, out to the left columns
    box(c, "Metal2", XVR - 0.1, yl - 0.1, x1, yl + 0.1)
    box(c, "Metal2", XVR - 0.1, yr - 0.1, x1, yr + 0.1)
    # the common-mode units' buses up to the lines
    for n, yy in (("vl", yl), ("vr", yr)):
        xb = BUS[n]
        via(c, xb, yy, 2, 4, vertical="hvv")
        ylow = min(y for nm, y, w in rows if nm == n) + wu / 2
        wire(c, "Metal4", [(xb, yy), (xb, ylow)])
        box(c, "Metal4", xb - 0.1, ylow - 0.145, xb + 0.1, ylow)
    # up to the StrongARM's vl / vr at -+XV (Metal5, then its Metal3 stubs at the top edge)
    for n, sx, yy in (("vl", -1, yl), ("vr", 1, yr)):
        via(c, sx * XV, yy, 2, 5, vertical="hvvv")
        wire(c, "Metal5", [(sx * XV, yy), (sx * XV, -0.3)])
        via(c, sx * XV, -0.3, 3, 5, vertical="vvv")
        wire(c, "Metal3", [(sx * XV, -0.3), (sx * XV, 0.0)])
    # ================= the tap rows' switches =================
    # each half's pair on one diffusion at its row's end, on the row's axis: vr (inner) | S | the
    # half's drain | S | vl (outer); the drain to the row's end contact on Metal2, vl to its column
    # on Metal2, vr up a Metal1 riser and out on Metal2 above; the outer switch's gate (to vl)
    # contacted above, the inner's (to vr) below; the left halves' gates (ta, tab) on Metal4, the
    # right halves' (tbb, tb) on Metal2, to the inner edge
    for k, y, w in trows:
        yc = y + w / 2
        for sx, half, gvl, gvr in ((-1, f"tan{k}", f"ta{k}", f"tab{k}"), (1, f"tbn{k}", f"tbb{k}", f"tb{k}")):
            xr_, xh, xl_ = sx * (XE + 0.6), sx * (XE + 0.6 + PITCH(lt)), sx * (XE + 0.6 + 2 * PITCH(lt))
            if sx < 0:
                st = Strip(c, "nmos", xl_ - 0.15, yc - wt / 2, wt, ["vl", (lt, gvl), half, (lt, gvr), "vr"])
            else:
                st = Strip(c, "nmos", xr_ - 0.15, yc - wt / 2, wt, ["vr", (lt, gvr), half, (lt, gvl), "vl"])
            for xg, l, g, ww in st.gates:
                yg = yc + (0.51 if g == gvl else -0.51)
                ye = yc + wt / 2 if g == gvl else yc - wt / 2
                box(c, "GatPoly", xg - lt / 2, min(ye, yg), xg + lt / 2, max(ye, yg))
                box(c, "GatPoly", xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15)
                box(c, "Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
                box(c, "Metal1", xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15)
                if sx < 0:
                    via(c, xg, yg, 1, 4, vertical="hhhh")
                    wire(c, "Metal4", [(xg, yg), (XIN, yg)])
                    pins[g] = ("Metal4", XIN, yg)
                else:
                    box(c, "Via1", xg - 0.095, yg - 0.095, xg + 0.095, yg + 0.095)
                    box(c, "Metal2", xg - 0.145, yg - 0.1, XIN, yg + 0.1)
                    pins[g] = ("Metal2", XIN, yg)
            # the half's drain to the row's end contact (Metal2 at the row's middle)
            for xx in (xh, sx * XE):
                box(c, "Metal1", xx - 0.145, yc - 0.105, xx + 0.145, yc + 0.105)
                box(c, "Via1", xx - 0.095, yc - 0.095, xx + 0.095, yc + 0.095)
            box(c, "Metal2", min(xh, sx * XE) - 0.145, yc - 0.1, max(xh, sx * XE) + 0.145, yc + 0.1)
            box(c, "Metal1", xh - 0.16, yc - wt / 2, xh + 0.16, yc + wt / 2)
            # vl: the outer contact to its column
            xcl = sx * -XVL
            box(c, "Metal1", xl_ - 0.16, yc - wt / 2, xl_ + 0.16, yc + wt / 2)
            box(c, "Via1", xl_ - 0.095, yc - 0.095, xl_ + 0.095, yc + 0.095)
            box(c, "Metal2", min(xl_, xcl) - 0.145, yc - 0.1, max(xl_, xcl) + 0.145, yc + 0.1)
            via2sq(c, xcl, yc)
            # vr: the inner contact up a Metal1 riser, out on Metal2 to its column
            xcr, yv_ = sx * -XVR, yc + 0.95
            box(c, "Metal1", xr_ - 0.08, yc - wt / 2, xr_ + 0.08, yv_ + 0.145)
            box(c, "Metal1", xr_ - 0.145, yv_ - 0.145, xr_ + 0.145, yv_ + 0.145)
            box(c, "Via1", xr_ - 0.095, yv_ - 0.095, xr_ + 0.095, yv_ + 0.095)
            box(c, "Metal2", min(xr_, xcr) - 0.145, yv_ - 0.1, max(xr_, xcr) + 0.145, yv_ + 0.1)
            via(c, xcr, yv_, 2, 3, vertical="hv")
    # the tap rows' middle (vss): a Metal2 column on the axis down to the bottom dummy's bar
    for k, y, w in trows:
        box(c, "Via1", -0.095, y + w / 2 - 0.095, 0.095, y + w / 2 + 0.095)
        box(c, "Metal1", -0.105, y + w / 2 - 0.145, 0.105, y + w / 2 + 0.145)
    box(c, "Metal2", -0.1, yvb - 0.145, 0.1, trows[0][1] + trows[0][2] / 2 + 0.145)
    box(c, "Via1", -0.095, yvb - 0.095, 0.095, yvb + 0.095)
    # the bottom dummy's bar (the tap rows' vss) out to the vss rail on Metal2
    via(c, -XE + 0.6, yvb, 1, 2, vertical=False)
    wire(c, "Metal2", [(-XE + 0.6, yvb), (XS, yvb)])
    via(c, XS, yvb, 2, 5, vertical="hvvv")
    # ================= vl / vr columns, the loads and the decoupling =================
    yL1, yL2 = yvb - 0.75, yvb - 1.2                # vl and vr links under the array (Metal2)
    ytap0 = trows[0][1] + trows[0][2]
    for x, yl_ in ((XVL, yL1), (XVR, yL2)):
        wire(c, "Metal3", [(x, yl_), (x, yl if x == XVL else yr)])         # left: up to the band
        wire(c, "Metal3", [(-x, yl_), (-x, ytap0)])                          # right: the tap rows'
        for xx in (x, -x):
            via(c, xx, yl_, 2, 3, vertical="hv")
        wire(c, "Metal2", [(x, yl_), (-x, yl_)])
    for x, yy in ((XVL, yl), (XVR, yr)):
        via(c, x, yy, 2, 3, vertical="hv")
    # loads: rppd, XRL and XRR side by side on the axis, a dummy (both ends on vss) outside each;
    # their upper ends to vl / vr, their lower ends to the vdd line
    rw, rl, _ = size(dv["XRL"])
    res = pcell("rppd", w=f"{rw:.3f}u", l=f"{rl:.3f}u")
    yR = yL2 - 0.9 - rl                             # the resistors' body from yR to yR + rl
    RX = {"dl": -2.025, "XRL": -0.675, "XRR": 0.675, "dr": 2.025}   # 1.35 apart: SalBlock 0.42
    for n, x in RX.items():
        draw.place(c, res, x - rw / 2, yR)
    yh_t, yh_b = yR + rl + 0.215, yR - 0.215        # the heads' contacts
    # XRR up to vr's link (the lower) on Metal2, XRL past it to vl's on Metal3
    via(c, RX["XRR"], yh_t, 1, 2, vertical="hv")
    wire(c, "Metal2", [(RX["XRR"], yh_t), (RX["XRR"], yL2)])
    via(c, RX["XRL"], yh_t, 1, 3, vertical="hvv")
    wire(c, "Metal3", [(RX["XRL"], yh_t), (RX["XRL"], yL1)])
    via(c, RX["XRL"], yL1, 2, 3, vertical="hv")
    yvss_b, yvdd_b = yh_b - 0.6, yh_b - 1.05        # the bottom supply lines (Metal2)
    for x in (RX["XRL"], RX["XRR"]):                # the loads' lower heads past vss to vdd (Metal3)
        via(c, x, yh_b, 1, 3, vertical="hhv")
        wire(c, "Metal3", [(x, yh_b), (x, yvdd_b)])
        via(c, x, yvdd_b, 2, 3, vertical="hv")
    for x in (RX["dl"], RX["dr"]):                  # the dummies: both heads on vss
        via(c, x, yh_t, 1, 3, vertical="hhv")
        via(c, x, yh_b, 1, 3, vertical="hhv")
        wire(c, "Metal3", [(x, yh_t), (x, yh_b)])
        wire(c, "Metal2", [(x, yh_b), (x, yvss_b)])
    # decoupling: XCDL (gate vl) left, XCDR (gate vr) right, the channel and ends on vss
    cw, cl, _ = size(dv["XCDL"])
    cap = pcell("nmos", w=f"{cw:.3f}u", l=f"{cl:.3f}u", ng="1")
    yC = yL2 - 1.0 - cw
    for n, sx, yl_ in (("XCDL", -1, yL1), ("XCDR", 1, yL2)):
        xa = sx * 2.9 if sx > 0 else -2.9 - (cl + 0.68)
        draw.place(c, cap, xa, yC)
        xg = xa + 0.34 + cl / 2
        # the gate: poly up past the diffusion into a bar, contacted, up to its link on Metal2
        box(c, "GatPoly", xa + 0.34, yC + cw, xa + 0.34 + cl, yC + cw + 0.6)
        for xx in (xg - 1.0, xg, xg + 1.0):
            box(c, "Cont", xx - 0.08, yC + cw + 0.42 - 0.08, xx + 0.08, yC + cw + 0.42 + 0.08)
        box(c, "Metal1", xg - 1.2, yC + cw + 0.29, xg + 1.2, yC + cw + 0.55)
        if n == "XCDR":                             # vr: the lower link, on Metal2
            via(c, xg, yC + cw + 0.42, 1, 2, vertical="hv")
            wire(c, "Metal2", [(xg, yC + cw + 0.42), (xg, yl_)])
        else:                                       # vl: past vr's link on Metal3
            via(c, xg, yC + cw + 0.42, 1, 3, vertical="hhv")
            wire(c, "Metal3", [(xg, yC + cw + 0.42), (xg, yl_)])
            via(c, xg, yl_, 2, 3, vertical="hv")
        for xx in (xa + 0.15, xa + cl + 0.53):      # its diffusion's ends to the vss line
            via(c, xx, yC + cw / 2, 1, 2)
            wire(c, "Metal2", [(xx, yC + cw / 2), (xx, yvss_b)])
    ybottom = min(yvss_b, yC) - 1.45
    for yy, xr in ((yvdd_b, XD), (yvss_b, XS)):
        wire(c, "Metal2", [(xr, yy), (7.6, yy)])
        via(c, xr, yy, 2, 5, vertical="hvvv")
    # substrate ties: under the decoupling and beside the tap rows (outside the rails)
    yty = ybottom + 0.45
    for x in (-7.0, -1.35, 1.35, 7.0):
        tie(c, "ptap1", x, yty)
        box(c, "Metal1", x - 0.15, yty - 0.15, x + 0.15, yty + 0.15)
        via(c, x, yty, 1, 2, vertical=False)
    wire(c, "Metal2", [(XS, yty), (7.2, yty)])
    via(c, XS, yty, 2, 5, vertical="hvvv")
    for k, y, w in trows[::4]:
        yt_ = y + w / 2
        tie(c, "ptap1", XD - 0.6, yt_)
        box(c, "Metal1", XD - 0.75, yt_ - 0.15, XD - 0.45, yt_ + 0.15)
        via(c, XD - 0.6, yt_, 1, 3, vertical="hhh")
        wire(c, "Metal3", [(XD - 0.6, yt_), (XS, yt_)])
        via(c, XS, yt_, 3, 5, vertical="vvv")
    # ================= supplies =================
    for xr in (XS, XD):
        wire(c, "Metal5", [(xr, 0.0), (xr, ybottom)])
    yvss_band, yvdd_band, bx0, bx1 = yvss_r, yvdd_r, x0, x1
    for yy, xr in ((yvss_band, XS), (yvdd_band, XD)):
        via(c, bx0 + 0.2, yy, 1, 2, vertical="hv")     # (a narrow Metal2 pad: trim5's gate line)
        wire(c, "Metal2", [(bx0 + 0.2, yy), (xr, yy)])
        via(c, xr, yy, 2, 5, vertical="hvvv")
    for yy in (ytop - 2.0, (ytop + ytrim) / 2, ytrim + 1.0):     # the array's vss columns
        via(c, -XE, yy + 0.4, 1, 2, vertical=False)
        wire(c, "Metal2", [(-XE, yy + 0.4), (XS, yy + 0.4)])
        via(c, XS, yy + 0.4, 2, 5, vertical="hvvv")
    # nb: the top bar out to the inner edge on Metal2
    via(c, XE - 0.65, ynb, 1, 2, vertical=False)
    wire(c, "Metal2", [(XE - 0.65, ynb), (XIN, ynb)])
    pins["nb"] = ("Metal2", XIN, ynb)
    for b in range(6):
        pins[f"trim{b}"] = ("Metal5", pins[f"trim{b}"], ybottom)
        wire(c, "Metal5", [(pins[f"trim{b}"][1], yN + 0.75), (pins[f"trim{b}"][1], ybottom)])
    pins["vss"] = ("Metal5", XS, ybottom)
    pins["vdd"] = ("Metal5", XD, ybottom)
    pins["vl"] = ("Metal3", -XV, 0.0)
    pins["vr"] = ("Metal3", XV, 0.0)
    pins["ybottom"] = ybottom
    return c, pins


def main():
    out = globals().get("out")
    c, pins = draw_dac()
    for n, v in pins.items():
        if isinstance(v, tuple) and len(v) == 3 and isinstance(v[0], str):
            m, x, y = v
            if m in ("Metal3", "Metal5"):            # vertical stubs ending at an edge
                dy = -0.14 if y >= 0 else 0.0
                draw.label(c, m, n, x - 0.07, y + dy, x + 0.07, y + dy + 0.14)
            else:                                     # horizontal stubs ending at the inner edge
                draw.label(c, m, n, x - 0.14, y - 0.07, x, y + 0.07)
    LY.write(out)


if "out" in globals():
    main()

# specpair layout: the speculative slicer pair drawn by hand (the architecture, Layout; the review
# of the drawn slicer pair, DP-1..DP-4). Two instances of one StrongARM cell (strongarm.py: its core
# over its trim and tap array, strongarm_trim.py), P on the left and M its mirror image on the
# right, the selecting latch and the retime flop (srlatch.py) between their outputs. P takes the tap
# code on its x2 side (ta) and ties its x1 side (tb) low; M the reverse.
#   klayout -zz -r layout/specpair.py -rd out=build/layout/specpair.gds   (`make layout`)
# Edges: inputs, the DFE loop's nets (selq, selqb, dmux, dmuxb) and d by the top (the loop nets
# cross the inputs once, on other metals); the codes (tapt, trims) and the supplies by the bottom;
# the clock by the left. Every port is labelled on metal in this cell.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pya                                                     # noqa: E402

from draw import LY, box, label, via, wire                    # noqa: E402
from srlatch import draw_latch                                 # noqa: E402
from strongarm import strongarm                                # noqa: E402

OUT = globals().get("out") or "build/layout/specpair.gds"
XP = 13.2                  # the StrongARMs' axes at -+XP: their arrays clear the latch (|x| <= 5)
DY = 0.45                  # Metal5 code lines under the block, one a tap bit
XTOP = {"dmux": -2.55, "selq": -0.51, "selqb": 0.51, "dmuxb": 2.55}   # the loop nets at the top edge


def main():
    sa, pts, tp = strongarm()
    lat, lp = draw_latch(flop=False)
    try:
        from rtff import draw_rtff
        ff, fp = draw_rtff()
    except ImportError:
        ff, fp = None, None
    c = LY.create_cell("specpair")
    c.insert(pya.DCellInstArray(sa.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(-XP, 0))))
    c.insert(pya.DCellInstArray(sa.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(XP, 0))))
    P = lambda x: x - XP                                      # noqa: E731  P's local x to the block's
    M = lambda x: XP - x                                      # noqa: E731  M's (mirrored)
    # --- the latch: its sap pin level with P's outp ---
    _, _, y0 = lp["sap"]
    yL = pts["outp"][1] - y0
    c.insert(pya.DCellInstArray(lat.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, yL))))
    for sa_net, pin, side in (("outp", "sap", P), ("outn", "san", P), ("outp", "sam", M), ("outn", "smn", M)):
        xo, yo = pts[sa_net]
        _, xl, yl = lp[pin]
        xs = side(xo)
        if sa_net == "outn":                                  # the core's outn leaves on Metal1, under
            via(c, xs, yo, 1, 2)                              # outp's line: up to its pin's height on Metal2
        wire(c, "Metal2", [(xs, yo), (xs, yl + yL), (xl, yl + yL)])
    # --- inputs: Metal4 lines over the cores' tops, pins by the top edge ---
    xi, yi = pts["inp"]
    ylat_top = max(y for n, (m, x, y) in lp.items() if n in ("selq", "selqb", "dmux", "dmuxb")) + yL
    y_inp = max(yi, ylat_top + 0.6)
    y_inn = y_inp + 3.0                                        # 2.8 um apart: little C between them
    for x in (P(xi), M(xi), P(-xi), M(-xi)):
        wire(c, "Metal3", [(x, yi), (x, y_inp)])
    for x in (P(xi), M(xi)):
        via(c, x, y_inp, 3, 4, vertical="vh")
    for x in (P(-xi), M(-xi)):
        wire(c, "Metal3", [(x, y_inp), (x, y_inn)])
        via(c, x, y_inn, 3, 4, vertical="vh")
    wire(c, "Metal4", [(P(xi), y_inp), (M(xi), y_inp)])
    wire(c, "Metal4", [(P(-xi), y_inn), (M(-xi), y_inn)])
    ytop = y_inn + 0.6
    label(c, "Metal4", "inp", -0.1, y_inp - 0.1, 0.1, y_inp + 0.1)
    label(c, "Metal4", "inn", -0.1, y_inn - 0.1, 0.1, y_inn + 0.1)
    # --- the loop's nets from the latch's top up to the top edge, each pair's two lines 2 um apart
    # (a Metal4 jog just over the latch: the selects in, dmux and dmuxb out) ---
    for n in ("selq", "selqb", "dmux", "dmuxb"):
        m, x, y = lp[n]
        xt, yj = XTOP[n], y + yL + (1.4 if n.startswith("dmux") else 0.6)
        wire(c, m, [(x, y + yL), (x, yj)])
        via(c, x, yj, 3, 4, vertical="vh")
        via(c, xt, yj, 3, 4, vertical="vh")
        wire(c, "Metal4", [(x, yj), (xt, yj)])
        wire(c, m, [(xt, yj), (xt, ytop)])
        label(c, m, n, xt - 0.1, ytop - 0.3, xt + 0.1, ytop)
    # --- clock: Metal5 under the cores from the left edge to both axes; the flop under the latch ---
    ycl = -0.3
    xleft = P(-9.0)
    wire(c, "Metal5", [(xleft, ycl), (M(0.0), ycl)])
    label(c, "Metal5", "clk", xleft, ycl - 0.1, xleft + 0.2, ycl + 0.1)
    wire(c, "Metal5", [(xleft, 0.6), (xleft + 0.6, 0.6)])      # clkb: the lane's wire ends here
    label(c, "Metal5", "clkb", xleft, 0.5, xleft + 0.2, 0.7)
    ybot = tp["vdd"][2]
    ylow = ybot - 1.9 - DY * 15
    if ff is not None:
        _, xd, yd = fp["dd"]
        yF = yL - 0.6 - yd                                     # the flop's top 0.6 under the latch
        c.insert(pya.DCellInstArray(ff.cell_index(), pya.DTrans(pya.DTrans.R0, pya.DVector(0, yF))))
        xm = lp["qcol"][1]                                     # the latch's dmux column, on down
        wire(c, "Metal3", [(xm, yL + 1.2), (xm, yL - 0.3), (xd, yL - 0.3), (xd, yF + yd)])
        m, xk, yk = fp["ck"]
        wire(c, "Metal5", [(xk, ycl), (xk, yF + yk)])
        m, xq, yq = fp["q"]
        wire(c, m, [(xq, yF + yq), (xq, ylow - 0.6)])
        label(c, m, "d", xq - 0.1, ylow - 0.6, xq + 0.1, ylow - 0.3)
        # its rails out past its sides (vss left, vdd right), on Metal4 down to the supply lines
        for net, yr, xs in (("vss", ylow - 1.0, -5.0), ("vdd", ylow - 1.5, 5.0)):
            m, ys = fp[net]
            ys = min(ys) if isinstance(ys, tuple) else ys
            wire(c, "Metal1", [(xs, yF + ys), (xs * 0.85, yF + ys)], 0.4)
            via(c, xs, yF + ys, 1, 4)
            wire(c, "Metal4", [(xs, yF + ys), (xs, yr)])
            via(c, xs, yr, 4, 5, vertical="vh")
    # --- codes under the arrays ---
    yvss = ybot - 0.4                                          # the StrongARM's vss line (Metal5)
    # tapt_k: P's ta_k to M's tb_k on a Metal5 line under the arrays. The Metal4 stubs (ta8..15)
    # take the upper lines, so the Metal3 stubs beside them (0.06 um off) pass under their vias
    # to the lower ones. P's tb and M's ta are held low: the Metal4 stubs on the StrongARM's vss
    # line (yvss), the Metal3 stubs on a second vss line (yv2) fed from the same rail.
    yv2 = ybot - 1.45
    order = list(range(8, 16)) + list(range(1, 8))
    for n, k in enumerate(order):
        ma, xa, _ = tp[f"ta{k}"]
        yk = ybot - 1.9 - DY * n
        lvl = int(ma[-1])
        for x in (P(xa), M(-xa)):
            wire(c, ma, [(x, ybot), (x, yk)])
            via(c, x, yk, lvl, 5, vertical="v" * (5 - lvl) + "h")
        wire(c, "Metal5", [(P(xa), yk), (M(-xa), yk)])
        label(c, "Metal5", f"tapt{k}", -0.1, yk - 0.1, 0.1, yk + 0.1)
        yt_ = yvss if lvl == 4 else yv2
        for x in (P(-xa), M(xa)):
            wire(c, ma, [(x, ybot), (x, yt_)])
            via(c, x, yt_, lvl, 5, vertical="v" * (5 - lvl) + "h")
    for side, x_end in ((P, -0.8), (M, 6.4)):                  # over P's tb stubs, M's ta stubs
        wire(c, "Metal4", [(side(-8.0), yvss), (side(-8.0), yv2)])
        via(c, side(-8.0), yv2, 4, 5, vertical="vh")
        wire(c, "Metal5", [(side(-8.0), yv2), (side(x_end), yv2)])
    ylow = ybot - 1.9 - DY * 15
    for b in range(6):
        ma, xa, _ = tp[f"trim{b}"]
        for x, name in ((P(xa), f"trimp{b}"), (M(xa), f"trimm{b}")):
            wire(c, ma, [(x, ybot), (x, ylow - 0.6)])
            label(c, ma, name, x - 0.1, ylow - 0.6, x + 0.1, ylow - 0.3)
    # supplies: the StrongARMs' rails (Metal4 at their outer edges) joined by Metal5 under the codes
    for net, xr, yr in (("vss", -8.0, ylow - 1.0), ("vdd", -8.6, ylow - 1.5)):
        for x in (P(xr), M(xr)):
            wire(c, "Metal4", [(x, ybot - 0.4), (x, yr)])
            via(c, x, yr, 4, 5, vertical="vh")
        wire(c, "Metal5", [(P(xr), yr), (M(xr), yr)])
        label(c, "Metal5", net, -0.1, yr - 0.1, 0.1, yr + 0.1)
    # the latch's supplies to the cores' lines
    for net in ("vdd", "vss"):
        m, x, y = lp[net]
        xc, yc = pts[net]
        join_supply(c, m, y + yL, yc, P, M)
    Path(OUT).parent.mkdir(parents=True, exist_ok=True)
    LY.write(OUT)


def join_supply(c, m, yl, yc, P, M):
    """The latch's supply rail (metal m, at yl, across the latch) to the cores' Metal2 line of the
    same net at yc: Metal2 from each core's line end in to beside the latch, up or down to the
    rail's height, a Metal1 stub into the rail."""
    for side in (P, M):
        x_core, x_edge, x_in = side(4.6), side(XP - 5.3), side(XP - 4.9)
        wire(c, "Metal2", [(x_core, yc), (x_edge, yc), (x_edge, yl)])
        via(c, x_edge, yl, 1, 2, vertical=False)
        wire(c, "Metal1", [(x_edge, yl), (x_in, yl)], 0.4)


main()

# specpair layout: the speculative slicer pair drawn by hand (the architecture, Layout; the review
# of the drawn slicer pair, DP-1..DP-4; the issue "Trim and tap off the regenerating nodes").
# Two instances of one StrongARM cell (strongarm.py: its core over its auxiliary pair), P on the
# left and M its mirror image on the right, each over its DAC (slicer_dac.py, one cell placed twice,
# M's mirrored, 3.3 um further out than its StrongARM so that the column between the DACs holds the
# shared parts); the selecting latch and the retime flop (srlatch.py, rtff.py) between the
# StrongARMs' outputs; under the flop the DACs' shared bias (slicer_bias's transistors), and under
# that, beside the tap rows, its two long resistors and the tap code's risers; the tap code's
# inverters at the foot. P's DAC takes the tap code on its raising halves (ta, tab) and holds its
# lowering halves (tb low, tbb high); M the reverse: the two differ only in this wiring.
#   klayout -zz -r layout/specpair.py -rd out=build/layout/specpair.gds   (`make layout`)
# Edges: the inputs and the DFE loop's nets (selq, selqb, dmux, dmuxb) by the top (the loop nets
# cross the inputs once, on other metals); the clock by the left; the codes (tapt, trims), d and
# the supplies by the bottom. Every port is labelled on metal in this cell.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pya                                                     # noqa: E402

import slicer_dac as sd                                        # noqa: E402
import draw                                                    # noqa: E402
from draw import LY, Strip, box, label, pcell, tie, via, wire  # noqa: E402
from srlatch import draw_latch                                 # noqa: E402
from strongarm import strongarm                                # noqa: E402

OUT = globals().get("out") or "build/layout/specpair.gds"
XP = 13.2                  # the StrongARMs' axes at -+XP: their outputs meet the latch's pins
DX = 3.3                   # the DACs' axes 3.3 um further out (-+(XP + DX))
XTOP = {"dmux": -2.55, "selq": -0.51, "selqb": 0.51, "dmuxb": 2.55}   # the loop nets at the top edge
XJ1, XJ2 = 8.85, 8.4      # the jumpers (Metal3) wiring each DAC's tu / td to its vl / vr
XTV, XTD = 7.05, 7.5       # the supply lines (Metal3, vss and vdd) either side of the middle column
XNC, XVC = 7.95, 6.6       # ncm and vcs (Metal3) from the DACs' feet up to the bias, either side,
                           # the supply lines between them: ncm (the common-mode loop's output) and
                           # vcs (its sense input) side by side coupled 19 fF (design note
                           # "Layout: the common-mode loop's output beside its input")
XNB, XVI = 6.15, 5.7       # nb (from the DACs' trim arrays) and vic (from the inputs' resistors)


def inst(c, cell, x, y, mirror=False):
    c.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))))


def main():
    sa, pts = strongarm()
    dac, dp = sd.draw_dac()
    bias, bp = sd.draw_bias()
    lat, lp = draw_latch(flop=False)
    from rtff import draw_rtff
    ff, fp = draw_rtff()
    c = LY.create_cell("specpair")
    XD_ = XP + DX
    yD = pts["ybot"] - 0.8                                    # the DACs' top edge
    inst(c, sa, -XP, 0)
    inst(c, sa, XP, 0, mirror=True)
    inst(c, dac, -XD_, yD)
    inst(c, dac, XD_, yD, mirror=True)
    P = lambda x: x - XP                                      # noqa: E731  P's StrongARM's local x to the block's
    M = lambda x: XP - x                                      # noqa: E731
    PD = lambda x: x - XD_                                    # noqa: E731  P's DAC's
    MD = lambda x: XD_ - x                                    # noqa: E731
    # --- each StrongARM's vl / vr to its DAC's (Metal3 jogs under the StrongARM) ---
    yj = pts["ybot"] - 0.4
    for side, dside in ((P, PD), (M, MD)):
        for net in ("vl", "vr"):
            xs, ys = pts[net]
            xd = dp[net][1]
            wire(c, "Metal3", [(side(xs), ys), (side(xs), yj), (dside(xd), yj), (dside(xd), yD)])
    # --- supplies: each StrongARM's rails (Metal4) to its DAC's (Metal5), vss lower ---
    for side, dside in ((P, PD), (M, MD)):
        for net, yy in (("vss", pts["ybot"] - 0.65), ("vdd", pts["ybot"] - 0.2)):
            xr = {"vss": -9.5, "vdd": -10.1}[net]
            wire(c, "Metal4", [(side(xr), pts["ybot"]), (side(xr), yy), (dside(xr), yy)])
            via(c, dside(xr), yy, 4, 5, vertical="hv")
            wire(c, "Metal5", [(dside(xr), yy), (dside(xr), yD)])
    # --- the latch: its sap pin level with P's outp ---
    _, _, y0 = lp["sap"]
    yL = pts["outp"][1] - y0
    inst(c, lat, 0, yL)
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
    y_inn = y_inp + 3.0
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
    # --- the loop's nets from the latch's top up to the top edge ---
    for n in ("selq", "selqb", "dmux", "dmuxb"):
        m, x, y = lp[n]
        xt, yj_ = XTOP[n], y + yL + (1.4 if n.startswith("dmux") else 0.6)
        wire(c, m, [(x, y + yL), (x, yj_)])
        via(c, x, yj_, 3, 4, vertical="vh")
        via(c, xt, yj_, 3, 4, vertical="vh")
        wire(c, "Metal4", [(x, yj_), (xt, yj_)])
        wire(c, m, [(xt, yj_), (xt, ytop)])
        label(c, m, n, xt - 0.1, ytop - 0.3, xt + 0.1, ytop)
    # --- the clock: Metal5 from the left edge under the cores to both axes; the flop's from it ---
    ycl = -0.3
    xleft = PD(-10.5)
    wire(c, "Metal5", [(xleft, ycl), (M(0.0), ycl)])
    label(c, "Metal5", "clk", xleft, ycl - 0.1, xleft + 0.2, ycl + 0.1)
    wire(c, "Metal5", [(xleft, 0.6), (xleft + 0.6, 0.6)])      # clkb: the lane's wire ends here
    label(c, "Metal5", "clkb", xleft, 0.5, xleft + 0.2, 0.7)
    _, xd, yd = fp["dd"]
    yF = yL - 0.6 - yd
    inst(c, ff, 0, yF)
    xm = lp["qcol"][1]
    wire(c, "Metal3", [(xm, yL + 1.2), (xm, yL - 0.3), (xd, yL - 0.3), (xd, yF + yd)])
    m, xk, yk = fp["ck"]
    wire(c, "Metal5", [(xk, ycl), (xk, yF + yk)])
    # the latch's supplies to the cores' lines
    for net in ("vdd", "vss"):
        m, x, y = lp[net]
        join_supply(c, y + yL, pts[net][1], P, M)
    # --- the bias, under the flop ---
    yB = yF - 0.6 - bp["ytop"]
    inst(c, bias, 0, yB)
    T = {n: y + yB for n, y in bp["T"].items()}
    ybias_bot = bp["ybot"] + yB
    # --- the tie lines (Metal3) either side of the middle column: vss at -+XTV, vdd at -+XTD, from
    # the flop down to the foot; the flop's and the bias's rails to them ---
    ytap = [yD + y for k, h, y in dp["trows"]]
    yfoot = yD + dp["ybottom"]
    ybus_s, ybus_d = yfoot - 0.6, yfoot - 1.2                  # the bottom supply lines (Metal4)
    # the tap code's inverters' rows at the foot (drawn below): their sizes from the schematic (sa_tapinv, sized for the lines' wire); each row 4.5 um for the
    # minimum inverter, taller by the extra heights of its two diffusions
    tdv = sd.devices("sa_tapinv", "specpair.spice")
    wn_t, wp_t = sd.size(tdv["XMN"])[0], sd.size(tdv["XMP"])[0]
    ry = sd.rail_dy(wn_t, wp_t)                                # the vdd rail above a row's yN
    rp = 4.5 + ry - 1.76                                       # the rows' pitch
    ybank = ybus_d - 3.3 - rp - (ry - 1.76)                    # under the bottom supply lines
    for sx in (-1, 1):
        for net, xt in (("vss", XTV), ("vdd", XTD)):
            wire(c, "Metal3", [(sx * xt, yF + 6.2), (sx * xt, ybank - 0.6)])
            yb_ = ybus_s if net == "vss" else ybus_d
            via(c, sx * xt, yb_, 3, 4, vertical="vh")
    m, ys_ = fp["vss"]
    for y in ys_[:1]:                                          # the flop's lower vss rail (Metal1) out to the lines
        for sx in (-1, 1):
            x0 = 4.6 if sx > 0 else -4.8
            box(c, "Metal1", min(x0, sx * XTV), yF + y - 0.08, max(x0, sx * XTV), yF + y + 0.08)
            via(c, sx * XTV, yF + y, 1, 3, vertical="hhv")
    m, yv_ = fp["vdd"]
    for sx in (-1, 1):
        x0 = 4.6 if sx > 0 else -4.8
        box(c, "Metal1", min(x0, sx * (XTV - 0.3)), yF + yv_ - 0.08, max(x0, sx * (XTV - 0.3)), yF + yv_ + 0.08)
        via(c, sx * (XTV - 0.3), yF + yv_, 1, 2, vertical=False)
        wire(c, "Metal2", [(sx * (XTV - 0.3), yF + yv_), (sx * XTD, yF + yv_)])
        via(c, sx * XTD, yF + yv_, 2, 3, vertical="hv")
    for net, yy, x0 in (("vss", bp["yvss"] + yB, -7.6), ("vdd", bp["yvdd"] + yB, -7.3)):
        xt = XTV if net == "vss" else XTD
        box(c, "Metal1", -xt, yy - 0.08, x0, yy + 0.08)
        via(c, -xt, yy, 1, 3, vertical="vhv")
    # --- the DACs' nb, ncm and vcs to the bias's tracks ---
    for sx, dside in ((-1, PD), (1, MD)):
        _, xn, yn = dp["nb"]
        xe = dside(xn)
        wire(c, "Metal2", [(xe, yD + yn), (sx * XNB, yD + yn)])
        via(c, sx * XNB, yD + yn, 2, 3, vertical="hv")
        wire(c, "Metal3", [(sx * XNB, yD + yn), (sx * XNB, T["nb"])])
        via(c, sx * XNB, T["nb"], 2, 3, vertical="hv")
        for net, xcol in (("ncm", XNC), ("vcs", XVC)):
            _, xn, yn = dp[net]
            wire(c, "Metal2", [(dside(xn), yD + yn), (sx * xcol, yD + yn)])
            via(c, sx * xcol, yD + yn, 2, 3, vertical="vv")
            wire(c, "Metal3", [(sx * xcol, yD + yn), (sx * xcol, T[net])])
            via(c, sx * xcol, T[net], 2, 3, vertical="hv")
    # --- the tap code: each step's two lines (Metal4) across the middle column at its row, from
    # P's DAC's pins to M's (both DACs take it on their ta / tab), and its two risers (Metal5)
    # from its inverter at the foot up to them ---
    xr0 = -6.45
    rises = {}
    for k, h, yc in dp["trows"]:
        yc += yD
        for j, (net, yy) in enumerate(((f"tapt{k}", yc + 0.255), (f"taptb{k}", yc - 0.255))):
            xr = xr0 + 0.45 * (2 * (k - 1) + j)
            rises[net] = (xr, yy)
            wire(c, "Metal4", [(-(XD_ - sd.XIN), yy), (XD_ - sd.XIN, yy)])
            via(c, xr, yy, 4, 5, vertical="hv")
    # --- each DAC's tu / td to its vl / vr: P tu-vl, td-vr; M tu-vr, td-vl (Metal3 jumpers) ---
    for sx, pairs in ((-1, (("tu_e", "vl_e", XJ1), ("td_e", "vr_e", XJ2))),
                      (1, (("tu_e", "vr_e", XJ1), ("td_e", "vl_e", XJ2)))):
        for a, b, xj in pairs:
            ya_, yb_ = yD + dp[a][2], yD + dp[b][2]
            for yy in (ya_, yb_):
                wire(c, "Metal2", [(sx * (XD_ - sd.XIN), yy), (sx * xj, yy)])
                via(c, sx * xj, yy, 2, 3, vertical="hv")
            wire(c, "Metal3", [(sx * xj, ya_), (sx * xj, yb_)])
    # --- the two long resistors of the bias beside the risers: XRB (rppd, ng1 - vss) left and XST
    # (rhigh, vdd - nd1) right, each as three series segments under the code lines ---
    bdv = sd.devices("slicer_bias", "slicer_dac.spice")
    yr0 = ybias_bot - 1.0                                      # their upper heads' level
    for name, kind, x0, sx_, a_net, b_net in (("XRB", "rppd", -4.3, -1, "ng1", "vss"), ("XST", "rhigh", -2.6, 1, "nd1", "vdd")):
        w, l, _ = sd.size(bdv[name])
        nseg = max(3, int(round(l / 20.0)))
        if nseg <= 6:
            (xa, ya), (xb, yb), n = sd.rppd_series(c, x0, yr0, w, l, l / nseg, kind, sx_)
        else:                                                   # two rows of segments, joined at the end
            (xa, ya), (x1_, y1_), n = sd.rppd_series(c, x0, yr0, w, l / 2, l / nseg, kind, sx_)
            (x2_, y2_), (xb, yb), n = sd.rppd_series(c, x1_, yr0 - l / nseg - 1.6, w, l / 2, l / nseg, kind, -sx_)
            for yy in (y1_, y2_):
                via(c, x1_, yy, 1, 2, vertical="hv")
            wire(c, "Metal2", [(x1_, y1_), (x1_, y2_)])
        # the first segment's upper head to its track (Metal3 up), the far end to its tie line
        via(c, xa, ya, 1, 3, vertical="hhv")
        xt = a_net
        wire(c, "Metal3", [(xa, ya), (xa, T[a_net])])
        via(c, xa, T[a_net], 2, 3, vertical="hv")
        box(c, "Metal2", min(xa, -7.6), T[a_net] - 0.1, max(xa, -7.6), T[a_net] + 0.1)
        xtie = -XTV if b_net == "vss" else -XTD                # both to the left's lines
        via(c, xb, yb, 1, 2, vertical=False)
        wire(c, "Metal2", [(xb, yb), (xtie, yb)])
        via(c, xtie, yb, 2, 3, vertical="vv")
    # --- the inputs' resistors XRI1 (inp) and XRI2 (inn) over the cores, their far ends (vic) down
    # the block's outer edges and across the DACs between two tap rows to the bias's vic track ---
    wi, li, _ = sd.size(bdv["XRI1"])
    ygap = (ytap[1] + ytap[2]) / 2                             # between tap rows 2 and 3
    xo = XD_ + 10.6 + 0.6                                      # outside the DACs' rails
    for sx, x0, net in ((-1, P(xi), "inp"), (1, M(-xi), "inn")):
        ytr = y_inn + 1.2 + 0.43 + li / 4 + 0.0
        (xa, ya), (xb, yb), n = sd.rppd_series(c, x0, ytr, wi, li, li / 4.0, "rhigh", sx)
        wire(c, "Metal3", [(x0, y_inp if net == "inp" else y_inn), (x0, yb if False else ya)])
        via(c, xa, ya, 1, 3, vertical="hhv")
        via(c, xb, yb, 1, 4, vertical="hhhv")
        wire(c, "Metal4", [(xb, yb), (sx * xo, yb), (sx * xo, ygap), (sx * XVI, ygap)])
        via(c, sx * XVI, ygap, 3, 4, vertical="vh")
        wire(c, "Metal3", [(sx * XVI, ygap), (sx * XVI, T["vic"])])
        via(c, sx * XVI, T["vic"], 2, 3, vertical="hv")
    # --- the tap code's inverters at the foot, two rows, each under its two risers: input on
    # tapt_k's (which runs on to the pin at the bottom edge), output up to taptb_k's ---
    ybot_edge = ybank - 1.6
    for k in range(1, 16):
        xr_in = rises[f"tapt{k}"][0]
        row = (k - 1) % 2
        yN = ybank + rp * row
        (xi_, yi_), (xo_, yo_) = sd.inverter(c, xr_in + 0.5, yN, False, wn_t, wp_t)
        via(c, xi_, yi_, 1, 5, vertical="hvvvv")
        wire(c, "Metal5", [(xi_, ybot_edge), (xi_, rises[f"tapt{k}"][1])])
        label(c, "Metal5", f"tapt{k}", xi_ - 0.1, ybot_edge, xi_ + 0.1, ybot_edge + 0.3)
        xt_ = rises[f"taptb{k}"][0]
        box(c, "Via1", xo_ - 0.095, yo_ - 0.095, xo_ + 0.095, yo_ + 0.095)
        box(c, "Metal1", xo_ - 0.145, yo_ - 0.145, xo_ + 0.145, yo_ + 0.145)
        box(c, "Metal2", xt_ - 0.1, yo_ - 0.1, xo_ + 0.145, yo_ + 0.1)
        via(c, xt_, yo_, 2, 5, vertical="vvvv")
        wire(c, "Metal5", [(xt_, yo_), (xt_, rises[f"taptb{k}"][1])])
    for row in (0, 1):                                          # the rows' rails, well and ties
        yN = ybank + rp * row
        yP = yN + max(wn_t, 0.3) + 0.9                          # the PMOS's diffusion
        box(c, "Metal1", -7.6, yN - 0.45, 7.6, yN - 0.29)
        box(c, "Metal1", -7.6, yN + ry - 0.08, 7.6, yN + ry + 0.08)
        box(c, "NWell", -7.4, yP - 0.31, 7.6, yN + ry + 1.14)
        for x in (-5.0, 0.0, 5.0):
            draw.place(c, pcell("ntap1", w="1u", l="0.6u"), x - 0.5, yN + ry + 0.24)
            box(c, "Metal1", x - 0.08, yN + ry, x + 0.08, yN + ry + 0.54)
        via(c, -XTV, yN - 0.37, 1, 3, vertical="hhv")
        via(c, XTD, yN + ry, 1, 3, vertical="hhv")
        for x in (-7.0, 7.2):
            tie(c, "ptap1", x, yN - 0.37 - 0.5)
            box(c, "Metal1", x - 0.08, yN - 0.87, x + 0.08, yN - 0.37)
    # --- the codes and supplies at the bottom edge ---
    for side, pre in ((PD, "trimp"), (MD, "trimm")):
        for b in range(6):
            m, x, y = dp[f"trim{b}"]
            wire(c, "Metal5", [(side(x), yD + y), (side(x), ybot_edge)])
            label(c, "Metal5", f"{pre}{b}", side(x) - 0.1, ybot_edge, side(x) + 0.1, ybot_edge + 0.3)
        for net, yy in (("vss", ybus_s), ("vdd", ybus_d)):
            m, x, y = dp[net]
            wire(c, "Metal5", [(side(x), yD + y), (side(x), yy)])
            via(c, side(x), yy, 4, 5, vertical="hv")
    for net, yy in (("vss", ybus_s), ("vdd", ybus_d)):
        x0, x1 = PD(-10.1) - 0.2, MD(-10.1) + 0.2
        wire(c, "Metal4", [(x0, yy), (x1, yy)])
        label(c, "Metal4", net, x0, yy - 0.1, x0 + 0.2, yy + 0.1)
    # d: the flop's output, over to a Metal5 line right of the risers, down to the bottom edge
    m, xq, yq = fp["q"]
    via(c, xq, yF + yq, 3, 5, vertical="vvh")
    wire(c, "Metal5", [(xq, yF + yq), (7.3, yF + yq), (7.3, ybot_edge)])
    label(c, "Metal5", "d", 7.2, ybot_edge, 7.4, ybot_edge + 0.3)
    Path(OUT).parent.mkdir(parents=True, exist_ok=True)
    LY.write(OUT)


def join_supply(c, yl, yc, P, M):
    """The latch's supply rail (at yl, across the latch) to the cores' Metal2 line of the same net
    at yc: Metal2 from each core's line end in to beside the latch, up or down to the rail's height,
    a Metal1 stub into the rail."""
    for side in (P, M):
        x_core, x_edge, x_in = side(4.6), side(XP - 5.3), side(XP - 4.9)
        wire(c, "Metal2", [(x_core, yc), (x_edge, yc), (x_edge, yl)])
        via(c, x_edge, yl, 1, 2, vertical=False)
        wire(c, "Metal1", [(x_edge, yl), (x_in, yl)], 0.4)


main()

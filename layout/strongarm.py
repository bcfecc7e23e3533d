# The StrongARM slicer (circuits/strongarm.spice) drawn by hand: the core, and under it the
# auxiliary pair (vr on x2, vl on x1) with its clocked footer (aux_row). One cell serves both
# slicers of the pair: P and M are two instances of it, M mirrored; their DACs (slicer_dac.py)
# differ only in the top level's wiring of tu / td.
#
# Symmetry: the cell's axis is x = 0; the x1 half (x < 0) and the x2 half are mirror images with
# the nets exchanged (x1 <-> x2, inp <-> inn, outn <-> outp), so both integration nodes carry the
# same wire. The input pair is a cross-quad (common centroid): the upper input row is A|B, the lower
# B|A, each piece two fingers of 1.5 um about its tail contact, the kickback dummies (XKD) at the
# row ends as end dummies on the x nodes.
#
# Rows, top to bottom (every gate l = 0.13 um, contact to contact 0.51 um):
#   tail switch XMT, gates contacted above, the clock over them
#   input row 1 (A|B), gates contacted above; inputs arrive from the top edge
#   input row 2 (B|A), gates contacted below; the tails of both rows joined straight
#   cross-coupled NMOS (XMNP left, XMNN right), each lined up with its PMOS: the gates are
#     straight poly lines from the PMOS to the NMOS, a poly bar in the gap contacted once
#   PMOS: x1 reset, XMPP, outn reset, outputs' equaliser on the axis, outp reset, XMPN, x2 reset,
#     the clock gates contacted above (in the NMOS/PMOS gap)
#   x equaliser XME1 on the axis
# The outputs leave the core in the NMOS/PMOS gap toward the latch (right edge), outn under outp,
# each passing one side's PMOS clock gates (each output as much clk); outp goes down to its pin
# past the x2 reset, not over its diffusion (x2 to outp as x1 to outn, DP-3).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LY, Strip, box, diff_via, gate_contact, label, s, tie, via, wire   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

L13 = 0.13
XT = 2.985            # the x trunks (Metal3), at XMR3's inner x diffusion


def core(c):
    """Draws the core into cell c above y = 0; returns its points for the array and the top level."""
    # --- PMOS (top-aligned at yp, gates contacted above, in the NMOS/PMOS gap) ---
    yp = 3.0
    sa_l = Strip(c, "pmos", -4.155, yp, 1.0, ["x1", (L13, "clk"), "vdd", (L13, "clk"), "x1"], flip=True)      # XMR3
    sb_l = Strip(c, "pmos", -2.535, yp, 0.75, ["vdd", (L13, "outp"), "outn", (L13, "outp"), "vdd",
                                               (L13, "clk"), "outn"], flip=True)                           # XMPP, XMR1
    sc = Strip(c, "pmos", -0.405, yp, 0.5, ["outn", (L13, "clk"), "outp"], flip=True)                      # XME2
    sb_r = Strip(c, "pmos", 0.705, yp, 0.75, ["outp", (L13, "clk"), "vdd", (L13, "outn"), "outp",
                                              (L13, "outn"), "vdd"], flip=True)                            # XMR2, XMPN
    sa_r = Strip(c, "pmos", 2.835, yp, 1.0, ["x2", (L13, "clk"), "vdd", (L13, "clk"), "x2"], flip=True)       # XMR4
    # x equaliser XME1 (1.5 um) on the axis, under XME2; its gate runs on into XME2's (both clk)
    se = Strip(c, "pmos", -0.405, 2.2, 1.5, ["x1", (L13, "clk"), "x2"], flip=True)
    # --- cross-coupled NMOS, gates contacted below, each over its PMOS's gates ---
    ynx = 4.9
    nl = Strip(c, "nmos", -2.535, ynx, 1.0, ["x1", (L13, "outp"), "outn", (L13, "outp"), "x1"])             # XMNP
    nr = Strip(c, "nmos", 1.215, ynx, 1.0, ["x2", (L13, "outn"), "outp", (L13, "outn"), "x2"])              # XMNN
    # --- input rows (cross-quad), kickback dummies at the row ends ---
    yi2 = nl.top + 1.15
    i2l = Strip(c, "nmos", -2.13, yi2, 1.5, ["x2", (L13, "inp"), "x2", (L13, "inn"), "tail", (L13, "inn"), "x2"])
    i2r = Strip(c, "nmos", 0.30, yi2, 1.5, ["x1", (L13, "inp"), "tail", (L13, "inp"), "x1", (L13, "inn"), "x1"])
    yi1 = yi2 + 2.05
    i1l = Strip(c, "nmos", -2.13, yi1, 1.5, ["x1", (L13, "inn"), "x1", (L13, "inp"), "tail", (L13, "inp"), "x1"])
    i1r = Strip(c, "nmos", 0.30, yi1, 1.5, ["x2", (L13, "inn"), "tail", (L13, "inn"), "x2", (L13, "inp"), "x2"])
    # --- tail switch: 6 fingers of 1.33 um about a vss contact on the axis ---
    yt = yi1 + 2.6
    rt = Strip(c, "nmos", -1.68, yt, 1.33, ["tail"] + sum([[(L13, "clk"), n] for n in
                                                           ["vss", "tail", "vss", "tail", "vss", "tail"]], []))
    # XT: the x trunks (Metal3), at XMR3's inner x diffusion
    pts = {"x1": (-XT, 0.0), "x2": (XT, 0.0), "clk": (0.0, 0.0)}

    # === PMOS gates and the inverters' links ===
    for st in (sa_l, sb_l, sc, sb_r, sa_r):
        for xg, l, net, w in st.gates:
            if not (st is sc) and net == "clk":           # XME2's gate is reached through XME1's poly
                gate_contact(c, st, xg, l, below=False)
    yh_p, yh_n = 3.84, 4.27                              # the two cross links (outp lower, outn upper)
    # each inverter's gates: straight poly from its PMOS to its NMOS (no Metal1 beside the drain's
    # Metal2 column between them), the two fingers joined by a poly bar in the gap and contacted
    # at its inner end, clear of that column
    gl = [g[0] for g in nl.gates]
    gr = [g[0] for g in nr.gates]
    XB = 1.48                                            # the bars' contacts: 0.18 from the drain column's Metal1 pads
    for gs, yb, xc in ((gl, yh_p, -XB), (gr, yh_n, XB)):
        for xg in gs:
            box(c, "GatPoly", xg - L13 / 2, yp, xg + L13 / 2, ynx)
        box(c, "GatPoly", min(gs + [xc]) - 0.15, yb - 0.15, max(gs + [xc]) + 0.15, yb + 0.15)
        box(c, "Cont", xc - 0.08, yb - 0.08, xc + 0.08, yb + 0.08)
        box(c, "Metal1", xc - 0.13, yb - 0.08, xc + 0.13, yb + 0.08)
    wire(c, "Metal1", [(-XB, yh_p), (0.255, yh_p)], 0.16)    # left inverter's gates (outp) to outp's diffusion
    wire(c, "Metal1", [(XB, yh_n), (-0.255, yh_n)], 0.16)
    via(c, 0.255, yh_p, 1, 2)
    via(c, -0.255, yh_n, 1, 2)
    # XME1 / XME2 gate: one poly line on the axis
    box(c, "GatPoly", -0.065, se.top, 0.065, sc.y0)
    # === output diffusions ===
    yo = 2.62                                            # mid-height of the 0.75 um PMOS devices
    for x in (-1.875, -0.855, -0.255, 1.875, 0.855, 0.255):
        via(c, x, yo, 1, 2, vertical=abs(x) < 0.5)
    wire(c, "Metal2", [(-1.875, yo), (-0.255, yo), (-0.255, yh_n)])
    wire(c, "Metal2", [(1.875, yo), (0.255, yo), (0.255, yh_p)])
    via(c, -1.875, ynx + 0.25, 1, 2, vertical=False)
    via(c, 1.875, ynx + 0.25, 1, 2, vertical=False)
    wire(c, "Metal2", [(-1.875, yo), (-1.875, ynx + 0.25)])
    wire(c, "Metal2", [(1.875, yo), (1.875, ynx + 0.25)])
    # outputs out to the latch (right edge), both over the gap, clear of XMR4's x2 diffusion and
    # its stacks (an outp line at yo there gave x2 0.4 fF more of outp than x1 of outn): outn down
    # from its link and out on Metal1 at yx past the PMOS clock gates, then up to yh_n at the edge;
    # outp on Metal2 from its NMOS drain's column at 4.15, above outn's line, and down past XMR4 to
    # yo. outp's link (yh_p) passes XMR1's clock gate and outn's line XMR4's: each output as much
    # clk (a femtofarad more of it on one output moved the slicer's threshold by about 28 mV)
    yx = 3.74
    wire(c, "Metal2", [(1.875, 4.15), (4.9, 4.15), (4.9, yo)])
    wire(c, "Metal1", [(XB, yh_n), (1.70, yh_n), (1.70, yx), (5.35, yx), (5.35, yh_n)], 0.16)
    pts["outp"] = (4.9, yo)
    pts["outn"] = (5.35, yh_n)
    # === vdd: the PMOS sources down to a Metal2 line under the row ===
    yv = 1.75
    for st in (sa_l, sb_l, sb_r, sa_r):
        for x in st.xs("vdd"):
            wire(c, "Metal1", [(x, yv), (x, st.y0 + 0.1)], 0.16)
            via(c, x, yv, 1, 2, vertical=False)
    wire(c, "Metal2", [(-4.95, yv), (4.95, yv)])
    for sx in (-1, 1):                                   # well ties beyond the x resets
        tie(c, "ntap1", sx * 4.95, 2.25)
        wire(c, "Metal1", [(sx * 4.95, 2.25), (sx * 4.95, yv)], 0.26)
        via(c, sx * 4.95, yv, 1, 2, vertical=False)
    pts["vdd"] = (4.6, yv)
    # === x nodes: trunks on Metal3 at -+XT from the array (y 0) up to the first input row ===
    yx = {}
    for net, sx in (("x1", -1), ("x2", 1)):
        wire(c, "Metal3", [(sx * XT, 0.0), (sx * XT, yi1 + 0.4)])
        for st in (sa_l if sx < 0 else sa_r,):
            via(c, sx * XT, 2.2, 1, 3, vertical="hhh")   # XMR3 / XMR4 x diffusions, joined on Metal3
            via(c, sx * 4.005, 2.2, 1, 3, vertical="hhh")
            wire(c, "Metal3", [(sx * 4.005, 2.2), (sx * XT, 2.2)])
        # XME1's diffusion, on Metal2 at y 1.0
        via(c, sx * 0.255, 1.0, 1, 2)
        via(c, sx * XT, 1.0, 2, 3, vertical="hv")
        wire(c, "Metal2", [(sx * 0.255, 1.0), (sx * XT, 1.0)])
        # cross-coupled NMOS sources, on Metal2 at ynx + 0.75
        n = nl if sx < 0 else nr
        for x in n.xs(net):
            via(c, x, ynx + 0.75, 1, 2, vertical=False)
        wire(c, "Metal2", [(sx * XT, ynx + 0.75), (sx * 1.365, ynx + 0.75)])
        via(c, sx * XT, ynx + 0.75, 2, 3, vertical="hv")
    # input rows: x diffusions joined on Metal2 in each row at 0.4 above its lower edge
    for st, net in ((i1l, "x1"), (i1r, "x2"), (i2l, "x2"), (i2r, "x1")):
        xs = st.xs(net)
        for x in xs:
            via(c, x, st.y0 + 0.4, 1, 2)
        wire(c, "Metal2", [(min(xs), st.y0 + 0.4), (max(xs), st.y0 + 0.4)])
    # row 1's x1 (left) and x2 (right) straight to the trunks
    for st, sx in ((i1l, -1), (i1r, 1)):
        wire(c, "Metal2", [(sx * XT, st.y0 + 0.4), (sx * 1.98, st.y0 + 0.4)])
        via(c, sx * XT, st.y0 + 0.4, 2, 3, vertical="hv")
    # row 2's x2 (left) and x1 (right) cross over on Metal4 over the row, each to the other side's
    # trunk: x1 at its via's height (its Metal4 pad turned along the line), x2 up its own diffusion
    # column on Metal3 under x1's line, then over the row higher up. Neither line lies over an
    # input's Metal2 line (x1 and x2 see inp and inn alike, DP-3); the straight one carries 0.03 fF
    # more of clk, so it is x1's, which the top level's clock line passes in P but not in M
    ya, yb = yi2 + 0.4, yi2 + 1.2
    via(c, 1.47, ya, 2, 4, vertical="vvh")
    wire(c, "Metal4", [(1.47, ya), (-XT, ya)])
    via(c, -XT, ya, 3, 4, vertical="vh")
    via(c, -1.47, ya, 2, 3, vertical="vv")
    wire(c, "Metal3", [(-1.47, ya), (-1.47, yb)])
    via(c, -1.47, yb, 3, 4, vertical="vh")
    wire(c, "Metal4", [(-1.47, yb), (XT, yb)])
    via(c, XT, yb, 3, 4, vertical="vh")
    # === tails: rows 1 and 2 joined straight, then up to the tail switch on Metal3 ===
    for sx in (-1, 1):
        x = sx * 0.96
        wire(c, "Metal1", [(x, yi2 + 1.4), (x, yi1 + 0.1)], 0.16)
        via(c, x, yi1 + 1.15, 1, 4)                      # on Metal4, clear of the inputs' trunks
        wire(c, "Metal4", [(x, yi1 + 1.15), (x, yt + 1.0)])
        via(c, x, yt + 1.0, 2, 4, vertical="hvv")
    for x in rt.xs("tail"):
        via(c, x, yt + 1.0, 1, 2, vertical=False)
    wire(c, "Metal2", [(-1.53, yt + 1.0), (1.53, yt + 1.0)])
    # vss of the tail switch: Metal2 at yt + 0.3, out to the sides
    for x in rt.xs("vss"):
        via(c, x, yt + 0.3, 1, 2, vertical=False)
    wire(c, "Metal2", [(-4.6, yt + 0.3), (4.6, yt + 0.3)])
    pts["vss"] = (4.6, yt + 0.3)
    # substrate ties beside the NMOS rows, joined by Metal1 columns to the vss line
    for sx in (-1, 1):
        for y in (ynx + 0.5, yi2 + 0.75, yi1 + 0.75):
            tie(c, "ptap1", sx * 4.3, y)
        wire(c, "Metal1", [(sx * 4.3, ynx + 0.5), (sx * 4.3, yt + 0.3)], 0.16)
        via(c, sx * 4.3, yt + 0.3, 1, 2, vertical=False)
    # === inputs: pad rows above row 1 and below row 2, two Metal2 lines each ===
    span = {}
    for st, below in ((i1l, False), (i1r, False), (i2l, True), (i2r, True)):
        for xg, l, net, w in st.gates:
            xc, yc = gate_contact(c, st, xg, l, below=below, d=0.55)
            span.setdefault((below, net), []).append(xc)
            # row side: inp above row 1, inn below row 2 (each input near one row: x1 and x2 see
            # inp and inn alike, DP-3); far side: the other
            near = "inn" if below else "inp"
            ysgn = (1 if below else -1) * (1 if net == near else -1)
            yl = yc + ysgn * 0.21
            box(c, "Metal1", xc - 0.145, min(yc, yl) - 0.105, xc + 0.145, max(yc, yl) + 0.105)
            via(c, xc, yl, 1, 2, vertical=False)
    yA, yB = i1l.top + 0.55, i2l.y0 - 0.55
    for yc, sg, below in ((yA, -1, False), (yB, 1, True)):       # each line over its own pads only
        near, far = ("inn", "inp") if below else ("inp", "inn")
        for net, y in ((near, yc + sg * 0.21), (far, yc - sg * 0.21)):
            xs = span[(below, net)] + [-0.55 if net == "inp" else 0.55]
            wire(c, "Metal2", [(min(xs), y), (max(xs), y)])
    for net, x in (("inp", -0.55), ("inn", 0.55)):         # trunks 0.9 um apart: less C between them
        ys = [yA + (-0.21 if net == "inp" else 0.21), yB + (-0.21 if net == "inp" else 0.21)]
        for y in ys:
            via(c, x, y, 2, 3, vertical="hv")
        wire(c, "Metal3", [(x, min(ys)), (x, rt.top + 0.8)])
        pts[net] = (x, rt.top + 0.8)
    # === clock: tail-switch gates on a Metal1 bar; Metal5 trunk on the axis from the array ===
    ycl = rt.top + 0.26
    for xg, l, net, w in rt.gates:
        gate_contact(c, rt, xg, l, below=False)
    wire(c, "Metal1", [(rt.gates[0][0], ycl), (rt.gates[-1][0], ycl)], 0.16)
    wire(c, "Metal1", [(-1.6, ycl), (1.6, ycl)], 0.16)
    for x in (-1.53, 1.53):
        via(c, x, ycl + 0.05, 1, 5, vertical="hhvhh")
    wire(c, "Metal5", [(-1.53, ycl + 0.05), (1.53, ycl + 0.05)])
    # from the auxiliary footer's gate bar at (0, 0) (aux_row) to XME1's gate and the trunk
    via(c, 0.0, 0.0, 1, 5)
    xg, yg = gate_contact(c, se, 0.0, L13, below=True)
    wire(c, "Metal1", [(0.0, 0.0), (0.0, yg - 0.1)], 0.26)
    wire(c, "Metal5", [(0.0, 0.0), (0.0, ycl)])
    # PMOS clock gates: a Metal4 line over the NMOS/PMOS gap's lower contact row
    ygp = yp + 0.26
    via(c, 0.0, ygp, 4, 5, vertical="hv")
    for st in (sa_l, sb_l, sb_r, sa_r):
        g = st.gx("clk")
        wire(c, "Metal1", [(min(g), ygp), (max(g), ygp)], 0.16)
        x = g[0] if st in (sa_l, sb_l) else g[-1]
        if len(g) == 1:                                  # a lone gate: Metal1 for its area
            box(c, "Metal1", x - 0.145, ygp - 0.08, x + 0.145, ygp + 0.24)
        via(c, x, ygp + 0.05, 1, 4, vertical="hhhh")    # pads along the gate line, off outp's
    wire(c, "Metal4", [(-3.75, ygp), (3.75, ygp)])
    pts["top"] = ycl + 0.3
    return pts


def schematic():
    """{device: (nets d g s b, {param: value})} of the strongarm subckt (circuits/strongarm.spice):
    the auxiliary pair and its footer are drawn at the schematic's sizes."""
    out, inside, text = {}, False, []
    for line in (ROOT / "circuits" / "strongarm.spice").read_text().splitlines():
        line = line.split(" $")[0].rstrip()
        if line.startswith("+") and text:
            text[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            text.append(line)
    for line in text:
        w = line.split()
        if w[0].lower() == ".subckt":
            inside = w[1] == "strongarm"
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0].upper() == "X" and len(w) >= 6:
            out[w[0]] = (w[1:5], dict(kv.split("=") for kv in w[6:] if "=" in kv))
    return out


def um(v):
    return float(v.rstrip("u"))


def aux_devices():
    """The auxiliary pair (drains on x1 / x2, gates vl / vr), its source net and its clocked
    footer, found by their nets in the schematic: (left, right, footer, source net), each device
    as (finger width, fingers, l)."""
    sch = schematic()
    dev = lambda nets, p: (um(p["w"]) / int(p.get("ng", 1)), int(p.get("ng", 1)) * int(p.get("m", 1)), um(p["l"]))   # noqa: E731
    left = [(n, p) for n, p in sch.values() if n[0] == "x1" and n[1] == "vl"]
    right = [(n, p) for n, p in sch.values() if n[0] == "x2" and n[1] == "vr"]
    if len(left) != 1 or len(right) != 1:
        raise SystemExit("strongarm.py: the schematic has no single auxiliary device on x1 (gate vl) and on x2 (gate vr)")
    src = left[0][0][2]
    foot = [(n, p) for n, p in sch.values() if n[0] == src and n[1] == "clk" and n[2] == "vss"]
    if right[0][0][2] != src or len(foot) != 1:
        raise SystemExit(f"strongarm.py: the auxiliary pair's source {src} has no single clocked footer")
    return dev(*left[0]), dev(*right[0]), dev(*foot[0]), src


def aux_row(c, XT):
    """The auxiliary pair and its footer in a row under the x equaliser, mirror-symmetric about the
    axis: x1 | vl | a | clk | vss | clk | a | vr | x2 (more fingers a side where the schematic has
    them: the footer's next to the axis, the pair's outside; one diffusion where the footer's
    fingers are as wide as the pair's, else the pair's each side 0.24 um off the footer's). Its
    top edge at y = -0.26: the footer's gates meet in a poly bar on the axis, run on into the x
    equaliser's gate (both clk) and are contacted at (0, 0) under the core's clock stack. The
    drains go to the x trunks on Metal2, the source's contacts are joined on Metal2 across the
    axis under them; vl / vr leave down from contacts under the row. Returns its points."""
    (wa, na, la), (wr, nr, lr), (wf, nf, lf), src = aux_devices()
    if (wa, na, la) != (wr, nr, lr):
        raise SystemExit("strongarm.py: the auxiliary pair's two devices differ in the schematic")
    if nf % 2:                                    # drawn with one finger more, the same total
        wf, nf = round(wf * nf / (nf + 1) / 0.005) * 0.005, nf + 1  # width (the axis's symmetry)
    nf //= 2
    ytop = -0.36                                  # the axis column's Metal1 0.18 under the clock pad
    pitch = lambda l: l + 2 * 0.34 - 0.30                                          # noqa: E731
    # the footer from the axis outward (axis contact vss if it has an odd number of fingers a
    # side, else the source, so that its outer contacts are the source)
    fn = ["vss" if nf % 2 else src]
    for k in range(nf):
        fn.append(src if fn[-1] == "vss" else "vss")
    # the pair's side from the footer's outer source contact outward
    an = [src]
    for k in range(na):
        an.append("x" if an[-1] == src else src)

    def mirror(nets, gate, lname, rname, gl, gw):
        """The right half's [net, (l, gate, w), net, ...] from the axis outward, and the left half's
        sequence read left to right (its mirror image)."""
        half = [nets[0]]
        for n in nets[1:]:
            half += [(gl, gate, gw), n]
        name = lambda n, m: m.get(n, n) if isinstance(n, str) else (n[0], m.get(n[1], n[1]), n[2])   # noqa: E731
        return [name(n, lname) for n in reversed(half)], [name(n, rname) for n in half]

    R = {"x": "x2", "g": "vr"}
    Lm = {"x": "x1", "g": "vl"}
    hf = nf * pitch(lf) + 0.15                    # the footer's half width to its Activ edge
    if wf == wa and lf == la:
        lf_, rf_ = mirror(fn, "clk", {}, {}, lf, wf)
        la_, ra_ = mirror(an, "g", Lm, R, la, wa)
        seq = la_[:-1] + lf_[:-1] + rf_ + ra_[1:]
        row = [Strip(c, "nmos", -hf - na * pitch(la), ytop, wf, seq, flip=True)]
        xa0 = hf
    else:
        lf_, rf_ = mirror(fn, "clk", {}, {}, lf, wf)
        la_, ra_ = mirror(an, "g", Lm, R, la, wa)
        xa0 = hf + 0.24                           # the pair's Activ 0.24 um off the footer's
        row = [Strip(c, "nmos", -hf, ytop, wf, lf_[:-1] + rf_, flip=True),
               Strip(c, "nmos", -xa0 - na * pitch(la) - 0.30, ytop, wa, la_, flip=True),
               Strip(c, "nmos", xa0, ytop, wa, ra_, flip=True)]
    gx = lambda net: sorted(x for st in row for x in st.gx(net))                   # noqa: E731
    xs = lambda net: sorted(set(x for st in row for x in st.xs(net)))             # noqa: E731
    ybot = min(st.y0 for st in row)
    # footer gates: a poly bar above the row on into the x equaliser's gate, contacted on the axis
    fg = gx("clk")
    for xg in fg:
        box(c, "GatPoly", xg - lf / 2, ytop, xg + lf / 2, 0.15)
    box(c, "GatPoly", min(fg) - 0.065, -0.15, max(fg) + 0.065, 0.15)
    box(c, "GatPoly", -0.15, 0.0, 0.15, 0.59)     # on into XME1's gate pad (0.29..0.59)
    box(c, "Cont", -0.08, -0.08, 0.08, 0.08)
    box(c, "Metal1", -0.13, -0.145, 0.13, 0.145)
    # the pair's gates, contacted under the row (under its lowest edge); vl / vr's Metal3 stubs
    pts = {}
    for net in ("vl", "vr"):
        for xg in gx(net):
            st = [t for t in row if xg in t.gx(net)][0]
            yc = ybot - 0.36                      # its Metal1 pad 0.18 under the contacts' columns
            box(c, "GatPoly", xg - la / 2, yc, xg + la / 2, st.y0)
            box(c, "GatPoly", xg - 0.15, yc - 0.15, xg + 0.15, yc + 0.15)
            box(c, "Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
            box(c, "Metal1", xg - 0.145, yc - 0.16, xg + 0.145, yc + 0.16)
            via(c, xg, yc, 1, 3, vertical="hhv")
        g = gx(net)
        if len(g) > 1:
            wire(c, "Metal3", [(g[0], ybot - 0.36), (g[-1], ybot - 0.36)])
        pts[net] = (min(g, key=abs), ybot - 0.36)
    # the drains to the x trunks (Metal2, 0.14 under the row's top), the source across the axis
    # (Metal2, 0.45 lower): horizontal via pads
    yx, ys = ytop - 0.14 - 0.1 + 0.0, ytop - 0.14 - 0.1 - 0.45
    yx, ys = ytop - 0.24, ytop - 0.69
    for net, sx in (("x1", -1), ("x2", 1)):
        xx = xs(net)
        for x in xx:
            via(c, x, yx, 1, 2, vertical=False)
        wire(c, "Metal2", [(sx * XT, yx), (min(xx, key=abs), yx)])
        via(c, sx * XT, yx, 2, 3, vertical="hv")
    xx = xs(src)
    for x in xx:
        via(c, x, ys, 1, 2, vertical=False)
    wire(c, "Metal2", [(min(xx), ys), (max(xx), ys)])
    pts["vss_x"] = xs("vss")
    pts["yvss"] = min(st.y0 for st in row if "vss" in [n for _, n in st.diffs])
    pts["ybot"] = ybot
    pts["ym"] = yx
    pts["half_w"] = xa0 + na * pitch(la) + 0.15
    return pts


XS, XD = -9.5, -10.1         # the supply rails (Metal4), over the DAC's (slicer_dac.py)
XV = 2.75                    # vl / vr leave the cell at -+XV (Metal3), clear of the DAC's lines


def strongarm():
    """The whole StrongARM cell: the core over its auxiliary pair, with its supply rails on Metal4
    at its outer edge (x < 0) and vl / vr on Metal3 stubs at its bottom edge. Returns the cell and
    its points."""
    c = LY.create_cell("strongarm")
    pts = core(c)
    ap = aux_row(c, XT)
    # x1 and x2: the core's trunks down to the auxiliary row's drain straps
    for net, sx in (("x1", -1), ("x2", 1)):
        wire(c, "Metal3", [(sx * XT, 0.0), (sx * XT, ap["ym"])])
    # the footer's vss contacts: Metal1 down under the row to a Metal2 line
    yvs = ap["ybot"] - 0.85
    for x in ap["vss_x"]:
        wire(c, "Metal1", [(x, ap["yvss"] + 0.1), (x, yvs)], 0.16)
        via(c, x, yvs, 1, 2, vertical=False)
    # substrate ties beside the row, on the same vss line
    for sx in (-1, 1):
        xt = sx * (XT + 0.9)
        tie(c, "ptap1", xt, ap["ym"])
        wire(c, "Metal1", [(xt, ap["ym"]), (xt, yvs)], 0.16)
        via(c, xt, yvs, 1, 2, vertical=False)
    wire(c, "Metal2", [(-4.6, yvs), (4.6, yvs)])
    # vl / vr: from the gates' Metal3 line out to -+XV, down to the cell's bottom edge
    ybot = yvs - 1.0
    for net, sx in (("vl", -1), ("vr", 1)):
        x, y = ap[net]
        wire(c, "Metal3", [(x, y), (sx * XV, y), (sx * XV, ybot)])
        pts[net] = (sx * XV, ybot)
    # supplies: rails (Metal4, under the clock's Metal5 line) at the outer edge, joined to the
    # core's lines and the row's
    for net, xr in (("vss", XS), ("vdd", XD)):
        wire(c, "Metal4", [(xr, ybot), (xr, pts[net][1])])
    for net, xr, y in (("vss", XS, pts["vss"][1]), ("vdd", XD, pts["vdd"][1]), ("vss", XS, yvs)):
        wire(c, "Metal2", [(-4.6, y), (xr, y)])
        via(c, xr, y, 2, 4, vertical="hvv")
    pts["rails"] = {"vss": XS, "vdd": XD}
    pts["ybot"] = ybot
    return c, pts


def main():
    """Development view (build/dev): the cell alone, its points labelled."""
    out = globals().get("out")
    c, pts = strongarm()
    for net in ("inp", "inn", "outp", "outn", "vdd", "vss", "vl", "vr", "clk"):
        x, y = pts[net]
        m = {"clk": "Metal5", "inp": "Metal3", "inn": "Metal3", "outp": "Metal2", "outn": "Metal1", "vdd": "Metal2",
             "vss": "Metal2", "vl": "Metal3", "vr": "Metal3"}[net]
        label(c, m, net, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    LY.write(out)


if "out" in globals():
    main()

# specpair layout: the speculative slicer pair (two StrongARMs, the selecting latch, the retime
# flop) drawn from the kit's parameterised cells (SG13_dev) with its own wires.
#   klayout -zz -r layout/specpair.py -rd out=build/layout/specpair.gds   (`make layout`)
# The devices and their nets are read from the schematic (circuits/specpair.spice, strongarm.spice,
# srlatch.spice); the placement below is this block's own, row by row. LVS checks the result.
#
# How it is drawn (one scheme for every leaf; no general router):
#  - A leaf is rows of one device type. Each device's gate fingers are joined by a poly bar under
#    the row (Metal1 over it); its source strips rise on Metal1 to a Metal2 strap above the device,
#    its drain strips to a second strap above that.
#  - Above each row lies its channel: one horizontal Metal2 track per net (nets that do not overlap
#    share a track). Each terminal rises on its own Metal3 column to its net's track.
#  - Nets in more than one row, and the leaf's ports, get a vertical Metal4 spine beside the rows
#    (spines of nets that do not overlap in height share a column); ports run on to the leaf's edge.
#  - The top cell places the two StrongARMs mirrored about the block's centre line with the latch
#    and flop between them, and joins the spines on Metal5 buses: codes (tap, trims) and vdd above,
#    inputs, clock and vss below. Inputs leave by the bottom edge, codes by the top, clocks by the
#    left, the decision and the DFE loop nets by the right (next to the latch).
import math
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
OUT = globals().get("out") or str(ROOT / "build/layout/specpair.gds")

# --- the kit's layout rules used here (IHP SG13G2 layout rules, um) ---
G = 0.005                       # grid
CNT, CNT_ENC = 0.16, 0.07       # contact; poly and active enclosure
V, VE, VE1 = 0.19, 0.005, 0.05  # via1..via4 size; metal2..5 enclosure on two sides, 0.05 on the others
MW, MP = 0.20, 0.44             # metal2..5 width, pitch (0.24 space: M2..M5.e, parallel runs over 1 um)
MAREA = 0.144                   # metal2..5 minimum area
GAP = 0.30                      # between neighbouring devices' outlines in a row
YD = 1.05                       # drain strap over the active (source strap at 0.40)
DEBUG = bool(globals().get("debug"))

LY = pya.Layout()
LY.dbu = 0.001
L = {n: LY.layer(a, b) for n, (a, b) in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), pSD=(14, 0), NWell=(31, 0),
    Metal2=(10, 0), Via1=(19, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0),
    Via4=(66, 0), Metal5=(67, 0)).items()}
PIN = {m: (LY.layer(n, 2), LY.layer(n, 25)) for m, n in
       dict(Metal3=30, Metal4=50, Metal5=67).items()}


def s(v):
    return round(v / G) * G


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(s(min(x1, x2)), s(min(y1, y2)), s(max(x1, x2)), s(max(y1, y2))))


def via(cell, layer, x, y):
    box(cell, layer, x - V / 2, y - V / 2, x + V / 2, y + V / 2)


def label(cell, metal, name, x1, y1, x2, y2):
    pin, txt = PIN[metal]
    cell.shapes(pin).insert(pya.DBox(s(x1), s(y1), s(x2), s(y2)))
    cell.shapes(txt).insert(pya.DText(name, pya.DTrans(s((x1 + x2) / 2), s((y1 + y2) / 2))))


# --- the schematic: devices and nets, flattened through the block's subcircuits ---
def read_subckts(files):
    text = "\n".join((ROOT / "circuits" / f).read_text() for f in files)
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        w = line.split()
        if w[0].lower() == ".subckt":
            cur = subs[w[1]] = {"ports": w[2:], "lines": []}
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur["lines"].append(w)
    return subs


SUBS = read_subckts(["specpair.spice", "strongarm.spice", "srlatch.spice"])


def devices(sub, netmap, prefix=""):
    """Flat device list of subcircuit `sub` with its ports on netmap's nets: (name, model, nets, params)."""
    out = []
    for w in SUBS[sub]["lines"]:
        args = [a for a in w[1:] if "=" not in a]
        params = dict(a.split("=") for a in w[1:] if "=" in a)
        model = args[-1]
        nets = [netmap.get(n, n if n in ("vdd", "vss") else prefix + n) for n in args[:-1]]
        if model in SUBS:
            out += devices(model, dict(zip(SUBS[model]["ports"], nets)), prefix + w[0] + ".")
        else:
            out.append((prefix + w[0], model, nets, params))
    return out


def um(v):
    return float(v.rstrip("u"))


# --- one device placed in a row ---
PCELLS = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = LY.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


def shapes_of(cell, layer):
    out = set()
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        b = it.shape().dbbox().transformed(it.dtrans())
        out.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        it.next()
    return sorted(out)


class Dev:
    """A MOS from the kit's PCell, its terminals brought up to Metal3 (see the header)."""

    def __init__(self, name, model, nets, params, split=1):
        self.name, self.nets = name, nets
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        ng, m = int(params.get("ng", 1)), int(params.get("m", 1))
        wf, l = um(params["w"]) / ng, um(params["l"])   # finger width; m copies of ng fingers
        nf = ng * m // split                   # one of `split` equal pieces (matching, or a long array)
        # fingers no wider than 2 um (NMOS) or 1.5 um (PMOS): rows stay low, and a PMOS row's well
        # under 3 um, where the kit's rules would generate buried n-layer (NBL.a)
        k = math.ceil(wf / (1.5 if self.kind == "pmos" else 2.0) - 1e-9)
        nf, wf = nf * k, wf / k
        self.cell = pcell(self.kind, {"w": f"{s(wf * nf):.3f}u", "l": f"{l:.3f}u", "ng": str(nf)})
        strips = shapes_of(self.cell, "Metal1")
        self.strips = sorted({round((b[0] + b[2]) / 2, 3) for b in strips})   # drawing and pin coincide
        self.strip_top = max(b[3] for b in strips)
        gates = shapes_of(self.cell, "GatPoly")
        self.gates = sorted({(g[0], g[2]) for g in gates})
        self.poly_bot = min(g[1] for g in gates)
        act = shapes_of(self.cell, "Activ")
        self.width, self.top = max(a[2] for a in act), max(a[3] for a in act)
        assert len(self.strips) == nf + 1 and len(self.gates) == nf, (name, self.strips, self.gates)
        # columns (0.41 apart at least): source on strip 0, drain on strip 1, the gate between them
        # where there is room, else beyond the drain
        self.xs, self.xd = self.strips[0], self.strips[1]
        self.xg = (self.xs + self.xd) / 2 if self.xd - self.xs >= 2 * MP else self.xd + MP
        self.right = max(self.width, self.xg + 0.36, self.xd + 0.585)

    def columns(self, x0):
        return [(self.nets[2], x0 + self.xs, "S"), (self.nets[0], x0 + self.xd, "D"), (self.nets[1], x0 + self.xg, "G")]

    def draw(self, cell, x0, base, ys, yd, keep="SDG"):
        """Active's lower edge at `base`, the straps above the device at ys, yd over that edge (the
        gate's bar below it). The terminals in `keep` rise to
        Metal3 (the others reach a neighbour's strap, which the row joins to theirs): returns their
        points. self.straps: each terminal's Metal2 piece (x from, x to, y)."""
        Y = lambda yl: base + yl                                      # noqa: E731
        cell.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(s(x0), s(base))))
        d, g, sn = self.nets[0], self.nets[1], self.nets[2]
        # gate: poly bar beyond the fingers' ends, a contact on each finger, Metal1 over the bar
        cx = [(a + b) / 2 for a, b in self.gates]
        box(cell, "GatPoly", x0 + min(cx) - 0.15, Y(-0.48), x0 + max(max(cx) + 0.15, self.xg + 0.15), Y(self.poly_bot))
        for c in cx:
            box(cell, "Cont", x0 + c - CNT / 2, Y(-0.41), x0 + c + CNT / 2, Y(-0.25))
        a, b = min(min(cx) - 0.13, self.xg - 0.145), max(max(cx) + 0.13, self.xg + 0.145)
        box(cell, "Metal1", x0 + a, Y(-0.46), x0 + max(b, a + 0.36), Y(-0.20))
        # source and drain strips on to their straps
        spans = {0: [], 1: []}
        for k, xc in enumerate(self.strips):
            yv = (ys, yd)[k % 2]
            box(cell, "Metal1", x0 + xc - 0.105, Y(self.strip_top - 0.1), x0 + xc + 0.105, Y(yv + 0.145))
            via(cell, "Via1", x0 + xc, Y(yv))
            spans[k % 2].append(x0 + xc)
        pts, self.straps = [], {}
        for k, yv, net, xdrop, term in ((0, ys, sn, x0 + self.xs, "S"), (1, yd, d, x0 + self.xd, "D")):
            a, b = min(spans[k]) - 0.145, max(spans[k]) + 0.145
            b = max(b, a + MAREA / MW + 0.01)
            box(cell, "Metal2", a, Y(yv) - MW / 2, b, Y(yv) + MW / 2)
            self.straps[term] = (a, b, Y(yv))
            if term in keep:
                via(cell, "Via2", xdrop, Y(yv))
                pts.append((net, xdrop, Y(yv)))
        # gate: via1 on the bar, a Metal2 stub, via2
        xg, yg = x0 + self.xg, Y(-0.33)
        via(cell, "Via1", xg, yg)
        box(cell, "Metal2", xg - 0.36, yg - MW / 2, xg + 0.36, yg + MW / 2)
        self.straps["G"] = (xg - 0.36, xg + 0.36, yg)
        if "G" in keep:
            via(cell, "Via2", xg, yg)
            pts.append((g, xg, yg))
        return pts


class Res:
    """rhigh from the kit's PCell laid along the row (rotated); its ends on Metal1 to Metal3."""

    def __init__(self, name, model, nets, params):
        self.name, self.nets, self.kind = name, nets, "res"
        self.l = um(params["l"])
        self.cell = pcell(model, {"w": params["w"], "l": params["l"], "b": "0"})
        self.width = self.right = self.l + 2.0
        self.top = 1.1

    def columns(self, x0):
        return [(self.nets[0], x0 + 0.72, "A"), (self.nets[1], x0 + self.l + 1.28, "B")]

    def draw(self, cell, x0, base, ys, yd, keep=None):
        # rotated: the body from x0 + 1 to x0 + 1 + l, 0.5 wide, at base + 0.3 (its implants 0.6
        # beyond the ends, clear of the row's substrate ties)
        cell.insert(pya.DCellInstArray(self.cell.cell_index(),
                                       pya.DTrans(pya.DTrans.R90, pya.DVector(s(x0 + 1.0 + self.l), s(base + 0.3)))))
        pts = []
        for (net, xe, _), yv in zip(self.columns(x0), (ys, yd)):
            box(cell, "Metal1", xe - 0.13, base + 0.32, xe + 0.13, base + yv + 0.145)
            via(cell, "Via1", xe, base + yv)
            box(cell, "Metal2", xe - 0.36, base + yv - MW / 2, xe + 0.36, base + yv + MW / 2)
            via(cell, "Via2", xe, base + yv)
            pts.append((net, xe, base + yv))
        return pts


class Tap:
    """Substrate (ptap1) or well (ntap1) tie from the kit's PCell, on its own column."""

    def __init__(self, kind, net):
        self.kind, self.nets, self.name = kind, [net], kind
        self.cell = pcell(kind, {"w": "1u", "l": "0.6u"} if kind == "ntap1" else {"w": "0.6u", "l": "0.6u"})  # nBuLay 1 um (NBL.a)
        self.width = 1.0 if kind == "ntap1" else 0.6
        self.right = self.width + (0.3 if kind == "ntap1" else 0.0)
        self.top = 0.6

    def columns(self, x0):
        return [(self.nets[0], x0 + self.width / 2, "T")]

    def draw(self, cell, x0, base, ys, yd, keep=None):
        Y = lambda yl: base + yl                                      # noqa: E731
        cell.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(s(x0), s(base))))
        xc = x0 + self.width / 2
        box(cell, "Metal1", xc - 0.13, Y(0.12), xc + 0.13, Y(ys + 0.145))
        via(cell, "Via1", xc, Y(ys))
        box(cell, "Metal2", xc - 0.36, Y(ys) - MW / 2, xc + 0.36, Y(ys) + MW / 2)
        via(cell, "Via2", xc, Y(ys))
        return [(self.nets[0], xc, Y(ys))]


# --- a leaf: pairs of rows about a shared channel, spines beside them ---
POWER = ("vdd", "vss")


def slots(n):
    return 2 if n in POWER else 1


def half(n):
    return 0.305 if n in POWER else MW / 2


def pack(intervals, gap, first=(), last=()):
    """Left-edge packing of (key, lo, hi, slots) into numbered slots: {key: first slot}; the keys in
    `first` are packed before the others, into the lowest slots, those in `last` after them."""
    ends, out = [], {}
    rank = lambda t: 0 if t[0] in first else 2 if t[0] in last else 1     # noqa: E731
    for key, lo, hi, n in sorted(intervals, key=lambda t: (rank(t), t[1], t[2])):
        k = 0
        while any(k + j < len(ends) and ends[k + j] + gap > lo for j in range(n)):
            k += 1
        ends += [-1e9] * (k + n - len(ends))
        for j in range(n):
            ends[k + j] = hi
        out[key] = k
    return out


class Leaf:
    """Rows of devices, bottom up, each with its channel over it: one Metal4 track per net (nets
    apart along the row share one), each terminal rising to it on Metal3. A net in more than one
    row, or a port, runs on a Metal5 spine over the rows, placed among its terminals; ports run on
    to the leaf's top or bottom edge. Supplies: a wide track over each row's whole length, joined
    by wide spines at both ends of the rows. `apart`: nets drawn with an empty slot on each side
    (the differential nodes, less coupling)."""

    def __init__(self, name, rows, ports_top=(), ports_bottom=(), apart=(), fast=()):
        """fast: nets that take the tracks nearest the row like the `apart` ones, without their
        spacing."""
        c = self.cell = LY.create_cell(name)
        ties = {"p": ("ntap1", "vdd"), "n": ("ptap1", "vss")}
        rows = [(kind, [Tap(*ties[kind])] + items + [Tap(*ties[kind])]) for kind, items in rows]
        right = max(sum(it.right + GAP for it in items) for kind, items in rows) - GAP
        placed = []
        for kind, items in rows:
            x, row = right + GAP - sum(it.right + GAP for it in items), []   # rows end together (right)
            for it in items:
                row.append((it, x))
                x += it.right + GAP
            # neighbours with a terminal on one net join their straps (Metal2): one column for the run
            keep, bridges = {id(it): set("SDG") for it in items}, []
            for term, idx in (("S", 2), ("D", 0), ("G", 1)):
                run = []
                for it in items + [None]:
                    if isinstance(it, Dev) and run and it.nets[idx] == run[-1].nets[idx]:
                        run.append(it)
                        continue
                    if len(run) > 1:
                        for r in run:
                            if r is not run[len(run) // 2]:
                                keep[id(r)].discard(term)
                        bridges.append((term, run))
                    run = [it] if isinstance(it, Dev) else []
            cols = [col for it, x in row for col in it.columns(x) if col[2] not in "SDG" or col[2] in keep[id(it)]]
            placed.append((kind, row, cols, keep, bridges))
        nrow = len(placed)
        x0 = 2.4                                   # the rows' left edge: two supply spines left of it
        rows_of, xs_of = {}, {}
        for i, (_, _, cols, _, _) in enumerate(placed):
            for n, x, _ in cols:
                rows_of.setdefault(n, set()).add(i)
                xs_of.setdefault(n, []).append(x0 + x)
        spined = {n for n in rows_of if len(rows_of[n]) > 1 or n in ports_top or n in ports_bottom}
        # supplies: spines at both ends; the others among their terminals, columns 0.44 apart
        self.spine_x = {}
        power_x = {"vss": (x0 - 0.9, x0 + right + 0.9), "vdd": (x0 - 1.8, x0 + right + 1.8)}
        span_rows = {n: (-1 if n in ports_bottom else min(rows_of[n]), nrow if n in ports_top else max(rows_of[n]))
                     for n in spined}
        used = []
        # the tallest spines first; names break ties, so the drawing never depends on set order
        for n in sorted(spined - set(POWER), key=lambda n: (-(span_rows[n][1] - span_rows[n][0]), n)):
            per_row = {}
            for i, (_, _, cols, _, _) in enumerate(placed):
                xs = [x0 + x for m, x, _ in cols if m == n]
                if xs:
                    per_row[i] = (min(xs), max(xs))
            lo = max(a for a, b in per_row.values())
            hi = min(b for a, b in per_row.values())
            pref = (lo + hi) / 2 if lo <= hi else sorted((a + b) / 2 for a, b in per_row.values())[len(per_row) // 2]
            r0, r1 = span_rows[n]
            grid = [x0 + 0.3 + k * MP for k in range(int(right / MP))]
            for x in sorted(grid, key=lambda g: abs(g - pref)):
                if all(abs(x - u) >= MP * (2 if (n in apart or m in apart) else 1) or r1 < a or b < r0
                       for u, a, b, m in used):
                    break
            else:
                raise RuntimeError(f"{name}: no free spine column for {n}")
            used.append((x, r0, r1, n))
            self.spine_x[n] = x
        # channels
        chans = []
        for i, (_, _, cols, _, _) in enumerate(placed):
            span = {}
            for n, x, _ in cols:
                x = x0 + x
                lo, hi = span.get(n, (x, x))
                span[n] = (min(lo, x), max(hi, x))
            for n in list(span):
                if n in POWER:
                    span[n] = power_x[n]
                elif n in self.spine_x:
                    lo, hi = span[n]
                    span[n] = (min(lo, self.spine_x[n]), max(hi, self.spine_x[n]))
            width_slots = lambda n: 2 if n in POWER else (3 if n in apart else 1)          # noqa: E731
            ends = {n: (lo - 0.145, max(hi + 0.145, lo - 0.145 + MAREA / (2 * half(n)) + 0.01)) for n, (lo, hi) in span.items()}
            # the loop's nodes first, on the tracks nearest the row (their terminals' Metal3 is
            # shortest), the supplies (on every row's whole length) last, on the highest
            slot = pack([(n, a, b, width_slots(n)) for n, (a, b) in ends.items()], 0.25, set(apart) | set(fast), POWER)
            slot = {n: k + (1 if n in apart else 0) for n, k in slot.items()}
            chans.append((span, slot, max(k + width_slots(n) - (1 if n in apart else 0) for n, k in slot.items())))
            if DEBUG:
                print(name, i, round(right, 1), "nets", len(span), "spined", sum(n in spined for n in span), "slots", chans[-1][2])
        # heights
        y, geo = 1.0, []
        for (kind, row, cols, _, _), (span, slot, nsl) in zip(placed, chans):
            top = max(it.top for it, _ in row)
            t0 = y + top + YD + 0.50
            geo.append((y, top, t0))
            y = t0 + (nsl - 1) * MP + 0.305 + 1.0
        self.height = y - 0.2
        track_y = {(i, n): geo[i][2] + k * MP + (MP / 2 if n in POWER else 0)
                   for i, (span, slot, nsl) in enumerate(chans) for n, k in slot.items()}
        # draw
        for i, ((kind, row, cols, keep, bridges), (span, slot, nsl), (base, top, t0)) in enumerate(zip(placed, chans, geo)):
            pts = []
            for it, x in row:
                pts += it.draw(c, x0 + x, base, top + 0.40, top + YD, keep[id(it)])
            for term, run in bridges:
                for a, b in zip(run, run[1:]):
                    y = a.straps[term][2]
                    box(c, "Metal2", a.straps[term][1] - 0.1, y - MW / 2, b.straps[term][0] + 0.1, y + MW / 2)
            if kind == "p":              # one well over the row, one implant over each run of devices
                box(c, "NWell", x0 + row[0][1] - 0.31, base - 0.31, x0 + row[-1][1] + row[-1][0].right + 0.31, base + top + 0.31)
                runs, run = [], []
                for it, x in row + [(None, 0)]:
                    if isinstance(it, Dev):
                        run.append((it, x))
                    elif run:
                        runs.append(run)
                        run = []
                for run in runs:
                    box(c, "pSD", x0 + run[0][1] - 0.18, base - 0.30, x0 + run[-1][1] + run[-1][0].width + 0.18, base + top + 0.30)
            for n, xd, yf in pts:
                yc = track_y[(i, n)]
                box(c, "Metal3", xd - MW / 2, yf - 0.145, xd + MW / 2, yc + 0.145)
                via(c, "Via3", xd, yc)
            for n, (lo, hi) in span.items():
                yc = track_y[(i, n)]
                box(c, "Metal4", lo - 0.145, yc - half(n), max(hi + 0.145, lo - 0.145 + MAREA / (2 * half(n)) + 0.01), yc + half(n))
                for xsp in (power_x[n] if n in POWER else [self.spine_x[n]] if n in self.spine_x else []):
                    via(c, "Via4", xsp, yc)
        ys_of = {}
        for (i, n), yc in track_y.items():
            ys_of.setdefault(n, []).append(yc)
        for n in list(self.spine_x) + list(POWER):
            lo, hi = min(ys_of[n]) - 0.145, max(ys_of[n]) + 0.145
            lo = 0.0 if n in ports_bottom else lo
            hi = self.height if n in ports_top else hi
            for x in (power_x[n] if n in POWER else [self.spine_x[n]]):
                box(c, "Metal5", x - half(n), lo, x + half(n), hi)
        for n in POWER:
            if n in ports_top or n in ports_bottom:
                self.spine_x[n] = power_x[n][0]
        self.width = x0 + right + 2.4
        self.ports_top, self.ports_bottom = list(ports_top), list(ports_bottom)


# --- the block's leaves ---
def instance_map(inst):
    """{port of the instance's subcircuit: specpair net}, and the subcircuit's name."""
    for w in SUBS["specpair"]["lines"]:
        if w[0] == inst:
            args = [a for a in w[1:] if "=" not in a]
            return args[-1], dict(zip(SUBS[args[-1]]["ports"], args[:-1]))
    raise KeyError(inst)


def row_items(devs, names):
    """'NAME' the device, 'NAME:k/n' piece k of n, 'dummy:NAME/n' an end dummy the size of such a
    piece with every terminal on vss."""
    out = []
    for n in names:
        if n.startswith("dummy:"):
            base, _, pieces = n[6:].partition("/")
            d = devs[base]
            out.append(Dev(base + "_dummy", d[1], ["vss"] * 4, d[3], int(pieces or 1)))
            continue
        base, _, piece = n.partition(":")
        d = devs[base]
        out.append(Res(*d) if d[1] == "rhigh" else Dev(*d, split=int(piece.split("/")[1]) if piece else 1))
    return out


def check_placed(devs, rows):
    drawn = {it.name for _, items in rows for it in items}
    missing = [d[0] for d in devs.values() if d[0] not in drawn]
    assert not missing, f"devices not placed: {missing}"


class Space:
    """Room in a row with nothing in it, so that the columns of the rows line up."""

    def __init__(self, width):
        self.width = self.right = max(width, 0.0)
        self.top, self.nets, self.name = 0.0, [], "space"

    def columns(self, x0):
        return []

    def draw(self, cell, x0, base, ys, yd, keep=None):
        return []


def slicer_rows(inst):
    """One StrongARM's rows, from the bottom: (kind, device names)."""
    inv = [f"{inst}.Xib{b}.XM" for b in range(6)]
    # tap devices: P's coded side is on x2 (ta), M's on x1 (tb); the other side's gates are tied low
    coded, tied = [[f"{inst}.XMH{s_}_{k}" for k in range(1, 16)] for s_ in ("21" if inst == "XSP" else "12")]
    x = lambda *names: [f"dummy:{inst}.{n[6:]}" if n.startswith("dummy:") else f"{inst}.{n}" for n in names]  # noqa: E731
    return [
        # core: the tail and the kickback dummies, the input pair in common centroid (ABBA,
        # two-finger pieces) between dummies, the cross-coupled NMOS next to the latch; the PMOS
        # over them, the outputs' devices on the latch's side
        ("n", x("XMT", "XKD1", "XKD2", "dummy:XMIP/2", "XMIP:1/2", "XMIN:1/2", "XMIN:2/2", "XMIP:2/2",
                "dummy:XMIP/2", "XMNP", "XMNN")),
        ("p", x("XMR3", "XMR4", "XME1", "XMPP", "XMPN", "XMR1", "XMR2", "XME2")),
        ("n", tied + x("XMFA")),                      # tap devices next to the core (x1, x2)
        ("p", []),
        ("n", coded),
        ("n", x("XU2_5")),                            # trim units on x2, then on x1
        ("n", x(*[f"XU2_{b}" for b in range(4, -1, -1)], "XUF2")),
        ("n", x("XU1_5")),
        ("n", x(*[f"XU1_{b}" for b in range(4, -1, -1)], "XUF1")),
        ("n", x("XS2_5")),                            # their source switches
        ("n", x(*[f"XS2_{b}" for b in range(4, -1, -1)], "XSF2", "XMFY")),
        ("n", x("XS1_5")),
        ("n", x(*[f"XS1_{b}" for b in range(4, -1, -1)], "XSF1") + [i + "N" for i in inv]),
        ("p", [i + "P" for i in inv] + x("XPD", "XPM")),   # the trim bits' inverters; the unit bias
        ("n", x("XRR1", "XMB", "XMBC")),
        ("n", x("XRB")),
    ]


def middle_rows(devs):
    """The selecting latch and the retime flop, between the StrongARMs' cores."""
    fn = [n for n, d in devs.items() if n.startswith("XFF.") and d[1].endswith("nmos")]
    fp = [n for n, d in devs.items() if n.startswith("XFF.") and d[1].endswith("pmos")]
    L = lambda *names: [f"XL.{n}" for n in names]                           # noqa: E731
    return [
        # the latch, ordered so that neighbours share a net (P's side, the keepers, M's side): the
        # inverters, the branches on a select node, the select devices; its PMOS over them
        L("XIN2", "XIN1", "XMN1", "XMN5", "XMN2", "XKN1", "XKN2", "XMN4", "XMN7", "XMN3", "XIN3", "XIN4"),
        L("XCB3", "XCB1", "XIP2", "XIP1", "XMP2", "XMP6", "XMP1", "XKP1", "XKP2", "XMP3", "XMP8", "XMP4",
          "XIP3", "XIP4", "XCB2", "XCB4"),
        fn, fp,                                       # the retime flop
    ]


def pair_leaf():
    """The whole pair as one set of rows: P's devices on the left, the latch and the flop in the
    middle, M's devices mirrored on the right, so that the slicers' outputs reach the latch within
    the rows they share and both input pairs sit next to the centre line."""
    devs = {}
    for inst in ("XSP", "XSM", "XL", "XFF"):
        sub, ports = instance_map(inst)
        devs.update({d[0]: d for d in devices(sub, ports, inst + ".")})
    p_rows, m_rows, mid = slicer_rows("XSP"), slicer_rows("XSM"), middle_rows(devs)
    mid += [[]] * (len(p_rows) - len(mid))
    parts = [(k, row_items(devs, pn), row_items(devs, md), row_items(devs, mn)[::-1])
             for (k, pn), md, (_, mn) in zip(p_rows, mid, m_rows)]
    w = lambda items: sum(it.right + GAP for it in items)                  # noqa: E731
    wa, wb, wc = (max(w(p[i]) for p in parts) for i in (1, 2, 3))
    wb += 2.0                             # room for the middle rows' own ties
    rows = []
    for kind, a, b, cc in parts:
        tie = ("ntap1", "vdd") if kind == "p" else ("ptap1", "vss")
        if w(b) > 20.0:                   # a tie in the middle of a long middle row too (LU.a, LU.b)
            b = b[:len(b) // 2] + [Tap(*tie)] + b[len(b) // 2:]
        rows.append((kind, [Space(wa - w(a))] + a + [Tap(*tie), Space((wb - w(b)) / 2)] + b +
                     [Space((wb - w(b)) / 2), Tap(*tie)] + cc + [Space(wc - w(cc))]))
    check_placed(devs, rows)
    top = [f"tapt{k}" for k in range(15, 0, -1)] + [f"trim{x}{b}" for x in "pm" for b in range(5, -1, -1)] + ["vdd"]
    bottom = ["inp", "inn", "clk", "d", "dmux", "dmuxb", "selq", "selqb", "vss"]
    apart = ["inp", "inn", "sap", "san", "sam", "smn", "dmux", "dmuxb", "XSP.x1", "XSP.x2", "XSM.x1", "XSM.x2"]
    fast = ["XL.sp", "XL.rp", "XL.sm", "XL.rm", "XL.pa", "XL.pb", "XL.na", "XL.nb", "selq", "selqb",
            "XSP.tail", "XSM.tail"]
    return Leaf("specpair_rows", rows, top, bottom, apart, fast=fast)


# --- the top cell ---
def main():
    """The rows, with the pins: inputs, the decision and the DFE loop nets by the bottom edge (the
    spines run on to it), codes and vdd by the top, the clock by the left edge (Metal4)."""
    leaf = pair_leaf()
    c = LY.create_cell("specpair")
    y0 = 2.0                                          # room under the rows for the clock's track
    c.insert(pya.DCellInstArray(leaf.cell.cell_index(), pya.DTrans(0, s(y0))))
    width, height = leaf.width, leaf.height + y0
    for n in leaf.ports_bottom + leaf.ports_top:
        x = leaf.spine_x[n]
        if n in leaf.ports_bottom:
            box(c, "Metal5", x - half(n), 0.0, x + half(n), y0 + 0.01)
            label(c, "Metal5", n, x - MW / 2, 0.0, x + MW / 2, 0.6)
        else:
            label(c, "Metal5", n, x - MW / 2, height - 0.6, x + MW / 2, height)
    # the clock: its spine down to a Metal4 track to the left edge; clkb (kept for the lane's
    # wiring, used by nothing inside) a labelled stub beside it
    yc = 1.0
    xc = leaf.spine_x["clk"]
    via(c, "Via4", xc, yc)
    box(c, "Metal4", 0.0, yc - MW / 2, xc + 0.145, yc + MW / 2)
    label(c, "Metal4", "clk", 0.0, yc - MW / 2, 1.0, yc + MW / 2)
    box(c, "Metal4", 0.0, 0.4 - MW / 2, 1.0, 0.4 + MW / 2)
    label(c, "Metal4", "clkb", 0.0, 0.4 - MW / 2, 1.0, 0.4 + MW / 2)
    Path(OUT).parent.mkdir(parents=True, exist_ok=True)
    LY.write(OUT)
    print(f"specpair: {width:.2f} x {height:.2f} um = {width * height:.0f} um2")


main()

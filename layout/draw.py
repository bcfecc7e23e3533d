# The drawing's few primitives, shared by the slicer pair's cell scripts (strongarm.py,
# strongarm_trim.py, srlatch.py, specpair.py): the kit's layers, a box, a via with its landing pads,
# one of the kit's PCells placed, a strip of transistors on one shared diffusion, a gate contact.
# Every coordinate is the caller's: nothing here places or routes.
#
# The kit's rules used (IHP SG13G2 layout rules, um): Activ 0.15 wide, 0.21 apart; GatPoly 0.13
# wide, 0.18 apart, 0.18 past Activ, 0.07 from Activ; Cont 0.16, 0.07 inside Activ or GatPoly, on
# GatPoly 0.14 from Activ; Metal1 0.16 wide, 0.18 apart, 0.05 past a Cont or Via1 at its ends;
# Via1..Via4 0.19, 0.22 apart; Metal2..5 0.20 wide, 0.21 apart, 0.005 around a via (0.05 at the
# ends), 0.144 um^2 at least.
import pya

LY = pya.Layout()
LY.dbu = 0.001
G = 0.005
L = {n: LY.layer(a, b) for n, (a, b) in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), pSD=(14, 0), NWell=(31, 0),
    Metal2=(10, 0), Via1=(19, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0),
    Via4=(66, 0), Metal5=(67, 0)).items()}
PIN = {f"Metal{k}": (LY.layer(n, 2), LY.layer(n, 25)) for k, n in ((1, 8), (2, 10), (3, 30), (4, 50), (5, 67))}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def s(v):
    return round(v / G) * G


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(s(min(x1, x2)), s(min(y1, y2)), s(max(x1, x2)), s(max(y1, y2))))


def label(cell, metal, name, x1, y1, x2, y2):
    pin, txt = PIN[metal]
    cell.shapes(pin).insert(pya.DBox(s(x1), s(y1), s(x2), s(y2)))
    cell.shapes(txt).insert(pya.DText(name, pya.DTrans(s((x1 + x2) / 2), s((y1 + y2) / 2))))


def via(cell, x, y, lo, hi, vertical=True):
    """Vias from metal `lo` to metal `hi` (1..5) at (x, y), each metal between with a pad of its
    minimum area, long along y or x: `vertical` True, False, or a string of "v"/"h" per metal
    from lo to hi. The end metals get pads too; wires are the caller's."""
    for k, m in enumerate(range(lo, hi + 1)):
        v = vertical if isinstance(vertical, bool) else vertical[k] == "v"
        if m == 1:
            a, b = 0.105, 0.145            # 0.21 x 0.29: 0.01 and 0.05 around the via (the
                                           # caller's Metal1 gives the 0.09 um^2)
        else:
            a, b = 0.10, 0.36              # 0.20 x 0.72 = 0.144 um^2
        if not v:
            a, b = b, a
        box(cell, METALS[m - 1], x - a, y - b, x + a, y + b)
    for m in range(lo, hi):
        box(cell, f"Via{m}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, metal, pts, w=0.20):
    """A Manhattan wire through the points, w wide, its ends and corners w/2 past each point."""
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        box(cell, metal, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


_PCELLS = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in _PCELLS:
        _PCELLS[key] = LY.create_cell(kind, "SG13_dev", params)
    return _PCELLS[key]


def place(cell, child, x, y, mirror_x=False, rot90=False):
    t = pya.DTrans(pya.DTrans.R90 if rot90 else (pya.DTrans.M90 if mirror_x else pya.DTrans.R0), pya.DVector(s(x), s(y)))
    cell.insert(pya.DCellInstArray(child.cell_index(), t))


class Strip:
    """Transistors in a row on one diffusion: seq = [net, (L, gate net[, W]), net, ..., net], each
    gate one of the kit's PCells (ng 1, W the strip's unless given), neighbours abutted so that
    they share the diffusion between them (its contacts coincide; the PCell puts a gate 0.11 from
    its contacts, 0.14 on a dogbone under 0.3 um). The diffusion's lower edge at y0, its left end at
    x0. diffs: [(x of the contact column, net)], gates: [(x of the gate's centre, L, net, W)]."""

    def __init__(self, cell, kind, x0, y0, w, seq, flip=False):
        """flip: the devices mirrored about y0, which is then the diffusion's upper edge (devices
        of different W line up at the top; contact their gates above)."""
        self.kind, self.w = kind, w
        self.diffs, self.gates = [], []
        x = x0
        nets = seq[0::2]
        wmax = w
        for k, g in enumerate(seq[1::2]):
            l, gn = g[0], g[1]
            wg = g[2] if len(g) > 2 else w
            wmax = max(wmax, wg)
            child = pcell(kind, w=f"{wg:.3f}u", l=f"{l:.3f}u", ng="1")
            cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(
                pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(s(x), s(y0)))))
            off = 0.37 if wg < 0.3 else 0.34
            self.diffs.append((s(x + 0.15), nets[k]))
            self.gates.append((s(x + off + l / 2), l, gn, wg))
            x += l + 2 * off - 0.30
        self.diffs.append((s(x + 0.15), nets[-1]))
        self.x0, self.x1 = x0, x + 0.30
        h = max(wmax, 0.30)
        self.y0, self.top = (y0 - h, y0) if flip else (y0, y0 + h)

    def xs(self, net):
        return [x for x, n in self.diffs if n == net]

    def gx(self, net):
        return [g[0] for g in self.gates if g[2] == net]


def gate_contact(cell, strip, xg, l, below=True, metal_to=1, d=0.26):
    """A contact on the gate at xg of `strip`, on a poly pad past the diffusion (below or above),
    with a Metal1 pad over it; returns the contact's centre. The pad sits 0.18 from the diffusion's
    contact regions (0.30 tall for narrow devices) so the Metal1 pads keep 0.18 from the strips."""
    top = strip.top
    yc = strip.y0 - d if below else top + d
    pw = max(l, 0.30)
    y_in = strip.y0 if below else top          # the gate's end at the diffusion
    box(cell, "GatPoly", xg - l / 2, min(y_in, yc), xg + l / 2, max(y_in, yc))
    box(cell, "GatPoly", xg - pw / 2, yc - 0.15, xg + pw / 2, yc + 0.15)
    box(cell, "Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    box(cell, "Metal1", xg - 0.13, yc - 0.08, xg + 0.13, yc + 0.08)
    if metal_to > 1:
        via(cell, xg, yc, 1, metal_to, vertical=False)
    return xg, yc


def diff_via(cell, strip, xc, metal_to=2, y=None, vertical=True):
    """Vias from the diffusion contact column at xc up to metal_to, at height y (default the
    strip's middle); the column's Metal1 (the PCell's) carries it there."""
    yv = (strip.y0 + strip.top) / 2 if y is None else y
    via(cell, xc, yv, 1, metal_to, vertical)
    return xc, yv


def tie(cell, kind, x, y, metal_to=1):
    """A substrate (ptap1, nets vss) or well (ntap1, vdd) tie, its contact's centre at (x, y)."""
    if kind == "ntap1":
        c = pcell("ntap1", w="1u", l="0.6u")              # 1 um wide: NBL.a
        place(cell, c, x - 0.5, y - 0.3)
    else:
        c = pcell("ptap1", w="0.6u", l="0.6u")
        place(cell, c, x - 0.3, y - 0.3)
    if metal_to > 1:
        via(cell, x, y, 1, metal_to)

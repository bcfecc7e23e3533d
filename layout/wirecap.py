#!/usr/bin/env python3
"""Wire capacitance per net of the drawn slicer pair, from its extraction, against the wiring
budgets of the architecture (Layout) and the review of the drawn pair (DP-1..DP-3).

A net's wire C is the sum of the capacitor lines on it, a coupling line counting on both of its
nets; the capacitor between two nets is their coupling. A netlist with subcircuit instances is
flattened first (instance.net). The nets' roles come from the pair's schematic (its top cell and
leaves): each StrongARM instance's x1, x2 and the nets that move while it evaluates (its ya
(the auxiliary pair's footer), tail, clk, its inputs and its outputs; xa and ys where a schematic has them; x1's coupling to each is weighed against x2's to its
mirror image about the cell's axis, inp against inn and outp against outn), the slicers' outputs, the selecting latch's internal
nets, dmux/dmuxb and the inputs; an extracted net is instance + one of "_", "." or "/" + the
schematic's name, case aside (xsp_x1, XSP.x1). The block's area is its top cell's bounding box
in the GDS (KLayout's Python, $PYTHON_EXE).

Prints the wire C of every net, the coupling of the named pairs, and one line per budget with
"met" or "over"; exits 0 after printing (a report, whatever the budgets say), 2 on a missing file,
a line it cannot parse, a role net missing from the extraction or an area it cannot read.
    python3 layout/wirecap.py [NETLIST] [--gds GDS] [--schematic FILES] [--top specpair]
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/extracted/specpair.spice"
SCHEMATIC = [ROOT / "circuits" / f for f in ("specpair.spice", "strongarm.spice", "slicer_dac.spice", "srlatch.spice")]
SUPPLIES = {"vdd", "vss", "0", "gnd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)")
# budgets (fF): the architecture, Layout; the review of the drawn pair, DP-1..DP-3. The x nodes'
# is 5 fF now that the trim and tap act through the auxiliary pair (18 fF while they hung on x)
X_MAX, X_DIFF, X_COUPLE_DIFF = 5.0, 0.2, 0.1
OUT_MAX, OUT_COUPLE = 5.0, 0.5
LATCH_MAX = 2.0
DMUX_MAX, DMUX_COUPLE = 5.0, 1.0
IN_MAX, CLK_MAX = 4.0, 20.0
AREA_TARGET = 2000.0     # um^2, "about": met at or below it
# the StrongARM's mirror about its own axis takes x1 to x2 and each net below to its partner: x1's
# coupling to a net is weighed against x2's to the partner (the same net where it has none)
MIRROR = [("clk", "clk"), ("inp", "inn"), ("inn", "inp"), ("outp", "outn"), ("outn", "outp")]
EPS = 1e-6               # fF: sums of the netlist's digits compared with a budget


class WireError(Exception):
    """A netlist, schematic or GDS that cannot give the figures: exit 2."""


def value(text, where):
    m = NUMBER.fullmatch(text.lower())
    if not m:
        raise WireError(f"{where}: not a capacitance value: {text!r}")
    v = float(m.group(1)) * SCALE[m.group(2)]
    if v < 0:
        raise WireError(f"{where}: negative capacitance {text}")
    return v


def logical_lines(path):
    """(line number, text) of each SPICE line: comments and blank lines out, '+' lines joined,
    inline '$' comments cut."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split(" $", 1)[0].split("\t$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not out:
                raise WireError(f"{path}:{n}: continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + text[1:].strip())
        else:
            out.append((n, text))
    return out


def parse(path):
    """{cell: {"ports", "caps": [(a, b, F)], "insts": [(name, nets, cell)], "nets"}} of a netlist
    (lines outside a .subckt go to the cell ""). Every line is read or the netlist is refused."""
    cells = {"": {"ports": [], "caps": [], "insts": [], "nets": set()}}
    cur = ""
    for n, text in logical_lines(path):
        where = f"{path}:{n}"
        w = text.lower().split()
        kind = w[0][0]
        if w[0] == ".subckt" and len(w) >= 2:
            cur = w[1]
            cells[cur] = {"ports": w[2:], "caps": [], "insts": [], "nets": set(w[2:])}
        elif w[0] == ".ends":
            cur = ""
        elif w[0] in (".end", ".global", ".option", ".options", ".param"):
            continue
        elif kind == "c":
            if len(w) != 4:
                raise WireError(f"{where}: a capacitor line is 'Cname net net value': {text!r}")
            cells[cur]["caps"].append((w[1], w[2], value(w[3], where)))
            cells[cur]["nets"].update(w[1:3])
        elif kind == "x":
            nets = [t for t in w[1:] if "=" not in t]
            if len(nets) < 2:
                raise WireError(f"{where}: an instance line needs nets and a cell or model: {text!r}")
            cells[cur]["insts"].append((w[0], nets[:-1], nets[-1]))
            cells[cur]["nets"].update(nets[:-1])
        elif kind in "mrdl" and len(w) >= 4:
            cells[cur]["nets"].update(w[1:5 if kind == "m" else 3])
        else:
            raise WireError(f"{where}: cannot read this line: {text!r}")
    return cells


def flatten(cells, top):
    """(caps, nets) of cell top with every subcircuit instance expanded (instance.net inside)."""
    if top not in cells:
        raise WireError(f"no subcircuit {top} in the netlist")
    caps, nets = [], set()

    def walk(name, prefix, ports, depth):
        if depth > 20:
            raise WireError(f"subcircuit {name}: instances nested more than 20 deep")
        cell = cells[name]
        m = lambda x: ports.get(x, x if x in SUPPLIES else prefix + x)      # noqa: E731
        caps.extend((m(a), m(b), v) for a, b, v in cell["caps"])
        nets.update(m(x) for x in cell["nets"])
        for iname, inets, sub in cell["insts"]:
            if sub in cells:
                if len(inets) != len(cells[sub]["ports"]):
                    raise WireError(f"instance {iname} of {sub}: {len(inets)} nets for {len(cells[sub]['ports'])} ports")
                walk(sub, prefix + iname + ".", dict(zip(cells[sub]["ports"], (m(x) for x in inets))), depth + 1)
    walk(top, "", {p: p for p in cells[top]["ports"]}, 0)
    return caps, nets


def wire(caps):
    """({net: total F}, {(a, b): coupling F}, a and b sorted)."""
    total, pair = {}, {}
    for a, b, v in caps:
        for x in {a, b}:
            total[x] = total.get(x, 0.0) + v
        if a != b:
            k = tuple(sorted((a, b)))
            pair[k] = pair.get(k, 0.0) + v
    return total, pair


def roles(files, top):
    """The schematic's roles: {"strongarms": [(inst, {port: parent net}, internal nets)], "latches":
    [(inst, internal nets)], "ports": the top cell's ports}."""
    cells = {}
    for f in files:
        if not Path(f).exists():
            raise WireError(f"no schematic file {f}")
        cells.update({k: v for k, v in parse(f).items() if k})
    if top not in cells:
        raise WireError(f"no subcircuit {top} in the schematic files")
    sa, latches = [], []
    for iname, inets, sub in cells[top]["insts"]:
        if sub in ("strongarm", "srlatch"):
            ports = cells[sub]["ports"]
            inner = sorted(cells[sub]["nets"] - set(ports) - SUPPLIES)
            if sub == "strongarm":
                sa.append((iname, dict(zip(ports, inets)), inner))
            else:
                latches.append((iname, inner))
    if not sa:
        raise WireError(f"no strongarm instance in the schematic's {top}")
    return {"strongarms": sa, "latches": latches, "ports": cells[top]["ports"]}


def resolve(inst, local, nets):
    """The extracted net of an instance's internal net (xsp_x1, xsp.x1, xsp/x1)."""
    for sep in "_./":
        if f"{inst}{sep}{local}" in nets:
            return f"{inst}{sep}{local}"
    raise WireError(f"no net {inst}_{local} (or {inst}.{local}, {inst}/{local}) in the extraction")


def gds_area(gds, top):
    """Bounding box area (um^2) of the top cell, by KLayout's Python ($PYTHON_EXE)."""
    if not Path(gds).exists():
        raise WireError(f"no GDS {gds}")
    py = os.environ.get("PYTHON_EXE")
    if not py:
        raise WireError("no $PYTHON_EXE (KLayout's Python) to read the GDS")
    code = ("import sys, klayout.db as db\nl = db.Layout(); l.read(sys.argv[1])\n"
            "c = [t for t in l.top_cells() if t.name == sys.argv[2]]\n"
            "b = c[0].dbbox() if len(c) == 1 else None\n"
            "print('none' if b is None else f'{b.width()} {b.height()}')")
    done = subprocess.run([py, "-c", code, str(gds), top], capture_output=True, text=True, timeout=300)
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2:
        raise WireError(f"the GDS {gds} gave no top cell {top}: {(done.stderr or done.stdout).strip()[-200:]}")
    return float(words[0]), float(words[1])


class Report:
    def __init__(self):
        self.lines, self.met, self.over = [], 0, 0

    def budget(self, what, figure, got, limit):
        """One budget line: got (fF, or um^2) against its limit; within EPS of it counts as met."""
        ok = got <= limit + EPS
        self.met += ok
        self.over += not ok
        self.lines.append(f"{what:<62} {figure:<34} {'met' if ok else 'over'}")


def budgets(total, pair, nets, rl):
    ff = lambda x: total.get(x, 0.0) * 1e15                                           # noqa: E731
    cp = lambda a, b: pair.get(tuple(sorted((a, b))), 0.0) * 1e15                      # noqa: E731
    r, named = Report(), []
    outputs = []
    for inst, port, inner in rl["strongarms"]:
        x1, x2 = resolve(inst, "x1", nets), resolve(inst, "x2", nets)
        r.budget(f"{inst}: x1, x2 <= {X_MAX:g} fF each", f"{ff(x1):.2f} / {ff(x2):.2f} fF", max(ff(x1), ff(x2)), X_MAX)
        r.budget(f"{inst}: |C(x1) - C(x2)| <= {X_DIFF:g} fF", f"{abs(ff(x1) - ff(x2)):.3f} fF", abs(ff(x1) - ff(x2)), X_DIFF)
        moving = [(m, m) for m in (resolve(inst, k, nets) for k in ("xa", "ya", "tail", "ys") if k in inner)]
        moving += [(port[a], port[b]) for a, b in MIRROR if a in port and b in port]
        worst = None
        for m1, m2 in moving:
            for m in (m1, m2):
                if m not in nets:
                    raise WireError(f"no net {m} in the extraction")
            d = abs(cp(x1, m1) - cp(x2, m2))
            what = f"x1 / x2 to {m1}" if m1 == m2 else f"x1 to {m1} / x2 to {m2}"
            named.append((f"{inst}: {what}", f"{cp(x1, m1):.3f} / {cp(x2, m2):.3f} fF (differ {d:.3f})"))
            if worst is None or d > worst[1]:
                worst = (m1 if m1 == m2 else f"{m1} / {m2}", d)
        named.append((f"{inst}: x1 to x2", f"{cp(x1, x2):.3f} fF"))
        r.budget(f"{inst}: x1 and x2 to each moving net equal within {X_COUPLE_DIFF:g} fF",
                 f"worst {worst[0]}: {worst[1]:.3f} fF", worst[1], X_COUPLE_DIFF)
        outputs.append((inst, port["outp"], port["outn"]))
    for inst, op, on in outputs:
        for x in (op, on):
            if x not in nets:
                raise WireError(f"no net {x} in the extraction")
        r.budget(f"{inst} outputs {op}, {on} <= {OUT_MAX:g} fF each", f"{ff(op):.2f} / {ff(on):.2f} fF",
                 max(ff(op), ff(on)), OUT_MAX)
        r.budget(f"{inst} outputs: {op} to {on} <= {OUT_COUPLE:g} fF", f"{cp(op, on):.3f} fF", cp(op, on), OUT_COUPLE)
        named.append((f"{op} to {on}", f"{cp(op, on):.3f} fF"))
    for inst, inner in rl["latches"]:
        got = [resolve(inst, k, nets) for k in inner]
        w = max(got, key=ff)
        r.budget(f"{inst}: inner nets ({', '.join(inner)}) <= {LATCH_MAX:g} fF each", f"worst {w}: {ff(w):.2f} fF",
                 ff(w), LATCH_MAX)
    for a, b, cmax, kmax, label in (("dmux", "dmuxb", DMUX_MAX, DMUX_COUPLE, "dmux, dmuxb"),
                                    ("inp", "inn", IN_MAX, None, "inp, inn")):
        for x in (a, b):
            if x not in nets:
                raise WireError(f"no net {x} in the extraction")
        r.budget(f"{label} <= {cmax:g} fF each", f"{ff(a):.2f} / {ff(b):.2f} fF", max(ff(a), ff(b)), cmax)
        if kmax is not None:
            r.budget(f"{a} to {b} <= {kmax:g} fF", f"{cp(a, b):.3f} fF", cp(a, b), kmax)
        named.append((f"{a} to {b}", f"{cp(a, b):.3f} fF"))
    if "clk" not in nets:
        raise WireError("no net clk in the extraction")
    r.budget(f"clk <= {CLK_MAX:g} fF", f"{ff('clk'):.2f} fF", ff("clk"), CLK_MAX)
    for loop in ("dmux", "dmuxb"):
        for i in ("inp", "inn"):
            named.append((f"{loop} to {i}", f"{cp(loop, i):.3f} fF"))
    return r, named


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", nargs="?", default=str(NETLIST))
    ap.add_argument("--gds", default=None, help="the layout, for the block's area (left out if not given)")
    ap.add_argument("--schematic", default=",".join(str(f) for f in SCHEMATIC), help="the pair's schematic files, commas between")
    ap.add_argument("--top", default="specpair")
    a = ap.parse_args()
    try:
        if not Path(a.netlist).exists():
            raise WireError(f"no netlist {a.netlist} (make extract)")
        caps, nets = flatten(parse(a.netlist), a.top)
        if not caps:
            raise WireError(f"{a.netlist}: no capacitor lines in {a.top}")
        total, pair = wire(caps)
        rl = roles(a.schematic.split(","), a.top)
        r, named = budgets(total, pair, nets, rl)
        area = gds_area(a.gds, a.top) if a.gds else None
    except (WireError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"# wire C per net, fF ({a.netlist}: {len(caps)} capacitor lines, {len(nets)} nets)")
    for n in sorted(nets):
        print(f"{n:<24} {total.get(n, 0.0) * 1e15:9.3f}")
    print("# coupling of the named pairs, fF")
    for what, fig in named:
        print(f"{what:<40} {fig}")
    if area:
        r.budget(f"block area about {AREA_TARGET:,.0f} um^2", f"{area[0] * area[1]:,.0f} um^2 ({area[0]:.2f} x {area[1]:.2f} um)",
                 area[0] * area[1], AREA_TARGET)
    print("# budgets (the architecture, Layout; the review of the drawn pair, DP-1..DP-3)")
    print("\n".join(r.lines))
    if not area:
        print("block area: no GDS given (--gds)")
    print(f"budgets met: {r.met} of {r.met + r.over}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Development script, not a signoff bench: the bench's clock fixture (benches/fixtures/clocksrc.spice)
alone with the clkbuf it drives, at each corner named, to size the fixture's last driver. Each phase's
ideal PULSE (30 ps edges, nominal duty) through one clocksrc to cki / ckbi, the clkbuf on its own
supply, 110 fF lumped on ck and ckb (the clkbuf's load in its own header comment); a 1 ps step limit,
so the 20-80 edges are those of the circuit, not of the lane's 20 ps step.

Prints per corner, on the third whole period: cki's 20-80 rise and fall (ps), ck's 20-80 rise (ps),
the delay from the source's rise to cki's and to ck's (ps, at vdd/2) and cki's duty (%).

CLI: python3 benches/dev/clocksrc_edges.py [CORNER ...]   (default: tt ss ff ss_cold)
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402
import lane  # noqa: E402

MEASURES = {"cki_rise_ps": "trig v(cki) val={lo} rise=3 targ v(cki) val={hi} rise=3",
            "cki_fall_ps": "trig v(cki) val={hi} fall=3 targ v(cki) val={lo} fall=3",
            "ck_rise_ps": "trig v(ck) val={lo} rise=3 targ v(ck) val={hi} rise=3",
            "src_to_cki_ps": "trig v(ckis) val={mid} rise=3 targ v(cki) val={mid} rise=3",
            "src_to_ck_ps": "trig v(ckis) val={mid} rise=3 targ v(ck) val={mid} rise=3",
            "cki_high_ps": "trig v(cki) val={mid} rise=3 targ v(cki) val={mid} fall=3"}


def deck(c):
    """The fixture and the clkbuf at corner c, as one ngspice deck."""
    v = c["vdd"]
    lvl = {"lo": 0.2 * v, "mid": 0.5 * v, "hi": 0.8 * v}
    lines = [f"* clock fixture and clkbuf alone, corner {c['name']}", common.header(c),
             (common.ROOT / "circuits/clkbuf.spice").read_text(),
             "vddc vddc 0 {vdd}"]
    lines += lane.clock_source_lines(200e-12)
    lines += ["xbuf cki ckbi ck ckb vddc 0 clkbuf", "cl1 ck 0 110f", "cl2 ckb 0 110f",
              ".control", "tran 1p 5n 0 1p"]
    lines += [f"meas tran {name} {spec.format(**lvl)}" for name, spec in MEASURES.items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    names = sys.argv[1:] or ["tt", "ss", "ff", "ss_cold"]
    for name in names:
        try:
            c = common.corner(name)
            log = common.run_ngspice(deck(c), common.workdir("clocksrc_edges", name), "edges")
        except common.BenchError as e:
            common.fail(str(e))
        got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ", log, re.M)}
        missing = [k for k in MEASURES if k not in got]
        if missing:
            common.fail(f"{name}: no {', '.join(missing)} in the run's log")
        figures = {k: got[k] * 1e12 for k in MEASURES}
        duty = figures.pop("cki_high_ps") / (2 * lane.UI * 1e12) * 100
        print(f"{name}: " + ", ".join(f"{k} {v:.1f}" for k, v in figures.items()) + f", cki_duty_pct {duty:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The drawn pair's netlist for simulation: Magic's extraction (signoff extract, every finger a
device) with the fingers of one device merged back into one instance with m = fingers.

Magic writes each gate finger as its own transistor: the pair's 64 trim units a side alone become
hundreds of instances, and ngspice's time grows with them (the pair's timing run took 6.9 minutes
on the raw extraction against 1.8 on the schematic). Fingers with the same model, nets, width and
length are one device in parallel: they become one line with m = their count and the mean of their
drain and source areas and perimeters, so the total diffusion is Magic's. Capacitors between the
same two nets are summed. Nothing else changes: the device count times m and every capacitance
are Magic's (checked below, and signoff checks the result against the schematic), and so is every
diffusion area but one kind's:

A device whose source and drain are one net (the StrongARM's kickback dummies on x1/x2, the
latch's load-balance capacitors on dmux/dmuxb) gets from Magic's netlist, besides its own strips,
the diffusion of every other device on that net, which those devices carry as well: 20.1 um^2 and
224 um on a 3 um dummy whose x node has 8.7 um^2 in all its other devices (the design note
"Layout: Magic's diffusion on a device with source and drain on one net"). Such a finger gets the
areas Magic gives a lone finger of its width instead (0.34 um of diffusion a side, as in a test
extraction of one PCell): ad = as = 0.34 um * w, pd = ps = 2 * (w + 0.34 um).

python3 layout/merge_fingers.py IN OUT
"""
import re
import sys
from collections import OrderedDict


def value(text):
    """A SPICE number with an engineering suffix, as a float."""
    m = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumkgt]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(m.group(1)) * scale[m.group(2)]


def merge(lines):
    devs, caps, out = OrderedDict(), OrderedDict(), []
    for line in lines:
        w = line.split()
        if w and w[0][0] in "Xx" and len(w) > 5 and w[5].startswith("sg13_"):
            d, g, s_, b, model = w[1:6]
            p = dict(a.split("=", 1) for a in w[6:])
            # a MOS is symmetric: a finger with source and drain the other way round is the same device
            if d == s_:          # source and drain on one net: its own strips only (see the header)
                wf = value(p["w"]) * 1e6
                p.update(ad=f"{0.34 * wf:.4f}p", pd=f"{2 * (wf + 0.34):.4f}u")
                p.update({"as": p["ad"], "ps": p["pd"]})
            d, s_ = sorted((d, s_))
            key = (model, d, g, s_, b, p["w"], p["l"], p.get("pre_layout", ""))
            devs.setdefault(key, []).append(p)
        elif w and w[0][0] in "Cc" and len(w) == 4:
            a, b = sorted(w[1:3])
            caps[(a, b)] = caps.get((a, b), 0.0) + value(w[3])
        else:
            out.append(line)
    return devs, caps, out


def write(devs, caps, head, path):
    body = []
    for k, (key, ps) in enumerate(devs.items()):
        model, d, g, s_, b, w, l, pre = key
        n = len(ps)
        mean = {q: sum(value(p[q]) for p in ps) / n for q in ("ad", "as", "pd", "ps")}
        body.append(f"X{k} {d} {g} {s_} {b} {model} w={w} l={l} ad={mean['ad']:.4e} as={mean['as']:.4e} "
                    f"pd={mean['pd']:.4e} ps={mean['ps']:.4e} m={n}" + (f" pre_layout={pre}" if pre else ""))
    body += [f"C{k} {a} {b} {v:.4e}" for k, ((a, b), v) in enumerate(caps.items()) if a != b]
    ends = [i for i, line in enumerate(head) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit(f"expected one subcircuit, found {len(ends)} .ends")
    text = head[:ends[0]] + body + head[ends[0]:]
    with open(path, "w") as f:
        f.write("* written by layout/merge_fingers.py from Magic's extraction: fingers merged (m), capacitors summed\n")
        f.write("\n".join(text) + "\n")


def main():
    src, dst = sys.argv[1:3]
    lines = open(src).read().replace("\n+", " ").splitlines()
    devs, caps, head = merge(lines)
    n_in = sum(1 for line in lines if line.split() and line.split()[0][0] in "Xx" and "sg13_" in line)
    n_out = sum(len(ps) for ps in devs.values())
    if n_in != n_out:
        raise SystemExit(f"{n_in} devices read, {n_out} merged: a line was not understood")
    c_in = sum(value(line.split()[3]) for line in lines if line.split() and line.split()[0][0] in "Cc")
    c_out = sum(caps.values())
    if abs(c_in - c_out) > 1e-18:
        raise SystemExit(f"capacitance {c_in} read, {c_out} written")
    write(devs, caps, head, dst)
    print(f"{src}: {n_in} fingers into {len(devs)} devices, {len(caps)} capacitors, {c_out * 1e15:.1f} fF -> {dst}")


if __name__ == "__main__":
    main()

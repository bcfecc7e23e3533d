"""The logic bench (command bench `logic`, no corners): the self-checking Verilator bench of rx_core
closing its loops around the lane model, then the Icarus reset test. Both are built by `make build`
(build/verilator/logic_tb/logic_tb, build/icarus/reset_tb.vvp); this script only runs them.

The model takes a case's settings as plusargs at time 0, so the logic bench runs once per case:
`logic_tb +list` gives each case's name and plusargs, and each case runs as its own process.
Prints every `case ...` line, then the figures `cases = N`, `failures = N` and `misses = N` (added
up over the runs), then `reset_unknown_outputs = N` from the reset test. Beside them, judged by no
row: the longest cal P, cal M, train and verify seen in any case (word clocks a phase took when it
ended in the next state or in a failure of its own; each run prints its own, `phase_wc ...`), the
sequencer's time-outs out of reset (`timeout_wc ...`, which every run must give alike) and their
sum, and the least margin of a time-out over the longest phase it bounds, in %. A case listed in
tests/cases/logic/misses.txt that fails is a listed miss: its line says `miss` instead of `FAIL`
and it counts in misses, not in failures; a listed case that passes is printed as it is, with a
note on stderr. Exits non-zero when a binary is missing, crashes, or stops without its lines and
figures, when they disagree, or when the list of misses names a case the bench does not have. A
run that ends with failing cases still exits 0: the figure judges it.

    python3 benches/logic.py [--params FILE]   (default: tests/cases/logic/nominal.params)
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

ROOT = common.ROOT
LOGIC_TB = ROOT / "build/verilator/logic_tb/logic_tb"
RESET_TB = ROOT / "build/icarus/reset_tb.vvp"
PARAMS = ROOT / "tests/cases/logic/nominal.params"
MISSES = ROOT / "tests/cases/logic/misses.txt"
CASE = re.compile(r"^case (\S+): (pass|FAIL) \(.*\)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
PHASES = ("calp", "calm", "train", "verify")
PHASE_LINE = re.compile(r"^(phase_wc|timeout_wc) calp (\d+) calm (\d+) train (\d+) verify (\d+)$")
TIMEOUT_S = 1800  # a safety net only: the benches end by their own counts


def run(cmd, name, built):
    """Run one simulation; its stdout, or BenchError on a crash, a time-out or a missing binary
    (built: the file that `make build` makes for it)."""
    if not Path(built).exists():
        raise common.BenchError(f"{name}: {built} is missing (run `make build`)")
    if not shutil.which(cmd[0]):
        raise common.BenchError(f"{name}: {cmd[0]} is not on PATH")
    try:
        done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise common.BenchError(f"{name} did not finish within {TIMEOUT_S} s")
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise common.BenchError(f"{name} exited {done.returncode}: {' | '.join(tail)}")
    return done.stdout


def figures(text, names, name):
    """The named figure lines of one output, each exactly once."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise common.BenchError(f"{name}: figure {m.group(1)} printed twice")
            found[m.group(1)] = int(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise common.BenchError(f"{name}: no figure line for {', '.join(missing)}")
    return found


def case_list(params):
    """(name, plusargs) of every case, as the bench lists them."""
    out = run([str(LOGIC_TB), f"+params={params}", "+list"], "logic bench list", LOGIC_TB)
    cases = [line.split()[1:] for line in out.splitlines() if line.startswith("casedef ")]
    if not cases or any(not c for c in cases):
        raise common.BenchError("logic bench: +list gave no case, or a case line without a name")
    return [(c[0], c[1:]) for c in cases]


def phase_lines(text, name):
    """{'phase_wc': [...], 'timeout_wc': [...]}: the run's two lines, each exactly once."""
    found = {}
    for line in text.splitlines():
        if line.startswith(("phase_wc", "timeout_wc")):
            m = PHASE_LINE.match(line.strip())
            if not m or m.group(1) in found:
                raise common.BenchError(f"logic case {name}: phase line not understood or twice: {line.strip()}")
            found[m.group(1)] = [int(m.group(i)) for i in range(2, 6)]
    if len(found) != 2:
        raise common.BenchError(f"logic case {name}: no phase_wc or timeout_wc line")
    return found


def one_case(params, name, args):
    """The case line of one run, checked against the run's own figures, and its phase lines."""
    out = run([str(LOGIC_TB), f"+params={params}", f"+case={name}"] + args, f"logic case {name}",
              LOGIC_TB)
    lines = [CASE.match(line) for line in out.splitlines() if line.startswith("case ")]
    if len(lines) != 1 or not lines[0] or lines[0].group(1) != name:
        raise common.BenchError(f"logic case {name}: not one parsed case line of that name")
    fig = figures(out, ["cases", "failures"], f"logic case {name}")
    if fig["cases"] != 1 or fig["failures"] != (lines[0].group(2) == "FAIL"):
        raise common.BenchError(f"logic case {name}: its figures disagree with its case line")
    return lines[0].group(0), lines[0].group(2) == "FAIL", phase_lines(out, name)


def listed_misses(path=MISSES):
    """The names of the listed misses (name, then the reason, one a line; # starts a comment)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise common.BenchError(f"logic bench: cannot read the list of misses {path}: {e}")
    names = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if any(len(line.split()) < 2 for line in text.splitlines()
           if line.strip() and not line.startswith("#")):
        raise common.BenchError(f"logic bench: a listed miss in {path} gives no reason")
    return set(names)


def logic_bench(params):
    """Every case's line (a listed miss's FAIL as miss), and the figures added up."""
    if not Path(params).exists():
        raise common.BenchError(f"logic bench: parameter file {params} is missing")
    listed = listed_misses()
    cases = case_list(params)
    unknown = sorted(listed - {name for name, _ in cases})
    if unknown:
        raise common.BenchError(f"logic bench: the list of misses names no case of the bench: {', '.join(unknown)}")
    lines, failures, misses = [], 0, 0
    longest, timeouts = [0] * len(PHASES), None
    for name, args in cases:
        line, failed, ph = one_case(params, name, args)
        longest = [max(a, b) for a, b in zip(longest, ph["phase_wc"])]
        if timeouts is None:
            timeouts = ph["timeout_wc"]
        elif ph["timeout_wc"] != timeouts:
            raise common.BenchError(f"logic case {name}: time-outs out of reset {ph['timeout_wc']}, "
                                    f"another case's {timeouts}")
        if failed and name in listed:
            line = line.replace(f"case {name}: FAIL (", f"case {name}: miss (", 1)
            misses += 1
        elif failed:
            failures += 1
        elif name in listed:
            print(f"logic bench: the listed miss {name} passed: take it off {MISSES.name}", file=sys.stderr)
        lines.append(line)
    if 0 in timeouts:
        raise common.BenchError(f"logic bench: a time-out read 0 out of reset ({timeouts})")
    fig = {"cases": len(lines), "failures": failures, "misses": misses}
    for p, n in zip(PHASES, longest):
        fig[f"phase_{p}_wc"] = n
    for p, n in zip(PHASES, timeouts):
        fig[f"timeout_{p}_wc"] = n
    fig["timeout_sum_wc"] = sum(timeouts)
    # A time-out fires when the phase's count reaches it: a phase of n word clocks needs n <= time-out.
    # On logic that works every phase ends in some case; where cases fail, a phase may never end
    # (a broken search), and the failures already judge the run: the margin is then not given.
    if 0 not in longest:
        fig["timeout_margin_pct"] = min((t - n) * 100 // n for t, n in zip(timeouts, longest))
    elif failures == 0:
        raise common.BenchError(f"logic bench: a phase never ended in any case (longest {longest})")
    else:
        print(f"logic bench: no time-out margin, a phase never ended (longest {longest})", file=sys.stderr)
    return lines, fig


def reset_test():
    """The figure of the Icarus reset test, and the outputs it names as unknown."""
    out = run(["vvp", "-n", str(RESET_TB)], "reset test", RESET_TB)
    unknown = [line for line in out.splitlines() if line.startswith("unknown output")]
    return unknown, figures(out, ["reset_unknown_outputs"], "reset test")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(PARAMS), help="the model's parameter file")
    args = ap.parse_args()
    try:
        lines, fig = logic_bench(args.params)
        unknown, rfig = reset_test()
    except common.BenchError as e:
        common.fail(str(e))
    for line in lines + unknown:
        print(line)
    print(f"cases = {fig['cases']}")
    print(f"failures = {fig['failures']}")
    print(f"misses = {fig['misses']}")
    for key in fig:
        if key.startswith(("phase_", "timeout_")):
            print(f"{key} = {fig[key]}")
    print(f"reset_unknown_outputs = {rfig['reset_unknown_outputs']}")


if __name__ == "__main__":
    main()

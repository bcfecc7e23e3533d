#!/usr/bin/env python3
"""Time each bench of the lane configuration at one corner (DR-10).

Runs `signoff sim signoff/lane.toml BENCH --corner C` for every [[bench]] in turn, prints the wall
and CPU seconds of each, and exits non-zero if a lane corner takes more than 15 minutes, a bench
fails to run, or signoff prints no figure for it.
"""
import argparse
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LANE_LIMIT_S = 15 * 60


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--config", default="signoff/lane.toml")
    args = ap.parse_args()
    config = tomllib.loads((ROOT / args.config).read_text())
    corners = {c["name"] for c in tomllib.loads((ROOT / config["include"]).read_text())["corner"]}
    if args.corner not in corners:
        print(f"error: unknown corner '{args.corner}' (known: {', '.join(sorted(corners))})", file=sys.stderr)
        return 2
    failed = 0
    print(f"{'bench':16s} {'wall s':>8s} {'cpu s':>8s}  result")
    for bench in config.get("bench", []):
        name = bench["name"]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        done = subprocess.run(["signoff", "sim", args.config, name, "--corner", args.corner],
                              cwd=ROOT, capture_output=True, text=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        # signoff sim exits 1 when some row of the bench is unmet or not printed; what counts here is
        # that the bench itself ran and printed its figures: a line "NAME CORNER: figure=value, ..."
        line = next((x for x in done.stdout.split("\n") if x.startswith(f"{name} {args.corner}:")), "")
        # (a deck with mismatch samples prints its rows instead: then signoff's exit 0 says it ran)
        ok = done.returncode == 0 or ("=" in line and "exited with" not in line and "never read" not in line)
        result = "ran" if ok else f"FAILED (exit {done.returncode}): {line[:120] or done.stdout[-200:]}"
        if name == "lane" and wall > LANE_LIMIT_S:
            result += f"; over the {LANE_LIMIT_S // 60} minute budget of a lane corner"
            ok = False
        failed += not ok
        print(f"{name:16s} {wall:8.0f} {cpu:8.0f}  {result}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

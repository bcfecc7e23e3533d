"""Shared helpers of the rx2g benches: the corner's model header, one ngspice run, its results.

Under signoff a bench reads the header and cell netlist that signoff wrote ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST) and ngspice finds signoff's start-up file. Outside signoff (make targets while
designing) the header is written here from the corners of the locked limits file, in the same
form, and ngspice takes the kit's own start-up file with one thread.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = ROOT / "signoff/lane.limits.toml"
# Extra corners of the project's own (not signoff rows), the crossings that the specification's
# ranges allow (1.14..1.26 V, -20..105 C, passives on either side of the transistors):
#   ss_cold   slow parts at low supply and cold (second review, case 1)
#   ff_hot_lv fast parts, hot, at low supply
#   ss_pbcs   slow transistors with fast passives; ff_pwcs fast transistors with slow passives
EXTRA_CORNERS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_lv": {"name": "ff_hot_lv", "process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_pbcs": {"name": "ss_pbcs", "process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    "ff_pwcs": {"name": "ff_pwcs", "process": "ff", "vdd": 1.26, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
}


class BenchError(Exception):
    """A bench that cannot give its figures: it ends the command with a non-zero exit."""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def corners():
    table = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    table.update(EXTRA_CORNERS)
    return table


def corner(name=None):
    """The corner in force: signoff's (SIGNOFF_CORNER) or the one named. Unknown names are an error."""
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt"
    table = corners()
    if name not in table:
        raise BenchError(f"unknown corner '{name}' (known: {', '.join(table)})")
    c = dict(table[name])
    if os.environ.get("SIGNOFF_CORNER") == name:  # signoff's values win where it runs us
        c["vdd"] = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
        c["temp"] = float(os.environ.get("SIGNOFF_TEMP", c["temp"]))
    return c


def _model_sections(c, mismatch=False):
    proc = c.get("process", "tt")
    res = {"tt": "typ"}.get(c.get("res", "tt"), c.get("res", "typ"))
    cap = {"tt": "typ"}.get(c.get("cap", "tt"), c.get("cap", "typ"))
    hbt = {"tt": "typ"}.get(c.get("hbt", "tt"), c.get("hbt", "typ"))
    mm = "_mismatch" if mismatch else ""  # as signoff: every part but the diodes takes its mismatch section
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{proc}{mm}",
            f".lib {MODELS}/cornerMOShv.lib mos_{proc}{mm}",
            f".lib {MODELS}/cornerRES.lib res_{res}{mm}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}{mm}",
            f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{mm}",
            f".lib {MODELS}/cornerDIO.lib dio_{ {'tt': 'tt', 'ss': 'ss', 'ff': 'ff'}.get(proc, 'tt') }"]


def header(c, seed=None):
    """Model cards, temperature and vdd for corner c, as text. signoff's own header where it runs us."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == c["name"]:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        lines = _model_sections(c, seed is not None)
        lines += [f".include {MODELS}/sg13g2_bondpad.lib",
                  f".option seed={seed or 1}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
        text = "\n".join(lines) + "\n"
    return text  # the diode corner sections include the ESD diodes' models


DRAWN_PAIR = ROOT / "build/extracted/specpair_sim.spice"     # `make extract`
PAIR_FILES = ("specpair.spice", "strongarm.spice", "slicer_dac.spice", "srlatch.spice")


def cells_netlist(files=None):
    """The leaf cells' subcircuits: signoff's netlist where it runs us, else the project's own files,
    with the drawn slicer pair's extracted netlist (`make extract`) in place of its schematic; a
    missing extraction is an error (`make extract` first). files: the schematic files alone."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if files:
        return "\n".join(Path(f).read_text() for f in files)
    if not DRAWN_PAIR.exists():
        raise BenchError(f"no {DRAWN_PAIR.relative_to(ROOT)}: run `make extract` (the drawn slicer pair)")
    files = [f for f in sorted((ROOT / "circuits").glob("*.spice")) if f.name != "rx_lane.spice" and f.name not in PAIR_FILES]
    return "\n".join(Path(f).read_text() for f in files + [DRAWN_PAIR])


def ngspice_env():
    """Environment for ngspice: signoff's start-up file where it runs us, else one of our own with
    the kit's OSDI models and one thread (the kit's own file does not limit the threads)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in env:
        folder = ROOT / "build/spiceinit"
        folder.mkdir(parents=True, exist_ok=True)
        osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise BenchError(f"no OSDI models under {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi")
        text = "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {p}" for p in osdi]) + "\n"
        init = folder / ".spiceinit"
        if not init.exists() or init.read_text() != text:
            init.write_text(text)
        env["SPICE_USERINIT_DIR"] = str(folder)
        env["PDK"] = "ihp-sg13g2"
    return env


_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|Unable to open|"
                     r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


def run_ngspice(deck_text, folder, name, timeout=3600):
    """Run one deck in batch mode in folder; return its log. Any ngspice error raises BenchError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    logfile = folder / f"{name}.log"
    try:
        with open(logfile, "w") as out:  # streamed, so a long run's progress can be read
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=ngspice_env(),
                                  stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} did not finish within {timeout} s")
    log = logfile.read_text(errors="replace")
    bad = [m.group(0) for m in _ERRORS.finditer(log)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:3]}; see {folder / (name + '.log')}")
    return log


def values(log):
    """name = number lines of an ngspice log, as a dict (the last of each name)."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return found


def workdir(bench, corner_name=None):
    """The run folder: signoff's where it runs us, else build/work/BENCH/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    c = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    return ROOT / "build/work" / bench / c

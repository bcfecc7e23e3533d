"""The model's error-rate estimate against the dual-Dirac table (rxm_ber::log10_ber, in Verilator).

tests/ber_tb.sv feeds the model's jitter sum a clean eye (every sample wrong beyond two edges 200 ps
apart, none between) and prints, for each error rate of the class notes "Jitter in High-Speed I/O"
(section "Jitter and BER", the RJpp(BER) table, transcribed in tests/cases/jitter_rj_table.txt),
how far each edge closes. With RJ alone each edge closes by Q(BER) RJ, so the two together by the
table's RJpp; with DJ each edge moves by DJ/2 more, under the dual-Dirac's half weight.
"""
import math
import re
from pathlib import Path

import pytest
from verilated import run_testbench

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests/cases/jitter_rj_table.txt"
SOURCES = [ROOT / "model" / f for f in ("rxm_params.sv", "rxm_prbs7.sv", "rxm_channel.sv", "rxm_ctle.sv",
                                         "rxm_ber.sv")] + [ROOT / "tests/ber_tb.sv"]
LINE = re.compile(r"^case (\S+) (\S+) (-?\d+) (\S+) (\S+)$")


def read_table():
    rows = []
    for line in TABLE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            ber, ratio = line.split()
            rows.append((round(math.log10(float(ber))), float(ratio), ratio))
    return rows


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def solve(f, target, lo=0.0, hi=40.0):
    """x in [lo, hi] where the falling f(x) crosses target, by bisection."""
    for _ in range(200):
        mid = (lo + hi) / 2
        if f(mid) > target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


@pytest.fixture(scope="module")
def closures(tmp_path_factory):
    """{(dj_ps, rj_ps, log10 rate): (left closure, right closure) in ps} from the testbench."""
    stdout = run_testbench(tmp_path_factory.mktemp("ber_tb"), "ber_tb", SOURCES)
    out, done = {}, False
    for line in stdout.splitlines():
        m = LINE.match(line)
        if m:
            out[(float(m.group(1)), float(m.group(2)), int(m.group(3)))] = (float(m.group(4)), float(m.group(5)))
        elif line.startswith("centre "):
            out["centre"] = float(line.split()[1])
        elif line == "done":
            done = True
        elif not line.startswith("- "):          # Verilator's own closing lines start with "- "
            pytest.fail(f"the testbench printed an unparsed line: {line!r}")
    if not done or len(out) != 4 * 14 + 1:
        pytest.fail(f"the testbench stopped early ({len(out)} figures):\n{stdout[-1000:]}")
    return out


def table_cases():
    cases = []
    for e, ratio, text in read_table():
        marks = []
        if e == -9:
            marks = [pytest.mark.xfail(strict=True, reason="listed miss: the notes print 11.224 at 1e-9, the "
                                       "1e-8 row's figure; their own formula gives 11.996 there")]
        cases.append(pytest.param(e, ratio, text, marks=marks, id=f"1e{e}"))
    return cases


@pytest.mark.parametrize("rj_ps", [1.0, 0.5, 5.0])
@pytest.mark.parametrize("e, ratio, text", table_cases())
def test_rj_alone_closes_the_eye_by_the_table(closures, e, ratio, text, rj_ps):
    left, right = closures[(0.0, rj_ps, e)]
    # half a unit in the last printed digit, and 0.001 for the rest of the arithmetic
    tol = 0.5 * 10.0 ** -len(text.split(".")[1]) + 1e-3
    assert (left + right) / rj_ps == pytest.approx(ratio, abs=tol)
    assert left == pytest.approx(right, abs=1e-6 * rj_ps)     # both edges alike: no sign or side slip


def test_q_at_1e_12_is_7_03(closures):
    left, right = closures[(0.0, 1.0, -12)]
    assert left == pytest.approx(7.03, abs=0.005) and right == pytest.approx(7.03, abs=0.005)


@pytest.mark.parametrize("e", range(-16, -2))
def test_dj_moves_each_edge_by_half_of_it(closures, e):
    # dual-Dirac, DJ 20 ps pp, RJ 1 ps: each edge sits DJ/2 further in, where the nearer Dirac (weight
    # 1/2) and the farther one together give the rate: 0.5 Q(x) + 0.5 Q(x + DJ/RJ) = BER
    dj, rj = 20.0, 1.0
    x = solve(lambda v: 0.5 * q(v) + 0.5 * q(v + dj / rj), 10.0 ** e)
    left, right = closures[(dj, rj, e)]
    assert left == pytest.approx(dj / 2 + x * rj, abs=2e-3)
    assert right == pytest.approx(dj / 2 + x * rj, abs=2e-3)
    # the same as the clean eye's closure at twice the rate, moved by DJ/2 (the farther Dirac adds
    # nothing at 20 RJ)
    clean = solve(q, 2 * 10.0 ** e) * rj
    assert left - dj / 2 == pytest.approx(clean, abs=2e-3)


def test_rate_at_a_wide_eye_centre_is_a_number(closures):
    # two edges 100 RJ away: 2 Q(100), log10 about -2173.6; far below every rate printed, still finite
    expect = math.log10(2) + (-100.0 ** 2 / 2 - math.log(100 * math.sqrt(2 * math.pi))) / math.log(10)
    assert closures["centre"] == pytest.approx(expect, abs=0.01)

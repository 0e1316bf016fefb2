"""benches/core_fixture.spice's edge tables (included by core_boot.sp and the model bench), read as ngspice reads them at each corner's supply: each corner
gets its own column, the phases keep the monitor's order and gaps, and every source pulse has a
positive width. A table with a swapped column or a typo fails here before any simulation."""

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core_fixture.spice"   # the tables: core_boot.sp and the model bench include it
LIMITS = ROOT / "signoff" / "core.limits.toml"
TABLE = re.compile(r"^\.param ([tdr])_(\w+) = \{\(?vdd < ([\d.]+) \? ([\d.]+) : \(vdd < ([\d.]+) \? ([\d.]+) : ([\d.]+)\)\)?"
                   r"(?: / ([\d.]+))?\}$")
PHASES = ("ph1e_f", "ph1e_r", "ph1_f", "ph1_r", "ph2_r", "ph2_f", "cmp_r", "cmp_f")   # clockgen's lines: t, d, r
CTRL = ("phrn_f", "phrn_r", "phnb_r", "phnb_f")                                         # ctrl's PHRN, PHNB: t, r
# The monitor's order within a cycle: the sample, track ends, redistribution, the reference phase
# (PHRN falls, then PHNB rises), the decision, PH2 ends (PHRN rises), back to track (PHNB falls).
ORDER = ("ph1e_f", "ph1_f", "ph2_r", "phrn_f", "phnb_r", "cmp_r", "ph2_f", "phrn_r", "ph1e_r", "ph1_r", "phnb_f")
# (first edge, second edge) of each source's pulse
PULSES = (("ph1e_f", "ph1e_r"), ("ph1_f", "ph1_r"), ("ph2_r", "ph2_f"), ("cmp_r", "cmp_f"), ("phrn_f", "phrn_r"),
          ("phnb_r", "phnb_f"))


def tables(text):
    """{(kind, line): (low, low value, mid, mid value, high value, divisor)} from the deck's .param lines."""
    found = {}
    for line in text.splitlines():
        match = TABLE.match(line)
        if match:
            kind, name, low, a, mid, b, c, div = match.groups()
            found[kind, name] = (float(low), float(a), float(mid), float(b), float(c), float(div or 1))
    return found


def at(table, vdd):
    low, a, mid, b, c, div = table
    return (a if vdd < low else b if vdd < mid else c) / div


def corners():
    return {corner["name"]: corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


@pytest.fixture(scope="module")
def deck():
    return tables(DECK.read_text())


def test_every_table_is_there(deck):
    wanted = {(kind, line) for kind in "tdr" for line in PHASES} | {(kind, line) for kind in "tr" for line in CTRL}
    assert set(deck) == wanted


def delay(deck, line, vdd):
    """d of a clockgen line; ctrl's PHRN and PHNB are placed where they are measured (d = 0)."""
    return at(deck["d", line], vdd) if ("d", line) in deck else 0.0


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_phase_order_and_gaps(deck, corner):
    vdd = corners()[corner]
    times = [at(deck["t", line], vdd) for line in ORDER]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), dict(zip(ORDER, times))
    # CMPCLK falls only once PH1 has risen (it is NOR(CLK, PH1))
    assert at(deck["t", "cmp_f"], vdd) > at(deck["t", "ph1_r"], vdd)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_pulses_have_positive_width(deck, corner):
    vdd = corners()[corner]
    for first, second in PULSES:
        s1 = at(deck["t", first], vdd) - delay(deck, first, vdd)
        s2 = at(deck["t", second], vdd) - delay(deck, second, vdd)
        width = s2 - s1 - (at(deck["r", first], vdd) + at(deck["r", second], vdd)) / 2
        assert 0 < width < 1000, (first, width)
        assert s1 - at(deck["r", first], vdd) / 2 > -0.5, first   # no edge before CLK's rise (tclk0 + 0.5 ns)


def test_each_corner_reads_its_own_column(deck):
    vdds = corners()
    assert len(set(vdds.values())) == 3, "the tables are keyed on vdd: the corners need distinct supplies"
    for table in deck.values():
        low, a, mid, b, c, _ = table
        assert vdds["ss_cold"] < low < vdds["tt"] < mid < vdds["ff_hot"]
    # the slow corner's PH1-to-PH2 gap is the longest and the fast one's the shortest
    gap = {name: at(deck["t", "ph2_r"], vdd) - at(deck["t", "ph1_f"], vdd) for name, vdd in vdds.items()}
    assert gap["ss_cold"] > gap["tt"] > gap["ff_hot"]


def test_delays_and_ramps_are_short(deck):
    for (kind, line), table in deck.items():
        if kind in "dr":
            for vdd in corners().values():
                assert 0 < at(table, vdd) < 1.0, (kind, line, vdd)


def test_parser_reads_a_known_line():
    got = tables(".param r_x = {(vdd < 1.71 ? 0.08 : (vdd < 1.89 ? 0.04 : 0.02)) / 0.8}\n"
                 ".param t_x = {vdd < 1.71 ? 3 : (vdd < 1.89 ? 2 : 1)}\n.param other = 5\n")
    assert at(got["r", "x"], 1.62) == pytest.approx(0.1)
    assert at(got["t", "x"], 1.80) == 2 and at(got["t", "x"], 1.98) == 1
    assert set(got) == {("r", "x"), ("t", "x")}

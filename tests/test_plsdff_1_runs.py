# ----------------------------------------------------------------------------
# test_plsdff_1_runs.py     the bit's rows on its extracted netlist
# ----------------------------------------------------------------------------
import sys
import tomllib

import pytest

from project import BUILD, ROOT, figures, load_script, measures, pwl, signoff_printed, steps

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                     # noqa: E402

bench = load_script(ROOT / "benches" / "plsdff_1" / "bench.py", "plsdff_1_bench_runs")

NETLIST = BUILD / "extracted" / "plsdff_1.spice"
FOLDER  = BUILD / "benches" / "plsdff_1"
TYPICAL = "typ_1p20V_25C"
PS      = 1e-12


def spec_row(name: str) -> dict:
    with open(ROOT / "signoff" / "ombre.toml", "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    assert len(rows) == 1, f"signoff/ombre.toml has {len(rows)} spec rows named {name}"
    return rows[0]


def write_figures(folder, found: dict):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))


pytestmark = pytest.mark.after_signoff


# signoff's own run of the bench at tt, so that no deck of it runs twice.
# A missing netlist fails here: make pytest extracts it first.
@pytest.fixture(scope="module")
def typical():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make pytest"
    setting = spice.own(TYPICAL, NETLIST, FOLDER / TYPICAL, workers=2)
    return setting, signoff_printed("plsdff_1", TYPICAL)


def test_disturbance_level_is_the_rewrite_bound():
    assert bench.DISTURBED == spec_row("plsdff_1_rewrite_disturb")["max"]


# ============================================================================
# Pulse width rule
# ============================================================================

# W of each corner is the write width there over the rule's share, rounded
# up to its step. Only tt's write width is measured by the tests.
def test_typical_pulse_width_follows_from_the_write_width(typical):
    setting, found = typical
    given = spice.pulse_width(setting.corner.name)
    ruled = bench.rule_width(found["write_width"] * PS)
    assert ruled == pytest.approx(given, abs=0.01 * PS), \
        f"write width {found['write_width']:.1f} ps gives W {ruled / PS:.0f} ps, pulse_widths.toml {given / PS:.0f} ps"


# ============================================================================
# Race margin at ff
# ============================================================================

# signoff runs spec rows at tt and ss only, so the fast corner is held here,
# with the bound of the race_margin row.
def test_race_margin_at_the_fast_corner():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make pytest"
    setting = spice.own("fast_1p32V_m40C", NETLIST, FOLDER / "fast_1p32V_m40C", workers=2)
    found = figures(bench.measure(setting, ["race"]))
    write_figures(FOLDER / "fast_1p32V_m40C", found)
    least = spec_row("plsdff_1_race_margin")["min"]
    assert found["chain_kept_up"] == 1 and found["chain_kept_down"] == 1
    assert found["race_margin"] >= least, f"race margin {found['race_margin']:.3f} of W at ff, under {least}"


# ============================================================================
# Second ways at tt
# ============================================================================

# The second ways state their own stimulus, limits and steps, so that a
# changed bench constant fails the comparison instead of moving both sides.
EDGE       = 30 * PS     # rail to rail, every source
HELD_AT    = 50 * PS     # 50% rise, held value
HELD_WIDTH = 250 * PS
DATA_AT    = 450 * PS
TEST_AT    = 700 * PS    # 50% rise, pulse under test
SETTLE     = 450 * PS
GROWTH     = 1.10        # setup_fall, P-to-Q growth
BEYOND     = 6 * PS      # past an edge, three 2 ps steps
RACE_STEP  = 0.15        # share of W either side of the race margin
DQ_FIRST   = -150 * PS   # D arrival from P's rise, up to W less 10 ps
DQ_STEP    = 40 * PS


def pulse_pair(vdd: float, width: float, inverted: bool = False) -> list:
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start, span in ((HELD_AT, HELD_WIDTH), (TEST_AT, width)):
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high),
                   (start + span - EDGE / 2, high), (start + span + EDGE / 2, low)]
    return points


def plain_run(setting, name: str, width: float, bits: str, probes: str, may_fail: tuple) -> dict:
    vdd = setting.corner.vdd
    body = (f"vdd vdd 0 {vdd:g}\nvss vss 0 0\nvlow low 0 0\nvhigh high 0 {vdd:g}\n"
            f"vp p 0 {pwl(pulse_pair(vdd, width))}\nvpb pb 0 {pwl(pulse_pair(vdd, width, True))}\n"
            f"{bits}\n.tran 1p {TEST_AT + width + SETTLE:g} 0 2p\n{probes}\n"
            ".control\nset num_threads=1\nrun\nquit\n.endc\n")
    text = spice.deck(setting, f"plsdff_1 second way {name}", body)
    return measures(spice.execute(setting, f"second_{name}", text, may_fail) / "ngspice.log")


# One bit writing `new` over `old`, D changing at `data_at`, SI at the
# complement of `new` and SE low
def second_deck(setting, name: str, width: float, old: int, new: int, data_at: float, probes: str) -> dict:
    data = steps(old, [(data_at, new)], setting.corner.vdd, EDGE)
    bits = (f"vd d 0 {pwl(data)}\n"
            f"x1 d {'low' if new else 'high'} low p pb q vdd vss plsdff_1\ncq q 0 5f")
    return plain_run(setting, name, width, bits, probes, ("delay", "low", "high", "qmove", "dq"))


def meas_p_to_q(edge: str) -> str:
    q_edge, after = edge.upper(), TEST_AT - 100 * PS
    return (f".meas tran delay TRIG v(p) VAL='vdd/2' RISE=2 TARG v(q) VAL='vdd/2' {q_edge}=1 TD={after:g}\n"
            f".meas tran low WHEN v(q)='0.2*vdd' {q_edge}=1 TD={after:g}\n"
            f".meas tran high WHEN v(q)='0.8*vdd' {q_edge}=1 TD={after:g}\n"
            ".meas tran pfall WHEN v(p)='vdd/2' FALL=2\n"
            f".meas tran qmove WHEN v(q)='vdd/2' CROSS=1 TD={after:g}")


@pytest.mark.parametrize("edge, new", [("rise", 1), ("fall", 0)])
def test_p_to_q_and_slew_by_meas(typical, edge, new):
    setting, found = typical
    width = spice.pulse_width(setting.corner.name)
    second = second_deck(setting, f"delay_{edge}", width, 1 - new, new, DATA_AT, meas_p_to_q(edge))
    assert second["delay"] == pytest.approx(found[f"p_to_q_{edge}"] * PS, rel=0.03)
    assert abs(second["high"] - second["low"]) == pytest.approx(found[f"q_slew_{edge}"] * PS, rel=0.05)


# At the write width Q crosses mid-rail before P falls for both values, and
# BEYOND narrower it does not for at least one.
def test_write_width_by_meas(typical):
    setting, found = typical
    written = found["write_width"] * PS
    for edge, new in (("rise", 1), ("fall", 0)):
        at_edge = second_deck(setting, f"write_{edge}", written, 1 - new, new, DATA_AT, meas_p_to_q(edge))
        assert at_edge["qmove"] <= at_edge["pfall"], f"a write of {new} ends after P falls at the write width"
    narrower = [second_deck(setting, f"narrow_{edge}", written - BEYOND, 1 - new, new, DATA_AT, meas_p_to_q(edge))
                for edge, new in (("rise", 1), ("fall", 0))]
    assert any(run.get("qmove", float("inf")) > run["pfall"] for run in narrower)


# D at the setup lead keeps P-to-Q within GROWTH, and BEYOND later it does not.
def test_setup_fall_by_meas(typical):
    setting, found = typical
    width = spice.pulse_width(setting.corner.name)
    fall = TEST_AT + width
    for edge, new in (("rise", 1), ("fall", 0)):
        lead = found[f"setup_fall_{edge}"] * PS
        nominal = found[f"p_to_q_{edge}"] * PS
        at_lead = second_deck(setting, f"setup_{edge}", width, 1 - new, new, fall - lead, meas_p_to_q(edge))
        assert at_lead["delay"] <= GROWTH * nominal * 1.01, f"P-to-Q {edge} grows past 10% at the setup lead"
        later = second_deck(setting, f"late_{edge}", width, 1 - new, new, fall - lead + BEYOND, meas_p_to_q(edge))
        assert "delay" not in later or later["delay"] > GROWTH * nominal


# The largest move of a held Q from just before the pulse to the end, within 2 mV
def test_rewrite_disturb_by_meas(typical):
    setting, found = typical
    vdd, width = setting.corner.vdd, spice.pulse_width(setting.corner.name)
    window = f"FROM={TEST_AT - EDGE:g} TO={TEST_AT + width + SETTLE:g}"
    moves = []
    for held in (1, 0):
        run = second_deck(setting, f"held_{held}", width, held, held, DATA_AT,
                          f".meas tran qmin MIN v(q) {window}\n.meas tran qmax MAX v(q) {window}")
        moves.append(vdd - run["qmin"] if held else run["qmax"])
    assert max(moves) == pytest.approx(found["rewrite_disturb"] * vdd, abs=0.002)


# The first bit's Q in a plain chain gives the time of the race; an ideal SI
# ramp RACE_STEP of W inside the margin keeps the second bit's value, and one
# RACE_STEP past it is taken. A held Q is taken once it moves the bound of
# rewrite_disturb towards the new value. The ramp crosses about 0.1 W sooner
# than the first bit's Q, whose top end rises slowly.
def test_race_margin_by_an_ideal_ramp(typical):
    setting, found = typical
    vdd, width = setting.corner.vdd, spice.pulse_width(setting.corner.name)
    taken_at = spec_row("plsdff_1_rewrite_disturb")["max"] * vdd
    stop = TEST_AT + width + SETTLE
    for tag, new in (("up", 1), ("down", 0)):
        hold, edge = ("low", "RISE") if new else ("high", "FALL")
        chain = plain_run(setting, f"chain_{tag}", width,
                          f"vd d 0 {pwl(steps(1 - new, [(DATA_AT, new)], vdd, EDGE))}\n"
                          f"x1 d {hold} low p pb q1 vdd vss plsdff_1\ncq1 q1 0 5f\n"
                          f"x2 {hold} q1 high p pb q2 vdd vss plsdff_1",
                          f".meas tran moved WHEN v(q1)='vdd/2' {edge}=1 TD={TEST_AT - EDGE:g}", ())
        bits = []
        margin = found[f"race_margin_{tag}"]
        for index, share in enumerate((margin - RACE_STEP, margin + RACE_STEP)):
            ramp = steps(1 - new, [(chain["moved"] - share * width, new)], vdd, EDGE)
            bits.append(f"vsi{index} si{index} 0 {pwl(ramp)}\n"
                        f"x{index} {hold} si{index} high p pb q{index} vdd vss plsdff_1")
        peak = "MAX" if new else "MIN"
        probes = "\n".join(f".meas tran peak{index} {peak} v(q{index}) FROM={TEST_AT:g} TO={stop:g}" for index in (0, 1))
        run = plain_run(setting, f"race_{tag}", width, "\n".join(bits), probes, ())
        moves = [run[f"peak{index}"] if new else vdd - run[f"peak{index}"] for index in (0, 1)]
        assert moves[0] < taken_at, f"Q {tag} is taken {RACE_STEP} of W inside the race margin"
        assert moves[1] >= taken_at, f"Q {tag} is kept {RACE_STEP} of W past the race margin"


# The least D-to-Q over the same arrivals, each from TRIG and TARG
def test_dq_by_meas(typical):
    setting, found = typical
    width = spice.pulse_width(setting.corner.name)
    arrivals = [DQ_FIRST + index * DQ_STEP for index in range(int((width - 10 * PS - DQ_FIRST) / DQ_STEP) + 1)]
    best = None
    for arrival in arrivals:
        for edge, new in (("RISE", 1), ("FALL", 0)):
            probe = f".meas tran dq TRIG v(d) VAL='vdd/2' {edge}=1 TARG v(q) VAL='vdd/2' {edge}=1 TD={TEST_AT - 100 * PS:g}"
            run = second_deck(setting, f"dq_{edge.lower()}_{round(arrival / PS)}", width, 1 - new, new, TEST_AT + arrival, probe)
            if "dq" in run and run["dq"] > 0:
                best = run["dq"] if best is None else min(best, run["dq"])
    assert best is not None, "no D arrival was taken"
    assert best == pytest.approx(found["dq"] * PS, rel=0.02)

# ----------------------------------------------------------------------------
# test_plsdff_1_runs.py     the bit's rows on its extracted netlist
# ----------------------------------------------------------------------------
import importlib.util
import re
import sys
import tomllib

import pytest

from project import BUILD, ROOT, figures

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                     # noqa: E402

specification = importlib.util.spec_from_file_location("plsdff_1_bench_runs", ROOT / "benches" / "plsdff_1" / "bench.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

NETLIST = BUILD / "extracted" / "plsdff_1.spice"
FOLDER  = BUILD / "benches" / "plsdff_1"
PS      = 1e-12


def spec_row(name: str) -> dict:
    with open(ROOT / "signoff" / "ombre.toml", "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    assert len(rows) == 1, f"signoff/ombre.toml has {len(rows)} spec rows named {name}"
    return rows[0]


# A missing netlist fails here: make pytest extracts it first.
@pytest.fixture(scope="module")
def typical():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make pytest"
    setting = spice.own("typ_1p20V_25C", NETLIST, FOLDER / "typ_1p20V_25C", workers=2)
    return setting, figures(bench.measure(setting, bench.ROWS))


# The bench takes a held Q as disturbed at the bound of rewrite_disturb.
def test_disturbance_level_is_the_rewrite_bound():
    assert bench.DISTURBED == spec_row("plsdff_1_rewrite_disturb")["max"]


# ============================================================================
# Race margin at ff
# ============================================================================

# signoff runs spec rows at tt and ss only, so the fast corner is held here,
# with the bound of the race_margin row.
def test_race_margin_at_the_fast_corner():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make pytest"
    setting = spice.own("fast_1p32V_m40C", NETLIST, FOLDER / "fast_1p32V_m40C", workers=2)
    found = figures(bench.measure(setting, ["race"]))
    (FOLDER / "fast_1p32V_m40C" / "figures.txt").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    least = spec_row("plsdff_1_race_margin")["min"]
    assert found["chain_kept_up"] == 1 and found["chain_kept_down"] == 1
    assert found["race_margin"] >= least, f"race margin {found['race_margin']:.3f} of W at ff, under {least}"


# ============================================================================
# Second ways at tt
# ============================================================================

# One plain deck and ngspice's own .meas, apart from the bench's decks and
# crossings: a single bit, its own sources, one pulse of the given width.
def second_deck(setting, name: str, width: float, old: int, new: int, data_at: float, probes: str) -> dict:
    vdd = setting.corner.vdd
    pulse = bench.pwl(bench.pulse_points([(bench.INIT_PULSE, bench.INIT_WIDTH), (bench.TEST_PULSE, width)], vdd))
    inverse = bench.pwl(bench.pulse_points([(bench.INIT_PULSE, bench.INIT_WIDTH), (bench.TEST_PULSE, width)], vdd, True))
    data = bench.pwl(bench.step_points(old, [(data_at, new)], vdd))
    stop = bench.TEST_PULSE + width + bench.SETTLE
    body = (f"vdd vdd 0 {vdd:g}\nvss vss 0 0\nvp p 0 {pulse}\nvpb pb 0 {inverse}\nvd d 0 {data}\n"
            f"vsi si 0 {(1 - new) * vdd:g}\nvse se 0 0\n"
            "x1 d si se p pb q vdd vss plsdff_1\ncq q 0 5f\n"
            f".tran 1p {stop:g} 0 2p\n{probes}\n"
            ".control\nset num_threads=1\nrun\nquit\n.endc\n")
    text = spice.deck(setting, f"plsdff_1 second way {name}", body)
    may_fail = ("delay", "low", "high", "qmove", "dq")
    log = (spice.execute(setting, f"second_{name}", text, may_fail) / "ngspice.log").read_text()
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            pass
    return found


def meas_p_to_q(edge: str) -> str:
    q_edge = "RISE" if edge == "rise" else "FALL"
    return (f".meas tran delay TRIG v(p) VAL='vdd/2' RISE=2 TARG v(q) VAL='vdd/2' {q_edge}=1 TD=0.6n\n"
            f".meas tran low WHEN v(q)='0.2*vdd' {q_edge}=1 TD=0.6n\n"
            f".meas tran high WHEN v(q)='0.8*vdd' {q_edge}=1 TD=0.6n\n"
            ".meas tran pfall WHEN v(p)='vdd/2' FALL=2\n"
            ".meas tran qmove WHEN v(q)='vdd/2' CROSS=1 TD=0.6n\n"
            ".meas tran qmax MAX v(q) FROM=0.65n TO=1.1n\n.meas tran qmin MIN v(q) FROM=0.65n TO=1.1n")


@pytest.mark.parametrize("edge, new", [("rise", 1), ("fall", 0)])
def test_p_to_q_and_slew_by_meas(typical, edge, new):
    setting, found = typical
    width = bench.pulse_width(setting.corner.name)
    second = second_deck(setting, f"delay_{edge}", width, 1 - new, new, bench.DATA_TIME, meas_p_to_q(edge))
    assert second["delay"] == pytest.approx(found[f"p_to_q_{edge}"] * PS, rel=0.03)
    assert abs(second["high"] - second["low"]) == pytest.approx(found[f"q_slew_{edge}"] * PS, rel=0.05)


# At the write width Q crosses mid-rail before P falls; 6 ps narrower it does not.
def test_write_width_by_meas(typical):
    setting, found = typical
    written = found["write_width"] * PS
    for edge, new in (("rise", 1), ("fall", 0)):
        at_edge = second_deck(setting, f"write_{edge}", written, 1 - new, new, bench.DATA_TIME, meas_p_to_q(edge))
        assert at_edge["qmove"] <= at_edge["pfall"]
    narrower = [second_deck(setting, f"narrow_{edge}", written - 6 * PS, 1 - new, new, bench.DATA_TIME,
                            meas_p_to_q(edge)) for edge, new in (("rise", 1), ("fall", 0))]
    assert any(run.get("qmove", float("inf")) > run["pfall"] for run in narrower)


# D at the setup lead keeps P-to-Q within 10%; 6 ps later it does not.
def test_setup_fall_by_meas(typical):
    setting, found = typical
    width = bench.pulse_width(setting.corner.name)
    fall = bench.TEST_PULSE + width
    for edge, new in (("rise", 1), ("fall", 0)):
        lead = found[f"setup_fall_{edge}"] * PS
        nominal = found[f"p_to_q_{edge}"] * PS
        at_lead = second_deck(setting, f"setup_{edge}", width, 1 - new, new, fall - lead, meas_p_to_q(edge))
        assert at_lead["delay"] <= bench.GROWTH * nominal * 1.01
        later = second_deck(setting, f"late_{edge}", width, 1 - new, new, fall - lead + 6 * PS, meas_p_to_q(edge))
        assert "delay" not in later or later["delay"] > bench.GROWTH * nominal


# A held Q moves as little in a plain deck as in the bench, within 2 mV.
def test_rewrite_disturb_by_meas(typical):
    setting, found = typical
    vdd, width = setting.corner.vdd, bench.pulse_width(setting.corner.name)
    moves = []
    for held in (1, 0):
        run = second_deck(setting, f"held_{held}", width, held, held, bench.DATA_TIME, meas_p_to_q("rise"))
        moves.append(vdd - run["qmin"] if held else run["qmax"])
    assert max(moves) == pytest.approx(found["rewrite_disturb"] * vdd, abs=0.002)


# An ideal SI ramp 0.15 W inside the race margin keeps the second bit's value,
# and one 0.15 W past it is taken. The ramp's edge lies about 0.1 W earlier
# than that of the first bit's own Q, whose top end rises slowly.
def test_race_margin_by_an_ideal_ramp(typical):
    setting, found = typical
    width = bench.pulse_width(setting.corner.name)
    chain = bench.Bench(setting, width).chain()
    rise = chain.rise_of("c", bench.TEST_PULSE - bench.EDGE)
    for tag, new in (("up", 1), ("down", 0)):
        moved = chain.q_crossing(f"first_{tag}", new, rise)
        plan = bench.Deck(setting.corner.vdd)
        plan.clock("r", [(bench.INIT_PULSE, bench.INIT_WIDTH), (bench.TEST_PULSE, width)])
        for index, shift in enumerate((found[f"race_margin_{tag}"] - 0.15, found[f"race_margin_{tag}"] + 0.15)):
            plan.source(f"si_{index}", bench.step_points(1 - new, [(moved - shift * width, new)], setting.corner.vdd))
            plan.bit(f"r{index}", "low" if new else "high", f"si_{index}", "high", "r", load=0)
        text = spice.deck(setting, "plsdff_1 race by a ramp", plan.text(bench.TEST_PULSE + width + bench.SETTLE))
        run = bench.Run(spice.run_deck(setting, f"second_race_{tag}", text), setting.corner.vdd)
        assert not run.taken("r0", new, rise)
        assert run.taken("r1", new, rise)


# The least D-to-Q of the sweep, from TRIG and TARG on the arrival that gave it
def test_dq_by_meas(typical):
    setting, found = typical
    width = bench.pulse_width(setting.corner.name)
    arrivals = bench.frange(-150e-12, width - 10e-12, 40e-12)
    best = None
    for arrival in arrivals:
        for edge, new in (("RISE", 1), ("FALL", 0)):
            run = second_deck(setting, f"dq_{edge.lower()}_{round(arrival / PS)}", width, 1 - new, new,
                              bench.TEST_PULSE + arrival,
                              f".meas tran dq TRIG v(d) VAL='vdd/2' {edge}=1 TARG v(q) VAL='vdd/2' {edge}=1 TD=0.6n")
            if "dq" in run and run["dq"] > 0:
                best = run["dq"] if best is None else min(best, run["dq"])
    assert best is not None
    assert best == pytest.approx(found["dq"] * PS, rel=0.10)

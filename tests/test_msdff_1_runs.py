# ----------------------------------------------------------------------------
# test_msdff_1_runs.py     the flop bench on its extracted netlist
# ----------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from project import BUILD, ROOT, figures, load_script, measures, pwl, signoff_options, signoff_printed, steps

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                     # noqa: E402

bench = load_script(ROOT / "benches" / "msdff_1" / "bench.py", "msdff_1_bench_runs")

NETLIST = BUILD / "extracted" / "msdff_1.spice"
FOLDER  = BUILD / "benches" / "msdff_1"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PS      = 1e-12
EDGES   = {1: "RISE", 0: "FALL"}

# The second ways and the Liberty check state their own stimulus and limits,
# so that a changed bench constant fails the comparison.
EDGE    = 30 * PS      # rail to rail, every source
LOAD    = 5e-15        # every Q
LAUNCH  = 200 * PS     # 50% rise, old value
HIGH    = 500 * PS
DATA_AT = 800 * PS     # early D, after CK has fallen
TEST_AT = 1600 * PS    # 50% rise under test
SETTLE  = 600 * PS
GROWTH  = 1.10         # setup and hold, CK-to-Q growth
BEYOND  = 6 * PS       # past an edge, three 2 ps steps
DQ_SPAN = 50 * PS      # D-to-Q leads about the setup lead
DQ_STEP = 5 * PS
PERIOD  = 2000 * PS    # energy, CK high half of it
WARMUP  = 2            # cycles before the window
CYCLES  = 4
QUIET   = 200 * PS     # window start before a CK rise


pytestmark = pytest.mark.after_signoff


# signoff's own run of its command at tt, msdff_1's rows and sg13g2_dfrbp_1's
# timing, so that no deck runs twice. A missing netlist fails here.
@pytest.fixture(scope="module")
def typical():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make pytest"
    options, _ = bench.arguments(signoff_options("msdff_1"))
    setting = spice.own("typ_1p20V_25C", NETLIST, FOLDER / "typ_1p20V_25C", workers=options.workers)
    return setting, signoff_printed("msdff_1", "typ_1p20V_25C")


# ============================================================================
# Kit Liberty
# ============================================================================

def group(text: str, head: str) -> str:
    match = re.search(head, text)
    assert match, f"no group {head} in the Liberty"
    depth = 0
    for index in range(text.index("{", match.start()), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[match.start():index]
    raise AssertionError(f"the group {head} never closes")


def numbers(text: str, name: str) -> list:
    found = re.search(rf"\b{name}\s*\((.*?)\)\s*;", text, re.S)
    assert found, f"no {name} in the table"
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found[1])]


# cell_rise and cell_fall of the CLK to Q arc, as (transitions, loads, values)
def clock_to_q(text: str, cell: str) -> dict:
    pin = group(group(text, rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)"), r"\bpin\s*\(\s*\"?Q\"?\s*\)")
    for match in re.finditer(r"\btiming\s*\(\s*\)", pin):
        timing = group(pin[match.start():], r"\btiming")
        if re.search(r'related_pin\s*:\s*"CLK"', timing) and "rising_edge" in timing:
            tables = {}
            for kind in ("cell_rise", "cell_fall"):
                table = group(timing, rf"\b{kind}\s*\(")
                tables[kind] = (numbers(table, "index_1")[0], numbers(table, "index_2")[0], numbers(table, "values"))
            return tables
    raise AssertionError(f"{cell} has no rising-edge arc from CLK to Q")


# A linear ramp from rail to rail crosses 20% and 80% in 0.6 of its time,
# the transition that the kit's thresholds index.
def test_dfrbp_ck_to_q_beside_the_kit_liberty(typical, kit):
    _, found = typical
    text = (kit / LIBERTY).read_text()
    thresholds = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80, "slew_derate_from_library": 1,
                  "input_threshold_pct_rise": 50, "output_threshold_pct_rise": 50}
    for name, value in thresholds.items():
        assert float(re.search(rf"\b{name}\s*:\s*([0-9.]+)", text)[1]) == value
    transition, load = 0.6 * EDGE * 1e9, LOAD * 1e12
    tables = clock_to_q(text, "sg13g2_dfrbp_1")
    for kind, edge_name in (("cell_rise", "rise"), ("cell_fall", "fall")):
        transitions, loads, values = tables[kind]
        row = min(range(len(transitions)), key=lambda index: abs(transitions[index] - transition))
        column = min(range(len(loads)), key=lambda index: abs(loads[index] - load))
        assert (transitions[row], loads[column]) == (0.0186, 0.001)
        ratio = found[f"dfrbp_ck_to_q_{edge_name}"] / (values[row][column] * 1e3)
        assert ratio == pytest.approx(1.0, abs=0.10), f"dfrbp CK to Q {edge_name}: bench over Liberty {ratio:.3f}"


def test_ck_to_q_under_dfrbp(typical):
    _, found = typical
    assert found["ck_to_q"] <= found["dfrbp_ck_to_q"]
    assert found["ck_to_q_over_dfrbp"] == pytest.approx(found["ck_to_q"] / found["dfrbp_ck_to_q"], rel=1e-3)


# ============================================================================
# Second ways at tt
# ============================================================================

# CK pulses given by their 50% rise and their high time
def clock_pulses(rises: list, high: float, vdd: float) -> list:
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + high - EDGE / 2, vdd),
                   (rise + high + EDGE / 2, 0.0)]
    return points


# One plain deck of msdff_1 with its own sources and ngspice's .meas, apart
# from the bench's decks and crossings. Each flop i takes D from its list
# of steps, SI the complement, and SE low.
def plain(setting, name: str, changes: list, stop: float, probes: str, clock=None) -> dict:
    vdd = setting.corner.vdd
    clock = clock or clock_pulses([LAUNCH, TEST_AT], HIGH, vdd)
    lines = [f"vss vss 0 0\nvlow low 0 0\nvck ck 0 {pwl(clock)}"]
    for index, (initial, times) in enumerate(changes):
        data = steps(initial, times, vdd, EDGE)
        data.append((max(stop, data[-1][0]) + 1e-9, data[-1][1]))
        lines += [f"vd{index} d{index} 0 {pwl(data)}",
                  f"vdb{index} db{index} 0 {pwl([(time, vdd - value) for time, value in data])}",
                  f"vdd{index} vdd{index} 0 {vdd:g}",
                  f"x{index} d{index} db{index} low ck q{index} vdd{index} vss msdff_1",
                  f"cq{index} q{index} 0 {LOAD:g}"]
    body = "\n".join(lines) + f"\n.tran 1p {stop:g} 0 5p\n{probes}\n.control\nset num_threads=1\nrun\nquit\n.endc\n"
    text = spice.deck(setting, f"msdff_1 second way {name}", body)
    may_fail = tuple(f"{kind}{index}" for kind in ("m", "low", "high") for index in range(len(changes)))
    return measures(spice.execute(setting, f"second_{name}", text, may_fail) / "ngspice.log")


def delay_measures(index: int, new: int) -> str:
    edge_name, after = EDGES[new], TEST_AT - EDGE
    stop = TEST_AT + SETTLE
    return (f".meas tran m{index} TRIG v(ck) VAL='vdd/2' RISE=2 TARG v(q{index}) VAL='vdd/2' {edge_name}=1 TD={after:g}\n"
            f".meas tran low{index} WHEN v(q{index})='0.2*vdd' {edge_name}=1 TD={after:g}\n"
            f".meas tran high{index} WHEN v(q{index})='0.8*vdd' {edge_name}=1 TD={after:g}\n"
            f".meas tran end{index} FIND v(q{index}) AT={stop:g}")


def captured(run: dict, index: int, new: int, limit: float, vdd: float) -> bool:
    ends = run[f"end{index}"]
    at_rail = ends > 0.9 * vdd if new else ends < 0.1 * vdd
    return f"m{index}" in run and run[f"m{index}"] <= limit and at_rail


@pytest.mark.parametrize("new", [1, 0])
def test_ck_to_q_and_slew_by_meas(typical, new):
    setting, found = typical
    name = "rise" if new else "fall"
    run = plain(setting, f"delay_{name}", [(1 - new, [(DATA_AT, new)])], TEST_AT + SETTLE, delay_measures(0, new))
    assert run["m0"] == pytest.approx(found[f"ck_to_q_{name}"] * PS, rel=0.03)
    assert abs(run["high0"] - run["low0"]) == pytest.approx(found[f"q_slew_{name}"] * PS, rel=0.05)


# D at the setup lead keeps CK to Q within GROWTH, and BEYOND later it does not.
@pytest.mark.parametrize("new", [1, 0])
def test_setup_by_meas(typical, new):
    setting, found = typical
    name, vdd = ("rise" if new else "fall"), setting.corner.vdd
    lead = found[f"setup_{name}"] * PS
    changes = [(1 - new, [(TEST_AT - lead, new)]), (1 - new, [(TEST_AT - lead + BEYOND, new)])]
    probes = delay_measures(0, new) + "\n" + delay_measures(1, new)
    run = plain(setting, f"setup_{name}", changes, TEST_AT + SETTLE, probes)
    limit = GROWTH * found[f"ck_to_q_{name}"] * PS
    assert captured(run, 0, new, limit * 1.01, vdd)
    assert not captured(run, 1, new, limit, vdd)


# D leaving at the hold lag is ignored, and leaving BEYOND sooner it is not.
@pytest.mark.parametrize("leaving", [1, 0])
def test_hold_by_meas(typical, leaving):
    setting, found = typical
    held, vdd = 1 - leaving, setting.corner.vdd
    lag = found[f"hold_{'rise' if leaving else 'fall'}"] * PS
    changes = [(leaving, [(DATA_AT, held), (TEST_AT + lag, leaving)]),
               (leaving, [(DATA_AT, held), (TEST_AT + lag - BEYOND, leaving)])]
    probes = delay_measures(0, held) + "\n" + delay_measures(1, held)
    run = plain(setting, f"hold_{leaving}", changes, TEST_AT + SETTLE, probes)
    limit = GROWTH * found[f"ck_to_q_{'rise' if held else 'fall'}"] * PS
    assert captured(run, 0, held, limit * 1.01, vdd)
    assert not captured(run, 1, held, limit, vdd)


# The least D to Q from TRIG and TARG over leads DQ_STEP apart within
# DQ_SPAN of each setup lead, both edges, the two decks side by side
def test_dq_by_meas(typical):
    setting, found = typical
    vdd, stop = setting.corner.vdd, TEST_AT + SETTLE

    def sweep(new: int) -> list:
        name = "rise" if new else "fall"
        count = int(round(2 * DQ_SPAN / DQ_STEP))
        leads = [found[f"setup_{name}"] * PS - DQ_SPAN + index * DQ_STEP for index in range(count + 1)]
        changes = [(1 - new, [(TEST_AT - lead, new)]) for lead in leads]
        probes = "\n".join(f".meas tran m{index} TRIG v(d{index}) VAL='vdd/2' {EDGES[new]}=1 "
                           f"TARG v(q{index}) VAL='vdd/2' {EDGES[new]}=1 TD={LAUNCH + HIGH:g}\n"
                           f".meas tran end{index} FIND v(q{index}) AT={stop:g}" for index in range(len(leads)))
        run = plain(setting, f"dq_{name}", changes, stop, probes)
        return [run[f"m{index}"] for index in range(len(leads)) if captured(run, index, new, 1.0, vdd)]

    with ThreadPoolExecutor(max_workers=2) as pool:
        best = [delay for delays in pool.map(sweep, (1, 0)) for delay in delays]
    assert best
    assert min(best) == pytest.approx(found["dq"] * PS, rel=0.02)


# Supply charge by ngspice's INTEG over the bench's window, less the load's
# CV^2 of each Q rise, per cycle
def test_energy_by_meas(typical):
    setting, found = typical
    vdd = setting.corner.vdd
    rises = [LAUNCH + index * PERIOD for index in range(WARMUP + CYCLES + 1)]
    start = rises[WARMUP] - QUIET
    stop = start + CYCLES * PERIOD
    toggles = [(rise + 0.75 * PERIOD, (index + 1) % 2) for index, rise in enumerate(rises)]
    changes = [(0, toggles), (0, []), (1, [])]
    probes = "\n".join(f".meas tran charge{index} INTEG i(vdd{index}) FROM={start:g} TO={stop:g}" for index in range(3))
    run = plain(setting, "energy", changes, stop + QUIET, probes, clock=clock_pulses(rises, PERIOD / 2, vdd))
    energy = [-run[f"charge{index}"] * vdd for index in range(3)]
    toggle = (energy[0] - CYCLES / 2 * LOAD * vdd ** 2) / CYCLES
    constant = (energy[1] + energy[2]) / 2 / CYCLES
    assert toggle == pytest.approx(found["energy_toggle"] * 1e-15, rel=0.02)
    assert constant == pytest.approx(found["energy_constant"] * 1e-15, rel=0.02)

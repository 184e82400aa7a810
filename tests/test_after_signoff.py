# ----------------------------------------------------------------------------
# test_after_signoff.py     the column's signoff figures, held and run again
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import listed
from project import BUILD, ROOT, load_script, measures

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice     # noqa: E402

bench = load_script(ROOT / "benches" / "column" / "bench.py", "column_bench_after")

pytestmark = pytest.mark.after_signoff

# signoff's corners, whose column figures come from its run alone
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FOLDER  = BUILD / "benches" / "after_signoff"
PS      = 1e-12


# ============================================================================
# Listed misses
# ============================================================================

# Each open row of the spec check has its figure recorded at each corner.
def test_every_listed_row_is_recorded():
    _, figures = listed.load_record()
    corners = listed.row_corners(CORNERS)
    missing = [f"{row} at {corner}" for row in listed.pending_rows() for corner in corners[row]
               if (corner, row) not in figures]
    assert not missing, "not recorded: " + ", ".join(missing)


def test_listed_figures_hold_their_record():
    found = listed.read_values()
    lines = listed.regressions(found, CORNERS, listed.load_record(), listed.senses())
    assert not lines, "\n".join(lines)


# ============================================================================
# Setup and hold at tt by ngspice's measures
# ============================================================================

# A trial deck of the bench with all eight bits at `value`, read by .meas alone
def measured_trial(chosen, kind: str, new: int, value: float, name: str) -> dict:
    clock = bench.column_trial_clock()
    plan = chosen.column_plan(clock)
    rise = clock.rise(0)
    for bit in bench.BITS:
        plan.bit(bit, bench.data_points(1 - new, bench.stimulus(kind, rise, value, new), chosen.vdd))
        plan.store(bit, 1 - new)
    sense = "RISE" if new else "FALL"
    for bit in bench.BITS:
        plan.lines += [f".meas tran ckq_{bit} TRIG v(ck) VAL='vdd/2' RISE=1 TARG v(q_{bit}) VAL='vdd/2' {sense}=1",
                       f".meas tran end_{bit} FIND v(q_{bit}) AT={clock.stop:g}"]
    text = spice.deck(chosen.setting, f"column {name} with measures", plan.text(), (chosen.bit_netlist,))
    folder = spice.execute(chosen.setting, name, text, tuple(f"ckq_{bit}" for bit in bench.BITS))
    return measures(folder / "ngspice.log")


@pytest.fixture(scope="module")
def typical():
    netlist = BUILD / "extracted" / "pgen_1.spice"
    setting = spice.own("typ_1p20V_25C", netlist, FOLDER, 2)
    return bench.load_column(setting, BUILD / "extracted" / "plsdff_1.spice", ROOT / "lef")


# signoff gives the worse edge's figure, so both edges must pass at it and
# one must fail a resolution short of it, where the search's bracket ended.
@pytest.mark.parametrize("kind, row", [("setup", "column_setup"), ("hold", "column_hold_after_ck_tt")])
def test_figure_passes_and_a_resolution_short_fails(typical, kind, row):
    figure = listed.read_values()[("typ_1p20V_25C", row)] * PS
    points = {}
    for new, edge in bench.EDGES.items():
        points[(edge, "nominal")] = (new, bench.COLUMN_SPANS[(kind, new)][1])
        points[(edge, "at")] = (new, figure)
        points[(edge, "short")] = (new, figure - bench.RESOLUTION)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(measured_trial, typical, kind, new, value, f"{kind}_{key[0]}_{key[1]}")
                   for key, (new, value) in points.items()}
        found = {key: future.result() for key, future in futures.items()}
    outcomes = {(edge, tag): listed.measured_taken(found[(edge, tag)], found[(edge, "nominal")], new, typical.vdd,
                                                   bench.BITS, bench.GROWTH)
                for new, edge in bench.EDGES.items() for tag in ("at", "short")}
    assert outcomes[("rise", "at")] and outcomes[("fall", "at")], outcomes
    assert not (outcomes[("rise", "short")] and outcomes[("fall", "short")]), outcomes

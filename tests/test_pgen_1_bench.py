# ----------------------------------------------------------------------------
# test_pgen_1_bench.py     spine, clock, readings and picks of pgen_1's bench
# ----------------------------------------------------------------------------
import importlib.util
import sys

import pytest

from project import ROOT, figures

sys.path.insert(0, str(ROOT / "benches" / "common"))

from spice import BenchError           # noqa: E402
from waves import Waves                # noqa: E402

specification = importlib.util.spec_from_file_location("pgen_1_bench", ROOT / "benches" / "pgen_1" / "bench.py")
bench = importlib.util.module_from_spec(specification)
sys.modules["pgen_1_bench"] = bench
specification.loader.exec_module(bench)

PS = 1e-12
NS = 1e-9


# ============================================================================
# Spine
# ============================================================================

# 15.36 um of 0.26 um Metal2 at 88 mOhm/sq is 59.1 squares. Per um, the field
# gives 18.18 aF/um2 x 0.26 um + 2 x 34.80 aF/um = 74.3 aF/um, and over a
# rail 67.23 x 0.26 + 2 x 49.54 = 116.6 aF/um. The rails cover 0.44 of each
# 3.84 um row, so 0.885 x 74.3 + 0.115 x 116.6 = 79.1 aF/um, 1.215 fF a branch.
# P's 4.80 um jog adds 18.5 squares and 74.3 x 4.80 = 0.357 fF.
def test_spine_against_the_hand_numbers():
    assert bench.BRANCH["pb"] == pytest.approx((5.20, 1.215e-15), rel=0.01)
    assert bench.BRANCH["p"] == pytest.approx((6.82, 1.572e-15), rel=0.01)


# ============================================================================
# Clock
# ============================================================================

def test_clock_edges_sit_about_their_50_percent_times():
    clock = bench.Clock(cycles=2)
    assert clock.rise(1) == pytest.approx(2.6 * NS)
    assert clock.fall(1) == pytest.approx(3.6 * NS)
    assert clock.window(1) == pytest.approx((2.1 * NS, 4.1 * NS))
    points = clock.points(1.2)
    flat = [number for point in points[1:5] for number in point]
    assert flat == pytest.approx([0.585 * NS, 0, 0.615 * NS, 1.2, 1.585 * NS, 1.2, 1.615 * NS, 0])
    assert clock.stop == pytest.approx(4.1 * NS)


def test_held_clock_rises_once_and_stays_high():
    clock = bench.Clock(high=1e-3, cycles=1, held=True)
    assert clock.points(1.08)[-1][1] == 1.08
    assert len(clock.points(1.08)) == 3
    assert clock.stop == pytest.approx(0.6 * NS + 1e-3)


def test_slow_clock_settles_before_each_edge():
    clock = bench.Clock.slow(0.75 * NS)
    assert clock.high == pytest.approx(1.75 * NS)
    assert clock.rise(0) - clock.ramp / 2 > 0
    assert clock.window(0)[0] > clock.ramp / 2


# ============================================================================
# Readings
# ============================================================================

def trapezoid(rise, fall, edge, vdd, high=True):
    low, top = (0.0, vdd) if high else (vdd, 0.0)
    return [(0, low), (rise - edge / 2, low), (rise + edge / 2, top), (fall - edge / 2, top), (fall + edge / 2, low),
            (5 * NS, low)]


def waves_of(columns):
    times = sorted({time for points in columns.values() for time, _ in points})
    names = ["time"] + list(columns)

    def value(points, when):
        for (left, low), (right, high) in zip(points, points[1:]):
            if left <= when <= right:
                return low if right == left else low + (high - low) * (when - left) / (right - left)
        return points[-1][1]

    rows = [[when] + [value(points, when) for points in columns.values()] for when in times]
    return Waves(names, rows)


# A 150 ps pulse 200 ps after CK, and Pb falling 10 ps late and rising 6 ps early
def pulse_waves(pb_late=10 * PS, pb_early=6 * PS):
    clock = bench.Clock(cycles=1)
    rise = clock.rise(0)
    return clock, waves_of({
        "v(ck)":  trapezoid(rise, clock.fall(0), 30 * PS, 1.2),
        "v(pu)":  trapezoid(rise + 200 * PS, rise + 350 * PS, 40 * PS, 1.2),
        "v(pbu)": trapezoid(rise + 200 * PS + pb_late, rise + 350 * PS - pb_early, 40 * PS, 1.2, high=False),
    })


def test_pulse_figures_of_a_known_pulse():
    clock, waves = pulse_waves()
    found = bench.pulse_figures(waves, clock, 0, 1.2)
    assert found["pulse_width"] == pytest.approx(150 * PS)
    assert found["width_by_crossings"] == pytest.approx(150 * PS)
    assert found["ck_to_p"] == pytest.approx(200 * PS)
    assert found["rises"] == 1
    assert found["overlap"] == pytest.approx(16 * PS)
    assert found["p_slew"] == pytest.approx(0.6 * 40 * PS)


@pytest.mark.parametrize("rise, fall", [(40 * PS, 60 * PS), (60 * PS, 40 * PS)], ids=["fall", "rise"])
def test_p_slew_takes_the_slower_edge(rise, fall):
    clock = bench.Clock(cycles=1)
    start = clock.rise(0) + 200 * PS
    points = [(0, 0), (start, 0), (start + rise, 1.2), (start + 150 * PS, 1.2), (start + 150 * PS + fall, 0), (5 * NS, 0)]
    waves = waves_of({"v(pu)": points})
    assert bench.slew(waves, "v(pu)", 1.2, *clock.window(0)) == pytest.approx(0.6 * 60 * PS)


def test_overlap_counts_both_high_and_both_low():
    clock, late = pulse_waves(pb_late=10 * PS, pb_early=0)
    _, early = pulse_waves(pb_late=-10 * PS, pb_early=0)
    assert bench.same_side(late, *clock.window(0), 0.6) == pytest.approx(10 * PS)
    assert bench.same_side(early, *clock.window(0), 0.6) == pytest.approx(10 * PS)


def test_pulse_that_never_falls_still_prints_a_width():
    clock = bench.Clock(cycles=1)
    rise = clock.rise(0)
    waves = waves_of({"v(ck)": trapezoid(rise, clock.fall(0), 30 * PS, 1.2),
                      "v(pu)": trapezoid(rise + 200 * PS, 4.9 * NS, 40 * PS, 1.2),
                      "v(pbu)": trapezoid(rise + 200 * PS, 4.9 * NS, 40 * PS, 1.2, high=False)})
    found = bench.pulse_figures(waves, clock, 0, 1.2)
    assert found["pulse_width"] == pytest.approx(800 * PS)
    assert found["width_by_crossings"] is None
    assert found["p_slew"] is None


def test_capture_limits_at_10_percent_of_each_rail():
    assert bench.captured(0.9 * 1.2 + 1e-3, 0.1 * 1.2 - 1e-3, 1.2)
    assert not bench.captured(0.9 * 1.2 - 1e-3, 0.0, 1.2)
    assert not bench.captured(1.2, 0.1 * 1.2 + 1e-3, 1.2)


def test_charge_of_a_steady_current():
    waves = Waves(["time", "i(vgen)"], [[0.0, -2e-3], [1 * NS, -2e-3], [2 * NS, -2e-3]])
    assert bench.charge(waves, "i(vgen)", 0.5 * NS, 1.5 * NS) == pytest.approx(2e-12)
    with pytest.raises(BenchError, match="ends before it starts"):
        bench.charge(waves, "i(vgen)", 1.5 * NS, 0.5 * NS)


# ============================================================================
# Picks and printing
# ============================================================================

def pulse(rises, width=150 * PS):
    return {"pulse_width": width, "width_by_crossings": width, "rises": rises, "overlap": 5 * PS, "ck_to_p": 230 * PS,
            "p_slew": 110 * PS}


@pytest.mark.parametrize("counts", [(1, 2, 1), (2, 1, 1)], ids=["later", "earlier"])
def test_single_pulse_takes_the_most_and_the_least(counts):
    found = {"slow": ([pulse(count) for count in counts], True, None)}
    printed = figures(bench.summary(130 * PS, found))
    assert printed["single_pulse"] == 2
    assert printed["single_pulse_least"] == 1


def test_second_pulse_is_the_one_judged():
    found = {"pulse": ([pulse(1, 120 * PS), pulse(1, 140 * PS), pulse(1, 160 * PS)], True, None)}
    printed = figures(bench.summary(130 * PS, found))
    assert printed["pulse_width"] == pytest.approx(140)
    assert printed["pulse_width_share"] == pytest.approx(140 / 130, rel=1e-3)
    assert printed["capture"] == 1


def test_summary_prints_keeper_in_its_units():
    found = {"keeper": {"keeper_pre": 0.01, "keeper_rises": 0.0, "idd_hold": 3e-9}, "energy": 380e-15}
    printed = figures(bench.summary(130 * PS, found))
    assert printed == {"pulse_width_w": pytest.approx(130), "keeper_pre": 0.01, "keeper_rises": 0,
                       "idd_hold": pytest.approx(3), "energy": pytest.approx(380)}


# ============================================================================
# Inputs
# ============================================================================

def test_missing_bit_netlist_fails(tmp_path):
    netlist = tmp_path / "pgen_1.spice"
    netlist.write_text(".subckt pgen_1 CK P Pb VDD VSS\n.ends\n")
    setting = bench.Setting.__new__(bench.Setting)
    object.__setattr__(setting, "netlist", netlist)
    with pytest.raises(BenchError, match="run make first"):
        bench.measure(setting, tmp_path / "absent.spice", ["pulse"])


def test_generator_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "pgen_1.spice"
    netlist.write_text(".subckt pgen_1 CK Pb P VDD VSS\n.ends\n")
    setting = bench.Setting.__new__(bench.Setting)
    object.__setattr__(setting, "netlist", netlist)
    with pytest.raises(BenchError, match="has the ports CK Pb P"):
        bench.measure(setting, tmp_path / "absent.spice", ["pulse"])


@pytest.mark.parametrize("argv, message", [
    (["--rows", "pulse,tail"],           "unknown rows tail"),
    (["--corner", "typ_1p20V_25C"],      "--corner needs --netlist and --folder"),
    (["--workers", "0"],                 "--workers must be at least 1"),
])
def test_bad_arguments_fail(capsys, argv, message):
    with pytest.raises(SystemExit):
        bench.arguments(argv)
    assert message in capsys.readouterr().err

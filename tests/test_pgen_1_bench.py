# ----------------------------------------------------------------------------
# test_pgen_1_bench.py     spine, clock, readings and picks of pgen_1's bench
# ----------------------------------------------------------------------------
import sys

import pytest

from project import CASES, ROOT, figures, load_script
from stand_in import stand_in_ngspice

sys.path.insert(0, str(ROOT / "benches" / "common"))

from spice import BenchError           # noqa: E402
from waves import Waves                # noqa: E402

bench = load_script(ROOT / "benches" / "pgen_1" / "bench.py", "pgen_1_bench")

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
    in_femtofarad = {net: (resistance, capacitance * 1e15) for net, (resistance, capacitance) in bench.BRANCH.items()}
    assert in_femtofarad["pb"] == pytest.approx((5.20, 1.215), rel=0.01)
    assert in_femtofarad["p"] == pytest.approx((6.82, 1.572), rel=0.01)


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
# Stimulus reached the cell
# ============================================================================

def clocked_waves(clock, p_points, ck_points=None, end=None):
    end = clock.stop if end is None else end
    ck_points = clock.points(1.2) if ck_points is None else ck_points
    return waves_of({"v(ck)": ck_points + [(end, ck_points[-1][1])], "v(pu)": p_points + [(end, p_points[-1][1])]})


def p_pulse(rise, width=150 * PS, edge=40 * PS):
    return [(0, 0.0), (rise - edge / 2, 0.0), (rise + edge / 2, 1.2), (rise + width - edge / 2, 1.2),
            (rise + width + edge / 2, 0.0)]


def test_good_run_is_accepted():
    clock = bench.Clock()
    bench.reached(clocked_waves(clock, p_pulse(clock.rise(1) + 200 * PS)), clock, 1.2, "pulse")


# P's 50% rise 1 ps inside and 1 ps outside the CK-high time
@pytest.mark.parametrize("shift, accepted", [(-1 * PS, True), (1 * PS, False)], ids=["inside", "outside"])
def test_p_must_rise_while_ck_is_high(shift, accepted):
    clock = bench.Clock(cycles=1)
    waves = clocked_waves(clock, p_pulse(clock.fall(0) + shift))
    if accepted:
        bench.reached(waves, clock, 1.2, "pulse")
    else:
        with pytest.raises(BenchError, match="pulse: P never rose while CK was high"):
            bench.reached(waves, clock, 1.2, "pulse")


def test_flat_p_is_refused():
    clock = bench.Clock()
    with pytest.raises(BenchError, match="energy: P never rose"):
        bench.reached(clocked_waves(clock, [(0, 0.0)]), clock, 1.2, "energy")


# CK that misses its last fall, or that falls in a run where it is held
@pytest.mark.parametrize("clock, cut, message", [
    (bench.Clock(), -1, "CK rose 3 and fell 2 times, not 3 and 3"),
    (bench.Clock(high=1e-6, cycles=1, held=True), None, "CK rose 1 and fell 1 times, not 1 and 0"),
], ids=["missing", "extra"])
def test_clock_edges_are_counted(clock, cut, message):
    if cut is None:
        ck = clock.points(1.2) + [(clock.stop - 0.1 * NS, 1.2), (clock.stop - 0.05 * NS, 0.0)]
    else:
        ck = clock.points(1.2)[:-2]
    with pytest.raises(BenchError, match=message + ", so the stimulus did not reach the cell"):
        bench.reached(clocked_waves(clock, p_pulse(clock.rise(0) + 200 * PS), ck), clock, 1.2, "slow")


def test_run_that_stops_early_is_refused():
    clock = bench.Clock()
    waves = clocked_waves(clock, p_pulse(clock.rise(0) + 200 * PS), end=clock.stop - 1 * PS)
    with pytest.raises(BenchError, match="the run ends at 6.099e-09 s, before its stop at 6.1e-09 s"):
        bench.reached(waves, clock, 1.2, "pulse")


# The keeper's stop of 1.0000006 ms goes on its .tran card as 0.001, which a
# run must reach, and 10 ps short of it is refused.
@pytest.mark.parametrize("short, accepted", [(0.0, True), (10 * PS, False)], ids=["at", "short"])
def test_keeper_run_ends_at_its_written_stop(short, accepted):
    clock = bench.Clock(high=bench.HOLD, cycles=1, held=True)
    assert clock.stop == pytest.approx(1.0000006e-3, rel=1e-12)
    waves = clocked_waves(clock, p_pulse(clock.rise(0) + 200 * PS), end=1e-3 - short)
    if accepted:
        bench.reached(waves, clock, 1.2, "keeper")
    else:
        with pytest.raises(BenchError, match="keeper: the run ends at 0.00099999999 s, before its stop at 0.001 s"):
            bench.reached(waves, clock, 1.2, "keeper")


# A stand-in ngspice writes flat waves, in which CK never crosses, so no row may be printed.
@pytest.mark.parametrize("row", bench.ROWS)
def test_flat_run_is_refused(tmp_path, monkeypatch, capsys, stub_kit, row):
    monkeypatch.setenv("PDK_ROOT", str(stub_kit))
    stand_in_ngspice(tmp_path, monkeypatch, 0, "done", CASES / "waves" / "pgen_1_flat.txt")
    status = bench.main(["--corner", "typ_1p20V_25C", "--netlist", str(CASES / "pgen_1_ports.spice"),
                         "--bit-netlist", str(CASES / "plsdff_1_ports.spice"), "--folder", str(tmp_path / "runs"),
                         "--rows", row])
    printed = capsys.readouterr()
    assert status == 1
    assert printed.out == ""
    assert f"bench.py: {row}: CK rose 0 and fell 0 times" in printed.err
    assert "so the stimulus did not reach the cell" in printed.err


def test_folder_that_is_a_file_is_refused(tmp_path, capsys, stub_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(stub_kit))
    taken = tmp_path / "taken"
    taken.write_text("")
    status = bench.main(["--corner", "typ_1p20V_25C", "--netlist", str(CASES / "pgen_1_ports.spice"),
                         "--bit-netlist", str(CASES / "plsdff_1_ports.spice"), "--folder", str(taken)])
    printed = capsys.readouterr()
    assert status == 1
    assert printed.err == f"bench.py: the run folder {taken} is a file\n"


# ============================================================================
# Keeper and energy
# ============================================================================

def keeper_waves(pulses, step_before_end):
    clock = bench.Clock(high=bench.HOLD, cycles=1, held=True)
    rise = clock.rise(0)
    p = [(0, 0.0)]
    for index in range(pulses):
        start = rise + 200 * PS + index * 100 * NS
        p += p_pulse(start)[1:]
    step = clock.stop - step_before_end
    columns = {"v(ck)": clock.points(1.2) + [(clock.stop, 1.2)],
               "v(pu)": p + [(clock.stop, 0.0)],
               "i(vgen)": [(0, -1e-6), (step, -1e-6), (step + 1 * PS, -20e-9), (clock.stop, -20e-9)],
               "v(xgen.pre)": [(0, 1.2), (rise + 300 * PS, 0.0), (clock.stop, 0.03)]}
    return clock, waves_of(columns)


@pytest.mark.parametrize("pulses, rises", [(1, 0), (2, 1), (3, 2)])
def test_keeper_counts_every_rise_after_the_first(pulses, rises):
    clock, waves = keeper_waves(pulses, 0.5 * bench.HOLD)
    bench.reached(waves, clock, 1.2, "keeper")
    assert bench.keeper_figures(waves, clock, 1.2)["keeper_rises"] == rises


def test_keeper_pre_is_read_at_the_end():
    clock, waves = keeper_waves(1, 0.5 * bench.HOLD)
    assert bench.keeper_figures(waves, clock, 1.2)["keeper_pre"] == pytest.approx(0.025)


# The supply falls from 1 uA to 20 nA 0.5 us outside and 0.5 us inside the last 10 us.
@pytest.mark.parametrize("step_before_end, current", [(10.5e-6, 20e-9), (9.5e-6, 69e-9)], ids=["outside", "inside"])
def test_idd_hold_is_the_last_10_us(step_before_end, current):
    clock, waves = keeper_waves(1, step_before_end)
    assert bench.keeper_figures(waves, clock, 1.2)["idd_hold"] == pytest.approx(current, rel=1e-3)


def test_energy_is_the_last_cycle():
    clock = bench.Clock()
    start, stop = clock.window(2)
    waves = waves_of({"i(vgen)": [(0, -5e-3), (start - 1 * PS, -5e-3), (start, -1e-4), (stop, -1e-4)]})
    assert bench.cycle_energy(waves, clock, 1.2) == pytest.approx(1e-4 * 2 * NS * 1.2)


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


# W is 130 ps and the pulse 160 ps, so a share of the pulse would read 0.08125
def test_overlap_share_is_over_w():
    judged = dict(pulse(1, 160 * PS), overlap=13 * PS)
    found = {"pulse": ([pulse(1), judged, pulse(1)], True, None)}
    printed = figures(bench.summary(130 * PS, found))
    assert printed["overlap"] == pytest.approx(13)
    assert printed["overlap_share"] == pytest.approx(0.1, rel=1e-3)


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
    with pytest.raises(BenchError, match="is missing; run make extracted"):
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

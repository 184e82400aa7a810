# ----------------------------------------------------------------------------
# test_pgen_1_bench.py     spine, clock, readings, picks and sign-off benches of pgen_1
# ----------------------------------------------------------------------------
import shlex
import sys
import tomllib

import pytest

from project import CASES, ROOT, figures, load_script
from stand_in import stand_in_ngspice

sys.path.insert(0, str(ROOT / "benches" / "common"))

from spice import BenchError           # noqa: E402
from waves import Waves                # noqa: E402

bench = load_script(ROOT / "benches" / "pgen_1" / "bench.py", "pgen_1_bench")

PS  = 1e-12
NS  = 1e-9
LEF = ROOT / "lef"


# ============================================================================
# Spine
# ============================================================================

# The committed LEF puts pgen_1's Pb at y = 0.77 and P at (22.56, 3.11), and
# plsdff_1's Pb at y = 2.16 and P at (17.76, 1.34). Odd rows are flipped, so
# their pins sit at 3.84 - y within the row.
#   Pb up    u4 at 4 x 3.84 + 2.16 = 17.52, so 17.52 - 0.77 = 16.75 um
#   Pb down  d4 at -4 x 3.84 + 2.16 = -13.20, so 0.77 + 13.20 = 13.97 um
#   P up     u1 at 3.84 + 2.50 = 6.34, so 6.34 - 3.11 = 3.23 um, the jog of
#            22.56 - 17.76 = 4.80 um, and 16.70 - 6.34 = 10.36 um to u4
#   P down   d1 at -3.84 + 2.50 = -1.34, so 3.11 + 1.34 = 4.45 um, the jog,
#            and -1.34 + 14.02 = 12.68 um to d4
# 0.26 um Metal2 at 88 mOhm/sq is 0.3385 ohm/um. A um holds 18.18 x 0.26 +
# 2 x 34.80 = 74.32 aF over the field, 67.23 x 0.26 + 2 x 49.54 = 116.6 aF
# over a rail, and 0.885 x 74.32 + 0.115 x 116.6 = 79.16 aF across the rows,
# whose rails cover 0.44 of each 3.84 um.
#   Pb up    16.75 x 0.3385 = 5.670 ohm, 16.75 x 79.16 = 1.326 fF
#   Pb down  13.97 x 0.3385 = 4.729 ohm, 13.97 x 79.16 = 1.106 fF
#   P up     18.39 x 0.3385 = 6.225 ohm, 13.59 x 79.16 + 4.80 x 74.32 = 1.433 fF
#   P down   21.93 x 0.3385 = 7.423 ohm, 17.13 x 79.16 + 4.80 x 74.32 = 1.713 fF
HAND_BRANCHES = {"u": {"pb": (5.670, 1.326), "p": (6.225, 1.433)},
                 "d": {"pb": (4.729, 1.106), "p": (7.423, 1.713)}}


def in_femtofarad(branches: dict) -> dict:
    return {side: {net: (resistance, capacitance * 1e15) for net, (resistance, capacitance) in nets.items()}
            for side, nets in branches.items()}


def test_spine_against_the_hand_numbers():
    found = in_femtofarad(bench.read_branches(LEF))
    for side, nets in HAND_BRANCHES.items():
        for net, values in nets.items():
            assert found[side][net] == pytest.approx(values, rel=1e-3), f"{net} {side}"


# Both branches of a net together run the column's eight rows, 8 x 3.84 =
# 30.72 um across them, and P adds two jogs, 9.60 um over the field.
#   Pb  30.72 x 0.3385 = 10.40 ohm, 30.72 x 79.16 = 2.432 fF
#   P   40.32 x 0.3385 = 13.65 ohm, 2.432 + 9.60 x 74.32 = 3.145 fF
def test_both_branches_run_the_whole_column():
    found = in_femtofarad(bench.read_branches(LEF))
    for net, (resistance, capacitance) in {"pb": (10.40, 2.432), "p": (13.65, 3.145)}.items():
        assert found["u"][net][0] + found["d"][net][0] == pytest.approx(resistance, rel=1e-3)
        assert found["u"][net][1] + found["d"][net][1] == pytest.approx(capacitance, rel=1e-3)


def test_deck_names_the_kits_values_and_each_branch():
    lines = bench.branch_lines(bench.read_branches(LEF))
    assert lines[0].endswith("of ihp-sg13g2-extract.tech")
    assert "rpu p0 pu 6.224" in lines
    assert "cpbd pbd 0 1.106e-15" in lines
    assert len([line for line in lines if not line.startswith("*")]) == 8


@pytest.mark.parametrize("side", ["x", "", "uu"])
def test_unknown_branch_is_refused(side):
    generator = bench.read_macro(LEF / "pgen_1.lef", "pgen_1", ("P", "Pb"))
    bit = bench.read_macro(LEF / "plsdff_1.lef", "plsdff_1", ("P", "Pb"))
    with pytest.raises(BenchError, match=f"the spine has no branch '{side}', only u and d"):
        bench.branch_totals(generator, bit, side)


def test_macro_read_without_its_spine_pins_is_refused():
    generator = bench.read_macro(LEF / "pgen_1.lef", "pgen_1", ("P",))
    bit = bench.read_macro(LEF / "plsdff_1.lef", "plsdff_1", ("P", "Pb"))
    with pytest.raises(BenchError, match="pgen_1 was read without its spine pins Pb"):
        bench.branch_totals(generator, bit, "u")


# ----------------------------------------------------------------- LEF refused

# The committed LEF in a folder of its own, with one text of one cell changed
def lef_folder(tmp_path, cell=None, old="", new=""):
    folder = tmp_path / "lef"
    folder.mkdir()
    for name in ("pgen_1", "plsdff_1"):
        text = (LEF / f"{name}.lef").read_text()
        if name == cell:
            assert text.count(old) == 1
            text = text.replace(old, new)
        (folder / f"{name}.lef").write_text(text)
    return folder


def run_on_lef(tmp_path, monkeypatch, capsys, stub_kit, folder) -> tuple:
    monkeypatch.setenv("PDK_ROOT", str(stub_kit))
    stand_in_ngspice(tmp_path, monkeypatch, 0, "done", CASES / "waves" / "pgen_1_flat.txt")
    status = bench.main(["--corner", "typ_1p20V_25C", "--netlist", str(CASES / "pgen_1_ports.spice"),
                         "--bit-netlist", str(CASES / "plsdff_1_ports.spice"), "--folder", str(tmp_path / "runs"),
                         "--lef-folder", str(folder)])
    return status, capsys.readouterr()


# Pins one 0.005 um grid step off their tracks, and sizes one step off the template
@pytest.mark.parametrize("cell, old, new, message", [
    ("pgen_1",   "RECT 22.46 3.01 22.66 3.21",  "RECT 22.465 3.01 22.665 3.21",
     "pgen_1/P is at x = 22.565 um, off its spine track at 22.56 um"),
    ("pgen_1",   "RECT 22.46 3.01 22.66 3.21",  "RECT 22.455 3.01 22.655 3.21",
     "pgen_1/P is at x = 22.555 um, off its spine track at 22.56 um"),
    ("plsdff_1", "RECT 0.38 2.06 0.58 2.26 ;",  "RECT 0.385 2.06 0.585 2.26 ;",
     "plsdff_1/Pb is at x = 0.485 um, off its spine track at 0.48 um"),
    ("pgen_1",   "RECT 0.38 0.67 0.58 0.87 ;",  "RECT 0.38 0.675 0.58 0.875 ;",
     "pgen_1/Pb is at y = 0.775 um, on no Metal2 track"),
    ("pgen_1",   "SIZE 23.04 BY 3.84",          "SIZE 23.045 BY 3.84",
     "pgen_1 is 23.045 um wide, not whole sites"),
    ("plsdff_1", "SIZE 18.24 BY 3.84",          "SIZE 18.24 BY 3.845",
     "plsdff_1 is 3.845 um high, not the row's 3.84 um"),
    ("pgen_1",   "SIZE 23.04 BY 3.84",          "SIZE 23.04x BY 3.84",
     "the SIZE of pgen_1 is not two numbers"),
    ("pgen_1",   "SIZE 23.04 BY 3.84",          "SIZE nan BY 3.84",
     "the SIZE of pgen_1 is not two numbers"),
    ("plsdff_1", "SIZE 18.24 BY 3.84",          "SIZE 18.24 BY inf",
     "the SIZE of plsdff_1 is not two numbers"),
    ("pgen_1",   "  SIZE 23.04 BY 3.84 ;\n",    "",
     "pgen_1 has no SIZE"),
    ("pgen_1",   "RECT 22.46 3.01 22.66 3.21 ;", "",
     "pgen_1/P has 0 access squares, not 1"),
    ("plsdff_1", "MACRO plsdff_1",              "MACRO plsdff_2",
     "holds no MACRO plsdff_1"),
], ids=["p_right", "p_left", "bit_pb_right", "pb_off_track", "width", "height", "size_word", "size_nan",
        "size_inf", "no_size", "no_square", "no_macro"])
def test_bad_lef_is_refused_before_any_run(tmp_path, monkeypatch, capsys, stub_kit, cell, old, new, message):
    status, printed = run_on_lef(tmp_path, monkeypatch, capsys, stub_kit, lef_folder(tmp_path, cell, old, new))
    assert status == 1
    assert printed.out == ""
    assert message in printed.err
    assert not (tmp_path / "runs").exists()


def test_missing_lef_is_refused_before_any_run(tmp_path, monkeypatch, capsys, stub_kit):
    folder = lef_folder(tmp_path)
    (folder / "plsdff_1.lef").unlink()
    status, printed = run_on_lef(tmp_path, monkeypatch, capsys, stub_kit, folder)
    assert status == 1
    assert f"cannot read {folder / 'plsdff_1.lef'}" in printed.err
    assert not (tmp_path / "runs").exists()


# The committed LEF passes its checks, and the stand-in's flat run then fails.
def test_committed_lef_reaches_the_runs(tmp_path, monkeypatch, capsys, stub_kit):
    status, printed = run_on_lef(tmp_path, monkeypatch, capsys, stub_kit, lef_folder(tmp_path))
    assert status == 1
    assert "CK rose 0 and fell 0 times" in printed.err
    assert (tmp_path / "runs").is_dir()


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
# Sign-off benches
# ============================================================================

CONFIG = ROOT / "signoff" / "ombre.toml"
SCRIPT = "benches/pgen_1/bench.py"

# Made-up findings of each run
ONE_RUN = {"pulse":  ([pulse(1)] * 3, True, None),
           "slow":   ([pulse(1)] * 3, True, None),
           "energy": 380e-15,
           "keeper": {"keeper_pre": 0.01, "keeper_rises": 0.0, "idd_hold": 3e-9}}


def printed_by(row: str) -> set:
    return set(figures(bench.summary(130 * PS, {row: ONE_RUN[row]})))


# signoff simulates, for a fault on a row, only the bench that the row reads.
# Each [[bench]] of this script must therefore make one run, and each row must
# read a figure that its bench's run prints.
def bench_problems(config: dict) -> list:
    problems, runs = [], {}
    for entry in config.get("bench", []):
        words = shlex.split(entry.get("command", ""))
        if SCRIPT not in words:
            continue
        rows = words[words.index("--rows") + 1].split(",") if "--rows" in words[:-1] else list(bench.ROWS)
        if len(rows) != 1 or rows[0] not in bench.ROWS:
            problems.append(f"{entry['name']} runs {','.join(rows)}, not one of {','.join(bench.ROWS)}")
        else:
            runs[entry["name"]] = rows[0]
    for row in bench.ROWS:
        count = list(runs.values()).count(row)
        if count != 1:
            problems.append(f"{count} benches run {row}")

    specs = {spec["name"]: spec["figure"] for spec in config.get("spec", [])}
    for name, figure in specs.items():
        source, _, printed = figure.partition(".")
        if source in runs and printed not in printed_by(runs[source]):
            problems.append(f"{name} reads {figure}, which the {runs[source]} run does not print")
        elif source not in runs and name.startswith(f"{bench.CELL}_"):
            problems.append(f"{name} reads {figure}, of no bench of {SCRIPT}")
    for fault in config.get("fault", []):
        check, _, row = fault.get("fails", "").partition(":")
        if check == "spec" and row not in specs:
            problems.append(f"the fault {fault.get('name', fault.get('patch'))} names no row {row}")
    return problems


def configuration(change=None) -> dict:
    config = tomllib.loads(CONFIG.read_text())
    if change is not None:
        change(config)
    return config


def entry(config: dict, table: str, name: str) -> dict:
    return next(item for item in config[table] if item.get("name") == name)


def test_sign_off_runs_each_deck_alone():
    assert bench_problems(configuration()) == []


@pytest.mark.parametrize("change, message", [
    (lambda config: entry(config, "bench", "pgen_1").update(command=f"python3 {SCRIPT} --rows pulse,energy"),
     "pgen_1 runs pulse,energy, not one of pulse,slow,energy,keeper"),
    (lambda config: entry(config, "bench", "pgen_1_keeper").update(command=f"python3 {SCRIPT}"),
     "pgen_1_keeper runs pulse,slow,energy,keeper"),
    (lambda config: entry(config, "bench", "pgen_1_keeper").update(command=f"python3 {SCRIPT} --rows"),
     "pgen_1_keeper runs pulse,slow,energy,keeper"),
    (lambda config: entry(config, "bench", "pgen_1_slow").update(command=f"python3 {SCRIPT} --rows tail"),
     "pgen_1_slow runs tail"),
    (lambda config: entry(config, "bench", "pgen_1_energy").update(command=f"python3 {SCRIPT} --rows keeper"),
     "2 benches run keeper"),
    (lambda config: config.pop("bench"),
     "0 benches run pulse"),
    (lambda config: entry(config, "spec", "pgen_1_energy").update(figure="pgen_1.energy"),
     "pgen_1_energy reads pgen_1.energy, which the pulse run does not print"),
    (lambda config: entry(config, "spec", "pgen_1_keeper_pre").update(figure="pgen_1_hold.keeper_pre"),
     "pgen_1_keeper_pre reads pgen_1_hold.keeper_pre, of no bench"),
    (lambda config: entry(config, "fault", "pgen_1_keeper_contact_keeper").update(fails="spec:pgen_1_keeper"),
     "the fault pgen_1_keeper_contact_keeper names no row pgen_1_keeper"),
], ids=["two_rows", "every_row", "rows_without_value", "unknown_row", "run_twice", "no_bench", "wrong_bench",
        "unknown_bench", "unknown_fault_row"])
def test_sign_off_layout_problems_are_found(change, message):
    assert any(message in problem for problem in bench_problems(configuration(change)))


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

# ----------------------------------------------------------------------------
# test_msdff_1_bench.py     deck writer, readings and picks of the flop bench
# ----------------------------------------------------------------------------
import re
import sys

import pytest

from project import CASES, ROOT, DeckText, figures, load_script, signoff_figures, signoff_options, transition
from stand_in import stand_in_ngspice

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                           # noqa: E402
from spice import BenchError           # noqa: E402
from waves import WaveError, Waves     # noqa: E402

bench = load_script(ROOT / "benches" / "msdff_1" / "bench.py", "msdff_1_bench")

PS     = 1e-12
VDD    = 1.2
WITHIN = 2 * PS     # every search stops this close to its edge


def flat(points):
    return [number for point in points for number in point]


# A run of the given columns, sampled every picosecond
def sampled(columns: dict, stop: float = 400 * PS) -> bench.Run:
    times = [index * PS for index in range(int(round(stop / PS)) + 1)]
    names = ["time"] + list(columns)
    rows = [[time] + [column(time) for column in columns.values()] for time in times]
    return bench.Run(Waves(names, rows), VDD)


def ramp(start: float, width: float, rising: bool = True):
    def value(time):
        share = min(max((time - start) / width, 0.0), 1.0)
        return VDD * (share if rising else 1 - share)
    return value


# ============================================================================
# Stimulus
# ============================================================================

def test_clock_has_its_high_time_between_the_50_percent_points():
    points = bench.clock_points([200 * PS, 1200 * PS], 500 * PS, VDD)
    assert flat(points) == pytest.approx(flat([(0, 0), (185 * PS, 0), (215 * PS, VDD), (685 * PS, VDD), (715 * PS, 0),
                                               (1185 * PS, 0), (1215 * PS, VDD), (1685 * PS, VDD), (1715 * PS, 0)]))


def test_clock_high_time_just_under_its_edges_is_refused():
    bench.clock_points([200 * PS], 30 * PS, VDD)
    with pytest.raises(BenchError, match="shorter than its edges"):
        bench.clock_points([200 * PS], 29 * PS, VDD)


def test_data_steps_about_their_50_percent_time_and_the_complement_mirrors_them():
    points = bench.step_points(0, [(800 * PS, 1), (1900 * PS, 0)], 1.08)
    assert flat(points) == pytest.approx(flat([(0, 0), (785 * PS, 0), (815 * PS, 1.08), (1885 * PS, 1.08), (1915 * PS, 0)]))
    assert [value for _, value in bench.inverted(points, 1.08)] == pytest.approx([1.08, 1.08, 0, 0, 1.08])
    assert bench.step_points(1, [(800 * PS, 1)], 1.08) == [(0.0, 1.08)]


def test_every_cell_on_the_bench_carries_the_load_and_its_own_supply():
    for flop in bench.FLOPS:
        plan = bench.Deck(flop, VDD)
        plan.clock([bench.LAUNCH, bench.TEST])
        plan.flop_on("a", bench.step_points(0, [(bench.DATA_TIME, 1)], VDD), supply_probe=True)
        text = plan.text(bench.TEST + bench.SETTLE)
        assert "ca q_a 0 5e-15" in text
        assert "vdd_a vdd_a 0 1.2" in text
        assert "i(vdd_a)" in text and "set num_threads=1" in text


# Each instance line against the port order of its subcircuit in the kit's netlist
def test_instances_follow_the_port_orders(kit):
    text = (kit / bench.KIT_NETLIST).read_text()
    expected = {
        "msdff_1":         {"D": "d", "SI": "db", "SE": "low", "CK": "ck", "Q": "q_t", "VDD": "vdd_t", "VSS": "vss"},
        "sg13g2_dfrbp_1":  {"Q": "q_t", "Q_N": "qn_t", "CLK": "ck", "D": "d", "RESET_B": "high",
                            "VDD": "vdd_t", "VSS": "vss"},
        "sg13g2_sdfrbp_1": {"Q": "q_t", "Q_N": "qn_t", "CLK": "ck", "D": "d", "RESET_B": "high", "SCD": "db",
                            "SCE": "low", "VDD": "vdd_t", "VSS": "vss"},
    }
    orders = {"msdff_1": bench.PORTS}
    for name in ("sg13g2_dfrbp_1", "sg13g2_sdfrbp_1"):
        orders[name] = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)[1].split()
    for flop in bench.FLOPS:
        words = flop.instance("t", "d", "db", "vdd_t").split()
        assert words[-1] == flop.name
        assert words[1:-1] == [expected[flop.name][port] for port in orders[flop.name]]


# plsdff_1 takes P as a pulse of width W about each CK rise, and Pb its mirror
def test_pulsed_bit_gets_ideal_p_and_pb():
    pulsed = bench.COMPARED[-1]
    plan = bench.Deck(pulsed, VDD, 130 * PS)
    plan.clock([bench.LAUNCH])
    lines = {line.split()[0]: line for line in plan.lines}
    assert lines["vp"] == "vp p 0 " + bench.pwl(bench.clock_points([bench.LAUNCH], 130 * PS, VDD))
    assert lines["vpb"] == "vpb pb 0 " + bench.pwl(bench.inverted(bench.clock_points([bench.LAUNCH], 130 * PS, VDD), VDD))
    assert pulsed.instance("t", "d", "db", "vdd_t").split()[1:] == ["d", "db", "low", "p", "pb", "q_t", "vdd_t", "vss", "plsdff_1"]
    with pytest.raises(BenchError, match="needs a pulse width"):
        bench.Deck(pulsed, VDD).clock([bench.LAUNCH])


def test_default_flops_leave_out_the_pulsed_bit():
    options, _ = bench.arguments([])
    assert [flop.name for flop in options.flops] == ["msdff_1", "sg13g2_sdfrbp_1", "sg13g2_dfrbp_1"]


def test_unknown_flop_is_refused():
    with pytest.raises(BenchError, match="no flop called nokit_dff"):
        bench.Flop("nokit_dff", "x_").instance("t", "d", "db", "vdd_t")


# ============================================================================
# Inputs
# ============================================================================

def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt msdff_1 SI D SE CK Q VDD VSS\n.ends\n")
    setting = spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "", netlist, tmp_path)
    with pytest.raises(BenchError, match="has the ports SI D SE"):
        bench.measure(setting, bench.ROWS)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    setting = spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(BenchError, match="the kit .*nokit/ihp-sg13g2 is missing"):
        bench.Bench(setting, bench.FLOPS[0])


# A stand-in ngspice on PATH, which prints `log` and writes `waves`
def stand_in(tmp_path, monkeypatch, code: int, log: str, waves):
    stand_in_ngspice(tmp_path, monkeypatch, code, log, waves)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt msdff_1 D SI SE CK Q VDD VSS\n.ends\n")
    return spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "* typ\n", netlist, tmp_path / "runs")


@pytest.mark.parametrize("code, log, waves, message", [
    (1, "done",               "ramp.txt", "ngspice exited with 1"),
    (0, "Error: no vector q", "ramp.txt", "ngspice reported 'Error: no vector q'"),
    (0, "done",               None,       "cannot read"),
    (0, "done",               "word.txt", "a value is not a number"),
    (0, "done",               "no_ck.txt", "has no column v\\(ck\\)"),
    (0, "done",               "ramp.txt", "short of the transient's end"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, kit, code, log, waves, message):
    setting = stand_in(tmp_path, monkeypatch, code, log, CASES / "waves" / waves if waves else None)
    with pytest.raises((BenchError, WaveError), match=message):
        bench.Bench(setting, bench.FLOPS[0]).timing()


def test_garbled_run_stops_the_whole_bench(tmp_path, monkeypatch, kit, capsys):
    setting = stand_in(tmp_path, monkeypatch, 0, "done", CASES / "waves" / "nan.txt")
    monkeypatch.setattr(bench, "bench_setting", lambda options: setting)
    assert bench.main(["--corner", "typ_1p20V_25C", "--netlist", str(setting.netlist), "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "a value is not finite" in captured.err


@pytest.mark.parametrize("argv, message", [
    (["--rows", "timing,race"],                            "unknown rows race"),
    (["--rows", ""],                                       "unknown rows"),
    (["--corner", "typ_1p20V_25C"],                        "--corner needs --netlist and --folder"),
    (["--workers", "0"],                                   "--workers must be at least 1"),
    (["--flops", "msdff_1,nokit_dff"],                     "unknown flops nokit_dff in --flops"),
    (["--flops", "msdff_1,,sg13g2_dfrbp_1"],               "--flops 'msdff_1,,sg13g2_dfrbp_1' holds an empty name"),
    (["--flops", ""],                                      "--flops '' holds an empty name"),
    (["--flops"],                                          "--flops: expected one argument"),
    (["--beside-rows", "timing,race"],                     "unknown rows race in --beside-rows"),
    (["--beside-rows", "timing,"],                         "--beside-rows 'timing,' holds an empty name"),
    (["--beside-rows"],                                    "--beside-rows: expected one argument"),
    (["--flops", "msdff_1", "--beside-rows", "timing"],    "--beside-rows needs a flop beside msdff_1 in --flops"),
])
def test_bad_command_line_is_refused(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        bench.arguments(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


# ============================================================================
# Flops and rows of a command
# ============================================================================

ALL_ROWS = ("timing", "setup", "hold", "dq", "energy")
FOUR     = ("msdff_1", "sg13g2_sdfrbp_1", "sg13g2_dfrbp_1", "plsdff_1")


def test_every_row_and_flop_is_taken_up_to_the_last():
    options, rows = bench.arguments(["--flops", ",".join(FOUR), "--beside-rows", ",".join(ALL_ROWS)])
    assert [flop.name for flop in options.flops] == list(FOUR)
    assert rows == list(ALL_ROWS) and options.beside_rows == list(ALL_ROWS)


def test_beside_rows_follow_rows_unless_given():
    options, rows = bench.arguments(["--rows", "timing,hold"])
    assert options.beside_rows == rows == ["timing", "hold"]


# Bench methods that log each flop's rows and give the figures of FOUND,
# with the timing of every other flop 1.5 times msdff_1's
def logged_rows(monkeypatch, tmp_path) -> list:
    calls = []

    def scale(flop) -> float:
        return 1.0 if flop.name == "msdff_1" else 1.5

    def timing(self):
        calls.append((self.flop.name, "timing"))
        names = ("ck_to_q_rise", "ck_to_q_fall", "q_slew_rise", "q_slew_fall")
        return {name: FOUND[name] * scale(self.flop) for name in names}

    def searched(row: str):
        def method(self, new, nominal):
            calls.append((self.flop.name, row))
            return FOUND[f"{row}_{bench.EDGES[new]}"]
        return method

    def least_dq(self, new, setup):
        calls.append((self.flop.name, "dq"))
        return FOUND[f"dq_{bench.EDGES[new]}"]

    def energy(self):
        calls.append((self.flop.name, "energy"))
        return {"energy_toggle": 53e-15, "energy_zero": 15e-15, "energy_one": 16.6e-15, "energy_constant": 15.8e-15}

    for name, method in (("timing", timing), ("setup", searched("setup")), ("hold", searched("hold")),
                         ("least_dq", least_dq), ("energy", energy)):
        monkeypatch.setattr(bench.Bench, name, method)
    pulsed = tmp_path / "plsdff_1.spice"
    pulsed.write_text(".subckt plsdff_1 D SI SE P Pb Q VDD VSS\n.ends\n")
    monkeypatch.setattr(bench, "PULSED_NETLIST", pulsed)
    return calls


def logged_measure(monkeypatch, tmp_path, argv) -> tuple:
    calls = logged_rows(monkeypatch, tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt msdff_1 D SI SE CK Q VDD VSS\n.ends\n")
    setting = spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "* typ\n", netlist, tmp_path, workers=2)
    options, rows = bench.arguments(argv)
    printed = figures(bench.measure(setting, rows, options.flops, options.beside_rows))
    by_flop = {}
    for flop, row in calls:
        by_flop.setdefault(flop, set()).add(row)
    return printed, by_flop, len(calls)


# msdff_1 runs every row and sg13g2_dfrbp_1 its timing alone, nine calls
# where the three whole flops make 24.
def test_signoff_command_runs_msdff_1_whole_and_dfrbp_timing(monkeypatch, tmp_path, kit):
    printed, by_flop, count = logged_measure(monkeypatch, tmp_path, signoff_options("msdff_1"))
    assert by_flop == {"msdff_1": set(ALL_ROWS), "sg13g2_dfrbp_1": {"timing"}}
    assert count == 9
    assert set(signoff_figures("msdff_1")) <= set(printed)
    assert printed["ck_to_q_over_dfrbp"] == pytest.approx(1 / 1.5, rel=1e-3)
    assert not any(name.startswith("sdfrbp_") for name in printed)


def test_datasheet_comparison_runs_every_row_of_the_four_flops(monkeypatch, tmp_path, kit):
    printed, by_flop, count = logged_measure(monkeypatch, tmp_path, ["--flops", ",".join(FOUR)])
    assert by_flop == {flop: set(ALL_ROWS) for flop in FOUR}
    assert count == 4 * 8
    for prefix in ("", "sdfrbp_", "dfrbp_", "plsdff_"):
        assert {f"{prefix}{name}" for name in ("ck_to_q", "setup", "hold", "dq", "energy_toggle")} <= set(printed)


# Without sg13g2_dfrbp_1 no ratio is printed, and signoff finds no value for
# its row.
def test_ratio_needs_dfrbp_timing(monkeypatch, tmp_path, kit):
    argv = ["--flops", "msdff_1,sg13g2_sdfrbp_1", "--beside-rows", "timing"]
    printed, by_flop, _ = logged_measure(monkeypatch, tmp_path, argv)
    assert by_flop == {"msdff_1": set(ALL_ROWS), "sg13g2_sdfrbp_1": {"timing"}}
    assert "ck_to_q_over_dfrbp" not in printed


# ============================================================================
# Readings
# ============================================================================

# Q rises through mid-rail at 210 ps, 110 ps after a CK edge at 100 ps, so
# it is taken at a nominal CK to Q of 100 ps grown by 10%.
def test_capture_just_inside_and_just_past_the_growth_limit():
    run = sampled({"v(q_a)": ramp(180 * PS, 60 * PS)})
    assert run.takes("a", 1, 100 * PS, 100.5 * PS)
    assert not run.takes("a", 1, 100 * PS, 99.5 * PS)
    assert not run.takes("a", 0, 100 * PS, 100 * PS)


def test_capture_must_end_near_its_rail():
    just_in = sampled({"v(q_a)": lambda time: min(ramp(100 * PS, 100 * PS)(time), 0.901 * VDD)})
    just_out = sampled({"v(q_a)": lambda time: min(ramp(100 * PS, 100 * PS)(time), 0.899 * VDD)})
    assert just_in.takes("a", 1, 50 * PS, 200 * PS)
    assert not just_out.takes("a", 1, 50 * PS, 200 * PS)
    with pytest.raises(BenchError, match="Q of a ends at 1.079 V, between the rails"):
        just_out.q_final("a")


def test_missing_crossing_fails():
    run = sampled({"v(ck)": lambda time: 0.0, "v(q_a)": lambda time: 0.0})
    assert run.need(5.0, "x") == 5.0
    with pytest.raises(BenchError, match="no crossing found for CK rise"):
        run.clock_rise(0.0)


# A steady 10 uA drawn for 300 ps is 3 fC, 3.6 fJ at 1.2 V; a source that
# delivers power reads negative in ngspice.
def test_supply_energy_and_its_sign():
    run = sampled({"i(vdd_a)": lambda time: -10e-6, "v(q_a)": lambda time: 0.0})
    assert run.supply_energy("a", 50 * PS, 350 * PS) == pytest.approx(3.6e-15)


# Two rises and two falls of Q in four cycles; each rise's LOAD * VDD^2 is taken off.
def test_cycle_energy_takes_off_the_load_and_counts_switches(monkeypatch):
    monkeypatch.setattr(bench, "CYCLES", 4)

    def q(time):
        return VDD if 50 * PS <= time < 150 * PS or 250 * PS <= time < 350 * PS else 0.0
    run = sampled({"i(vdd_a)": lambda time: -100e-6, "v(q_a)": q})
    drawn = 100e-6 * 400 * PS * VDD
    assert run.cycle_energy("a", 0.0, 400 * PS, 4) == pytest.approx((drawn - 2 * bench.LOAD * VDD ** 2) / 4)
    with pytest.raises(BenchError, match="switched 4 times in the energy window, not 3"):
        run.cycle_energy("a", 0.0, 400 * PS, 3)


def test_d_to_q_sweep_points_reach_both_sides():
    leads = bench.frange(200 * PS - bench.DQ_REACH[0], 200 * PS + bench.DQ_REACH[1], bench.DQ_COARSE)
    assert leads[0] == pytest.approx(140 * PS) and leads[-1] == pytest.approx(280 * PS)
    assert len(bench.frange(0.0, 40 * PS, bench.RESOLUTION)) == 21


# ============================================================================
# Larger and least of each pair
# ============================================================================

FOUND = {"ck_to_q_rise": 90 * PS, "ck_to_q_fall": 135 * PS, "q_slew_rise": 32 * PS, "q_slew_fall": 35 * PS,
         "setup_rise": 211 * PS, "setup_fall": 214 * PS, "hold_rise": -92 * PS, "hold_fall": -132 * PS,
         "dq_rise": 301 * PS, "dq_fall": 310 * PS, "energy_toggle": 53e-15, "energy_constant": 15.8e-15}

SWAPPED = dict(FOUND, ck_to_q_rise=135 * PS, ck_to_q_fall=90 * PS, q_slew_rise=35 * PS, q_slew_fall=32 * PS,
               setup_rise=214 * PS, setup_fall=211 * PS, hold_rise=-132 * PS, hold_fall=-92 * PS,
               dq_rise=310 * PS, dq_fall=301 * PS)


@pytest.mark.parametrize("found", [FOUND, SWAPPED], ids=["first", "second"])
def test_summary_takes_the_larger_edge_and_the_least_d_to_q(found):
    printed = figures(bench.summary(found))
    assert printed["ck_to_q"] == pytest.approx(135)
    assert printed["q_slew"] == pytest.approx(35)
    assert printed["setup"] == pytest.approx(214)
    assert printed["hold"] == pytest.approx(-92)
    assert printed["dq"] == pytest.approx(301)
    assert printed["energy_toggle"] == pytest.approx(53)
    assert printed["energy_constant"] == pytest.approx(15.8)


def test_kit_figures_carry_their_prefix():
    printed = figures(bench.summary(FOUND, "dfrbp_"))
    assert set(printed) == {f"dfrbp_{name}" for name in figures(bench.summary(FOUND))}


def test_summary_prints_only_what_was_found():
    assert figures(bench.summary({"dq_rise": 301 * PS, "dq_fall": 300 * PS})) == {"dq": pytest.approx(300)}


# ============================================================================
# Searches and sweeps on stand-in runs
# ============================================================================

# A bench of msdff_1 whose runs come from `outputs` in place of ngspice: it
# reads the deck back and gives the wave of each flop's Q from its D.
def stand_in_bench(monkeypatch, tmp_path, outputs):
    def run(self, kind, plan, stop):
        text = DeckText(plan.text(stop))
        waves = {next(node for node in nodes if node.startswith("q_")): outputs(text, nodes[0])
                 for nodes in text.instances.values()}
        return bench.Run(Waves(*text.columns(waves)), self.vdd)
    monkeypatch.setattr(bench.Bench, "run", run)
    setting = spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "* typ\n", tmp_path / "cells.spice", tmp_path)
    return bench.Bench(setting, bench.FLOPS[0])


def levels(plan: DeckText, data: str) -> tuple:
    return int(plan.level(data, 0.0) > VDD / 2), int(plan.level(data, plan.stop) > VDD / 2)


def clock_edge(plan: DeckText) -> float:
    return plan.crossing("ck", VDD / 2, bench.TEST - bench.EDGE)


# CK to Q is 100 ps for D that leads the edge by 250 ps or more, and grows by
# half of every picosecond less, so it reaches 110 ps at a lead of 230 ps.
@pytest.mark.parametrize("new", [1, 0])
def test_setup_is_where_ck_to_q_has_grown_10_percent(monkeypatch, tmp_path, kit, new):
    def outputs(plan, data):
        old, taken = levels(plan, data)
        rise = clock_edge(plan)
        lead = rise - plan.crossing(data, VDD / 2)
        return transition(old * VDD, taken * VDD, rise + 100 * PS + max(0.0, 250 * PS - lead) / 2)
    flop = stand_in_bench(monkeypatch, tmp_path, outputs)
    assert flop.setup_trial(new, 100 * PS)([229 * PS, 231 * PS]) == [False, True]
    assert 230 * PS - 0.01 * PS <= flop.setup(new, 100 * PS) <= 230 * PS + WITHIN


# D that leaves its value `lag` after the edge slows Q by half of every
# picosecond before -50 ps, so CK to Q reaches 110 ps at a lag of -70 ps.
@pytest.mark.parametrize("leaving", [1, 0])
def test_hold_is_where_ck_to_q_has_grown_10_percent(monkeypatch, tmp_path, kit, leaving):
    def outputs(plan, data):
        rise = clock_edge(plan)
        lag = plan.crossing(data, VDD / 2, bench.DATA_TIME + bench.EDGE) - rise
        held = 1 - leaving
        return transition(leaving * VDD, held * VDD, rise + 100 * PS + max(0.0, -50 * PS - lag) / 2)
    flop = stand_in_bench(monkeypatch, tmp_path, outputs)
    assert flop.hold_trial(1 - leaving, 100 * PS)([-71 * PS, -69 * PS]) == [False, True]
    assert -70 * PS - 0.01 * PS <= flop.hold(leaving, 100 * PS) <= -70 * PS + WITHIN


# D-to-Q is least, `least` ps, for D that leads the edge by 50 ps less than
# the setup lead, and grows by half of every picosecond away from it.
@pytest.mark.parametrize("new, least", [(1, 300), (0, 310)])
def test_d_to_q_is_the_least_about_the_setup_lead(monkeypatch, tmp_path, kit, new, least):
    setup = 200 * PS

    def outputs(plan, data):
        old, taken = levels(plan, data)
        arrival = plan.crossing(data, VDD / 2)
        lead = clock_edge(plan) - arrival
        return transition(old * VDD, taken * VDD, arrival + least * PS + abs(lead - (setup - 50 * PS)) / 2)
    flop = stand_in_bench(monkeypatch, tmp_path, outputs)
    assert flop.least_dq(new, setup) == pytest.approx(least * PS, abs=0.01 * PS)

# ----------------------------------------------------------------------------
# test_bench_common.py     waveforms, searches and runs of the own benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from project import CASES, ROOT
from stand_in import stand_in_ngspice

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                                    # noqa: E402
from search import SearchError, edge            # noqa: E402
from waves import WaveError, Waves              # noqa: E402

WAVES = CASES / "waves"
PS    = 1e-12


# ============================================================================
# Waveforms
# ============================================================================

@pytest.fixture
def ramp():
    return Waves.read(WAVES / "ramp.txt")


def test_crossings_interpolate_between_points(ramp):
    assert ramp.crossings("v(a)", 0.6, "rise") == pytest.approx([150 * PS])
    assert ramp.crossings("v(a)", 0.6, "fall") == pytest.approx([450 * PS])
    assert ramp.crossings("v(a)", 0.6) == pytest.approx([150 * PS, 450 * PS])
    assert ramp.crossings("V(B)", 0.6, "rise") == pytest.approx([460 * PS])


def test_crossings_keep_to_their_window(ramp):
    assert ramp.first_crossing("v(a)", 0.6, "either", start=200 * PS) == pytest.approx(450 * PS)
    assert ramp.first_crossing("v(a)", 0.6, "rise", start=151 * PS) is None
    assert ramp.first_crossing("v(a)", 0.6, "fall", stop=449 * PS) is None


def test_crossing_edge_must_be_named(ramp):
    with pytest.raises(WaveError, match="no edge called up"):
        ramp.crossings("v(a)", 0.6, "up")


def test_value_between_points(ramp):
    assert ramp.at("v(a)", 175 * PS) == pytest.approx(0.9)
    assert ramp.at("v(a)", 600 * PS) == pytest.approx(0.0)
    with pytest.raises(WaveError, match="outside the run"):
        ramp.at("v(a)", 601 * PS)


def test_time_above_a_level(ramp):
    assert ramp.time_above("v(a)", 0.6, 0.0, 600 * PS) == pytest.approx(300 * PS)
    assert ramp.time_above("v(a)", 0.6, 300 * PS, 600 * PS) == pytest.approx(150 * PS)
    with pytest.raises(WaveError, match="ends before it starts"):
        ramp.time_above("v(a)", 0.6, 300 * PS, 300 * PS)


# Least and greatest, with the greater value first in one window and last in the other
@pytest.mark.parametrize("name, start, stop, low, high", [
    ("v(a)", 50 * PS, 175 * PS, 0.0, 0.9),
    ("v(b)", 50 * PS, 175 * PS, 0.3, 1.2),
    ("v(b)", 300 * PS, 600 * PS, 0.0, 1.0),
])
def test_extreme_in_either_order(ramp, name, start, stop, low, high):
    assert ramp.extreme(name, start, stop) == pytest.approx((low, high))


def test_missing_column_is_named(ramp):
    with pytest.raises(WaveError, match="has no column v\\(c\\)"):
        ramp["v(c)"]


@pytest.mark.parametrize("name, message", [
    ("absent.txt",    "cannot read"),
    ("empty.txt",     "is empty"),
    ("short_row.txt", ":3: 3 values for 2 columns"),
    ("word.txt",      ":3: a value is not a number"),
    ("nan.txt",       ":3: a value is not finite"),
    ("backwards.txt", "time does not rise"),
    ("no_time.txt",   "the first column is not time"),
    ("twice.txt",     "a column name appears twice"),
    ("one_row.txt",   "fewer than two time points"),
    ("repeated_time.txt", "time does not rise"),
])
def test_garbled_waveforms_fail(name, message):
    with pytest.raises(WaveError, match=message):
        Waves.read(WAVES / name)


# ============================================================================
# Searches
# ============================================================================

def counting(threshold, rising=True):
    calls = []

    def trial(points):
        calls.append(list(points))
        return [(point >= threshold) == rising for point in points]
    return trial, calls


@pytest.mark.parametrize("width", [1, 3, 7])
def test_edge_from_below(width):
    trial, _ = counting(10.0)
    found = edge(trial, 0.0, 100.0, 0.5, width)
    assert 10.0 <= found <= 10.5


@pytest.mark.parametrize("width", [1, 3])
def test_edge_from_above(width):
    trial, _ = counting(10.0, rising=False)
    found = edge(trial, 100.0, 0.0, 0.5, width)
    assert 9.5 <= found < 10.0


# 1.024 ns halved nine times is 2 ps, give or take the last digits.
def test_span_of_two_to_the_ninth_resolutions_takes_nine_rounds():
    trial, calls = counting(0.1234e-9)
    found = edge(trial, -0.674e-9, 0.350e-9, 2e-12)
    assert 0.1234e-9 <= found <= 0.1234e-9 + 2e-12
    assert len(calls) == 1 + 9


def test_edge_just_past_the_resolution():
    trial, calls = counting(10.0)
    assert edge(trial, 9.0, 10.0, 1.0) == 10.0
    assert len(calls) == 1
    assert 9.5 <= edge(trial, 9.0, 10.0, 0.99) <= 10.0


@pytest.mark.parametrize("failing, passing, message", [
    (20.0, 100.0, "20 passes and 100 passes"),
    (0.0, 5.0, "0 fails and 5 fails"),
])
def test_unbracketed_search_fails(failing, passing, message):
    trial, _ = counting(10.0)
    with pytest.raises(SearchError, match=message):
        edge(trial, failing, passing, 0.5)


def test_non_monotonic_outcome_fails():
    with pytest.raises(SearchError, match="not monotonic"):
        edge(lambda points: [point >= 100 or 40 <= point < 60 for point in points], 0.0, 100.0, 1.0, 3)


def test_search_stops_by_count():
    trial, calls = counting(10.0)
    with pytest.raises(SearchError, match="after 3 rounds"):
        edge(trial, 0.0, 100.0, 0.01, 1, rounds=3)
    assert len(calls) == 4


@pytest.mark.parametrize("resolution, width, message", [
    (0.0, 1, "resolution must be above zero"),
    (1.0, 0, "at least one point"),
])
def test_search_settings_are_checked(resolution, width, message):
    trial, _ = counting(10.0)
    with pytest.raises(SearchError, match=message):
        edge(trial, 0.0, 100.0, resolution, width)


def test_trial_with_wrong_count_fails():
    with pytest.raises(SearchError, match="gave 1 outcomes for 2 points"):
        edge(lambda points: [True], 0.0, 100.0, 1.0)


# ============================================================================
# Settings and runs
# ============================================================================

def signoff_environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typ\n.param vdd=1.2\n")
    netlist.write_text(".subckt inv A Y VDD VSS\n.ends\n")
    environment = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "runs")}
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


def test_setting_from_signoff(tmp_path):
    setting = spice.from_signoff(signoff_environment(tmp_path))
    assert setting.corner == spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    assert ".param vdd=1.2" in setting.header


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_DIR": None},          "SIGNOFF_DIR unset"),
    ({"SIGNOFF_VDD": "1,2"},         "not a number"),
    ({"SIGNOFF_NETLIST": "/absent"}, "signoff's file /absent is missing"),
])
def test_broken_signoff_setting_fails(tmp_path, changes, message):
    with pytest.raises(spice.BenchError, match=message):
        spice.from_signoff(signoff_environment(tmp_path, **changes))


def test_own_corner_is_known(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    setting = spice.own("fast_1p32V_m40C", netlist, tmp_path)
    assert "mos_ff" in setting.header and ".temp -40" in setting.header and ".param vdd=1.32" in setting.header
    with pytest.raises(spice.BenchError, match="no corner nokit_corner"):
        spice.own("nokit_corner", netlist, tmp_path)
    with pytest.raises(spice.BenchError, match="is missing; run make extracted"):
        spice.own("fast_1p32V_m40C", tmp_path / "absent.spice", tmp_path)


# Short process names are refused, with the Liberty names in the message
@pytest.mark.parametrize("name", ["tt", "ss", "ff", "typ_1p20V_25c"])
def test_refused_corner_lists_the_corners(tmp_path, name):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(spice.BenchError) as refused:
        spice.own(name, netlist, tmp_path)
    assert str(refused.value) == (f"no corner {name}; the corners are "
                                  "typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, "
                                  "sf_1p20V_25C, fs_1p20V_25C, sf_1p08V_125C, fs_1p08V_125C")


# ============================================================================
# Run folders
# ============================================================================

def test_run_folder_that_is_a_file_fails(tmp_path):
    netlist, taken = tmp_path / "cells.spice", tmp_path / "taken"
    netlist.write_text("")
    taken.write_text("")
    with pytest.raises(spice.BenchError, match="the run folder .*taken is a file"):
        spice.own("typ_1p20V_25C", netlist, taken)
    with pytest.raises(spice.BenchError, match="the run folder .*taken is a file"):
        spice.from_signoff(signoff_environment(tmp_path, SIGNOFF_DIR=str(taken)))


def test_run_folder_under_a_file_fails(tmp_path, stub_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(stub_kit))
    taken = tmp_path / "taken"
    taken.write_text("")
    setting = spice.Setting(spice.OWN_CORNERS["typ_1p20V_25C"], "", tmp_path / "cells.spice", taken / "runs")
    with pytest.raises(spice.BenchError, match="cannot make the run folder .*taken/runs/deck"):
        spice.execute(setting, "deck", "* deck\n")


def test_figure_refuses_nan():
    assert spice.figure("p_to_q", 101.234567) == "p_to_q = 101.2"
    with pytest.raises(spice.BenchError, match="not a number"):
        spice.figure("p_to_q", float("nan"))


# A stand-in ngspice on PATH, which prints `log` and writes `waves`
def stand_in(tmp_path, monkeypatch, code: int, log: str, waves: str | None):
    stand_in_ngspice(tmp_path, monkeypatch, code, log, waves)
    return spice.from_signoff(signoff_environment(tmp_path))


# ramp.txt ends at 600 ps.
DECK = "* deck\n.tran 1e-12 6e-10 0 5e-12\n"


def test_run_reads_the_waveforms(tmp_path, monkeypatch):
    setting = stand_in(tmp_path, monkeypatch, 0, "done", WAVES / "ramp.txt")
    waves = spice.run_deck(setting, "good", DECK)
    assert waves.first_crossing("v(a)", 0.6, "rise") == pytest.approx(150 * PS)
    assert (Path(setting.folder) / "good" / ".spiceinit").is_file()


@pytest.mark.parametrize("code, log, waves, message", [
    (1, "done",                     "ramp.txt", "ngspice exited with 1"),
    (0, "Error: no such vector q",  "ramp.txt", "ngspice reported 'Error: no such vector q'"),
    (0, "run stopped: FATAL fault", "ramp.txt", "ngspice reported 'run stopped: FATAL fault'"),
    (0, "done",                     None,       "cannot read"),
    (0, "done",                     "word.txt", "a value is not a number"),
    (0, "done",                     "repeated_time.txt", "time does not rise"),
])
def test_failed_run_fails(tmp_path, monkeypatch, code, log, waves, message):
    setting = stand_in(tmp_path, monkeypatch, code, log, WAVES / waves if waves else None)
    with pytest.raises(spice.BenchError, match=message):
        spice.run_deck(setting, "bad", DECK)


# Waves that stop at 97% and 99.5% of the stop time, and just short of it
@pytest.mark.parametrize("stop", ["6.186e-10", "6.03e-10", "6.0001e-10"])
def test_waves_short_of_the_stop_fail(tmp_path, monkeypatch, stop):
    setting = stand_in(tmp_path, monkeypatch, 0, "done", WAVES / "ramp.txt")
    with pytest.raises(spice.BenchError, match=r"short\.deck/deck\.sp stop at 6e-10 s, short of the transient's end"):
        spice.run_deck(setting, "short.deck", f"* deck\n.tran 1e-12 {stop} 0 5e-12\n")


@pytest.mark.parametrize("text, message", [
    ("* deck\n",                                          "0 .tran cards"),
    ("* deck\n.tran 1e-12\n",                            "gives no stop time"),
    (DECK + DECK,                                         "2 .tran cards"),
    ("* deck\n.tran 1e-12 6e-10x\n",                      "is not a number"),
])
def test_deck_without_one_stop_fails(tmp_path, monkeypatch, text, message):
    setting = stand_in(tmp_path, monkeypatch, 0, "done", WAVES / "ramp.txt")
    with pytest.raises(spice.BenchError, match=message):
        spice.run_deck(setting, "bad", text)


# The log of a real ngspice run on this machine whose time step failed, which
# exited 0. Good waves here leave the log as the only sign.
def test_aborted_transient_fails(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, 0, "done", WAVES / "ramp.txt", CASES / "ngspice_timestep.out")
    setting = spice.from_signoff(signoff_environment(tmp_path))
    with pytest.raises(spice.BenchError, match="ngspice reported 'doAnalyses: TRAN:  Timestep too small"):
        spice.run_deck(setting, "aborted", DECK)


@pytest.mark.parametrize("log, found", [
    ("Note: Dynamic gmin stepping completed\nngspice-45 done\n", None),
    ("  error: no such vector v(q)\n",                             "error: no such vector v(q)"),
    ("Warning: a fatal model parameter\n",                         "Warning: a fatal model parameter"),
    ("run simulation(s) aborted\n",                                "run simulation(s) aborted"),
    ("Error: measure  q_late  : no crossing\n",                    None),
    ("Error: measure  q_early  : no crossing\n",                   "Error: measure  q_early  : no crossing"),
])
def test_failure_lines_of_a_log(log, found):
    assert spice.failure_line(log, ("q_late",)) == found


# ============================================================================
# Cell inputs
# ============================================================================

BIT_PORTS = ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]


def test_netlist_ports_in_order(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt plsdff_1 D SI SE P Pb Q VDD VSS\n.ends\n")
    spice.check_ports(good, "plsdff_1", BIT_PORTS)
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt plsdff_1 SI D SE P Pb Q VDD VSS\n.ends\n")
    with pytest.raises(spice.BenchError, match="has the ports SI D SE"):
        spice.check_ports(swapped, "plsdff_1", BIT_PORTS)
    other = tmp_path / "other.spice"
    other.write_text(".subckt plsdff_2 D SI SE P Pb Q VDD VSS\n.ends\n")
    with pytest.raises(spice.BenchError, match="holds no .subckt plsdff_1"):
        spice.check_ports(other, "plsdff_1", BIT_PORTS)
    with pytest.raises(spice.BenchError, match="cannot read the netlist"):
        spice.check_ports(tmp_path / "absent.spice", "plsdff_1", BIT_PORTS)


# SPICE names are case-insensitive, and a card goes on over lines that begin with +
@pytest.mark.parametrize("name", ["plsdff_1_continued.spice", "plsdff_1_upper.spice", "plsdff_1_params.spice"])
def test_legal_subcircuit_lines_pass(name):
    spice.check_ports(CASES / name, "plsdff_1", BIT_PORTS)


def test_continued_ports_are_all_checked():
    with pytest.raises(spice.BenchError, match="has the ports D SI SE P Pb Q VDD, not"):
        spice.check_ports(CASES / "plsdff_1_continued_short.spice", "plsdff_1", BIT_PORTS)


def test_upper_case_ports_in_the_wrong_order_fail(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".SUBCKT PLSDFF_1 D SI SE PB P Q VDD VSS\n.ENDS\n")
    with pytest.raises(spice.BenchError, match="has the ports D SI SE PB P"):
        spice.check_ports(swapped, "plsdff_1", BIT_PORTS)


@pytest.mark.parametrize("text, message", [
    ("[width_ps]\ntyp_1p20V_25C = 120\n",    "gives no pulse width for slow_1p08V_125C"),
    ("[width_ps]\nslow_1p08V_125C = -5\n",   "not a positive number"),
    ("[width_ps]\nslow_1p08V_125C = \"x\"\n", "not a positive number"),
    ("[width_ps]\nslow_1p08V_125C = true\n", "not a positive number"),
    ("[width_ps\n",                           "cannot read the pulse widths"),
    ("[other]\nslow_1p08V_125C = 1\n",        "cannot read the pulse widths"),
])
def test_broken_pulse_width_table_fails(tmp_path, text, message):
    table = tmp_path / "pulse_widths.toml"
    table.write_text(text)
    with pytest.raises(spice.BenchError, match=message):
        spice.pulse_width("slow_1p08V_125C", table)


def test_missing_pulse_width_table_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="cannot read the pulse widths"):
        spice.pulse_width("typ_1p20V_25C", tmp_path / "absent.toml")


def test_pulse_width_in_seconds(tmp_path):
    table = tmp_path / "pulse_widths.toml"
    table.write_text("[width_ps]\ntyp_1p20V_25C = 125\n")
    assert spice.pulse_width("typ_1p20V_25C", table) == pytest.approx(125 * PS)


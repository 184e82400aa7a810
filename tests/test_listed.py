# ----------------------------------------------------------------------------
# test_listed.py     the record of listed misses and its reader
# ----------------------------------------------------------------------------
import pytest

import listed
from listed import RecordError

GOOD = """
[spread]
column_p_peak  = 0.005
column_overlap = 0.01

[typ_1p20V_25C]
column_p_peak  = 0.70
column_overlap = 0.43

[fs_1p20V_25C]
column_p_peak  = 0.68
"""

SENSES = {"column_p_peak": "min", "column_overlap": "max"}


def record(tmp_path, text: str):
    path = tmp_path / "listed.toml"
    path.write_text(text)
    return listed.load_record(path)


# ============================================================================
# Moves past the spread
# ============================================================================

@pytest.mark.parametrize("found, moved", [(0.6949, True), (0.6951, False), (0.75, False)])
def test_least_bound_moves_down(found, moved):
    assert listed.moved_wrong_way("min", 0.70, found, 0.005) == moved


@pytest.mark.parametrize("found, moved", [(1.7011, True), (1.7009, False), (1.50, False)])
def test_greatest_bound_moves_up(found, moved):
    assert listed.moved_wrong_way("max", 1.696, found, 0.005) == moved


def test_zero_spread_holds_a_pass_or_fail_figure():
    assert listed.moved_wrong_way("min", 1.0, 0.0, 0.0)
    assert not listed.moved_wrong_way("min", 1.0, 1.0, 0.0)


def test_unknown_sense_fails():
    with pytest.raises(RecordError, match="no bound sense called least"):
        listed.moved_wrong_way("least", 1.0, 1.0, 0.0)


@pytest.mark.parametrize("peak, overlap, named", [(0.69, 0.40, "column_p_peak"), (0.71, 0.45, "column_overlap")])
def test_only_the_worse_figure_is_named(tmp_path, peak, overlap, named):
    found = {("typ_1p20V_25C", "column_p_peak"): peak, ("typ_1p20V_25C", "column_overlap"): overlap}
    lines = listed.regressions(found, ("typ_1p20V_25C",), record(tmp_path, GOOD), SENSES)
    assert len(lines) == 1 and lines[0].startswith(named)


def test_other_corners_are_left_to_their_own_run(tmp_path):
    found = {("typ_1p20V_25C", "column_p_peak"): 0.70, ("typ_1p20V_25C", "column_overlap"): 0.43}
    assert listed.regressions(found, ("typ_1p20V_25C",), record(tmp_path, GOOD), SENSES) == []


def test_missing_figure_fails(tmp_path):
    with pytest.raises(RecordError, match="no figure of column_overlap at typ_1p20V_25C"):
        listed.regressions({("typ_1p20V_25C", "column_p_peak"): 0.7}, ("typ_1p20V_25C",), record(tmp_path, GOOD),
                           SENSES)


def test_row_without_bound_fails(tmp_path):
    with pytest.raises(RecordError, match="column_overlap is no bounded"):
        listed.regressions({}, ("typ_1p20V_25C",), record(tmp_path, GOOD), {"column_p_peak": "min"})


# ============================================================================
# Record file
# ============================================================================

def test_record_is_read(tmp_path):
    spreads, figures = record(tmp_path, GOOD)
    assert spreads == {"column_p_peak": 0.005, "column_overlap": 0.01}
    assert figures[("fs_1p20V_25C", "column_p_peak")] == 0.68


@pytest.mark.parametrize("text, says", [
    ("[spread\n",                                                      "cannot read the record"),
    ("[typ_1p20V_25C]\ncolumn_p_peak = 0.7\n",                         "no \\[spread\\] table"),
    ("[spread]\na = 0.1\n[typ_1p20V_25C]\ncolumn_p_peak = 0.7\n",      "column_p_peak at typ_1p20V_25C has no spread"),
    ("[spread]\ncolumn_p_peak = 0.1\n[typ_1p20V_25C]\ncolumn_p_peak = 'high'\n", "is not a number"),
    ("[spread]\ncolumn_p_peak = -0.1\n[typ_1p20V_25C]\ncolumn_p_peak = 0.7\n",   "spread of column_p_peak is negative"),
    ("[spread]\ncolumn_p_peak = 0.1\n[typ_1p20V_25C]\n",               "holds no figures"),
    ("[spread]\ncolumn_p_peak = nan\n[typ_1p20V_25C]\ncolumn_p_peak = 0.7\n",    "is not a number"),
])
def test_bad_record_fails(tmp_path, text, says):
    with pytest.raises(RecordError, match=says):
        record(tmp_path, text)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read the record"):
        listed.load_record(tmp_path / "none.toml")


# The project's own record names only bounded rows, each with a spread.
def test_project_record_names_bounded_rows():
    spreads, figures = listed.load_record()
    bounded = listed.senses()
    assert {row for _, row in figures} <= set(bounded)
    assert set(spreads) <= set(bounded)


# ============================================================================
# signoff's values
# ============================================================================

VALUES = "row,where,value,unit,netlist\ncolumn_p_peak,typ_1p20V_25C,0.7084,of VDD,layout\n"


def values(tmp_path, text: str):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return listed.read_values(path)


def test_values_are_read(tmp_path):
    assert values(tmp_path, VALUES) == {("typ_1p20V_25C", "column_p_peak"): 0.7084}


@pytest.mark.parametrize("text, says", [
    ("",                                                              "does not start with the columns"),
    ("name,corner,value\n",                                           "does not start with the columns"),
    (VALUES + "column_overlap,typ_1p20V_25C,0.2\n",                   "3 fields for 5 columns"),
    (VALUES + "column_overlap,typ_1p20V_25C,wide,of W,layout\n",      "wide is not a number"),
    (VALUES + "column_p_peak,typ_1p20V_25C,0.7,of VDD,layout\n",      "given twice"),
])
def test_bad_values_fail(tmp_path, text, says):
    with pytest.raises(RecordError, match=says):
        values(tmp_path, text)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        listed.read_values(tmp_path / "values.csv")


def test_bound_senses_of_the_configuration():
    bounded = listed.senses()
    assert bounded["column_p_peak"] == "min"
    assert bounded["column_overlap"] == "max"
    assert "column_setup" not in bounded


# ============================================================================
# Pending rows
# ============================================================================

def test_pending_rows_of_the_spec_check(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# head\nombre:spec:column_p_peak   Unmet.\nombre:liberty   No Liberty.\nplan:row:x   Later.\n")
    assert listed.pending_rows(path) == ["column_p_peak"]
    with pytest.raises(RecordError, match="cannot read"):
        listed.pending_rows(tmp_path / "none")


def test_rows_run_at_their_own_corners():
    corners = listed.row_corners(("typ_1p20V_25C", "slow_1p08V_125C"))
    assert corners["column_hold_after_ck_tt"] == ("typ_1p20V_25C",)
    assert corners["column_p_peak"] == ("typ_1p20V_25C", "slow_1p08V_125C")


# ============================================================================
# Trials read by ngspice's measures
# ============================================================================

BITS    = ("u1", "u2", "u3", "u4", "d1", "d2", "d3", "d4")
NOMINAL = {f"ckq_{bit}": 300e-12 for bit in BITS}


def trial_measures(share: float = 1.0, end: float = 1.2, missing: str = "") -> dict:
    found = {f"ckq_{bit}": 300e-12 * share for bit in BITS} | {f"end_{bit}": end for bit in BITS}
    found.pop(missing, None)
    return found


@pytest.mark.parametrize("share, taken", [(1.09, True), (1.11, False)])
def test_measured_trial_within_a_tenth_of_nominal(share, taken):
    assert listed.measured_taken(trial_measures(share), NOMINAL, 1, 1.2, BITS, 1.10) == taken


@pytest.mark.parametrize("new, end, taken", [(1, 1.09, True), (1, 1.07, False), (0, 0.11, True), (0, 0.13, False)])
def test_measured_trial_must_end_at_its_value(new, end, taken):
    assert listed.measured_taken(trial_measures(end=end), NOMINAL, new, 1.2, BITS, 1.10) == taken


def test_measured_trial_without_a_crossing_is_not_taken():
    assert not listed.measured_taken(trial_measures(missing="ckq_d3"), NOMINAL, 1, 1.2, BITS, 1.10)

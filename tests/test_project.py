# ----------------------------------------------------------------------------
# test_project.py     cell list, bench commands and run-output readers
# ----------------------------------------------------------------------------
import tomllib

import pytest

from project import (CASES, CELLS, ROOT, MeasureError, leaf_cells, measures, signoff_command, signoff_figures,
                     signoff_options, signoff_printed, steps)


def signoff_cells():
    with open(ROOT / "signoff" / "ombre.toml", "rb") as file:
        return tomllib.load(file)["library"]["cells"]


def test_signoff_judges_every_leaf_cell():
    assert sorted(signoff_cells()) == sorted(CELLS)


def test_leaf_cells_are_folders_with_their_generator(tmp_path):
    for name in ("inv_1", "nand2_1", "notes"):
        (tmp_path / "cells" / name).mkdir(parents=True)
    (tmp_path / "cells" / "inv_1" / "inv_1.cpp").write_text("")
    (tmp_path / "cells" / "nand2_1" / "nand2_1.cpp").write_text("")
    (tmp_path / "cells" / "notes" / "inv_1.cpp").write_text("")
    assert leaf_cells(tmp_path) == ("inv_1", "nand2_1")


# ============================================================================
# Bench commands of the configuration
# ============================================================================

BENCH = """
[[bench]]
name    = "flop"
command = "python3 benches/flop/bench.py --workers 2 --rows 'timing,setup'"

[[spec]]
figure  = "flop.ck_to_q"

[[spec]]
figure  = "flop_slow.ck_to_q"
"""


def test_bench_command_gives_its_options_and_rows_their_figures(tmp_path):
    configuration = tmp_path / "ombre.toml"
    configuration.write_text(BENCH)
    assert signoff_options("flop", configuration) == ["--workers", "2", "--rows", "timing,setup"]
    assert signoff_figures("flop", configuration) == ["ck_to_q"]


@pytest.mark.parametrize("text, message", [
    ("",                                                     "has 0 benches named flop, not one"),
    (BENCH + BENCH,                                          "has 2 benches named flop, not one"),
    (BENCH.replace("benches/flop/", "benches/other/"),       "does not run benches/flop/bench.py"),
    (BENCH.replace('name    = "flop"', 'name    = "flop'),  "Illegal character"),
])
def test_missing_or_garbled_bench_command_fails(tmp_path, text, message):
    configuration = tmp_path / "ombre.toml"
    configuration.write_text(text)
    with pytest.raises(ValueError, match=message):
        signoff_options("flop", configuration)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        signoff_options("flop", tmp_path / "ombre.toml")


# ============================================================================
# .meas logs
# ============================================================================

# Lines above the section, such as "TEMP = 25", are not measures, and a
# measure that failed has no value line.
def test_measures_are_read_from_their_section_alone():
    assert measures(CASES / "meas" / "taken.out") == {"delay": pytest.approx(8.094238e-11),
                                                      "low": pytest.approx(7.62193e-10),
                                                      "qmin": pytest.approx(-4.327679e-02)}


@pytest.mark.parametrize("log, message", [
    ("garbled.out",    "garbled.out:23: low is '7.62.193e-10', not a number"),
    ("not_finite.out", "not_finite.out:23: low is not finite"),
    ("twice.out",      "twice.out:24: delay is given twice"),
    ("no_section.out", "holds 0 sections"),
    ("missing.out",    "cannot read .*missing.out"),
])
def test_missing_or_garbled_log_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        measures(CASES / "meas" / log)


def test_steps_ramp_about_their_50_percent_times():
    points = steps(0, [(500e-12, 1), (900e-12, 0), (950e-12, 0)], 1.2, 30e-12)
    assert [time * 1e12 for time, _ in points] == pytest.approx([0, 485, 515, 885, 915])
    assert [value for _, value in points] == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert steps(1, [(500e-12, 1)], 1.2, 30e-12) == [(0.0, 1.2)]


# ============================================================================
# Figures of signoff's last run
# ============================================================================

CONFIGURATION = """
[[bench]]
name    = "pgen_1_energy"
command = "python3 benches/pgen_1/bench.py --rows energy"
"""


def signoff_run(tmp_path, log: str, ran: str = "cd /x && bash -c 'python3 benches/pgen_1/bench.py --rows energy'"):
    (tmp_path / "ombre.toml").write_text(CONFIGURATION)
    folder = tmp_path / "run" / "spec" / "pgen_1_energy" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "command.log.cmd").write_text(ran)
    return signoff_printed("pgen_1_energy", "typ_1p20V_25C", tmp_path / "run", tmp_path / "ombre.toml")


def test_printed_figures_are_read_and_other_lines_passed_over(tmp_path):
    found = signoff_run(tmp_path, "pulse_width_w = 135\nbench.py: a note\nenergy = 376.9\n")
    assert found == {"pulse_width_w": 135.0, "energy": 376.9}
    (tmp_path / "ombre.toml").write_text(CONFIGURATION)
    assert signoff_command("pgen_1_energy", tmp_path / "ombre.toml") == "python3 benches/pgen_1/bench.py --rows energy"


@pytest.mark.parametrize("log, ran, message", [
    ("energy = 376.9\n", "python3 benches/pgen_1/bench.py --rows pulse", "not signoff's command"),
    ("energy = high\n", None, "energy is 'high', not a number"),
    ("energy = 1\nenergy = 2\n", None, "energy is printed twice"),
    ("bench.py: the run failed\n", None, "holds no figures"),
])
def test_wrong_or_garbled_signoff_log_fails(tmp_path, log, ran, message):
    with pytest.raises(ValueError, match=message):
        if ran is None:
            signoff_run(tmp_path, log)
        else:
            signoff_run(tmp_path, log, ran)


def test_missing_signoff_run_fails(tmp_path):
    (tmp_path / "ombre.toml").write_text(CONFIGURATION)
    with pytest.raises(ValueError, match="no signoff run of pgen_1_energy at typ_1p20V_25C"):
        signoff_printed("pgen_1_energy", "typ_1p20V_25C", tmp_path / "run", tmp_path / "ombre.toml")
    with pytest.raises(ValueError, match="0 benches named pgen_1"):
        signoff_command("pgen_1", tmp_path / "ombre.toml")

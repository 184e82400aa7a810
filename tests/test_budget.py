# ----------------------------------------------------------------------------
# test_budget.py     parsing and failure paths of the budget bench
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from project import load_script

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "benches" / "budget" / "measure.py"
FIXTURES  = ROOT / "tests" / "fixtures"
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "plsdff_1.spice"
KIT       = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"

bench = load_script(SCRIPT, "budget_measure")

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

# Figures as printed in the saved logs of real runs
SAVED = {
    TYPICAL: {"q_rise_delay": 1.301233e-10, "q_fall_delay": 1.369632e-10, "q_final": 1.20,
           "transient": 0.800086, "analysis": 0.804965, "temperature": 25.0},
    SLOW: {"q_rise_delay": 2.148930e-10, "q_fall_delay": 2.229925e-10, "q_final": 1.08,
           "transient": 0.894945, "analysis": 0.899671, "temperature": 125.0},
}


def saved_log(corner):
    process = {TYPICAL: "tt", SLOW: "ss"}[corner]
    return (FIXTURES / f"plsdff_1_tran_{process}.out").read_text()


def replace_measure(text, name, value):
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith(f"{name} "):
            lines[index] = f"{name:<20}=  {value}\n"
            return "".join(lines)
    raise AssertionError(f"{name} not in the log")


def run_script(*arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)


def stand_in(tmp_path, name):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    for file in (name, "plsdff_1_tran_garbled.out"):
        shutil.copyfile(CASES / file, folder / file)
    (folder / name).chmod(0o755)
    return folder / name


# ============================================================================
# Parsing a good log
# ============================================================================
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_saved_log_gives_printed_figures(corner):
    parsed = bench.parse_log(saved_log(corner))
    saved  = SAVED[corner]

    for name in ("q_rise_delay", "q_fall_delay", "q_final"):
        assert parsed["measures"][name] == pytest.approx(saved[name], rel=1e-9)
    for name in ("transient", "analysis"):
        assert parsed["times"][name] == pytest.approx(saved[name], rel=1e-9)
    assert parsed["temperature"] == saved["temperature"]


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_saved_log_passes_checks(corner):
    bench.check_run(bench.parse_log(saved_log(corner)), corner)


def test_corner_temperature_is_checked():
    with pytest.raises(bench.BenchError, match="125"):
        bench.check_run(bench.parse_log(saved_log(TYPICAL)), SLOW)


# ============================================================================
# Q delay against the 20/80 % crossings
# ============================================================================
# Both ways agree to a few percent on real runs; a factor of 2 or the other
# edge of Q lands far outside.
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_agrees_with_crossings(corner, edge):
    measures = bench.parse_log(saved_log(corner))["measures"]
    delay    = measures[f"q_{edge}_delay"]
    second   = bench.crossing_delay(measures, edge)

    assert second == pytest.approx(delay, rel=0.05)
    assert 50e-12 < delay < 400e-12


def test_slow_corner_is_slower():
    typical = bench.parse_log(saved_log(TYPICAL))["measures"]
    slow    = bench.parse_log(saved_log(SLOW))["measures"]

    for edge in ("rise", "fall"):
        ratio = slow[f"q_{edge}_delay"] / typical[f"q_{edge}_delay"]
        assert 1.2 < ratio < 2.5


def test_doubled_delay_is_caught():
    text = replace_measure(saved_log(TYPICAL), "q_rise_delay", f"{2 * SAVED[TYPICAL]['q_rise_delay']:e}")
    with pytest.raises(bench.BenchError, match="disagrees"):
        bench.check_run(bench.parse_log(text), TYPICAL)


def test_swapped_crossings_are_caught():
    text = saved_log(TYPICAL)
    text = replace_measure(text, "q_rise_20", "1.37489e-09")
    text = replace_measure(text, "q_rise_80", "1.30550e-09")
    with pytest.raises(bench.BenchError, match="falls"):
        bench.check_run(bench.parse_log(text), TYPICAL)


def test_delay_to_wrong_edge_is_caught():
    # From the rise launch at 1.21 ns to Q's fall at 2.347 ns
    text = replace_measure(saved_log(TYPICAL), "q_rise_delay", "1.136963e-09")
    with pytest.raises(bench.BenchError, match="disagrees"):
        bench.check_run(bench.parse_log(text), TYPICAL)


def test_low_final_q_is_caught():
    text = replace_measure(saved_log(TYPICAL), "q_final", "2.1e-05")
    with pytest.raises(bench.BenchError, match="Q ends"):
        bench.check_run(bench.parse_log(text), TYPICAL)


# ============================================================================
# Limits of a run, just inside and just past
# ============================================================================
def with_rise_delay(ratio):
    measures = bench.parse_log(saved_log(TYPICAL))["measures"]
    second   = bench.crossing_delay(measures, "rise")
    return replace_measure(saved_log(TYPICAL), "q_rise_delay", f"{second / ratio:.6e}")


# A delay 16 % off its crossings fails, above or below them; 14 % passes.
@pytest.mark.parametrize("ratio", [0.84, 1.16])
def test_delay_disagreement_past_the_limit_fails(ratio):
    with pytest.raises(bench.BenchError, match="disagrees"):
        bench.check_run(bench.parse_log(with_rise_delay(ratio)), TYPICAL)


@pytest.mark.parametrize("ratio", [0.86, 1.14])
def test_delay_disagreement_inside_the_limit_passes(ratio):
    bench.check_run(bench.parse_log(with_rise_delay(ratio)), TYPICAL)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_final_q_just_under_the_limit_fails(corner):
    vdd  = bench.CORNERS[corner]["vdd"]
    text = replace_measure(saved_log(corner), "q_final", f"{0.9 * vdd - 0.001:.6f}")
    with pytest.raises(bench.BenchError, match="Q ends"):
        bench.check_run(bench.parse_log(text), corner)
    bench.check_run(bench.parse_log(replace_measure(text, "q_final", f"{0.9 * vdd + 0.001:.6f}")), corner)


# Q's 20% and 80% crossings placed `before` and `after` P's launch
def with_crossings(delay, before, after):
    text = saved_log(TYPICAL)
    launch = bench.parse_log(text)["measures"]["p_launch_rise"]
    text = replace_measure(text, "q_rise_20", repr(launch - before))
    text = replace_measure(text, "q_rise_80", repr(launch + after))
    return replace_measure(text, "q_rise_delay", repr(delay))


# Crossings centred on the launch agree with a delay of zero, so only the
# guard refuses it. A delay 1 fs above zero passes.
@pytest.mark.parametrize("delay, after", [(0.0, 10e-12), (-1e-15, 10e-12 - 2e-15)], ids=["zero", "negative"])
def test_delay_not_above_zero_fails(delay, after):
    with pytest.raises(bench.BenchError, match="Q rise delay is .* s; the measurement is not valid"):
        bench.check_run(bench.parse_log(with_crossings(delay, 10e-12, after)), TYPICAL)


def test_delay_just_above_zero_passes():
    bench.check_run(bench.parse_log(with_crossings(1e-15, 10e-12, 10e-12 + 2e-15)), TYPICAL)


def at_temperature(value):
    return re.sub(r"TEMP = \S+", f"TEMP = {value}", saved_log(TYPICAL), count=1)


@pytest.mark.parametrize("temperature", ["25.5", "25.02", "24.98"])
def test_temperature_off_the_corner_fails(temperature):
    with pytest.raises(bench.BenchError, match="wants 25"):
        bench.check_run(bench.parse_log(at_temperature(temperature)), TYPICAL)


def test_temperature_within_the_tolerance_passes():
    bench.check_run(bench.parse_log(at_temperature("25.005")), TYPICAL)


# ============================================================================
# Logs that must not parse
# ============================================================================
def test_garbled_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log((CASES / "plsdff_1_tran_garbled.out").read_text())


def garbled_variants():
    text = saved_log(TYPICAL)
    first_measure = text.index("q_rise_delay")
    return {
        "empty":             "",
        "cut before":        text[:first_measure],
        "measure failed":    text.replace(text[text.index("q_fall_delay"):text.index("p_launch_rise")],
                                          " .meas tran q_fall_delay ... failed!\n"),
        "not a number":      replace_measure(text, "q_fall_delay", "nan"),
        "no number":         replace_measure(text, "q_fall_delay", ""),
        "ran twice":         text + text,
        "no simulator time": text.replace("Transient analysis time", "Transient time"),
        "zero time":         re.sub(r"(Transient analysis time =) \S+", r"\1 0", text),
    }


@pytest.mark.parametrize("variant", sorted(garbled_variants()))
def test_broken_log_fails(variant):
    with pytest.raises(bench.BenchError):
        bench.parse_log(garbled_variants()[variant])


# ============================================================================
# Command failures
# ============================================================================
def test_missing_netlist_fails(tmp_path):
    out    = tmp_path / "report.txt"
    result = run_script("--netlist", tmp_path / "absent.spice", "--corner", TYPICAL, "--out", out)

    assert result.returncode != 0
    assert "netlist missing" in result.stderr
    assert "run make extracted" in result.stderr
    assert result.stdout == ""
    assert not out.exists()


def test_wrong_port_order_fails(tmp_path, stub_kit):
    result = run_script("--netlist", CASES / "plsdff_1_swapped_ports.spice", pdk_root=stub_kit)

    assert result.returncode != 0
    assert "plsdff_1 has the ports SI D SE P Pb Q VDD VSS, not D SI SE P Pb Q VDD VSS" in result.stderr


def test_missing_kit_fails(tmp_path):
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", pdk_root=tmp_path / "nowhere")

    assert result.returncode != 0
    assert "kit file missing" in result.stderr


def test_failing_ngspice_fails(tmp_path, stub_kit):
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", "--corner", TYPICAL,
                        "--folder", tmp_path / "runs", "--ngspice", stand_in(tmp_path, "ngspice_exits_1.sh"),
                        pdk_root=stub_kit)

    assert result.returncode != 0
    assert "ngspice exited with 1" in result.stderr
    assert result.stdout == ""


def test_garbled_ngspice_output_fails(tmp_path, stub_kit):
    out    = tmp_path / "report.txt"
    out.write_text("an earlier report\n")
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", "--corner", TYPICAL,
                        "--folder", tmp_path / "runs", "--ngspice", stand_in(tmp_path, "ngspice_garbled.sh"),
                        "--out", out, pdk_root=stub_kit)

    assert result.returncode != 0
    assert f"{TYPICAL} run 1" in result.stderr
    assert result.stdout == ""
    assert not out.exists()


# ============================================================================
# Corners, netlists and folders
# ============================================================================
def test_corners_are_the_liberty_names():
    assert bench.arguments(["--netlist", "x"]).corners == [TYPICAL, SLOW]
    assert bench.CORNERS["fast_1p32V_m40C"] == {"section": "mos_ff", "vdd": 1.32, "temperature": -40.0}
    assert bench.CORNERS[SLOW] == {"section": "mos_ss", "vdd": 1.08, "temperature": 125.0}


@pytest.mark.parametrize("corners, message", [
    ("tt",                     "no corner tt; the corners are typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, "
                                  "sf_1p20V_25C, fs_1p20V_25C, sf_1p08V_125C, fs_1p08V_125C"),
    ("both",                   "no corner both; the corners are"),
    (f"{TYPICAL},ss",          "no corner ss; the corners are"),
    (f"{TYPICAL},{TYPICAL}",   "a corner is named twice"),
])
def test_refused_corner_lists_the_corners(corners, message):
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", "--corner", corners)

    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("name", ["plsdff_1_continued.spice", "plsdff_1_upper.spice"])
def test_legal_netlists_pass(name):
    assert bench.check_netlist(CASES / name) == (CASES / name).resolve()


def test_folder_that_is_a_file_fails(tmp_path, stub_kit):
    taken = tmp_path / "taken"
    taken.write_text("")
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", "--corner", TYPICAL, "--folder", taken,
                        "--ngspice", stand_in(tmp_path, "ngspice_exits_1.sh"), pdk_root=stub_kit)

    assert result.returncode == 1
    assert result.stderr.startswith(f"measure.py: cannot make the run folder {taken}/{TYPICAL}")
    assert "Traceback" not in result.stderr


# ============================================================================
# Real run
# ============================================================================
def test_real_run_reports_figures(tmp_path):
    # A missing tool or netlist fails here, never skips.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert KIT.is_dir(), f"the kit {KIT} is missing"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extracted"
    out    = tmp_path / "report.txt"
    result = run_script("--netlist", EXTRACTED, "--corner", TYPICAL, "--runs", 1,
                        "--folder", tmp_path / "runs", "--out", out)

    assert result.returncode == 0, result.stderr
    assert out.read_text() == result.stdout
    assert (tmp_path / "runs" / TYPICAL / ".spiceinit").is_file()
    assert (tmp_path / "runs" / TYPICAL / "plsdff_1_tran.sp").read_text().startswith(f"plsdff_1 budget transient at {TYPICAL}\n")

    row = next(line.split() for line in result.stdout.splitlines() if line.startswith(f"{TYPICAL} ") and "1.200" in line)
    assert float(row[2]) > 0
    assert 50 < float(row[6]) < 400

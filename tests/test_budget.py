# ----------------------------------------------------------------------------
# test_budget.py     parsing and failure paths of the budget bench
# ----------------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "benches" / "budget" / "measure.py"
FIXTURES  = ROOT / "tests" / "fixtures"
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "plsdff_1.spice"
KIT       = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"

specification = importlib.util.spec_from_file_location("budget_measure", SCRIPT)
bench         = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

# Figures as printed in the saved logs of real runs
SAVED = {
    "tt": {"q_rise_delay": 1.301233e-10, "q_fall_delay": 1.369632e-10, "q_final": 1.20,
           "transient": 0.800086, "analysis": 0.804965, "temperature": 25.0},
    "ss": {"q_rise_delay": 2.148930e-10, "q_fall_delay": 2.229925e-10, "q_final": 1.08,
           "transient": 0.894945, "analysis": 0.899671, "temperature": 125.0},
}


def saved_log(corner):
    return (FIXTURES / f"plsdff_1_tran_{corner}.out").read_text()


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


@pytest.fixture
def stub_kit(tmp_path):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    shutil.copyfile(CASES / "spiceinit_stub", folder / ".spiceinit")
    shutil.copyfile(CASES / "cornerMOSlv_stub.lib", folder / "models" / "cornerMOSlv.lib")
    return tmp_path / "pdk"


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
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_saved_log_gives_printed_figures(corner):
    parsed = bench.parse_log(saved_log(corner))
    saved  = SAVED[corner]

    for name in ("q_rise_delay", "q_fall_delay", "q_final"):
        assert parsed["measures"][name] == pytest.approx(saved[name], rel=1e-9)
    for name in ("transient", "analysis"):
        assert parsed["times"][name] == pytest.approx(saved[name], rel=1e-9)
    assert parsed["temperature"] == saved["temperature"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_saved_log_passes_checks(corner):
    bench.check_run(bench.parse_log(saved_log(corner)), corner)


def test_corner_temperature_is_checked():
    with pytest.raises(bench.BenchError, match="125"):
        bench.check_run(bench.parse_log(saved_log("tt")), "ss")


# ============================================================================
# Q delay against the 20/80 % crossings
# ============================================================================
# Both ways agree to a few percent on real runs; a factor of 2 or the other
# edge of Q lands far outside.
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_agrees_with_crossings(corner, edge):
    measures = bench.parse_log(saved_log(corner))["measures"]
    delay    = measures[f"q_{edge}_delay"]
    second   = bench.crossing_delay(measures, edge)

    assert second == pytest.approx(delay, rel=0.05)
    assert 50e-12 < delay < 400e-12


def test_slow_corner_is_slower():
    typical = bench.parse_log(saved_log("tt"))["measures"]
    slow    = bench.parse_log(saved_log("ss"))["measures"]

    for edge in ("rise", "fall"):
        ratio = slow[f"q_{edge}_delay"] / typical[f"q_{edge}_delay"]
        assert 1.2 < ratio < 2.5


def test_doubled_delay_is_caught():
    text = replace_measure(saved_log("tt"), "q_rise_delay", f"{2 * SAVED['tt']['q_rise_delay']:e}")
    with pytest.raises(bench.BenchError, match="disagrees"):
        bench.check_run(bench.parse_log(text), "tt")


def test_swapped_crossings_are_caught():
    text = saved_log("tt")
    text = replace_measure(text, "q_rise_20", "1.37489e-09")
    text = replace_measure(text, "q_rise_80", "1.30550e-09")
    with pytest.raises(bench.BenchError, match="falls"):
        bench.check_run(bench.parse_log(text), "tt")


def test_delay_to_wrong_edge_is_caught():
    # From the rise launch at 1.21 ns to Q's fall at 2.347 ns
    text = replace_measure(saved_log("tt"), "q_rise_delay", "1.136963e-09")
    with pytest.raises(bench.BenchError, match="disagrees"):
        bench.check_run(bench.parse_log(text), "tt")


def test_low_final_q_is_caught():
    text = replace_measure(saved_log("tt"), "q_final", "2.1e-05")
    with pytest.raises(bench.BenchError, match="Q ends"):
        bench.check_run(bench.parse_log(text), "tt")


# ============================================================================
# Limits of a run, just inside and just past
# ============================================================================
def with_rise_delay(ratio):
    measures = bench.parse_log(saved_log("tt"))["measures"]
    second   = bench.crossing_delay(measures, "rise")
    return replace_measure(saved_log("tt"), "q_rise_delay", f"{second / ratio:.6e}")


# A delay 16 % off its crossings fails, above or below them; 14 % passes.
@pytest.mark.parametrize("ratio", [0.84, 1.16])
def test_delay_disagreement_past_the_limit_fails(ratio):
    with pytest.raises(bench.BenchError, match="disagrees"):
        bench.check_run(bench.parse_log(with_rise_delay(ratio)), "tt")


@pytest.mark.parametrize("ratio", [0.86, 1.14])
def test_delay_disagreement_inside_the_limit_passes(ratio):
    bench.check_run(bench.parse_log(with_rise_delay(ratio)), "tt")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_final_q_just_under_the_limit_fails(corner):
    vdd  = bench.CORNERS[corner]["vdd"]
    text = replace_measure(saved_log(corner), "q_final", f"{0.9 * vdd - 0.001:.6f}")
    with pytest.raises(bench.BenchError, match="Q ends"):
        bench.check_run(bench.parse_log(text), corner)
    bench.check_run(bench.parse_log(replace_measure(text, "q_final", f"{0.9 * vdd + 0.001:.6f}")), corner)


def at_temperature(value):
    return re.sub(r"TEMP = \S+", f"TEMP = {value}", saved_log("tt"), count=1)


@pytest.mark.parametrize("temperature", ["25.5", "25.02", "24.98"])
def test_temperature_off_the_corner_fails(temperature):
    with pytest.raises(bench.BenchError, match="wants 25"):
        bench.check_run(bench.parse_log(at_temperature(temperature)), "tt")


def test_temperature_within_the_tolerance_passes():
    bench.check_run(bench.parse_log(at_temperature("25.005")), "tt")


# ============================================================================
# Logs that must not parse
# ============================================================================
def test_garbled_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log((CASES / "plsdff_1_tran_garbled.out").read_text())


def garbled_variants():
    text = saved_log("tt")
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
    result = run_script("--netlist", tmp_path / "absent.spice", "--corner", "tt", "--out", out)

    assert result.returncode != 0
    assert "netlist missing" in result.stderr
    assert result.stdout == ""
    assert not out.exists()


def test_wrong_port_order_fails(tmp_path, stub_kit):
    result = run_script("--netlist", CASES / "plsdff_1_swapped_ports.spice", pdk_root=stub_kit)

    assert result.returncode != 0
    assert "expected D SI SE P Pb Q VDD VSS" in result.stderr


def test_missing_kit_fails(tmp_path):
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", pdk_root=tmp_path / "nowhere")

    assert result.returncode != 0
    assert "kit file missing" in result.stderr


def test_failing_ngspice_fails(tmp_path, stub_kit):
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", "--corner", "tt",
                        "--folder", tmp_path / "runs", "--ngspice", stand_in(tmp_path, "ngspice_exits_1.sh"),
                        pdk_root=stub_kit)

    assert result.returncode != 0
    assert "ngspice exited with 1" in result.stderr
    assert result.stdout == ""


def test_garbled_ngspice_output_fails(tmp_path, stub_kit):
    out    = tmp_path / "report.txt"
    out.write_text("an earlier report\n")
    result = run_script("--netlist", CASES / "plsdff_1_ports.spice", "--corner", "tt",
                        "--folder", tmp_path / "runs", "--ngspice", stand_in(tmp_path, "ngspice_garbled.sh"),
                        "--out", out, pdk_root=stub_kit)

    assert result.returncode != 0
    assert "tt run 1" in result.stderr
    assert result.stdout == ""
    assert not out.exists()


# ============================================================================
# Real run
# ============================================================================
def test_real_run_reports_figures(tmp_path):
    # A missing tool or netlist fails here: make pytest extracts the netlist first.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert KIT.is_dir(), f"the kit {KIT} is missing"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make pytest"
    out    = tmp_path / "report.txt"
    result = run_script("--netlist", EXTRACTED, "--corner", "tt", "--runs", 1,
                        "--folder", tmp_path / "runs", "--out", out)

    assert result.returncode == 0, result.stderr
    assert out.read_text() == result.stdout
    assert (tmp_path / "runs" / "tt" / ".spiceinit").is_file()

    row = next(line.split() for line in result.stdout.splitlines() if line.startswith("tt ") and "1.200" in line)
    assert float(row[2]) > 0
    assert 50 < float(row[6]) < 400

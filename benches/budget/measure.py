#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py     seconds of one ngspice transient at a corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
DECK     = Path(__file__).resolve().with_name("plsdff_1_tran.sp")
CELL     = "plsdff_1"
PORTS    = ["D", "SI", "SE", "P", "Pb", "Q", "VDD", "VSS"]
KIT_NAME = "ihp-sg13g2"

sys.path.insert(0, str(ROOT / "benches" / "common"))

from spice import OWN_CORNERS, BenchError, check_ports   # noqa: E402

# ============================================================================
# Corners
# ============================================================================
CORNERS = {
    name: {"section": f"mos_{corner.process}", "vdd": corner.vdd, "temperature": corner.temp}
    for name, corner in OWN_CORNERS.items()
}
SIGNOFF_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# ============================================================================
# Log contents
# ============================================================================
MEASURES = [
    "q_rise_delay", "q_fall_delay",
    "p_launch_rise", "p_launch_fall",
    "q_rise_20", "q_rise_80", "q_fall_20", "q_fall_80",
    "q_final",
]
SIMULATOR_TIMES = {
    "transient": re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.M),
    "analysis":  re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M),
}
TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")

# Limits of a run
DELAY_AGREEMENT       = 0.15
Q_FINAL_HIGH          = 0.9
TEMPERATURE_TOLERANCE = 0.01


# ============================================================================
# Inputs
# ============================================================================
def kit_files(pdk_root):
    ngspice_folder = Path(pdk_root) / KIT_NAME / "libs.tech" / "ngspice"
    files = {
        "spiceinit": ngspice_folder / ".spiceinit",
        "library":   ngspice_folder / "models" / "cornerMOSlv.lib",
    }
    for role, path in files.items():
        if not path.is_file():
            raise BenchError(f"kit file missing: {path} ({role}); is PDK_ROOT={pdk_root} right?")
    return files


def library_sections(library):
    text = Path(library).read_text(errors="replace")
    return set(re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.M | re.I))


def check_netlist(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"netlist missing: {netlist}; run make extracted")
    check_ports(path, CELL, PORTS)
    return path.resolve()


def fill_deck(template, fields):
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError(f"deck fields left unfilled: {' '.join(left)}")
    return text


# ============================================================================
# Log parsing
# ============================================================================
def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def parse_log(text):
    if "Measurements for Transient Analysis" not in text:
        raise BenchError("ngspice log has no transient measurements; the run did not complete")

    measures = {}
    for name in MEASURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"measurement {name} missing from the ngspice log")
        if len(found) > 1:
            raise BenchError(f"measurement {name} appears {len(found)} times; the transient ran more than once")
        measures[name] = parse_number(found[0], f"measurement {name}")

    times = {}
    for name, pattern in SIMULATOR_TIMES.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise BenchError(f"ngspice {name} time found {len(found)} times in the log, expected once")
        times[name] = parse_number(found[0], f"ngspice {name} time")
        if times[name] <= 0:
            raise BenchError(f"ngspice {name} time is {times[name]}; the run did not complete")

    temperature = TEMPERATURE.findall(text)
    if len(temperature) != 1:
        raise BenchError("ngspice log does not state one analysis temperature")

    return {
        "measures":    measures,
        "times":       times,
        "temperature": parse_number(temperature[0], "analysis temperature"),
    }


# ============================================================================
# Checks on a run
# ============================================================================
def crossing_delay(measures, edge):
    low, high = measures[f"q_{edge}_20"], measures[f"q_{edge}_80"]
    if edge == "rise" and not low < high:
        raise BenchError(f"Q edge after the rise launch falls (20 % at {low:.4g} s, 80 % at {high:.4g} s)")
    if edge == "fall" and not high < low:
        raise BenchError(f"Q edge after the fall launch rises (80 % at {high:.4g} s, 20 % at {low:.4g} s)")
    return (low + high) / 2 - measures[f"p_launch_{edge}"]


def check_run(parsed, corner):
    measures = parsed["measures"]
    vdd      = CORNERS[corner]["vdd"]

    if abs(parsed["temperature"] - CORNERS[corner]["temperature"]) > TEMPERATURE_TOLERANCE:
        raise BenchError(f"ngspice ran at {parsed['temperature']} C, corner {corner} wants "
                         f"{CORNERS[corner]['temperature']} C")

    for edge in ("rise", "fall"):
        delay = measures[f"q_{edge}_delay"]
        if delay <= 0:
            raise BenchError(f"Q {edge} delay is {delay} s; the measurement is not valid")
        second = crossing_delay(measures, edge)
        if abs(second - delay) > DELAY_AGREEMENT * delay:
            raise BenchError(f"Q {edge} delay {delay * 1e12:.1f} ps disagrees with "
                             f"{second * 1e12:.1f} ps from the 20/80 % crossings")

    if measures["q_final"] < Q_FINAL_HIGH * vdd:
        raise BenchError(f"Q ends at {measures['q_final']:.3f} V, expected high near {vdd} V")


# ============================================================================
# Running ngspice
# ============================================================================
def ngspice_version(ngspice):
    try:
        result = subprocess.run([ngspice, "--version"], stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice cannot start: {error}") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise BenchError(f"`{ngspice} --version` printed no version line")


def prepare_folder(folder, corner, netlist, kit, template):
    settings = CORNERS[corner]
    text = fill_deck(template, {
        "CORNER":      corner,
        "LIBRARY":     kit["library"],
        "SECTION":     settings["section"],
        "NETLIST":     netlist,
        "VDD":         f"{settings['vdd']:.2f}",
        "TEMPERATURE": f"{settings['temperature']:g}",
    })
    deck = folder / DECK.name
    try:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit["spiceinit"], folder / ".spiceinit")
        deck.write_text(text)
    except OSError as error:
        raise BenchError(f"cannot make the run folder {folder}: {error.strerror}") from None
    return deck


def run_once(ngspice, deck, log, environment):
    with open(log, "w") as output:
        start = time.perf_counter()
        try:
            process = subprocess.Popen([ngspice, deck.name], cwd=deck.parent, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice cannot start: {error}") from None

        # Reap with wait4, which returns the child's own CPU time with its
        # status.
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.perf_counter() - start
        process.returncode = os.waitstatus_to_exitcode(status)

    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}; see {log}")
    return wall, usage.ru_utime + usage.ru_stime


def simulator_environment(pdk_root):
    environment = dict(os.environ)
    environment.update({
        "PDK_ROOT":        str(pdk_root),
        "PDK":             KIT_NAME,
        "OMP_NUM_THREADS": "1",
    })
    return environment


# ============================================================================
# Report
# ============================================================================
def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count()


def format_report(header, rows):
    lines = [f"{key:<9} {value}" for key, value in header]
    lines.append("")
    lines.append(f"{'corner':<15} {'run':>3} {'wall_s':>8} {'cpu_s':>8} {'tran_s':>8} {'analysis_s':>10} "
                 f"{'q_rise_ps':>9} {'q_fall_ps':>9} {'rise_20_80_ps':>13} {'fall_20_80_ps':>13} "
                 f"{'q_final_v':>9}")
    for row in rows:
        measures = row["measures"]
        lines.append(f"{row['corner']:<15} {row['run']:>3} {row['wall']:>8.3f} {row['cpu']:>8.3f} "
                     f"{row['times']['transient']:>8.3f} {row['times']['analysis']:>10.3f} "
                     f"{measures['q_rise_delay'] * 1e12:>9.1f} {measures['q_fall_delay'] * 1e12:>9.1f} "
                     f"{crossing_delay(measures, 'rise') * 1e12:>13.1f} "
                     f"{crossing_delay(measures, 'fall') * 1e12:>13.1f} "
                     f"{measures['q_final']:>9.3f}")

    lines.append("")
    lines.append(f"{'corner':<15} {'runs':>4} {'median_wall_s':>13} {'median_tran_s':>13}")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == corner]
        lines.append(f"{corner:<15} {len(mine):>4} "
                     f"{statistics.median(row['wall'] for row in mine):>13.3f} "
                     f"{statistics.median(row['times']['transient'] for row in mine):>13.3f}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Main
# ============================================================================
def arguments(argv):
    parser = argparse.ArgumentParser(description="Seconds of one ngspice transient on the extracted plsdff_1.")
    parser.add_argument("--netlist", required=True, help="extracted netlist, flat .subckt plsdff_1")
    parser.add_argument("--corner",  default=",".join(SIGNOFF_CORNERS),
                        help=f"some of {','.join(CORNERS)}, by default {','.join(SIGNOFF_CORNERS)}")
    parser.add_argument("--runs",    type=int, default=1, help="transients per corner")
    parser.add_argument("--out",     help="file for the text report")
    parser.add_argument("--folder",  default=str(ROOT / "build" / "budget"), help="run folder")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(argv)
    if options.runs < 1:
        parser.error("--runs must be at least 1")
    options.corners = options.corner.split(",")
    unknown = [name for name in options.corners if name not in CORNERS]
    if unknown:
        parser.error(f"no corner {' '.join(unknown)}; the corners are {', '.join(CORNERS)}")
    if len(set(options.corners)) != len(options.corners):
        parser.error(f"a corner is named twice in {options.corner}")
    return options


def measure(options, command):
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    corners  = options.corners

    netlist = check_netlist(options.netlist)
    kit     = kit_files(pdk_root)
    missing = [CORNERS[corner]["section"] for corner in corners
               if CORNERS[corner]["section"] not in library_sections(kit["library"])]
    if missing:
        raise BenchError(f"{kit['library']} has no section {' '.join(missing)}")
    if shutil.which(options.ngspice) is None:
        raise BenchError(f"ngspice not found: {options.ngspice}")

    version     = ngspice_version(options.ngspice)
    environment = simulator_environment(pdk_root)
    template    = DECK.read_text()

    rows = []
    for corner in corners:
        folder = Path(options.folder) / corner
        deck   = prepare_folder(folder, corner, netlist, kit, template)
        for run in range(1, options.runs + 1):
            log       = folder / f"run{run}.log"
            wall, cpu = run_once(options.ngspice, deck, log, environment)
            try:
                parsed = parse_log(log.read_text(errors="replace"))
                check_run(parsed, corner)
            except BenchError as error:
                raise BenchError(f"{corner} run {run}: {error}; see {log}") from None
            rows.append({"corner": corner, "run": run, "wall": wall, "cpu": cpu, **parsed})

    header = [
        ("command",  command),
        ("netlist",  options.netlist),
        ("ngspice",  version),
        ("cores",    f"{core_count()} (one thread per ngspice run)"),
        ("corners",  "; ".join(f"{corner} {CORNERS[corner]['section']} {CORNERS[corner]['vdd']:.2f} V "
                               f"{CORNERS[corner]['temperature']:g} C" for corner in corners)),
        ("analysis", ".tran 2p 4n"),
        ("folder",   options.folder),
    ]
    return format_report(header, rows)


def main(argv=None):
    argv    = sys.argv[1:] if argv is None else argv
    options = arguments(argv)

    # Drop a stale report
    if options.out:
        Path(options.out).unlink(missing_ok=True)

    try:
        report = measure(options, " ".join(["python3", "benches/budget/measure.py", *argv]))
    except BenchError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(report)
    if options.out:
        Path(options.out).write_text(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# project.py     folders, cell list, bench commands and run-output readers
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"


# Each folder cells/NAME that holds NAME.cpp is one leaf cell, as the Makefile
# and CMakeLists.txt find them.
def leaf_cells(root: Path = ROOT) -> tuple:
    return tuple(sorted(folder.name for folder in (root / "cells").iterdir()
                        if (folder / f"{folder.name}.cpp").is_file()))


CELLS = leaf_cells()


# A bench script loaded as a module of its own name, registered so that its
# dataclasses can find it
def load_script(path: Path, name: str):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    sys.modules[name] = module
    specification.loader.exec_module(module)
    return module


# ============================================================================
# Sign-off configuration
# ============================================================================

CONFIGURATION = ROOT / "signoff" / "ombre.toml"


# Options of the command that signoff runs for a [[bench]], after the script
def signoff_options(bench: str, configuration: Path = CONFIGURATION) -> list:
    with open(configuration, "rb") as file:
        entries = [entry for entry in tomllib.load(file).get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise ValueError(f"{configuration} has {len(entries)} benches named {bench}, not one")
    words = shlex.split(entries[0].get("command", ""))
    if words[:2] != ["python3", f"benches/{bench}/bench.py"]:
        raise ValueError(f"the bench {bench} does not run benches/{bench}/bench.py")
    return words[2:]


# The command that signoff runs for a [[bench]]
def signoff_command(bench: str, configuration: Path = CONFIGURATION) -> str:
    try:
        with open(configuration, "rb") as file:
            entries = [entry for entry in tomllib.load(file).get("bench", []) if entry.get("name") == bench]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {configuration}: {error}") from None
    if len(entries) != 1 or not entries[0].get("command"):
        raise ValueError(f"{configuration} has {len(entries)} benches named {bench} with a command, not one")
    return entries[0]["command"]


# Figures that a bench printed in signoff's last run at a corner, from the
# log that signoff keeps of each command. signoff empties its folder before
# every run, so the log is of that run.
SIGNOFF_RUN = BUILD / "signoff" / "ombre"


def signoff_printed(bench: str, corner: str, run: Path = SIGNOFF_RUN, configuration: Path = CONFIGURATION) -> dict:
    folder = Path(run) / "spec" / bench / corner
    try:
        ran = (folder / "command.log.cmd").read_text()
        lines = (folder / "command.log").read_text(errors="replace").splitlines()
    except OSError as error:
        raise ValueError(f"no signoff run of {bench} at {corner} in {folder}: {error.strerror}") from None
    command = signoff_command(bench, configuration)
    if command not in ran:
        raise ValueError(f"{folder} ran '{ran.strip()}', not signoff's command '{command}'")
    found = {}
    for number, line in enumerate(lines, 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{folder / 'command.log'}:{number}: {match[1]} is '{match[2]}', not a number") from None
        if match[1] in found:
            raise ValueError(f"{folder / 'command.log'}:{number}: {match[1]} is printed twice")
        found[match[1]] = value
    if not found:
        raise ValueError(f"{folder / 'command.log'} holds no figures")
    return found


# Figures that the [[spec]] rows read of a bench, without the bench's name
def signoff_figures(bench: str, configuration: Path = CONFIGURATION) -> list:
    with open(configuration, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    return [row["figure"].split(".", 1)[1] for row in rows if row.get("figure", "").startswith(f"{bench}.")]


# ============================================================================
# Printed figures
# ============================================================================

# The "name = value" lines that a bench prints, as numbers by name
def figures(lines) -> dict:
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# ============================================================================
# Logs of ngspice's .meas
# ============================================================================

class MeasureError(Exception):
    pass


MEASURED = "Measurements for Transient Analysis"


# Results of the .meas lines in an ngspice log, by name. ngspice prints no
# value for a measure it could not take, so such a name is absent here.
def measures(log) -> dict:
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    heads = [number for number, line in enumerate(lines) if line.strip() == MEASURED]
    if len(heads) != 1:
        raise MeasureError(f"{log} holds {len(heads)} sections '{MEASURED}', not one")
    found = {}
    for number, line in enumerate(lines[heads[0] + 1:], heads[0] + 2):
        match = re.match(r"(\w+)\s+=\s+(\S+)", line)
        if not match:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{log}:{number}: {name} is '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log}:{number}: {name} is not finite")
        if name in found:
            raise MeasureError(f"{log}:{number}: {name} is given twice")
        found[name] = value
    return found


# ============================================================================
# Sources of a plain deck
# ============================================================================

def pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# Levels 0 or 1 that change at the 50% times given, each by a linear ramp of
# `edge` from rail to rail
def steps(initial: int, changes: list, vdd: float, edge: float) -> list:
    points, level = [(0.0, initial * vdd)], initial
    for time, new in sorted(changes):
        if new != level:
            points += [(time - edge / 2, level * vdd), (time + edge / 2, new * vdd)]
            level = new
    return points


# ============================================================================
# Stand-in runs of a bench's deck
# ============================================================================

# The sources, instances, stop time and probes of a bench's deck, read back
# from its text, so that a test can give the cells' outputs itself
class DeckText:
    def __init__(self, text: str):
        self.sources, self.instances, self.probes, self.stop = {}, {}, [], None
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 4 and words[0].lower().startswith("v") and words[2] == "0":
                self.sources[words[1]] = self.points(line.split(None, 3)[3])
            elif words and words[0].lower().startswith("x"):
                self.instances[words[0][1:]] = words[1:-1]
            elif words[:1] == [".tran"]:
                self.stop = float(words[2])
            elif words[:1] == ["wrdata"]:
                self.probes = words[2:]
        if self.stop is None or not self.probes:
            raise ValueError("the deck has no .tran or no wrdata line")

    @staticmethod
    def points(value: str) -> list:
        if not value.startswith("pwl("):
            return [(0.0, float(value))]
        numbers = [float(word) for word in value[4:-1].split()]
        return list(zip(numbers[::2], numbers[1::2]))

    def level(self, node: str, time: float) -> float:
        points = self.sources[node]
        for (before, low), (after, high) in zip(points, points[1:]):
            if before <= time <= after and after > before:
                return low + (high - low) * (time - before) / (after - before)
        return points[0][1] if time < points[0][0] else points[-1][1]

    # First time after `after` at which a source passes `level`, either way
    def crossing(self, node: str, level: float, after: float = 0.0):
        points = self.sources[node]
        for (before, low), (later, high) in zip(points, points[1:]):
            if later > after and min(low, high) < level <= max(low, high) and later > before:
                when = before + (level - low) / (high - low) * (later - before)
                if when >= after:
                    return when
        return None

    # Columns of the probes every `step`; `outputs` gives a wave, a function
    # of time, for each probed node that no source drives
    def columns(self, outputs: dict, step: float = 1e-12) -> tuple:
        waves = []
        for probe in self.probes:
            node = probe[2:-1]
            waves.append(outputs[node] if node in outputs else (lambda time, node=node: self.level(node, time)))
        times = [index * step for index in range(int(round(self.stop / step)) + 1)]
        return ["time"] + self.probes, [[time] + [wave(time) for wave in waves] for time in times]


# A node that moves from `start` to `end`, crossing halfway at `middle`, by a
# linear ramp of `span`
def transition(start: float, end: float, middle: float, span: float = 20e-12):
    def wave(time: float) -> float:
        share = min(max((time - middle) / span + 0.5, 0.0), 1.0)
        return start + (end - start) * share
    return wave

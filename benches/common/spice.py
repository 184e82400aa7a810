# ----------------------------------------------------------------------------
# spice.py     corners, decks and ngspice runs of the own benches
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from waves import Waves, WaveError

KIT    = "ihp-sg13g2"
WIDTHS = Path(__file__).resolve().parent.parent / "pulse_widths.toml"


class BenchError(Exception):
    pass


# ============================================================================
# Corners
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# Bench corners beyond signoff
OWN_CORNERS = {
    "typ_1p20V_25C":   Corner("typ_1p20V_25C", "tt", 1.20, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
    "fast_1p32V_m40C": Corner("fast_1p32V_m40C", "ff", 1.32, -40.0),
    "sf_1p20V_25C":    Corner("sf_1p20V_25C", "sf", 1.20, 25.0),
    "fs_1p20V_25C":    Corner("fs_1p20V_25C", "fs", 1.20, 25.0),
    "sf_1p08V_125C":   Corner("sf_1p08V_125C", "sf", 1.08, 125.0),
    "fs_1p08V_125C":   Corner("fs_1p08V_125C", "fs", 1.08, 125.0),
}


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT
    if not root.is_dir():
        raise BenchError(f"the kit {root} is missing")
    return root


def own_header(corner: Corner) -> str:
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise BenchError(f"the kit's model file {models} is missing")
    return (f"* {corner.name}\n"
            f".lib {models} mos_{corner.process}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


# ============================================================================
# Cell inputs
# ============================================================================

# Pulse width of a corner
def pulse_width(corner: str, table_path: Path = WIDTHS) -> float:
    try:
        with open(table_path, "rb") as file:
            table = tomllib.load(file)["width_ps"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError(f"cannot read the pulse widths in {table_path}: {error}") from None
    if corner not in table:
        raise BenchError(f"{table_path} gives no pulse width for {corner}")
    value = table[corner]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise BenchError(f"{table_path}: the pulse width of {corner} is not a positive number")
    return value * 1e-12


# Netlist cards, continuations joined
def cards(text: str) -> list:
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and found:
            found[-1] += " " + stripped[1:]
        else:
            found.append(stripped)
    return found


# Subcircuit port order
def check_ports(netlist: Path, cell: str, ports: list):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    for card in cards(text):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found = list(itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:", words[2:]))
            if [word.upper() for word in found] != [port.upper() for port in ports]:
                raise BenchError(f"{netlist}: {cell} has the ports {' '.join(found)}, not {' '.join(ports)}")
            return
    raise BenchError(f"{netlist} holds no .subckt {cell}")


# ============================================================================
# Settings of one bench run
# ============================================================================

@dataclass
class Setting:
    corner: Corner
    header: str        # model, temp and vdd cards
    netlist: Path      # flat extracted cells
    folder: Path       # decks and ngspice output
    workers: int = 1


# Setting given by signoff
def from_signoff(environment=None, workers: int = 1) -> Setting:
    environment = os.environ if environment is None else environment
    needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} unset")
    try:
        corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                        float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    header = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"signoff's file {path} is missing")
    return Setting(corner, header.read_text(), netlist, run_folder(environment["SIGNOFF_DIR"]), workers)


def own_corner(corner_name: str) -> Corner:
    if corner_name not in OWN_CORNERS:
        raise BenchError(f"no corner {corner_name}; the corners are {', '.join(OWN_CORNERS)}")
    return OWN_CORNERS[corner_name]


def own(corner_name: str, netlist, folder, workers: int = 1) -> Setting:
    corner = own_corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"the netlist {netlist} is missing; run make extracted")
    return Setting(corner, own_header(corner), netlist, run_folder(folder), workers)


def run_folder(folder) -> Path:
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise BenchError(f"the run folder {folder} is a file")
    return folder


# ============================================================================
# Stimulus
# ============================================================================

def pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# Steps centred on 50% crossings
def step_points(initial: int, steps: list, vdd: float, edge: float) -> list:
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in sorted(steps):
        if new != level:
            points += [(time - edge / 2, level * vdd), (time + edge / 2, new * vdd)]
            level = new
    return points


# ============================================================================
# Command line of a bench
# ============================================================================

def bench_parser(description: str, rows: tuple, rows_note: str = "") -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help=f"one of {', '.join(OWN_CORNERS)}; without it, the corner that signoff gives")
    parser.add_argument("--netlist", help="extracted netlist, with --corner")
    parser.add_argument("--folder", help="run folder, with --corner")
    parser.add_argument("--rows", default=",".join(rows), help=f"some of {','.join(rows)}{rows_note}")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one thread each")
    return parser


def bench_options(parser: argparse.ArgumentParser, argv, rows: tuple) -> tuple:
    options = parser.parse_args(argv)
    chosen = options.rows.split(",")
    unknown = [row for row in chosen if row not in rows]
    if unknown:
        parser.error(f"unknown rows {' '.join(unknown)}")
    if options.corner and not (options.netlist and options.folder):
        parser.error("--corner needs --netlist and --folder")
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    return options, chosen


def bench_setting(options) -> Setting:
    if options.corner:
        return own(options.corner, options.netlist, options.folder, options.workers)
    return from_signoff(workers=options.workers)


# Print figures or error
def bench_main(work, errors: tuple = (BenchError,)) -> int:
    try:
        lines = work()
    except errors as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


# ============================================================================
# Decks and runs
# ============================================================================

# Stop time as written
def written_stop(stop: float) -> float:
    return float(f"{stop:g}")


def transient(stop: float, step: float, probes: list, largest_step: float = 2e-12, options: tuple = ()) -> str:
    names = " ".join(probes)
    return ("".join(f".option {option}\n" for option in options) +
            f".tran {step:g} {written_stop(stop):g} 0 {largest_step:g}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "run\n"
            f"wrdata waves.txt {names}\n"
            "quit\n"
            ".endc\n")


def deck(setting: Setting, title: str, body: str, includes: tuple = ()) -> str:
    netlists = "".join(f".include {Path(netlist).resolve()}\n" for netlist in (setting.netlist, *includes))
    return (f"* {title}\n"
            f"{setting.header.rstrip()}\n"
            f"{netlists}\n"
            f"{body.rstrip()}\n"
            ".end\n")


# Fail the run on these log lines. ngspice exits 0 when a transient fails its
# time step, and wrdata still writes the part that ran.
FATAL_LINES = ("fatal", "timestep too small", "simulation(s) aborted")


def failure_line(log: str, may_fail: tuple = ()) -> str | None:
    for line in log.splitlines():
        failed = re.match(r"\s*error:\s*measure\s+(\S+)", line, re.I)
        if failed and failed[1].lower() in may_fail:
            continue
        lowered = line.lower()
        if lowered.lstrip().startswith("error") or any(words in lowered for words in FATAL_LINES):
            return line.strip()
    return None


# Run one deck alone
def execute(setting: Setting, name: str, text: str, may_fail: tuple = ()) -> Path:
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"the kit's {spiceinit} is missing")
    folder = setting.folder / name
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(text)
    except OSError as error:
        raise BenchError(f"cannot make the run folder {folder}: {error.strerror}") from None

    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "deck.sp"], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice cannot start: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {folder / 'deck.sp'}")
    failed = failure_line((folder / "ngspice.log").read_text(errors="replace"), may_fail)
    if failed is not None:
        raise BenchError(f"ngspice reported '{failed}' on {folder / 'deck.sp'}")
    return folder


# Stop of the .tran card
def deck_stop(text: str) -> float:
    cards = [line.split() for line in text.splitlines() if line.strip().lower().startswith(".tran")]
    if len(cards) != 1:
        raise BenchError(f"the deck holds {len(cards)} .tran cards, not one")
    if len(cards[0]) < 3:
        raise BenchError("the deck's .tran card gives no stop time")
    try:
        return float(cards[0][2])
    except ValueError:
        raise BenchError(f"the .tran stop {cards[0][2]} is not a number") from None


# Refuse waves that stop short of the .tran stop. ngspice can exit 0 after a
# partial run, and every figure read from it would look whole.
def run_deck(setting: Setting, name: str, text: str) -> Waves:
    stop = deck_stop(text)
    folder = execute(setting, name, text)
    try:
        waves = Waves.read(folder / "waves.txt")
    except WaveError as error:
        raise BenchError(f"{name}: {error}") from None
    if waves.end < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the waves of {folder / 'deck.sp'} stop at {waves.end:.6g} s, "
                         f"short of the transient's end at {stop:.6g} s")
    return waves


def run_all(setting: Setting, decks: dict) -> dict:
    if setting.workers <= 1 or len(decks) <= 1:
        return {name: run_deck(setting, name, text) for name, text in decks.items()}
    with ThreadPoolExecutor(max_workers=setting.workers) as pool:
        futures = {name: pool.submit(run_deck, setting, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


# ============================================================================
# Figures
# ============================================================================

# Negate the integral, since ngspice counts a source's current positive into
# its plus node.
def charge(waves, current: str, start: float, stop: float) -> float:
    if stop <= start:
        raise BenchError(f"the window for {current} ends before it starts")
    points = [start] + [time for time in waves.time if start < time < stop] + [stop]
    return -sum((waves.at(current, left) + waves.at(current, right)) / 2 * (right - left)
                for left, right in zip(points, points[1:]))


def figure(name: str, value: float, digits: int = 4) -> str:
    if value != value:
        raise BenchError(f"the figure {name} is not a number")
    return f"{name} = {value:.{digits}g}"

# ----------------------------------------------------------------------------
# listed.py     recorded figures of the listed misses
# ----------------------------------------------------------------------------
import csv
import math
import tomllib
from pathlib import Path

from project import ROOT

RECORD = ROOT / "tests" / "cases" / "column" / "listed.toml"
VALUES = ROOT / "build" / "signoff" / "ombre" / "spec" / "values.csv"


class RecordError(Exception):
    pass


# ============================================================================
# Bounds of the specification
# ============================================================================

# "min" or "max" of each bounded [[spec]] row of the configuration
def senses(config: Path = ROOT / "signoff" / "ombre.toml") -> dict:
    try:
        with open(config, "rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {config}: {error}") from None
    found = {}
    for row in rows:
        bounds = [sense for sense in ("min", "max") if sense in row]
        if len(bounds) == 1:
            found[row["name"]] = bounds[0]
    return found


# Rows of the pending list that signoff's spec check holds open
def pending_rows(path: Path = ROOT / "signoff" / "pending") -> list:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    return [line.split()[0].split(":", 2)[2] for line in lines if line.startswith("ombre:spec:")]


# Corners at which signoff runs each [[spec]] row
def row_corners(corners: tuple, config: Path = ROOT / "signoff" / "ombre.toml") -> dict:
    try:
        with open(config, "rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {config}: {error}") from None
    return {row["name"]: tuple(row.get("corners", corners)) for row in rows}


# ============================================================================
# Record
# ============================================================================

# Spreads by row, and figures by corner and row
def load_record(path: Path = RECORD) -> tuple:
    try:
        with open(path, "rb") as file:
            text = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read the record {path}: {error}") from None
    spreads = text.pop("spread", None)
    if not spreads:
        raise RecordError(f"{path} has no [spread] table")
    figures = {}
    for corner, rows in text.items():
        if not isinstance(rows, dict) or not rows:
            raise RecordError(f"{path}: [{corner}] holds no figures")
        for row, value in rows.items():
            if row not in spreads:
                raise RecordError(f"{path}: {row} at {corner} has no spread")
            figures[(corner, row)] = number(value, f"{path}: {row} at {corner}")
    for row, spread in spreads.items():
        if number(spread, f"{path}: the spread of {row}") < 0:
            raise RecordError(f"{path}: the spread of {row} is negative")
    return spreads, figures


def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{what} is not a number")
    return float(value)


# A figure has moved the wrong way when it lies past the recorded one by more
# than the spread, away from its bound's side.
def moved_wrong_way(sense: str, recorded: float, found: float, spread: float) -> bool:
    if sense == "min":
        return found < recorded - spread
    if sense == "max":
        return found > recorded + spread
    raise RecordError(f"no bound sense called {sense}")


# Every recorded figure of the given corners that moved the wrong way
def regressions(found: dict, corners: tuple, record: tuple, bound_senses: dict) -> list:
    spreads, figures = record
    lines = []
    for (corner, row), recorded in sorted(figures.items()):
        if corner not in corners:
            continue
        if row not in bound_senses:
            raise RecordError(f"{row} is no bounded [[spec]] row")
        if (corner, row) not in found:
            raise RecordError(f"no figure of {row} at {corner} was found")
        value = found[(corner, row)]
        if moved_wrong_way(bound_senses[row], recorded, value, spreads[row]):
            lines.append(f"{row} at {corner} is {value:.4g}, past its recorded {recorded:.4g} "
                         f"by more than {spreads[row]:g}")
    return lines


# ============================================================================
# signoff's table of values
# ============================================================================

# spec/values.csv of a signoff run: row, where, value, unit, netlist
def read_values(path: Path = VALUES) -> dict:
    try:
        with open(path, newline="") as file:
            rows = list(csv.reader(file))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise RecordError(f"{path} does not start with the columns row, where, value")
    found = {}
    for number_, words in enumerate(rows[1:], 2):
        if len(words) != len(rows[0]):
            raise RecordError(f"{path}:{number_}: {len(words)} fields for {len(rows[0])} columns")
        try:
            value = float(words[2])
        except ValueError:
            raise RecordError(f"{path}:{number_}: {words[2]} is not a number") from None
        if (words[1], words[0]) in found:
            raise RecordError(f"{path}:{number_}: {words[0]} at {words[1]} is given twice")
        found[(words[1], words[0])] = value
    return found


# ============================================================================
# Trials read by ngspice's measures
# ============================================================================

# Every bit took `new` within the growth of its nominal CK to Q, by the
# measures ckq_BIT and end_BIT, and ended within a tenth of its rail
def measured_taken(found: dict, nominal: dict, new: int, vdd: float, bits: tuple, growth: float) -> bool:
    for bit in bits:
        end = found[f"end_{bit}"]
        if f"ckq_{bit}" not in found or found[f"ckq_{bit}"] > growth * nominal[f"ckq_{bit}"]:
            return False
        if not (end > 0.9 * vdd if new else end < 0.1 * vdd):
            return False
    return True

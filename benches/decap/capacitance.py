#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# capacitance.py     decap of the slice cells, by hand and ngspice
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent / "common"))

from spice import BenchError, check_ports, deck, execute, figure, kit_root, own   # noqa: E402

CELLS     = ("slice_cap_4", "slice_tap")
PORTS     = ["VDD", "VSS"]
AGREEMENT = 0.20         # share of the hand figure
FREQUENCY = 1e6          # Hz, below any RC corner

# ============================================================================
# Hand figure
# ============================================================================

# toxo from the kit's libs.tech/ngspice/models/sg13g2_moslv_parm.lib
EPSILON_OX = 3.9 * 8.8541878e-12     # F/m
TOXO       = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}

DEVICE = re.compile(r"^M\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\b(.*)$", re.I)
VALUE  = re.compile(r"\b(m|w|l)\s*=\s*([0-9.]+)(u|n)?", re.I)
SCALE  = {"u": 1e-6, "n": 1e-9, "": 1.0}


def oxide_capacitance(model: str) -> float:
    return EPSILON_OX / TOXO[model]


# Decap from gate area
def hand_capacitance(schematic: Path, cell: str) -> float:
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the schematic {schematic}: {error.strerror}") from None
    body = re.search(rf"^\.SUBCKT\s+{cell}\b.*?^\.ENDS", text, re.S | re.M | re.I)
    if not body:
        raise BenchError(f"{schematic} holds no .SUBCKT {cell}")
    total, devices = 0.0, 0
    for line in body.group(0).splitlines():
        if not line.upper().startswith("M"):
            continue
        found = DEVICE.match(line.strip())
        if not found:
            raise BenchError(f"{schematic}: cannot read the device line '{line.strip()}'")
        drain, gate, source, bulk, model, rest = found.groups()
        if {drain, source, bulk} != {"VDD"} and {drain, source, bulk} != {"VSS"} or gate in (drain, source):
            raise BenchError(f"{schematic}: '{line.strip()}' is no decap between the rails")
        values = {key.lower(): float(number) * SCALE[unit.lower()] for key, number, unit in VALUE.findall(rest)}
        if "w" not in values or "l" not in values:
            raise BenchError(f"{schematic}: '{line.strip()}' gives no w or l")
        total += values.get("m", 1.0) * values["w"] * values["l"] * oxide_capacitance(model.lower())
        devices += 1
    if not devices:
        raise BenchError(f"{schematic}: {cell} holds no decap device")
    return total


# ============================================================================
# Simulated figure
# ============================================================================

# Rail capacitance by AC
def ac_deck(setting, cell: str) -> str:
    return deck(setting, f"{cell} decap at {setting.corner.name}",
                f"vdd vdd 0 dc {setting.corner.vdd:g} ac 1\n"
                f"xcell vdd 0 {cell}\n"
                f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                ".control\nset num_threads=1\nrun\n"
                f"let farads = -imag(i(vdd)) / (2 * pi * {FREQUENCY:g})\n"
                "print farads\nquit\n.endc\n")


def read_farads(log: str) -> float:
    found = re.findall(r"^farads\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the ngspice log holds {len(found)} capacitance lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the capacitance '{found[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the capacitance {value:g} F is not a positive number")
    return value


def simulated_capacitance(setting, cell: str) -> float:
    check_ports(setting.netlist, cell, PORTS)
    folder = execute(setting, cell, ac_deck(setting, cell))
    return read_farads((folder / "ngspice.log").read_text(errors="replace"))


def agree(hand: float, simulated: float, share: float = AGREEMENT) -> bool:
    if hand <= 0 or simulated <= 0:
        raise BenchError("a capacitance to compare is not positive")
    return abs(simulated - hand) <= share * hand


# ============================================================================
# Main
# ============================================================================

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Decap of the slice cells, by hand and by ngspice.")
    parser.add_argument("--cells", default=",".join(CELLS), help=f"some of {','.join(CELLS)}")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="an own corner")
    parser.add_argument("--folder", default=str(ROOT / "build" / "benches" / "decap"), help="run folder")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    failed = False
    try:
        kit_root()
        for cell in options.cells.split(","):
            if cell not in CELLS:
                raise BenchError(f"no decap cell called {cell}")
            netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
            setting = own(options.corner, netlist, Path(options.folder) / options.corner, 1)
            hand = hand_capacitance(ROOT / "cells" / cell / f"{cell}.cdl", cell)
            simulated = simulated_capacitance(setting, cell)
            print(figure(f"{cell}_hand", hand * 1e15))
            print(figure(f"{cell}_ngspice", simulated * 1e15))
            if not agree(hand, simulated):
                print(f"capacitance.py: {cell} differs by more than {AGREEMENT:.0%} from its hand figure", file=sys.stderr)
                failed = True
    except BenchError as error:
        print(f"capacitance.py: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

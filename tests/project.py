# ----------------------------------------------------------------------------
# project.py     folders, cell list and printed figures of ombre-pulse
# ----------------------------------------------------------------------------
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


# The "name = value" lines that a bench prints, as numbers by name
def figures(lines) -> dict:
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# ----------------------------------------------------------------------------
# project.py     folders and the cell list of ombre-pulse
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

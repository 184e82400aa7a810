# ----------------------------------------------------------------------------
# test_project.py     the one list of cells and its readers
# ----------------------------------------------------------------------------
import tomllib

from project import CELLS, ROOT, leaf_cells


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

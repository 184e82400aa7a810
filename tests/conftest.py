# ----------------------------------------------------------------------------
# conftest.py     fixtures shared by the test files
# ----------------------------------------------------------------------------
import json
import os
import shutil
from pathlib import Path

import pytest

from layout_reader import read_gds
from lef_reader import read_lef
from project import BUILD, CASES
from shapes import ViewError


# Tests that read signoff's last run, which make runs after it
def pytest_configure(config):
    config.addinivalue_line("markers", "after_signoff: reads the figures of signoff's last run")


class Built:
    def __init__(self, folder: Path):
        self.folder = folder
        self.views = {}
        self.macros = {}

    def gds_path(self, cell: str) -> Path:
        return self.folder / "gds" / f"{cell}.gds"

    def lef_path(self, cell: str) -> Path:
        return self.folder / "lef" / f"{cell}.lef"

    def gds(self, cell: str):
        if cell not in self.views:
            path = self.gds_path(cell)
            if not path.is_file():
                pytest.fail(f"no {path}: run make first")
            self.views[cell] = read_gds(path)
        return self.views[cell]

    def macro(self, cell: str):
        if cell not in self.macros:
            path = self.lef_path(cell)
            if not path.is_file():
                pytest.fail(f"no {path}: run make first")
            lef = read_lef(path)
            if list(lef.macros) != [cell]:
                raise ViewError(f"{path} holds the macros {list(lef.macros)}, not {cell} alone")
            self.macros[cell] = lef.macros[cell]
        return self.macros[cell]

    def program(self, name: str) -> Path:
        path = self.folder / "cmake" / name
        if not os.access(path, os.X_OK):
            pytest.fail(f"no program {path}: run make first")
        return path


@pytest.fixture(scope="session")
def built():
    return Built(BUILD)


@pytest.fixture(scope="session")
def expected():
    return json.loads((CASES / "views" / "expected.json").read_text())


# A test that needs the kit fails when it is missing; it never skips.
@pytest.fixture(scope="session")
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        pytest.fail(f"no kit folder {folder}")
    return folder


# Kit with the model sections and .spiceinit of a bench, all empty
@pytest.fixture
def stub_kit(tmp_path):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    shutil.copyfile(CASES / "spiceinit_stub", folder / ".spiceinit")
    shutil.copyfile(CASES / "cornerMOSlv_stub.lib", folder / "models" / "cornerMOSlv.lib")
    return tmp_path / "pdk"

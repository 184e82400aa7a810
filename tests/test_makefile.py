# ----------------------------------------------------------------------------
# test_makefile.py     dry runs of the Makefile on a scratch tree
# ----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from project import CELLS, ROOT

MAKEFILE = ROOT / "Makefile"
EXTRACTED = ("msdff_1", "pgen_1", "plsdff_1", "slice_cap_4", "slice_tap")
OLD, NEW = 1_600_000_000, 1_700_000_000


# ============================================================================
# Scratch tree
# ============================================================================

# The cell folders and built files that make looks at, with every program
# older than every view, so that a dry run of make starts up to date.
@pytest.fixture
def tree(tmp_path):
    for cell in CELLS:
        folder = tmp_path / "cells" / cell
        folder.mkdir(parents=True)
        for suffix in ("cpp", "cdl"):
            stamp(folder / f"{cell}.{suffix}", OLD)
    for program in (*CELLS, "ombre_site", "geom_tests"):
        stamp(tmp_path / "build" / "cmake" / program, OLD)
    for cell in CELLS:
        stamp(tmp_path / "build" / "gds" / f"{cell}.gds", NEW)
        stamp(tmp_path / "build" / "lef" / f"{cell}.lef", NEW)
    stamp(tmp_path / "build" / "lef" / "ombre_site.lef", NEW)
    return tmp_path


def stamp(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.touch()
    os.utime(path, (when, when))


# GNU nproc honours OMP_NUM_THREADS; this stand-in does the same on seven cores.
@pytest.fixture
def nproc(tmp_path):
    folder = tmp_path / "stand_in"
    folder.mkdir()
    script = folder / "nproc"
    script.write_text('#!/bin/sh\nif [ -n "$OMP_NUM_THREADS" ]; then echo "$OMP_NUM_THREADS"; else echo 7; fi\n')
    script.chmod(0o755)
    return folder


# A make run from outside, as under make check, passes its flags and jobserver
# in the environment; they are dropped so that only the arguments count.
def make(tree, *arguments, path_first=None) -> subprocess.CompletedProcess:
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "JOBS", "PYTHON")}
    environment["OMP_NUM_THREADS"] = "1"
    if path_first:
        environment["PATH"] = f"{path_first}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["make", "--no-print-directory", "-f", str(MAKEFILE), "-n", *arguments],
                          cwd=tree, env=environment, capture_output=True, text=True, timeout=60)


def dry_run(tree, *arguments, path_first=None) -> list:
    done = make(tree, *arguments, path_first=path_first)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def build_jobs(lines) -> int:
    builds = [line for line in lines if "cmake --build" in line]
    assert len(builds) == 1, lines
    found = re.search(r"-j\s*(\d+)\b", builds[0])
    assert found, builds[0]
    return int(found.group(1))


def generated(lines) -> list:
    return sorted(line.split()[0].split("/")[-1] for line in lines if line.startswith("build/cmake/"))


def extracted(lines) -> list:
    return sorted(line.split()[-1] for line in lines if line.startswith("signoff extract signoff/ombre.toml "))


# ============================================================================
# Jobs of the CMake build
# ============================================================================

def test_build_takes_every_core_with_one_ngspice_thread(tree, nproc):
    assert build_jobs(dry_run(tree, "build/cmake/ombre_site", path_first=nproc)) == 7


@pytest.mark.parametrize("jobs", [1, 2, 3])
def test_build_takes_the_jobs_of_make(tree, nproc, jobs):
    assert build_jobs(dry_run(tree, f"-j{jobs}", "build/cmake/ombre_site", path_first=nproc)) == jobs


def test_build_takes_every_core_under_make_without_a_limit(tree, nproc):
    assert build_jobs(dry_run(tree, "-j", "build/cmake/ombre_site", path_first=nproc)) == 7


def test_jobs_given_outright_win_over_make(tree, nproc):
    assert build_jobs(dry_run(tree, "-j3", "JOBS=2", "build/cmake/ombre_site", path_first=nproc)) == 2


# ============================================================================
# Views of each program
# ============================================================================

def test_views_up_to_date_generate_nothing(tree):
    assert generated(dry_run(tree, "all")) == []


@pytest.mark.parametrize("cell", ["slice_fill_1", "plsdff_1"])
def test_new_program_remakes_its_own_views_alone(tree, cell):
    stamp(tree / "build" / "cmake" / cell, NEW + 10)
    assert generated(dry_run(tree, "all")) == [cell]


def test_new_site_program_remakes_the_site_alone(tree):
    stamp(tree / "build" / "cmake" / "ombre_site", NEW + 10)
    assert generated(dry_run(tree, "all")) == ["ombre_site"]


# ============================================================================
# Extracted netlists
# ============================================================================

def test_extracted_builds_every_netlist_the_benches_read(tree):
    assert extracted(dry_run(tree, "extracted")) == sorted(EXTRACTED)


def test_pytest_extracts_first(tree):
    assert extracted(dry_run(tree, "pytest")) == sorted(EXTRACTED)


@pytest.mark.parametrize("cell, source", [
    ("pgen_1",   "cells/pgen_1/pgen_1.cdl"),
    ("plsdff_1", "build/gds/plsdff_1.gds"),
])
def test_new_schematic_or_layout_extracts_its_cell_alone(tree, cell, source):
    for name in EXTRACTED:
        stamp(tree / "build" / "extracted" / f"{name}.spice", NEW + 10)
    assert extracted(dry_run(tree, "extracted")) == []
    stamp(tree / source, NEW + 20)
    assert extracted(dry_run(tree, "extracted")) == [cell]


def test_missing_schematic_stops_the_extraction(tree):
    (tree / "cells" / "pgen_1" / "pgen_1.cdl").unlink()
    done = make(tree, "extracted")
    assert done.returncode != 0
    assert "build/extracted/pgen_1.spice" in done.stderr


# ============================================================================
# Python and clean
# ============================================================================

def interpreter(lines) -> str:
    found = [line for line in lines if " -m pytest" in line]
    assert len(found) == 1, lines
    return found[0].split()[0]


def test_tests_run_in_the_virtual_environment_where_it_exists(tree):
    stamp(tree / "build" / "venv" / "bin" / "python", OLD)
    assert interpreter(dry_run(tree, "pytest")) == "build/venv/bin/python"


def test_tests_run_in_python3_without_a_virtual_environment(tree):
    assert interpreter(dry_run(tree, "pytest")) == "python3"


def test_clean_keeps_the_virtual_environment(tree):
    stamp(tree / "build" / "venv" / "bin" / "python", OLD)
    removed = [line for line in dry_run(tree, "clean") if line.startswith("rm -rf")]
    assert len(removed) == 1, removed
    assert "build/venv" not in removed[0].split()
    assert {"build/cmake", "build/gds", "build/lef"} <= set(removed[0].split())


# ============================================================================
# Check
# ============================================================================

# The tests of signoff's figures read its run, so that run comes first, and
# pytest leaves them to that step.
def test_check_runs_the_signoff_tests_after_signoff(tree):
    lines = dry_run(tree, "check")
    runs = [index for index, line in enumerate(lines) if line.startswith("signoff run signoff/ombre.toml")]
    before = [index for index, line in enumerate(lines) if '-m pytest -q -m "not after_signoff" tests' in line]
    after = [index for index, line in enumerate(lines) if "-m pytest -q -m after_signoff tests" in line]
    assert len(runs) == 1 and len(before) == 1 and len(after) == 1
    assert before[0] < runs[0] < after[0]


# ============================================================================
# What each target builds
# ============================================================================

def builds(lines) -> list:
    return [line for line in lines if "cmake --build" in line]


# A fault's copy runs make all, which needs the generators and not the unit tests.
def test_views_build_the_generators_alone(tree):
    lines = builds(dry_run(tree, "all"))
    assert len(lines) == 1
    assert "--target" in lines[0] and "geom_tests" not in lines[0]
    assert set(lines[0].split("--target")[1].split()) == {path.name for path in (tree / "cells").iterdir()} | {"ombre_site"}


def test_unit_tests_build_after_the_generators(tree):
    lines = builds(dry_run(tree, "-j4", "unit"))
    assert len(lines) == 2
    assert "geom_tests" not in lines[0] and lines[1].endswith("--target geom_tests")


# ============================================================================
# Compiler cache
# ============================================================================

# The configure command, its continued lines joined
def configure(lines) -> str:
    found = [line for line in "\n".join(lines).replace("\\\n", " ").splitlines() if "cmake -S . -B" in line]
    assert len(found) == 1, lines
    return found[0]


def test_build_goes_through_ccache_where_the_machine_has_it(tree, tmp_path):
    folder = tmp_path / "cache_stand_in"
    folder.mkdir()
    (folder / "ccache").write_text("#!/bin/sh\nexec \"$@\"\n")
    (folder / "ccache").chmod(0o755)
    line = configure(dry_run(tree, "build/cmake/ombre_site", path_first=folder))
    assert f"-DCMAKE_CXX_COMPILER_LAUNCHER={folder / 'ccache'}" in line


def test_build_without_ccache_compiles_directly(tree):
    assert "LAUNCHER" not in configure(dry_run(tree, "CCACHE=", "build/cmake/ombre_site"))

# ----------------------------------------------------------------------------
# test_generators.py     generator runs, good and refused
# ----------------------------------------------------------------------------
import re
import subprocess

import pytest

from layout_reader import read_gds
from lef_reader import read_lef
from project import CELLS
from shapes import Box, bounding_box

each_cell = pytest.mark.parametrize("cell", CELLS)


def run(program, *arguments):
    return subprocess.run([str(program), *map(str, arguments)], capture_output=True, text=True, timeout=60)


# ============================================================================
# Regeneration
# ============================================================================

@each_cell
def test_regenerated_views_equal_the_built(cell, built, kit, expected, tmp_path):
    gds, lef = tmp_path / f"{cell}.gds", tmp_path / f"{cell}.lef"
    result = run(built.program(cell), "--kit", kit, "--gds", gds, "--lef", lef)
    assert result.returncode == 0, result.stderr

    assert gds.read_bytes() == built.gds_path(cell).read_bytes()
    assert lef.read_text() == built.lef_path(cell).read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([gds.name, lef.name])

    plan = expected["slice"]
    view = read_gds(gds)
    macro = read_lef(lef).macros[cell]
    assert view.name == cell
    assert macro.height == plan["height"] and macro.width % plan["site_width"] == 0
    assert bounding_box(view.all_boxes()) == Box(0, -plan["rail_half"], macro.width, plan["nwell_top"])


def test_regenerated_site_equals_the_built(built, kit, expected, tmp_path):
    site = tmp_path / "ombre_site.lef"
    result = run(built.program("ombre_site"), "--kit", kit, "--lef", site)
    assert result.returncode == 0, result.stderr

    assert site.read_text() == (built.folder / "lef" / "ombre_site.lef").read_text()
    plan = expected["slice"]
    written = read_lef(site).sites[plan["site"]]
    assert (written.width, written.height) == (plan["site_width"], plan["height"])


# ============================================================================
# Refused runs
# ============================================================================

REFUSED = {
    "missing kit":    (["--kit", "/nonexistent/nokit", "--gds", "{gds}", "--lef", "{lef}"],
                       "the kit folder /nonexistent/nokit does not exist"),
    "unknown option": (["--kit", "{kit}", "--colour", "red", "--gds", "{gds}", "--lef", "{lef}"],
                       "unknown option --colour"),
    "missing --gds":  (["--kit", "{kit}", "--lef", "{lef}"],
                       "both --gds and --lef are needed"),
    "option without value": (["--kit", "{kit}", "--lef", "{lef}", "--gds"],
                             "the option --gds needs a value"),
}


@each_cell
@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_run_names_the_problem_and_writes_nothing(cell, case, built, kit, tmp_path):
    words, message = REFUSED[case]
    places = {"kit": kit, "gds": tmp_path / f"{cell}.gds", "lef": tmp_path / f"{cell}.lef"}
    result = run(built.program(cell), *(word.format(**places) for word in words))
    assert result.returncode != 0
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


# Unwritable outputs
def test_unwritable_lef_leaves_no_gds(built, kit, tmp_path):
    gds, lef = tmp_path / "slice_fill_1.gds", tmp_path / "absent" / "slice_fill_1.lef"
    result = run(built.program("slice_fill_1"), "--kit", kit, "--gds", gds, "--lef", lef)
    assert result.returncode != 0
    assert f"cannot write {lef}" in result.stderr
    assert "No such file or directory" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_lef_onto_a_folder_leaves_no_new_gds(built, kit, tmp_path):
    gds, folder = tmp_path / "plsdff_1.gds", tmp_path / "folder"
    folder.mkdir()
    result = run(built.program("plsdff_1"), "--kit", kit, "--gds", gds, "--lef", folder)
    assert result.returncode == 1
    assert "is a directory, not a regular file, so nothing is written" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["folder"]
    assert list(folder.iterdir()) == []


def test_lef_onto_a_folder_keeps_the_old_gds(built, kit, tmp_path):
    gds, folder = tmp_path / "plsdff_1.gds", tmp_path / "folder"
    folder.mkdir()
    gds.write_bytes(b"an earlier layout")
    result = run(built.program("plsdff_1"), "--kit", kit, "--gds", gds, "--lef", folder)
    assert result.returncode == 1
    assert gds.read_bytes() == b"an earlier layout"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["folder", "plsdff_1.gds"]


def test_site_onto_a_folder_writes_nothing(built, kit, tmp_path):
    folder = tmp_path / "folder"
    folder.mkdir()
    result = run(built.program("ombre_site"), "--kit", kit, "--lef", folder)
    assert result.returncode == 1
    assert "is a directory, not a regular file, so nothing is written" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["folder"]


# Kit copy whose layer properties put Cont.drawing on Metal1's 8/0
@pytest.fixture
def colliding_kit(kit, tmp_path):
    tech = "libs.tech/klayout/tech"
    copy = tmp_path / "kit"
    for name in ("sg13g2.map", "drc/rule_decks/sg13g2_tech_default.json"):
        (copy / tech / name).parent.mkdir(parents=True, exist_ok=True)
        (copy / tech / name).symlink_to(kit / tech / name)
    properties = (kit / tech / "sg13g2.lyp").read_text()
    changed, count = re.subn(r"(<name>Cont\.drawing</name>\s*<source>)6/0(</source>)", r"\g<1>8/0\g<2>", properties)
    assert count == 1, "the kit's sg13g2.lyp does not give Cont.drawing as 6/0"
    (copy / tech / "sg13g2.lyp").write_text(changed)
    return copy


def test_layer_pair_named_twice_is_refused(built, colliding_kit, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    result = run(built.program("plsdff_1"), "--kit", colliding_kit,
                 "--gds", out / "plsdff_1.gds", "--lef", out / "plsdff_1.lef")
    assert result.returncode == 1
    assert "8/0" in result.stderr and "Cont.drawing" in result.stderr
    assert list(out.iterdir()) == []

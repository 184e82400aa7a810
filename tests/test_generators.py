# ----------------------------------------------------------------------------
# test_generators.py     generator runs, good and refused
# ----------------------------------------------------------------------------
import subprocess

import pytest

from view_checks import CELLS, Box, bounding_box, histogram, label_histogram, read_gds, read_lef

each_cell = pytest.mark.parametrize("cell", CELLS)


def run(program, *arguments):
    return subprocess.run([str(program), *map(str, arguments)], capture_output=True, text=True, timeout=60)


# ============================================================================
# Regeneration
# ============================================================================

@each_cell
def test_regenerated_views_equal_the_built(cell, built, kit, expected, tmp_path):
    gds, lef, site = tmp_path / f"{cell}.gds", tmp_path / f"{cell}.lef", tmp_path / "ombre_site.lef"
    result = run(built.generator(cell), "--kit", kit, "--gds", gds, "--lef", lef, "--site-lef", site)
    assert result.returncode == 0, result.stderr

    assert gds.read_bytes() == built.gds_path(cell).read_bytes()
    assert lef.read_text() == built.lef_path(cell).read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([gds.name, lef.name, site.name])

    plan = expected["slice"]
    view = read_gds(gds)
    assert view.name == cell
    assert histogram(view) == expected["cells"][cell]["shapes"]
    assert label_histogram(view) == expected["cells"][cell]["labels"]
    width = expected["cells"][cell]["sites"] * plan["site_width"]
    assert bounding_box(view.all_boxes()) == Box(0, -plan["rail_half"], width, plan["nwell_top"])

    macro = read_lef(lef).macros[cell]
    assert (macro.width, macro.height) == (width, plan["height"])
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
    result = run(built.generator(cell), *(word.format(**places) for word in words))
    assert result.returncode != 0
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


# Known bug: generate() writes the GDS before it tries the LEF, so a LEF that cannot be written leaves a GDS.
def test_unwritable_lef_leaves_no_gds(built, kit, tmp_path):
    gds, lef = tmp_path / "slice_fill_1.gds", tmp_path / "absent" / "slice_fill_1.lef"
    result = run(built.generator("slice_fill_1"), "--kit", kit, "--gds", gds, "--lef", lef)
    assert result.returncode != 0
    assert f"cannot write {lef}" in result.stderr
    assert list(tmp_path.iterdir()) == []

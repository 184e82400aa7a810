# ----------------------------------------------------------------------------
# test_views.py     built GDS and LEF of each cell
# ----------------------------------------------------------------------------
import difflib

import pytest

from layout_reader import label_histogram, outline
from lef_reader import read_lef
from project import BUILD, CELLS, ROOT
from shapes import LAYERS, Box, bounding_box
from view_checks import (least_nplus_clearance, metal_problems, nplus_problems, pin_access_problems, pin_shape_problems,
                         spine_keepout_problems)

each_cell = pytest.mark.parametrize("cell", CELLS)


def frame_of(cell, built, expected):
    return expected["slice"], built.macro(cell).width


# ============================================================================
# Layout
# ============================================================================

@each_cell
def test_gds_holds_the_cell_alone(cell, built):
    assert built.gds(cell).name == cell


@each_cell
def test_gds_shapes_sit_on_kit_layers_the_core_draws(cell, built):
    view = built.gds(cell)
    texts = {LAYERS["Metal1.text"], LAYERS["Metal2.text"]}
    assert set(view.shapes) <= set(LAYERS.values()) - texts
    assert {label.layer for label in view.labels} <= texts


@each_cell
def test_gds_bounding_box(cell, built, expected):
    plan, width = frame_of(cell, built, expected)
    found = bounding_box(built.gds(cell).all_boxes())
    assert found == Box(0, -plan["rail_half"], width, plan["nwell_top"])


@each_cell
def test_outline_is_whole_sites_of_the_slice(cell, built, expected):
    plan, width = frame_of(cell, built, expected)
    found = outline(built.gds(cell))
    assert found == Box(0, 0, width, plan["height"])
    assert found.width % plan["site_width"] == 0


@each_cell
def test_rails_and_nwell(cell, built, expected):
    plan, width = frame_of(cell, built, expected)
    view = built.gds(cell)
    half, height = plan["rail_half"], plan["height"]
    metal = view.on("Metal1.drawing")
    assert Box(0, -half, width, half) in metal
    assert Box(0, height - half, width, height + half) in metal
    assert view.on("NWell.drawing") == [Box(0, plan["nwell_bottom"], width, plan["nwell_top"])]


@each_cell
def test_nplus_clear_of_the_vss_edge(cell, built, expected):
    assert nplus_problems(built.gds(cell), expected["slice"]["nplus_clearance"]) == []


def test_nplus_clearance_is_the_template_value(built, expected):
    assert least_nplus_clearance(built.gds(cell) for cell in CELLS) == expected["slice"]["nplus_clearance"]


# ============================================================================
# Abstract
# ============================================================================

@each_cell
def test_lef_size_equals_the_outline(cell, built):
    assert built.macro(cell).size == outline(built.gds(cell))


@each_cell
def test_lef_names_the_site(cell, built, expected):
    macro = built.macro(cell)
    assert macro.kind == "CORE"
    assert macro.site == expected["slice"]["site"]


@each_cell
def test_pins_lie_on_metal_and_carry_labels(cell, built):
    assert pin_shape_problems(built.macro(cell), built.gds(cell)) == []


@each_cell
def test_metal_lies_within_pins_and_obstructions(cell, built):
    assert metal_problems(built.macro(cell), built.gds(cell)) == []


@each_cell
def test_signal_pin_access_on_the_site_pitch(cell, built, expected):
    plan = expected["slice"]
    assert pin_access_problems(built.macro(cell), plan["site_width"], plan["access_width"]) == []


# Each metal shape is one PIN or OBS rect; a signal pin adds its access rect.
@each_cell
def test_metal_counts_follow_from_the_lef(cell, built):
    macro, view = built.macro(cell), built.gds(cell)
    power = [pin for pin in macro.pins.values() if pin.use in ("POWER", "GROUND")]
    signal = macro.signal_pins()
    obstructions = [layer for layer, _ in macro.obstructions]
    rails = sum(len(pin.rects) for pin in power)
    tracks = sum(len(pin.rects) - 1 for pin in signal)
    labels = label_histogram(view)

    assert len(view.on("Metal1.drawing")) == obstructions.count("Metal1") + rails
    assert len(view.on("Metal2.drawing")) == obstructions.count("Metal2") + tracks
    assert len(view.on("Metal1.pin")) == rails
    assert len(view.on("Metal2.pin")) == len(signal)
    assert labels.get("%d/%d" % LAYERS["Metal1.text"], 0) == len(power)

    # One Metal2 label a signal pin, and inner nets' labels on drawn Metal2
    metal2_text = [label for label in view.labels if label.layer == LAYERS["Metal2.text"]]
    names = sorted(pin.name for pin in signal)
    assert sorted(label.text for label in metal2_text if label.text in names) == names
    for label in metal2_text:
        if label.text not in names:
            assert any(box.holds_point(label.x, label.y) for box in view.on("Metal2.drawing")), label


@each_cell
def test_metal2_clears_the_spine_tracks(cell, built, expected):
    assert spine_keepout_problems(built.macro(cell), expected["slice"]["spine_keepout"]) == []


def test_site_lef(built, expected):
    plan = expected["slice"]
    lef = read_lef(BUILD / "lef" / "ombre_site.lef")
    site = lef.sites[plan["site"]]
    assert (site.kind, site.width, site.height) == ("CORE", plan["site_width"], plan["height"])


# ============================================================================
# Committed views
# ============================================================================

COMMITTED = ROOT / "lef"
BUILT = BUILD / "lef"
VIEW_NAMES = sorted({path.name for folder in (COMMITTED, BUILT) for path in folder.glob("*.lef")})


def test_every_cell_has_a_committed_lef():
    assert {f"{cell}.lef" for cell in CELLS} | {"ombre_site.lef"} <= {path.name for path in COMMITTED.glob("*.lef")}


@pytest.mark.parametrize("name", VIEW_NAMES)
def test_committed_lef_equals_the_built(name):
    committed, built = COMMITTED / name, BUILT / name
    assert committed.is_file(), f"{name} is built but not committed; run make views"
    assert built.is_file(), f"{name} is committed but not built; run make"
    old, new = committed.read_text(), built.read_text()
    changes = "".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True), str(committed), str(built)))
    assert old == new, f"run make views:\n{changes}"

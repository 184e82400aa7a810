# ----------------------------------------------------------------------------
# test_view_checks.py     the view readers and checks on small cases
# ----------------------------------------------------------------------------
import xml.etree.ElementTree as ElementTree

import pytest

from layout_reader import View, histogram, label_histogram, outline, read_gds, read_shape_list
from lef_reader import LefError, read_lef
from project import CASES, CELLS, ROOT, leaf_cells
from shapes import LAYERS, Box, ViewError, bounding_box, to_nm
from view_checks import (least_nplus_clearance, metal_problems, nplus_clearance, nplus_problems, pin_access_problems,
                         pin_shape_problems, spine_keepout_problems, uncovered)

LEF = CASES / "lef"
VIEWS = CASES / "views"


# ============================================================================
# Layer table and numbers
# ============================================================================

def test_layer_table_matches_the_kit(kit):
    tree = ElementTree.parse(kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
    sources = {entry.findtext("name"): entry.findtext("source") for entry in tree.iter("properties")}
    for name, (layer, datatype) in LAYERS.items():
        assert sources.get(name) == f"{layer}/{datatype}", name


@pytest.mark.parametrize("text, value", [
    ("0.16",  160),
    ("-0.22", -220),
    ("10.56", 10560),
    ("0.001", 1),
    ("1e-3",  1),
    ("0",     0),
])
def test_to_nm_reads_whole_nanometres(text, value):
    assert to_nm(text) == value


@pytest.mark.parametrize("text", ["0.0005", "0.1605", "wide", "", "nan", "inf"])
def test_to_nm_refuses_fractions_and_words(text):
    with pytest.raises(ViewError):
        to_nm(text)


# ============================================================================
# Boxes
# ============================================================================

def test_contains_at_equal_edges_and_not_past():
    box = Box(0, 0, 100, 100)
    assert box.contains(box)
    assert not box.contains(Box(0, 0, 105, 100))
    assert not box.contains(Box(0, -5, 100, 100))


def test_bounding_box_in_either_order():
    low, high = Box(0, -220, 480, 220), Box(100, 1810, 960, 4230)
    assert bounding_box([low, high]) == Box(0, -220, 960, 4230)
    assert bounding_box([high, low]) == Box(0, -220, 960, 4230)
    assert bounding_box([]) is None


def test_uncovered_keeps_shapes_past_every_rect():
    rects = [Box(0, 0, 100, 100), Box(200, 0, 300, 100)]
    inside, past = Box(200, 0, 300, 100), Box(200, 0, 305, 100)
    assert uncovered([inside, past], rects) == [past]


# ============================================================================
# LEF reader
# ============================================================================

def test_lef_reader_on_a_small_macro():
    macro = read_lef(LEF / "sample.lef").macros["sample"]
    assert (macro.kind, macro.width, macro.height, macro.site) == ("CORE", 960, 3840, "OmbreSite")
    assert list(macro.pins) == ["VSS", "A"]
    assert macro.pins["VSS"].use == "GROUND"
    assert macro.pins["A"].direction == "INPUT"
    assert macro.pins["A"].rects == [("Metal2", Box(380, 1240, 580, 1440)), ("Metal2", Box(100, 1240, 860, 1440))]
    assert macro.obstructions == [("Metal1", Box(400, 600, 560, 1500)), ("Metal2", Box(100, 2060, 860, 2260))]
    assert [pin.name for pin in macro.signal_pins()] == ["A"]


def test_lef_reader_on_a_site():
    lef = read_lef(LEF / "site.lef")
    assert lef.macros == {}
    site = lef.sites["OmbreSite"]
    assert (site.kind, site.width, site.height) == ("CORE", 480, 3840)


def test_lef_reader_takes_a_whole_nanometre():
    macro = read_lef(LEF / "nanometre_rect.lef").macros["sample"]
    assert macro.obstructions[0] == ("Metal1", Box(400, 600, 561, 1500))


@pytest.mark.parametrize("name, message", [
    ("unclosed.lef",          "END LIBRARY closes sample"),
    ("short_rect.lef",        "RECT wants 4 numbers, not 3"),
    ("long_rect.lef",         "RECT wants 4 numbers, not 5"),
    ("word_rect.lef",         "'wide' is not a number"),
    ("fine_rect.lef",         "'0.5605' is not a whole number of nanometres"),
    ("inverted_rect.lef",     "RECT is empty or inverted"),
    ("rect_before_layer.lef", "RECT before any LAYER"),
    ("wrong_end.lef",         "END B closes A"),
    ("no_size.lef",           "macro sample has no SIZE"),
    ("unknown_statement.lef", "unknown macro statement 'DENSITY'"),
    ("trailing.lef",          "text after END LIBRARY"),
    ("absent.lef",            "cannot read"),
])
def test_lef_reader_refuses_garbled_files(name, message):
    with pytest.raises(LefError, match=message):
        read_lef(LEF / name)


# ============================================================================
# Shape lists and GDS reader
# ============================================================================

def test_shape_list_reads_boxes_and_labels():
    good = read_shape_list(VIEWS / "pins.txt")["good"]
    assert good.on("Metal2.pin") == [Box(380, 1240, 580, 1440)]
    assert histogram(good) == {"8/0": 2, "10/0": 1, "10/2": 1, "189/4": 1}
    assert label_histogram(good) == {"10/25": 1}
    assert good.labels[0].text == "A" and (good.labels[0].x, good.labels[0].y) == (480, 1340)
    assert outline(good) == Box(0, 0, 960, 3840)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt",       "garbled.txt:3: cannot read"),
    ("off_nanometre.txt", "not a whole number of nanometres"),
    ("bad_layer.txt",     "'Activ' is no layer/datatype"),
    ("orphan.txt",        "a shape before any cell"),
    ("absent.txt",        "cannot read"),
])
def test_shape_list_refuses_garbled_files(name, message):
    with pytest.raises(ViewError, match=message):
        read_shape_list(VIEWS / name)


def test_outline_wants_one_boundary():
    with pytest.raises(ViewError, match="0 prBoundary shapes"):
        outline(View("bare"))


@pytest.mark.parametrize("name, message", [
    ("absent.gds",        "no GDS file"),
    ("not_a_layout.gds",  "unknown format"),
])
def test_gds_reader_refuses_missing_and_garbled_files(name, message):
    with pytest.raises(ViewError, match=message):
        read_gds(VIEWS / name)


# ============================================================================
# N+ clearance
# ============================================================================

NPLUS = read_shape_list(VIEWS / "nplus.txt")


@pytest.mark.parametrize("cell, clearance", [
    ("clear_at_limit",      360),
    ("near_past_limit",     355),
    ("fill_only",           None),
    ("p_tie_under_rail",    480),
    ("implant_short_below", 100),
    ("implant_short_aside", 100),
    ("implant_in_two",      None),
    ("n_tie_under_rail",    0),
    ("beside_the_cell",     480),
])
def test_nplus_clearance(cell, clearance):
    assert nplus_clearance(NPLUS[cell]) == clearance


@pytest.mark.parametrize("cell", ["lower_first", "lower_second"])
def test_nplus_clearance_takes_the_least_in_either_order(cell):
    assert nplus_clearance(NPLUS[cell]) == 400


# The least of the slice template, where a neighbour's ptap implant keeps pSD.j
@pytest.mark.parametrize("cell, problems", [
    ("template_limit",      0),
    ("inside_the_limit",    1),
    ("clear_at_limit",      1),
    ("fill_only",           0),
])
def test_nplus_below_the_template_least_fails(cell, problems):
    assert len(nplus_problems(NPLUS[cell], 480)) == problems


def test_nplus_clearance_wants_an_outline():
    with pytest.raises(ViewError, match="no_outline has 0 prBoundary shapes"):
        nplus_clearance(NPLUS["no_outline"])


@pytest.mark.parametrize("cells", [
    ("template_limit", "inside_the_limit", "fill_only"),
    ("fill_only", "inside_the_limit", "template_limit"),
])
def test_least_nplus_clearance_in_either_order(cells):
    assert least_nplus_clearance(NPLUS[cell] for cell in cells) == 475


@pytest.mark.parametrize("cells", [("template_limit", "clear_at_limit"), ("clear_at_limit", "template_limit")])
def test_least_nplus_clearance_takes_the_lower_cell(cells):
    assert least_nplus_clearance(NPLUS[cell] for cell in cells) == 360


def test_least_nplus_clearance_wants_some_nplus():
    with pytest.raises(ViewError, match=r"no view holds N\+ Activ"):
        least_nplus_clearance([NPLUS["fill_only"], NPLUS["implant_in_two"]])
    with pytest.raises(ViewError, match=r"no view holds N\+ Activ"):
        least_nplus_clearance([])


def test_least_nplus_clearance_wants_every_outline():
    with pytest.raises(ViewError, match="no_outline has 0 prBoundary shapes"):
        least_nplus_clearance([NPLUS["template_limit"], NPLUS["no_outline"]])


# ============================================================================
# Pin access
# ============================================================================

ACCESS = read_lef(LEF / "access.lef").macros


@pytest.mark.parametrize("cell", ["first_site", "far_site"])
def test_pin_access_on_the_pitch_passes(cell):
    assert pin_access_problems(ACCESS[cell]) == []


@pytest.mark.parametrize("cell, message", [
    ("origin",    "not 480 k with k >= 1"),
    ("off_pitch", "x 485.0 nm"),
    ("half_site", "x 720.0 nm"),
    ("narrow",    "198 nm wide"),
    ("wide",      "202 nm wide"),
])
def test_pin_access_past_the_limits_fails(cell, message):
    problems = pin_access_problems(ACCESS[cell])
    assert len(problems) == 1 and message in problems[0]


# ============================================================================
# Spine keepouts
# ============================================================================

SPINE = read_lef(LEF / "spine.lef").macros


def test_metal2_at_the_keepouts_passes():
    assert spine_keepout_problems(SPINE["at_limit"], 820) == []


@pytest.mark.parametrize("cell, message", [
    ("left_past",           "A: Metal2 Box(x0=815, y0=2060, x1=2060, y1=2260) starts 815 nm from the left side"),
    ("right_past",          "OBS: Metal2 Box(x0=820, y0=260, x1=2065, y1=460) ends 815 nm from the right side"),
    ("spine_on_wrong_side", "Pb: Metal2 Box(x0=380, y0=1240, x1=2500, y1=1440) ends 380 nm from the right side"),
])
def test_metal2_past_a_keepout_fails(cell, message):
    problems = spine_keepout_problems(SPINE[cell], 820)
    assert len(problems) == 1 and message in problems[0]


# ============================================================================
# Pins and metal against the layout
# ============================================================================

PIN_MACROS = read_lef(LEF / "pins.lef").macros
PIN_VIEWS = read_shape_list(VIEWS / "pins.txt")


@pytest.mark.parametrize("cell", ["good", "label_on_edge", "stray_metal", "obstruction_short"])
def test_pins_on_metal_with_labels_pass(cell):
    assert pin_shape_problems(PIN_MACROS[cell], PIN_VIEWS[cell]) == []


@pytest.mark.parametrize("cell, message", [
    ("label_outside",    "no Metal2.text label 'A' inside"),
    ("label_wrong_text", "no Metal2.text label 'A' inside"),
    ("no_pin_shape",     "no Metal2.pin shape inside the pin"),
    ("pin_off_metal",    "lies on no Metal2 shape"),
    ("metal3_pin",       "on Metal3, which is no routing metal here"),
])
def test_pins_off_metal_or_labels_fail(cell, message):
    problems = pin_shape_problems(PIN_MACROS[cell], PIN_VIEWS[cell])
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("cell", ["good", "label_outside", "pin_off_metal"])
def test_metal_within_pins_and_obstructions_passes(cell):
    assert metal_problems(PIN_MACROS[cell], PIN_VIEWS[cell]) == []


@pytest.mark.parametrize("cell, shape", [
    ("stray_metal",       Box(700, 600, 860, 1500)),
    ("obstruction_short", Box(400, 600, 560, 1505)),
])
def test_metal_outside_pins_and_obstructions_fails(cell, shape):
    assert metal_problems(PIN_MACROS[cell], PIN_VIEWS[cell]) == [f"Metal1 shape {shape} is in no PIN or OBS rect"]

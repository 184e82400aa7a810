# ----------------------------------------------------------------------------
# test_spine.py     template, LEF reader and spine of a column
# ----------------------------------------------------------------------------
import re
import sys

import pytest

from project import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spine                     # noqa: E402
from spice import BenchError     # noqa: E402

LEF = CASES / "column"


# ============================================================================
# Template
# ============================================================================

def header_values(name: str) -> list:
    text = (ROOT / "geom" / "include" / "ombre" / "slice.hpp").read_text()
    found = re.search(rf"\b{name}\s*=\s*\{{?([0-9,\s]+)\}}?", text)
    assert found, f"slice.hpp sets no {name}"
    return [int(value) / 1000 for value in found[1].replace(",", " ").split()]


def test_template_follows_the_header():
    assert tuple(header_values("tracks")) == spine.TRACKS
    assert header_values("site_width") == [spine.SITE_WIDTH]
    assert header_values("height") == [spine.ROW_HEIGHT]
    assert header_values("spine_width") == [spine.SPINE_WIDTH]


# ============================================================================
# LEF
# ============================================================================

@pytest.fixture(scope="module")
def macros():
    return (spine.read_macro(ROOT / "lef" / "pgen_1.lef", "pgen_1", ("P", "Pb")),
            spine.read_macro(ROOT / "lef" / "plsdff_1.lef", "plsdff_1", ("P", "Pb")))


def test_pins_on_the_spine_tracks(macros):
    generator, bit = macros
    assert generator.pins["Pb"] == spine.Pin(0.48, 0.77)
    assert generator.pins["P"] == spine.Pin(round(generator.width - 0.48, 4), 3.11)
    assert bit.pins["Pb"] == spine.Pin(0.48, 2.16)
    assert bit.pins["P"] == spine.Pin(round(bit.width - 0.48, 4), 1.34)


def test_good_case_is_read():
    macro = spine.read_macro(LEF / "good.lef", "pgen_1", ("P", "Pb"))
    assert (macro.width, macro.height) == (23.04, 3.84)
    assert macro.pins["P"] == spine.Pin(22.56, 3.11)


@pytest.mark.parametrize("case, says", [
    ("missing.lef",        "cannot read"),
    ("no_macro.lef",       "no MACRO"),
    ("no_size.lef",        "no SIZE"),
    ("nan_size.lef",       "SIZE of pgen_1 is not two numbers"),
    ("part_site.lef",      "23 um wide, not whole sites"),
    ("tall.lef",           "3.78 um high, not the row's 3.84 um"),
    ("garbled_rect.lef",   "not four numbers"),
    ("two_squares.lef",    "2 access squares"),
    ("no_square.lef",      "0 access squares"),
    ("off_track.lef",      "pgen_1/P is at x = 22.08 um, off its spine track at 22.56 um"),
    ("pb_off_track.lef",   "pgen_1/Pb is at x = 0.96 um, off its spine track at 0.48 um"),
    ("far_pin.lef",        "pgen_1/P is at y = -1e\\+06 um, on no Metal2 track"),
    ("between_tracks.lef", "pgen_1/P is at y = 3.01 um, on no Metal2 track"),
])
def test_bad_lef_is_refused(case, says):
    with pytest.raises(BenchError, match=says):
        spine.read_macro(LEF / case, "pgen_1", ("P", "Pb"))


# A kit cell is 3.78 um high and carries no spine pins.
def test_kit_cell_is_read_by_size_alone(kit):
    macro = spine.read_macro(kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef", "sg13g2_sdfrbp_1",
                             row=False)
    assert (macro.width, macro.height) == pytest.approx((18.24, 3.78))
    with pytest.raises(BenchError, match="not positive"):
        spine.read_macro(LEF / "negative.lef", "pgen_1", row=False)


# ============================================================================
# Runs
# ============================================================================

# Pb runs from 0.77 um up to 17.52 um and down to -13.20 um, 30.72 um in all.
# P runs 3.23 um up and 4.45 um down on pgen_1's track, jogs 4.80 um in each
# branch, and runs 10.36 um up and 12.68 um down on the bits' track: 30.72 um
# across the rows and 9.60 um over the field. At 0.088 ohm a square on
# 0.26 um that is 10.40 and 13.65 ohm. Across the rows a um holds
# 0.885 x 74.3 + 0.115 x 116.6 = 79.1 aF, over the field 74.3 aF, so Pb holds
# 2.430 fF and P 2.430 + 0.713 = 3.143 fF.
def test_spine_against_the_hand_numbers(macros):
    totals = spine.spine_totals(spine.spine_runs(*macros))
    in_femtofarad = {net: (resistance, capacitance * 1e15) for net, (resistance, capacitance) in totals.items()}
    assert in_femtofarad["pb"] == pytest.approx((10.40, 2.430), rel=0.003)
    assert in_femtofarad["p"] == pytest.approx((13.65, 3.143), rel=0.003)


# The up branch of Pb runs 16.75 um, 5.669 ohm and 1.326 fF; of P, 3.23 +
# 4.80 + 10.36 um, 6.224 ohm and 0.2557 + 0.3567 + 0.8202 = 1.433 fF.
def test_branch_against_the_hand_numbers(macros):
    up = spine.branch_totals(*macros, "u")
    assert up["pb"][0] == pytest.approx(5.669, rel=0.003)
    assert up["pb"][1] * 1e15 == pytest.approx(1.326, rel=0.003)
    assert up["p"][0] == pytest.approx(6.224, rel=0.003)
    assert up["p"][1] * 1e15 == pytest.approx(1.433, rel=0.003)


def test_spine_has_two_sections_a_row(macros):
    runs = spine.spine_runs(*macros)
    resistors = [line for line in spine.spine_lines(runs) if line.startswith("r")]
    assert len(resistors) == sum(max(1, -(-run.length // 1.92)) for run in runs)
    for number, run in enumerate(runs):
        count = sum(1 for line in resistors if line.startswith(f"rs{number}_"))
        assert run.length / count <= spine.ROW_HEIGHT / 2 + 1e-9


def test_spine_names_where_its_values_were_read(macros):
    notes = [line for line in spine.spine_lines(spine.spine_runs(*macros)) if line.startswith("*")]
    assert "0.3385 ohm/um from resist (allm2)/metal2 of ihp-sg13g2-extract.tech" in notes[0]
    assert notes[1].startswith("* 74.32 aF/um over the field from defaultareacap")
    assert notes[2].startswith("* 116.6 aF/um over Metal1 from defaultoverlap")
    assert notes[3].startswith("* 79.16 aF/um across the rows")


def test_each_bit_hangs_on_its_own_tap(macros):
    runs = spine.spine_runs(*macros)
    ends = {run.stop for run in runs}
    assert {f"p_{name}" for name in spine.BITS} <= ends
    assert {f"pb_{name}" for name in spine.BITS} <= ends
    assert [run.length for run in runs if not run.across] == pytest.approx([4.80, 4.80])


def test_run_of_no_length_is_refused():
    with pytest.raises(BenchError, match="has no length"):
        spine.spine_lines([spine.Run("p0", "p_u1", 0.0)])


def test_flipped_rows_mirror_the_pin():
    assert spine.pin_height(1, 1.34) == pytest.approx(3.84 + 2.50)
    assert spine.pin_height(2, 1.34) == pytest.approx(7.68 + 1.34)
    assert spine.pin_height(-1, 1.34) == pytest.approx(-3.84 + 2.50)
    assert spine.pin_height(-4, 1.34) == pytest.approx(-15.36 + 1.34)

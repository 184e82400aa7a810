# ----------------------------------------------------------------------------
# test_decap.py     decap of slice_cap_4 and slice_tap, two ways
# ----------------------------------------------------------------------------
import sys

import pytest

from project import BUILD, ROOT, load_script

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                     # noqa: E402

capacitance = load_script(ROOT / "benches" / "decap" / "capacitance.py", "decap_capacitance")

FF = 1e-15


# ============================================================================
# Hand figure
# ============================================================================

# 3.9 x 8.854e-12 F/m over 2.2404 nm is 15.41 fF/um2, and over 1.9704 nm 17.52
def test_oxide_capacitance_of_each_model():
    assert capacitance.oxide_capacitance("sg13_lv_nmos") == pytest.approx(15.41e-3, rel=1e-3)
    assert capacitance.oxide_capacitance("sg13_lv_pmos") == pytest.approx(17.52e-3, rel=1e-3)


def test_oxide_thickness_is_the_kits(kit):
    text = (kit / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib").read_text()
    assert "toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'" in text
    assert "toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'" in text


# 0.58 x 1.00 um at 15.41 fF/um2 and 0.90 x 1.00 um at 17.52 fF/um2
def test_hand_figure_of_slice_cap_4():
    hand = capacitance.hand_capacitance(ROOT / "cells" / "slice_cap_4" / "slice_cap_4.cdl", "slice_cap_4")
    assert hand == pytest.approx(8.94 * FF + 15.77 * FF, rel=2e-3)


@pytest.mark.parametrize("line, message", [
    ("MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.58u", "gives no w or l"),
    ("MN0 VSS VDD X VSS sg13_lv_nmos w=0.58u l=1u", "no decap between the rails"),
    ("MN0 VSS VSS VSS VSS sg13_lv_nmos w=0.58u l=1u", "no decap between the rails"),
    ("MN0 VSS VDD VSS sg13_lv_nmos w=0.58u l=1u", "cannot read the device line"),
])
def test_garbled_schematic_fails(tmp_path, line, message):
    schematic = tmp_path / "cap.cdl"
    schematic.write_text(f".SUBCKT cap VDD VSS\n{line}\n.ENDS cap\n")
    with pytest.raises(spice.BenchError, match=message):
        capacitance.hand_capacitance(schematic, "cap")


def test_missing_schematic_or_cell_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="cannot read the schematic"):
        capacitance.hand_capacitance(tmp_path / "absent.cdl", "cap")
    schematic = tmp_path / "cap.cdl"
    schematic.write_text(".SUBCKT other VDD VSS\n.ENDS other\n")
    with pytest.raises(spice.BenchError, match="holds no .SUBCKT cap"):
        capacitance.hand_capacitance(schematic, "cap")
    schematic.write_text(".SUBCKT cap VDD VSS\n.ENDS cap\n")
    with pytest.raises(spice.BenchError, match="holds no decap device"):
        capacitance.hand_capacitance(schematic, "cap")


# ============================================================================
# Reading and agreement
# ============================================================================

def test_farads_read_from_the_log():
    assert capacitance.read_farads("Circuit: x\nfarads = 1.889e-14\n") == pytest.approx(1.889e-14)


@pytest.mark.parametrize("log, message", [
    ("no figure here\n",                          "0 capacitance lines"),
    ("farads = 1e-14\nfarads = 2e-14\n",          "2 capacitance lines"),
    ("farads = nan\n",                            "not a positive number"),
    ("farads = -1e-14\n",                         "not a positive number"),
    ("farads = 1e-1x4\n",                         "not a number"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(spice.BenchError, match=message):
        capacitance.read_farads(log)


@pytest.mark.parametrize("hand, simulated, past", [(10.0, 11.99, 12.01), (12.0, 9.61, 9.59)], ids=["above", "below"])
def test_agreement_limit_in_both_senses(hand, simulated, past):
    assert capacitance.agree(hand, simulated)
    assert not capacitance.agree(hand, past)


# ============================================================================
# Both ways on the extracted cells
# ============================================================================

@pytest.fixture(scope="module", params=capacitance.CELLS)
def both_ways(request):
    cell = request.param
    netlist = BUILD / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make pytest"
    setting = spice.own("typ_1p20V_25C", netlist, BUILD / "benches" / "decap" / "typ_1p20V_25C", workers=1)
    hand = capacitance.hand_capacitance(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    return hand, capacitance.simulated_capacitance(setting, cell)


# The hand figure counts every gate at its full oxide capacitance, so it is
# an upper one, and a factor of two either way would show here.
def test_ngspice_lies_under_the_hand_figure(both_ways):
    hand, simulated = both_ways
    assert 0.5 * hand < simulated < hand


# The kit's PSP model puts the inverted channel's capacitance lower than the
# oxide alone, so the two differ by more than the specification's 20%.
@pytest.mark.xfail(strict=True, reason="plan:figure:decap_agreement in signoff/pending")
def test_hand_and_ngspice_agree(both_ways):
    assert capacitance.agree(*both_ways)

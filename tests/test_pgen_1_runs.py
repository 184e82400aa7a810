# ----------------------------------------------------------------------------
# test_pgen_1_runs.py     second ways of pgen_1's printed figures
# ----------------------------------------------------------------------------
import sys

import pytest

from project import BUILD, ROOT, figures, load_script, signoff_printed

sys.path.insert(0, str(ROOT / "benches" / "common"))

import spice                     # noqa: E402

bench = load_script(ROOT / "benches" / "pgen_1" / "bench.py", "pgen_1_bench_runs")

NETLIST = BUILD / "extracted" / "pgen_1.spice"
FOLDER  = BUILD / "benches" / "pgen_1"

# Hand figures of the datasheet "ombre-pulse leaf cells", Section 3.7, at tt
HAND_CK_TO_P = 238.0    # ps, G7 falling into pn, then G8 rising into the loaded spine
HAND_ENERGY  = 514.0    # fJ, VDD squared times every switched capacitance, gates at Cox (L + 2 lov)


pytestmark = pytest.mark.after_signoff


# signoff's own runs of pulse and energy at tt, so that no deck runs twice
@pytest.fixture(scope="module")
def typical():
    return signoff_printed("pgen_1", "typ_1p20V_25C") | signoff_printed("pgen_1_energy", "typ_1p20V_25C")


def test_width_agrees_with_its_crossings(typical):
    assert typical["pulse_width_by_crossings"] == pytest.approx(typical["pulse_width"], rel=0.02)


def test_ck_to_p_agrees_with_the_hand_estimate(typical):
    assert typical["ck_to_p"] == pytest.approx(HAND_CK_TO_P, rel=0.30)


# The hand figure counts each gate at its full oxide capacitance, so it is an
# upper estimate. It must still be within a factor of two of the run.
def test_energy_lies_under_the_hand_estimate(typical):
    assert 0.5 * HAND_ENERGY < typical["energy"] < HAND_ENERGY


# signoff runs the rows at tt and ss only. The fast corner has the shortest
# loop, so a slow CK edge is most likely to give two pulses there.
def test_single_pulse_at_the_fast_corner():
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make pytest"
    setting = spice.own("fast_1p32V_m40C", NETLIST, FOLDER / "fast_1p32V_m40C", workers=2)
    found = figures(bench.measure(setting, bench.BIT_NETLIST, ["slow"]))
    assert found["single_pulse"] == 1
    assert found["single_pulse_least"] == 1
